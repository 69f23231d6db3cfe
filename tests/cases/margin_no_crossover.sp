* three equal poles at 1 MHz behind a gain of 0.5, whose phase margin is known in closed form
vs in 0 dc 0 ac 1
e1 a 0 in 0 0.5
r1 a b 1k
c1 b 0 159.155p
e2 b2 0 b 0 1
r2 b2 c 1k
c2 c 0 159.155p
e3 c2 0 c 0 1
r3 c2 d 1k
c3 d 0 159.155p
.ac dec 50 1k 100meg
.control
define margin_deg(rad) 180 + rad*180/pi - 360*(rad gt 0)
run
meas ac ugf_hz when vdb(d)=0
meas ac phase_rad find vp(d) when vdb(d)=0
let pm_deg = margin_deg(phase_rad)
print pm_deg
.endc
.end
