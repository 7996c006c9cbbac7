pa_stab: RF pin impedance of the output stage at its running bias

.include benches/lmatch.spice

* RFOUT has no DC path here, and ngspice would fall back to a transient operating point.
* A 1 Tohm shunt on every node gives it one without moving the impedance.
.option rshunt=1e12

* SUPPLIES AND ENABLE
VPA vpa 0 {vdd_pa}
VPB vpb 0 {vdd_pa}
VEN en_src 0 {vdd}
REN en_src en 1k

* PIN ALONE
RIN in 0 300                    ; small-signal output resistance of rf_buffer
XPA vpa 0 en in rfout pa
IPIN 0 rfout dc 0 ac 1

* PIN WITH THE L-MATCH
RIN2 in2 0 300
XPB vpb 0 en in2 rfout2 pa
XLM rfout2 load lmatch
IPIN2 0 rfout2 dc 0 ac 1

.control
op
let ibias_ua = -i(vpa) * 1e6
let vgate_mv = v(xpa.xstage.gate) * 1e3
print ibias_ua vgate_mv
ac dec 200 0.1g 20g
meas ac rezout_min_ohm min vr(rfout)
meas ac rezload_min_ohm min vr(rfout2)
.endc

.end
