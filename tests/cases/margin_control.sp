* three equal poles at 1 MHz behind gains of 10 and 3, with the margin taken by the control-block
* formula of the first stage's loops deck
vs in 0 dc 0 ac 1
e1 a 0 in 0 10
r1 a b 1k
c1 b 0 159.155p
e2 b2 0 b 0 1
r2 b2 c 1k
c2 c 0 159.155p
e3 c2 0 c 0 1
r3 c2 d 1k
c3 d 0 159.155p
ef fa2 0 in 0 3
rf1 fa2 fb 1k
cf1 fb 0 159.155p
ef2 fb2 0 fb 0 1
rf2 fb2 fc 1k
cf2 fc 0 159.155p
ef3 fc2 0 fc 0 1
rf3 fc2 fd 1k
cf3 fd 0 159.155p
.ac dec 50 1k 100meg
.control
define margin_deg(rad) 180 + rad*180/pi - 360*(rad gt 0)
run
meas ac rad_ten find vp(d) when vdb(d)=0
let pm_ten_deg = margin_deg(rad_ten)
print pm_ten_deg
meas ac rad_three find vp(fd) when vdb(fd)=0
let pm_three_deg = margin_deg(rad_three)
print pm_three_deg
.endc
.end
