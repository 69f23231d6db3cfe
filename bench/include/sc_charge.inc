* SC resistors' equivalent R from the charge into gates held dv above (vap, vbp) and below (van, vbn)
* their reference, over whole 100 ns periods from tstart to tstop

* Charge is integrated on 1 F inside the simulator: a .meas integ of the
* switching spikes moved path B by 4% with the time step, this does not.
fqap 0 qap vap 1
cqap qap 0 1
fqan 0 qan van 1
cqan qan 0 1
fqbp 0 qbp vbp 1
cqbp qbp 0 1
fqbn 0 qbn vbn 1
cqbn qbn 0 1

.meas tran qap0 find v(qap) at={tstart}
.meas tran qap1 find v(qap) at={tstop}
.meas tran qan0 find v(qan) at={tstart}
.meas tran qan1 find v(qan) at={tstop}
.meas tran qbp0 find v(qbp) at={tstart}
.meas tran qbp1 find v(qbp) at={tstop}
.meas tran qbn0 find v(qbn) at={tstart}
.meas tran qbn1 find v(qbn) at={tstop}
.meas tran vref_v find v(vref) at={tstart}

* R = 2 dv / (I(+dv) - I(-dv)), fc = 1 / (2 pi R ce)
.meas tran csw_a_ff param='((qan1-qan0)-(qap1-qap0))/((tstop-tstart)*1e7*2*dv)*1e15'
.meas tran csw_b_ff param='((qbn1-qbn0)-(qbp1-qbp0))/((tstop-tstart)*1e7*2*dv)*1e15'
.meas tran fc_low_hz param='((qan1-qan0)-(qap1-qap0))/((tstop-tstart)*2*dv*6.2831853*ce)'
.meas tran fc_high_hz param='((qbn1-qbn0)-(qbp1-qbp0))/((tstop-tstart)*2*dv*6.2831853*ce)'

* Gate offset at which the pumped charge balances the resistor: the mean of the two runs' currents
* times the path's R from above. The period and the window cancel, so only the charges remain.
.meas tran offset_a_mv param='dv*((qap1-qap0)+(qan1-qan0))/((qan1-qan0)-(qap1-qap0))*1e3'
.meas tran offset_b_mv param='dv*((qbp1-qbp0)+(qbn1-qbn0))/((qbn1-qbn0)-(qbp1-qbp0))*1e3'
