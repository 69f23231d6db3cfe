* Current-balancing instrumentation amplifier, gain 6
*
* Each input drives a PMOS source follower whose current is held constant by a flipped-follower
* loop, so its source copies the input and R1 sees the input difference. The shunt device that
* closes the loop carries the R1 current, and a cascoded half-size copy of it drives the R2 loads. Low-power
* mode switches both resistors to four times their value. Those switches sit where they carry a
* constant current or none, so their resistance stays out of the gain.
*
* The kit's lv NMOS has an intrinsic gain of only 20 to 50 at any length, so every NMOS whose
* output resistance would enter the gain is cascoded or regulated.

.subckt cbia ina inb outp outn lpb ib vdda vss

* mode control
xmlpp lp lpb vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
xmlpn lp lpb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* bias from the ib sink
* 5 uA, and every PMOS mirror here runs at 1.25 uA per square
xmbp ib ib vdda vdda sg13_lv_pmos w=4u l=1u ng=1
* 1.25 uA NMOS diode
xmbq nb1 ib vdda vdda sg13_lv_pmos w=1u l=1u ng=1
xmbb nb1 nb1 vss vss sg13_lv_nmos w=8u l=4u ng=1
* NMOS cascode gate from a diode 16 times denser than the cascodes, about 0.1 V above
* the cascode Vgs in weak inversion whatever the current
xmbr nk ib vdda vdda sg13_lv_pmos w=0.5u l=1u ng=1
xmbk nk nk vss vss sg13_lv_nmos w=0.5u l=1.6u ng=1
* PMOS cascode gate
* A triode device under a replica of the cascodes sets the output sources just above their
* Vdsat, and it follows Vdsat over corners and modes, which a resistor drop did not.
* The replica is half as dense as the cascodes, which leaves both about 20 mV above Vdsat at
* slow_cold.
xmbpt pks pk vdda vdda sg13_lv_pmos w=0.5u l=3.5u ng=1
xmbpk pk pk pks vdda sg13_lv_pmos w=6.4u l=0.5u ng=2
xmbpn pk nb1 vss vss sg13_lv_nmos w=4u l=4u ng=1

* input followers, bulk on source
* Kept small because its gate and well capacitance at the follower node, over 1/gm, is the
* second pole of the balancing loop. Vsg is near 0.42 V at slow_cold.
xm1a daa ina sa sa sg13_lv_pmos w=8u l=1.5u ng=2
xm1b dab inb sb sb sg13_lv_pmos w=8u l=1.5u ng=2
* The follower gets its own 4 uA and the shunt 6 uA, so the switch between follower and
* resistor carries only the difference of two mirrors. The follower current sets its gm, which
* with the gm of its sink sets most of the noise of this block.
* The shunt runs at 6 uA because the R1 current swings it by 2.25 uA at 45 mV, and at 3 uA its
* gate moved so far that the follower drains lost 1% of the gain at fast_hot.
* Both are long: any current they lose as the input moves is lost from the R1 current.
xmsa sa ib vdda vdda sg13_lv_pmos w=12.8u l=4u ng=2
xmsb sb ib vdda vdda sg13_lv_pmos w=12.8u l=4u ng=2
xmta fa ib vdda vdda sg13_lv_pmos w=19.2u l=4u ng=4
xmtb fb ib vdda vdda sg13_lv_pmos w=19.2u l=4u ng=4
* 4 uA follower sinks, cascoded with about 0.1 V across the lower device
xmca kca nb1 vss vss sg13_lv_nmos w=25.6u l=4u ng=4
xmkca daa nk kca vss sg13_lv_nmos w=32u l=1u ng=4
xmcb kcb nb1 vss vss sg13_lv_nmos w=25.6u l=4u ng=4
xmkcb dab nk kcb vss sg13_lv_nmos w=32u l=1u ng=4

* balancing shunts and their output copies
* Undegenerated so that high gm keeps the follower drains still. Each copy carries half its
* shunt's current, so R2 is twice the R1 ratio and the output branch stays at 3 uA.
xmfa fca daa vss vss sg13_lv_nmos w=8u l=1u ng=2
xmoa oca daa vss vss sg13_lv_nmos w=4u l=1u ng=1
xmfb fcb dab vss vss sg13_lv_nmos w=8u l=1u ng=2
xmob ocb dab vss vss sg13_lv_nmos w=4u l=1u ng=1
* about 100 fF on the follower drains, the balancing loops' dominant pole in both modes
* It holds the differential crossover near 26 MHz at typical full rate, with the low-power margin
* above 60 degrees.
xcda daa vss cap_cmim w=8u l=8u
xcdb dab vss cap_cmim w=8u l=8u

* regulated cascodes
* One amplifier a side holds the copy's drain at its own Vgs, 0.2 V to 0.25 V, and drives
* both cascode gates, so shunt and copy see the same drain voltage.
* The source resistors lift the drains by a drop that grows with the bias current, because
* at fast_hot the amplifier's Vgs alone left shunt and copy in triode. The amplifier is wide, so
* its Vgs and with it the lift at slow_cold, where the copy cascode runs short of room at the
* bottom of the output swing, are small.
xmcra rga oca rsa vss sg13_lv_nmos w=40u l=0.5u ng=8
xmcrb rgb ocb rsb vss sg13_lv_nmos w=40u l=0.5u ng=8
xrcra rsa vss vss rhigh w=0.5u l=27u b=0
xrcrb rsb vss vss rhigh w=0.5u l=27u b=0
* 0.6 uA loads in both modes
* In low power a switched leg restores the load current, since a quarter of it dropped the
* lift by 0.1 V at fast_hot and the shunts, near triode, lost 4% of the gain.
xmrla rga ib vdda vdda sg13_lv_pmos w=1u l=2u ng=1
xmrlb rgb ib vdda vdda sg13_lv_pmos w=1u l=2u ng=1
xmrlla rla ib vdda vdda sg13_lv_pmos w=3u l=2u ng=1
xmrllb rlb ib vdda vdda sg13_lv_pmos w=3u l=2u ng=1
xsrla rla lpb rga vdda sg13_lv_pmos w=1u l=0.13u ng=1
xsrlb rlb lpb rgb vdda sg13_lv_pmos w=1u l=0.13u ng=1
* 1 um long: at 0.5 um the copy cascode's drain swing moved its Vgs, and the shared gate passed
* that on to the shunt drain.
xmfca fa rga fca vss sg13_lv_nmos w=16u l=1u ng=4
xmoca oda rga oca vss sg13_lv_nmos w=8u l=1u ng=2
xmfcb fb rgb fcb vss sg13_lv_nmos w=16u l=1u ng=4
xmocb odb rgb ocb vss sg13_lv_nmos w=8u l=1u ng=2

* R1, 2 x 10 kOhm, plus 2 x 30 kOhm for low power
* Two halves about the midpoint tm. Each is 6.65 um, which with its own heads makes the same
* 20 kOhm as one 13.4 um strip.
xr1a ta tm vss rhigh w=1u l=6.65u b=0
xr1b tm tb vss rhigh w=1u l=6.65u b=0
xr1la tal ta vss rhigh w=1u l=20.2u b=0
xr1lb tbl tb vss rhigh w=1u l=20.2u b=0
* 4 pF on R1's midpoint, the balancing loops' common-mode compensation
* A differential signal holds the midpoint still, so the capacitor is not seen there. In common
* mode R1 carries no current at low frequency, the follower sources see only the followers'
* 1/gm, and the loop gain near the crossover would be twice the differential one, with a lower
* second pole. Above about 8 MHz, 1/(2 pi x R1/4 x 4 pF), the capacitor holds the midpoint as the
* differential signal does, and both loops cross over alike.
xcm tm vss cap_cmim w=51.6u l=51.6u

* R1 terminal switches
* The follower-side ones are wide because they carry the small difference of two mirrors,
* and their resistance, which moves with the input level near mid-supply, would add to the gain.
xs1an ta lpb sa vss sg13_lv_nmos w=4u l=0.13u ng=1
xs1ap ta lp sa vdda sg13_lv_pmos w=8u l=0.13u ng=1
xs1aln tal lp sa vss sg13_lv_nmos w=4u l=0.13u ng=1
xs1alp tal lpb sa vdda sg13_lv_pmos w=8u l=0.13u ng=1
xs2an ta lpb fa vss sg13_lv_nmos w=2u l=0.13u ng=1
xs2ap ta lp fa vdda sg13_lv_pmos w=4u l=0.13u ng=1
xs2aln tal lp fa vss sg13_lv_nmos w=2u l=0.13u ng=1
xs2alp tal lpb fa vdda sg13_lv_pmos w=4u l=0.13u ng=1
xs1bn tb lpb sb vss sg13_lv_nmos w=4u l=0.13u ng=1
xs1bp tb lp sb vdda sg13_lv_pmos w=8u l=0.13u ng=1
xs1bln tbl lp sb vss sg13_lv_nmos w=4u l=0.13u ng=1
xs1blp tbl lpb sb vdda sg13_lv_pmos w=8u l=0.13u ng=1
xs2bn tb lpb fb vss sg13_lv_nmos w=2u l=0.13u ng=1
xs2bp tb lp fb vdda sg13_lv_pmos w=4u l=0.13u ng=1
xs2bln tbl lp fb vss sg13_lv_nmos w=2u l=0.13u ng=1
xs2blp tbl lpb fb vdda sg13_lv_pmos w=4u l=0.13u ng=1

* R2, 2 x 121 kOhm about the common-mode tap, plus 2 x 365 kOhm for low power
* Gain about 6, since the wide site fingers give the first stage 1.7 times the gain it had. With the
* copies at half the shunt current, R2/R1 is 2 x 6.11.
* Narrow, to keep the output pole well above the balancing loop's crossover.
xr2a oa vc vss rhigh w=0.5u l=37.6u b=0
xr2b ob vc vss rhigh w=0.5u l=37.6u b=0
xr2la oal oa vss rhigh w=0.5u l=113.3u b=0
xr2lb obl ob vss rhigh w=0.5u l=113.3u b=0

* output current steering
* Wide, because the signal current through them adds to the swing at the cascode drains.
xsiap oda lp oa vdda sg13_lv_pmos w=8u l=0.13u ng=2
xsian oda lpb oa vss sg13_lv_nmos w=4u l=0.13u ng=1
xsialp oda lpb oal vdda sg13_lv_pmos w=4u l=0.13u ng=1
xsialn oda lp oal vss sg13_lv_nmos w=2u l=0.13u ng=1
xsibp odb lp ob vdda sg13_lv_pmos w=8u l=0.13u ng=2
xsibn odb lpb ob vss sg13_lv_nmos w=4u l=0.13u ng=1
xsiblp odb lpb obl vdda sg13_lv_pmos w=4u l=0.13u ng=1
xsibln odb lp obl vss sg13_lv_nmos w=2u l=0.13u ng=1

* output sense switches, no DC current
xsoap outp lp oa vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
xsoan outp lpb oa vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xsoalp outp lpb oal vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
xsoaln outp lp oal vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xsobp outn lp ob vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
xsobn outn lpb ob vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xsoblp outn lpb obl vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
xsobln outn lp obl vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* output sources
* Their own gate, from a diode four times sparser than the other mirrors, takes about 40 mV
* off their Vdsat at slow_cold, where the top of the output swing is short of room.
xmbon pg nb1 vss vss sg13_lv_nmos w=8u l=4u ng=1
xmbo pg pg vdda vdda sg13_lv_pmos w=16u l=4u ng=2
* fixed 1.5 uA, which leaves the common-mode device a share at every corner
xmpa pca pg vdda vdda sg13_lv_pmos w=19.2u l=4u ng=4
xmpb pcb pg vdda vdda sg13_lv_pmos w=19.2u l=4u ng=4
* common-mode controlled, about 1.2 uA at typical
* Small and short, because their gates are most of the capacitance at cmg, whose pole is the
* second of the output common-mode loop.
xmqa pca cmg vdda vdda sg13_lv_pmos w=1u l=0.5u ng=1
xmqb pcb cmg vdda vdda sg13_lv_pmos w=1u l=0.5u ng=1
* cascodes, wide for a low Vdsat at the top of the swing
xmka oda pk pca vdda sg13_lv_pmos w=16u l=0.5u ng=4
xmkb odb pk pcb vdda sg13_lv_pmos w=16u l=0.5u ng=4

* common-mode reference
* Two NMOS diodes and a resistor on 0.625 uA. The diodes fall by about 0.1 V from slow_cold to
* fast_hot while the resistor drop rises with the bias current, so vcref stays near 0.6 V, the
* middle of the output range at 1.08 V. In low power the switched leg restores the current.
xmrf vcref ib vdda vdda sg13_lv_pmos w=1u l=2u ng=1
xmrfl rfl ib vdda vdda sg13_lv_pmos w=3u l=2u ng=1
xsrf rfl lpb vcref vdda sg13_lv_pmos w=1u l=0.13u ng=1
xrrf vcref vrd vss rhigh w=0.5u l=60u b=0
xmrd1 vrd vrd vrm vss sg13_lv_nmos w=6u l=2u ng=1
xmrd2 vrm vrm vss vss sg13_lv_nmos w=6u l=2u ng=1

* common-mode amplifier
* 2.5 uA tail: the diode at cmg gets twice the gm of a 1.25 uA tail, which raises the pole at cmg
* and the pole at the tail while the loop gain stays the same. In low power, at a quarter of the
* current, the pole at cmg is the nearest to the crossover.
xmct ct nb1 vss vss sg13_lv_nmos w=16u l=4u ng=2
xmcs cxa vc ct vss sg13_lv_nmos w=2u l=1u ng=1
xmcr cmg vcref ct vss sg13_lv_nmos w=2u l=1u ng=1
* diodes the size of the output devices they drive, each carrying about what one of them does
xmcl cxa cxa vdda vdda sg13_lv_pmos w=1u l=0.5u ng=1
xmcd cmg cmg vdda vdda sg13_lv_pmos w=1u l=0.5u ng=1
.ends cbia
