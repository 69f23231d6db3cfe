* electrode interface: per site two 106 pF electrodes on a common cleft, sealed to the bath by rseal
* Nothing sets the gates here: the operating point finds them at vref through the SC switches, with
* each cleft at the bath, which is the equilibrium that the product reaches after its settle wait.

.param rseal=1e6 step0=0 step1=0 step2=0 step_time0=1 step_time1=1 step_time2=1 step_back0=2
.param seal_noisy=1 sig_ac=0
.param tone_a=0 tone_common=0 tone_freq=1meg tone_a_on=0 tone_a_off=1 tone_common_on=0

* common interface noise or tone, in series with every seal
vcommon bath 0 dc 0 sin(0 {tone_common} {tone_freq} {tone_common_on})

* site 0
ce_a0 ea0 sa0 106p
vsig0 sa0 ta0 dc 0 ac {sig_ac} pwl(0 0 {step_time0} 0 {step_time0+2n} {step0} {step_back0} {step0} {step_back0+2n} 0)
* the second source cancels the first from tone_a_off on, a whole number of periods later
vtone0 ta0 tb0 dc 0 sin(0 {tone_a} {tone_freq} {tone_a_on})
vtone0_off tb0 cleft0 dc 0 sin(0 {-tone_a} {tone_freq} {tone_a_off})
ce_b0 eb0 cleft0 106p
rseal0 cleft0 bath {rseal} noisy={seal_noisy}

* site 1
ce_a1 ea1 sa1 106p
vsig1 sa1 cleft1 dc 0 pwl(0 0 {step_time1} 0 {step_time1+2n} {step1})
ce_b1 eb1 cleft1 106p
rseal1 cleft1 bath {rseal} noisy={seal_noisy}

* site 2
ce_a2 ea2 sa2 106p
vsig2 sa2 cleft2 dc 0 pwl(0 0 {step_time2} 0 {step_time2+2n} {step2})
ce_b2 eb2 cleft2 106p
rseal2 cleft2 bath {rseal} noisy={seal_noisy}
