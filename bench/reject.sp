* reject: 1 MHz tone on electrode A alone, then common to both electrodes, site 0 held selected and trimmed

.include ../spice/channel.spice
.include include/interface.inc
.include include/column.inc
.include include/adc.inc

.param tone_a=1m tone_common=1m tone_freq=1meg
.param tone_a_on=1u tone_a_off=5u tone_common_on=5u
.csparam tone_freq={tone_freq}
.csparam tone_a_on={tone_a_on}
.csparam tone_common_on={tone_common_on}
.csparam t_end={tone_common_on+4u}
.csparam high={vddd}

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* static logic: site 0 selected, site 1 pre-selected, full rate, capacitor 0 tracking
vhigh high 0 {vddd}
xd_sel0 sel0 high vddd 0 sg13g2_buf_2
xd_sel1 sel1 0 vddd 0 sg13g2_buf_2
xd_sel2 sel2 0 vddd 0 sg13g2_buf_2
xd_pre0 pre0 0 vddd 0 sg13g2_buf_2
xd_pre1 pre1 high vddd 0 sg13g2_buf_2
xd_pre2 pre2 0 vddd 0 sg13g2_buf_2
xd_lpb lpb high vddd 0 sg13g2_buf_16
xd_t0 t0 high vddd 0 sg13g2_buf_2
xd_t0b t0b 0 vddd 0 sg13g2_buf_2
xd_t1 t1 0 vddd 0 sg13g2_buf_2
xd_t1b t1b high vddd 0 sg13g2_buf_2
xd_r0 r0 0 vddd 0 sg13g2_buf_2
xd_r0b r0b high vddd 0 sg13g2_buf_2
xd_r1 r1 high vddd 0 sg13g2_buf_2
xd_r1b r1b 0 vddd 0 sg13g2_buf_2
xd_strobe strobe 0 vddd 0 sg13g2_buf_2

* SC phases
* Both switches of every SC resistor are closed through the operating point, so each gate starts at
* vref, and open at 20 ns, so each gate then holds its charge. Both cutoffs lie far below 1 MHz.
vclosed closed 0 dc {vddd} pwl(0 {vddd} 20n {vddd} 20.2n 0)
vopen open 0 dc 0 pwl(0 0 20n 0 20.2n {vddd})
xd_phi1 phi1_0 closed vddd 0 sg13g2_buf_16
xd_phi1b phi1b_0 open vddd 0 sg13g2_buf_16
xd_phi2 phi2_0 closed vddd 0 sg13g2_buf_16
xd_phi2b phi2b_0 open vddd 0 sg13g2_buf_16

* DAC lines, set by the offset search below
vcode4 code4 0 dc 0
vcode3 code3 0 dc 0
vcode2 code2 0 dc 0
vcode1 code1 0 dc 0
vcode0 code0 0 dc 0
vcodeh codeh 0 dc 0
xd_d4 d4 code4 vddd 0 sg13g2_buf_2
xd_d3 d3 code3 vddd 0 sg13g2_buf_2
xd_d2 d2 code2 vddd 0 sg13g2_buf_2
xd_d1 d1 code1 vddd 0 sg13g2_buf_2
xd_d0 d0 code0 vddd 0 sg13g2_buf_2
xd_dh dh codeh vddd 0 sg13g2_buf_2

xch col_a col_b dum vref outp outn q lpb t0 t0b t1 t1b r0 r0b r1 r1b strobe
+ d0 d1 d2 d3 d4 dh vdda 0 channel

* Source stepping reaches the working point at every corner, where the direct iteration and gmin
* stepping fail, so every operating point of the search starts with it.
.options noopiter gminsteps=0

.save v(xch.cb_p) v(xch.cb_n) v(ea0) v(eb0) v(xch.out_a) v(xch.out_b)

.control
* ctrl's offset search on operating points, its comparator taken as the sign of out_a - out_b: from
* code 0, each bit from the top is tried with the half step in and kept while the difference stays
* positive, and the site then runs its code with the half step out
set high = "$&high"
set code = 0
foreach bit 16 8 4 2 1
  let trial = $code + $bit
  set trial = "$&trial"
  let level = $high*(floor(trial/16) - 2*floor(trial/32))
  alter vcode4 dc = $&level
  let level = $high*(floor(trial/8) - 2*floor(trial/16))
  alter vcode3 dc = $&level
  let level = $high*(floor(trial/4) - 2*floor(trial/8))
  alter vcode2 dc = $&level
  let level = $high*(floor(trial/2) - 2*floor(trial/4))
  alter vcode1 dc = $&level
  let level = $high*(trial - 2*floor(trial/2))
  alter vcode0 dc = $&level
  alter vcodeh dc = $high
  op
  if v(xch.out_a) - v(xch.out_b) > 0
    set code = "$trial"
  end
end
let code = $code
let level = $high*(floor(code/16) - 2*floor(code/32))
alter vcode4 dc = $&level
let level = $high*(floor(code/8) - 2*floor(code/16))
alter vcode3 dc = $&level
let level = $high*(floor(code/4) - 2*floor(code/8))
alter vcode2 dc = $&level
let level = $high*(floor(code/2) - 2*floor(code/4))
alter vcode1 dc = $&level
let level = $high*(code - 2*floor(code/2))
alter vcode0 dc = $&level
alter vcodeh dc = 0
echo code_trim = $code

tran 1n $&t_end 0 5n

* trimmed first-stage offset, before the SC switches open
let first_stage = v(xch.out_a) - v(xch.out_b)
meas tran trimmed_v find first_stage at=10n
let trimmed_mv = 1e3*trimmed_v
echo trimmed_mv = $&trimmed_mv

* tone on electrode A alone, two whole periods after two of settling
let tone_from = tone_a_on + 2u
let tone_to = tone_a_on + 4u
let signal = v(xch.cb_p) - v(xch.cb_n)
.include measure/tone.ctl
let out_alone = tone_amp
let signal = v(ea0)
.include measure/tone.ctl
let gate_alone = tone_amp

* the same tone common to both electrodes
let tone_from = tone_common_on + 2u
let tone_to = tone_common_on + 4u
let signal = v(xch.cb_p) - v(xch.cb_n)
.include measure/tone.ctl
let out_common = tone_amp
let signal = v(ea0)
.include measure/tone.ctl
let gate_common = tone_amp

let gain_alone = out_alone/gate_alone
let gain_common = out_common/gate_common
let rejection_db = db(gain_alone/gain_common)
echo gain_alone_vv = $&gain_alone
echo gain_common_vv = $&gain_common
echo rejection_db = $&rejection_db
.endc

.end
