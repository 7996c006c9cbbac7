* Sub-carrier trim code changed inside the 200 ns off-time between two bursts
.param vtune_v=0.55 data_v=0.45 code_a=6 code_b=1
.param a2={floor(code_a/4)} a1={floor(code_a/2)-2*floor(code_a/4)} a0={code_a-2*floor(code_a/2)}
.param b2={floor(code_b/4)} b1={floor(code_b/2)-2*floor(code_b/4)} b0={code_b-2*floor(code_b/2)}

* SUPPLY AND INPUTS
* Burst one runs from 10 ns to 3 us, EN is low from 3 us to 3.2 us with the
* code changed at 3.1 us, and burst two runs from 3.2 us to 6.2 us.
VDD vdd 0 {vdd}
Ven enx 0 pwl(0 0 10n 0 11n {vdd} 3u {vdd} 3.001u 0 3.2u 0 3.201u {vdd})
Ren enx en 1k
Vdata datax 0 pwl(0 0 12n 0 22n {data_v})
Rdata datax data 10k
Vtune vtunex 0 {vtune_v}
Rtune vtunex vtune 1k
Vtrim2 trim2x 0 pwl(0 {a2*vdd} 3.1u {a2*vdd} 3.101u {b2*vdd})
Rtrim2 trim2x trim2 1k
Vtrim1 trim1x 0 pwl(0 {a1*vdd} 3.1u {a1*vdd} 3.101u {b1*vdd})
Rtrim1 trim1x trim1 1k
Vtrim0 trim0x 0 pwl(0 {a0*vdd} 3.1u {a0*vdd} 3.101u {b0*vdd})
Rtrim0 trim0x trim0 1k

* BLOCK AND LOAD
Xsc vdd 0 en data trim2 trim1 trim0 vtune vctrl subcarrier
Venvco envcox 0 0
Renvco envcox envco 1k
Xvco vdd vdd vdd 0 envco vctrl out vco_core

* RUN
.option method=gear reltol=1e-4
* A turn is one edge of QQ, counted as the total variation of QQ over VDD.
* Burst two runs away when its swing exceeds 1.5 windows or it turns fewer
* than four times.
.control
save vctrl vdd xsc.qq xsc.vhi xsc.vlo
tran 0.1n 6.2u 0 0.3n
let edges = abs(deriv(v(xsc.qq))) / v(vdd)
let window = v(xsc.vhi) - v(xsc.vlo)
meas tran hi1 max v(vctrl) from=1u to=3u
meas tran lo1 min v(vctrl) from=1u to=3u
meas tran turns1 integ edges from=10n to=3u
meas tran window1 avg window from=1u to=3u
meas tran hi2 max v(vctrl) from=4.2u to=6.2u
meas tran lo2 min v(vctrl) from=4.2u to=6.2u
meas tran turns2 integ edges from=3.2u to=6.2u
meas tran window2 avg window from=4.2u to=6.2u
let pp1_mv = (hi1 - lo1) * 1e3
let pp2_mv = (hi2 - lo2) * 1e3
let window1_mv = window1 * 1e3
let window2_mv = window2 * 1e3
print pp1_mv turns1 window1_mv pp2_mv turns2 window2_mv
let runaway = (pp2_mv gt 1.5 * window2_mv) + (turns2 lt 4)
print runaway
if runaway gt 0
  echo "Error: burst two runs away after the code change"
end
.endc
