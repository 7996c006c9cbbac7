* Sub-carrier PTAT reference start-up from the zero-current state
.param vtune_v=0.6 data_v=0.6

* SUPPLY AND INPUTS
* The supply ramps with EN low, so the block starts from its own powered-down
* state (VP at VDD, VN at VSS, no current) and not from an operating point.
VDD vdd 0 pwl(0 0 100n {vdd})
Ven enx 0 pwl(0 0 300n 0 301n {vdd})
Ren enx en 1k
Vdata datax 0 {data_v}
Rdata datax data 10k
Vtune vtunex 0 {vtune_v}
Rtune vtunex vtune 1k
Xsc vdd 0 en data 0 0 0 vtune vctrl subcarrier

* BLOCK AND LOAD
Venvco envcox 0 0
Renvco envcox envco 1k
Xvco vdd vdd vdd 0 envco vctrl out vco_core

* RUN
* The reference current is the drain current of the unit diode XMN1, the only
* device that carries it alone. The supply branch also carries the string,
* the pump and the comparator, which start at their own times.
.control
save @n.xsc.xref.xmn1.nsg13_lv_nmos[ids] vctrl
tran 0.1n 2.3u 0 0.3n
let iref = @n.xsc.xref.xmn1.nsg13_lv_nmos[ids]
meas tran iref_final avg iref from=2.2u to=2.3u
let iref_final_ua = iref_final * 1e6

* A reference still in its zero-current state must not pass on its own final
* current. Below 0.3 uA, under half the least running current over the
* corners (0.73 uA at ss_cold), start_ns is the run's 2000 ns after the edge.
if iref_final < 0.3e-6
  echo "note: the reference never leaves its zero-current state"
  let start_ns = 2000
else
  let i90 = 0.9 * iref_final
  meas tran t90 when iref=i90 rise=1 from=300n
  let start_ns = (t90 - 300n) * 1e9
end
print start_ns iref_final_ua
.endc
