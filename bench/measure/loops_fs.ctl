* loop gains of the first stage's column A and common-mode loops, from the S-parameter plot in use
* out: t_col, t_cm
let zp = 1/j(2*pi*frequency*1e-6)
let dz = 1/j(2*pi*frequency) - zp
let h = (Z_2_2 + dz)*(Z_3_3 + dz) - Z_2_3*Z_3_2
let x = (Z_1_2*((Z_3_3 + dz)*Z_2_1 - Z_2_3*Z_3_1) + Z_1_3*((Z_2_2 + dz)*Z_3_1 - Z_3_2*Z_2_1))/h
let t_col = (Z_1_1 - zp - x)/(Z_1_1 + dz) - 1
let t_cm = (Z_4_4 - zp - Z_4_3*Z_3_4/(Z_3_3 + dz))/(Z_4_4 + dz) - 1
