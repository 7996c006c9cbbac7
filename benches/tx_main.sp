* whole transmitter from power-down, DATA stepped to its sub-carrier level
.include $ROOT/spice/lofsweep_tx.spice
.include $ROOT/benches/lmatch.spice

.param vtune_v=0.65 data_v=0 tdata=280n trim2=0 trim1=1 trim0=1 tstop=1000n ten=5n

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
VDA data_src 0 pwl(0 0 {tdata} 0 {tdata+10n} {data_v})
RDA data_src data 10k

Xtx vdd_osc vdd_pa 0 en vtune trim2 trim1 trim0 data rfout lofsweep_tx
Xlm rfout load lmatch

.csparam tstop={tstop}
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(en) v(load) v(xtx.vctrl) i(vosc) i(vpa)
tran 10p $&tstop
wrdata tx_main.txt v(en) v(load) v(xtx.vctrl) i(vosc) i(vpa)
rusage
.endc
