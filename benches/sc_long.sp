* Sub-carrier long burst: triangle swing at the start and the end of 100 us
.param vtune_v=0.45 data_v=0.12 trim2=0 trim1=1 trim0=1

* SUPPLY AND INPUTS
* Meant for ff_hot, where the comparator inputs leak most. Code 3 with DATA
* near its 0.5 MHz level there (0.12 V).
VDD vdd 0 {vdd}
Ven enx 0 pwl(0 0 10n 0 11n {vdd})
Ren enx en 1k
Vdata datax 0 pwl(0 0 12n 0 22n {data_v})
Rdata datax data 10k
Cdata data 0 1p
Vtune vtunex 0 {vtune_v}
Rtune vtunex vtune 1k
Vtrim2 trim2x 0 {trim2*vdd}
Rtrim2 trim2x trim2 1k
Vtrim1 trim1x 0 {trim1*vdd}
Rtrim1 trim1x trim1 1k
Vtrim0 trim0x 0 {trim0*vdd}
Rtrim0 trim0x trim0 1k

* BLOCK AND LOAD
Xsc vdd 0 en data trim2 trim1 trim0 vtune vctrl subcarrier
Venvco envcox 0 0
Renvco envcox envco 1k
Xvco vdd vdd vdd 0 envco vctrl out vco_core

* RUN
* Trap stops with "timestep too small" after some 17 us at ff_hot, and gear
* alone after some 12 us. The 10 Tohm shunts on every node let it through, and
* they move the comparator inputs by under 0.1 mV in 100 us. Cdata gives the
* DATA drive a 10 ns edge, and without it gear stopped at 57 us on DATA.
.option method=gear reltol=1e-4 rshunt=1e13
.control
save vctrl
tran 0.1n 100u 0 0.3n
meas tran hi_first max v(vctrl) from=2u to=12u
meas tran lo_first min v(vctrl) from=2u to=12u
meas tran hi_last max v(vctrl) from=90u to=100u
meas tran lo_last min v(vctrl) from=90u to=100u
let pp_first_mv = (hi_first - lo_first) * 1e3
let pp_last_mv = (hi_last - lo_last) * 1e3
let pp_change_pct = 100 * (pp_last_mv / pp_first_mv - 1)
print pp_first_mv pp_last_mv pp_change_pct
.endc
