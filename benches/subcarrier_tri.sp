* Sub-carrier triangle on the real VCTRL load, for the deviation and tx_main commands
.param vtune_v=0.65 data_v=0.6 trim2=1 trim1=0 trim0=0 tstop=8u

* SUPPLY AND INPUTS
VDD vdd 0 {vdd}
Ven enx 0 pwl(0 0 10n 0 11n {vdd})
Ren enx en 1k
Vdata datax 0 pwl(0 0 12n 0 22n {data_v})
Rdata datax data 10k
Vtune vtunex 0 {vtune_v}
Rtune vtunex vtune 1k
Vtrim2 trim2x 0 pwl(0 0 1n {trim2*vdd})
Rtrim2 trim2x trim2 1k
Vtrim1 trim1x 0 pwl(0 0 1n {trim1*vdd})
Rtrim1 trim1x trim1 1k
Vtrim0 trim0x 0 pwl(0 0 1n {trim0*vdd})
Rtrim0 trim0x trim0 1k

* BLOCK AND LOAD
Xsc vdd 0 en data trim2 trim1 trim0 vtune vctrl subcarrier
Venvco envcox 0 0
Renvco envcox envco 1k
Xvco vdd vdd vdd 0 envco vctrl out vco_core

* RUN
* Gear with reltol 1e-4, the step held to 0.3 ns and 10 Tohm shunts on every
* node. Without any one of them a comparator decision now and then stops
* ngspice with "timestep too small" (on DATA with gear alone). The shunts move
* the comparator inputs by under 0.1 mV in 100 us.
.option method=gear reltol=1e-4 rshunt=1e13
.csparam tstop_run={tstop}
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
save vctrl vdd#branch
tran 0.1n $&tstop_run 0 0.3n
wrdata subcarrier_tri.txt v(vctrl) i(vdd)
rusage
.endc
