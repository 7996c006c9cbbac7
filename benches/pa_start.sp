pa_start: wake of the output stage and its reference from the zero-current state

.include benches/lmatch.spice

* The first run starts from the zero-current state. The second starts near the running state, with
* EN high from the start, and gives the current that the first must reach.
.param forced=0

* SUPPLY AND ENABLE
* VDD_PA ramps while EN is low. The enable inverter then holds the reference off as every node
* rises from 0 V, and only the start-up circuit can leave the zero-current state after the edge.
VPA vpa 0 pwl(0 {forced*vdd_pa} 20n {vdd_pa})
VEN en_src 0 pwl(0 {forced*vdd} 200n {forced*vdd} 201n {vdd})
REN en_src en 1k

* STAGE
RIN in 0 300                    ; rf_buffer output, low in power-down
XPA vpa 0 en in rfout pa
XLM rfout load lmatch

.ic v(xpa.vn)={forced*0.45} v(xpa.vp)={forced*(vdd_pa-0.5)}

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(en) i(vpa)
tran 0.1n 1u uic
wrdata pa_start.txt v(en) i(vpa)
destroy all
alterparam forced=1
reset
tran 0.1n 1u uic
wrdata pa_start_forced.txt v(en) i(vpa)
.endc

.end
