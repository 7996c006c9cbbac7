vco_tune: vco_core carrier and supply currents over a VTUNE staircase, with the PA as its load
.include spice/pa.spice
.include benches/lmatch.spice

* The top of the range sits 0.15 V below VDD_OSC to leave headroom for the triangle.
* The first step is held for tlead more, and spread (0 to below 1) widens the end steps.
.param vlo=0.25 vhi={vdd-0.15} nstep=12 tstep=30n tlead=0 spread=0
.csparam tstop={tlead+nstep*tstep}

* SUPPLIES
VDDB vddb 0 {vdd}
VDDR vddr 0 {vdd}
VDDF vddf 0 {vdd}
VDD_PA vdd_pa 0 {vdd_pa}

* ENABLE AND TUNE THROUGH THEIR SOURCE RESISTANCES
VEN en_src 0 pwl(0 0 2n 0 3n {vdd})
REN en_src en 1k
BTUNE vtune 0 v = vlo + (vhi - vlo) * (min(max(floor((time - tlead) / tstep), 0), nstep - 1) / (nstep - 1)
+ + spread * sin(6.2831853 * min(max(floor((time - tlead) / tstep), 0), nstep - 1) / (nstep - 1)) / 6.2831853)
RTUNE vtune vctrl 1k

* CORE AND LOAD
Xcore vddb vddr vddf 0 en vctrl out vco_core
Xpa vdd_pa 0 en out rfout pa
Xlm rfout load lmatch

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(vtune) v(out) v(vddr) v(xcore.vbp) i(vddr) i(vddb) i(vddf)
tran 10p $&tstop
wrdata vco_tune.txt v(vtune) v(out) v(vddr) v(xcore.vbp) i(vddr) i(vddb) i(vddf)
rusage
.endc

.end
