tune_curve: vco_core carrier, supply currents and VBP over a VTUNE staircase from power-down
.include spice/pa.spice
.include benches/lmatch.spice

* The first step also holds the wake, so it lasts 150 ns.
.param vlo=0.15 vhi={vdd-0.15} nstep=10 tstep=40n tlead=110n
.csparam tstop={tlead+nstep*tstep}

* SUPPLIES
VDDB vddb 0 {vdd}
VDDR vddr 0 {vdd}
VDDF vddf 0 {vdd}
VDD_PA vdd_pa 0 {vdd_pa}

* ENABLE AND TUNE THROUGH THEIR SOURCE RESISTANCES
VEN en_src 0 pwl(0 0 2n 0 3n {vdd})
REN en_src en 1k
BTUNE vtune 0 v = vlo + (vhi - vlo) * min(max(floor((time - tlead) / tstep), 0), nstep - 1) / (nstep - 1)
RTUNE vtune vctrl 1k

* CORE AND LOAD
Xcore vddb vddr vddf 0 en vctrl out vco_core
Xpa vdd_pa 0 en out rfout pa
Xlm rfout load lmatch

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(vtune) v(vctrl) v(xcore.fb) v(out) v(vddr) v(xcore.vbp) i(vddr) i(vddb) i(vddf)
tran 10p $&tstop
wrdata vco_tune.txt v(vtune) v(out) v(vddr) v(xcore.vbp) i(vddr) i(vddb) i(vddf) v(vctrl) v(xcore.fb)
.endc

.end
