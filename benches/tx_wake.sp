* whole transmitter waking from an upset park, CW or with the triangle running
.include $ROOT/spice/lofsweep_tx.spice
.include $ROOT/benches/lmatch.spice

.param vtune_v=0.555 data2_v=0.48 trim2=0 trim1=1 trim0=1
.param swept=0 upset=0 ten=200n tstop=730n

* SUPPLIES
VOSC vdd_osc 0 {vdd}
VPA vdd_pa 0 {vdd_pa}

* INPUTS THROUGH THEIR SOURCE RESISTANCES
VEN en_src 0 pwl(0 0 {ten} 0 {ten+1n} {vdd})
REN en_src en 1k
VTU vtune_src 0 {vtune_v}
RTU vtune_src vtune 1k
VT2 trim2_src 0 {trim2*vdd}
RT2 trim2_src trim2 1k
VT1 trim1_src 0 {trim1*vdd}
RT1 trim1_src trim1 1k
VT0 trim0_src 0 {trim0*vdd}
RT0 trim0_src trim0 1k
VDA data_src 0 {swept*data2_v}
RDA data_src data 10k

Xtx vdd_osc vdd_pa 0 en vtune trim2 trim1 trim0 data rfout lofsweep_tx
Xlm rfout load lmatch

* C_int and VCTRL start off the park level in opposite directions, so Cc holds 2 x upset at t = 0.
.ic v(xtx.xsub.tri)={vtune_v+upset} v(xtx.xsub.int)={vtune_v+upset} v(xtx.vctrl)={vtune_v-upset}

.csparam tstop={tstop}
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(en) v(load) v(xtx.vctrl)
tran 20p $&tstop
wrdata tx_wake.txt v(en) v(load) v(xtx.vctrl)
rusage
.endc
