pa_start: wake of the output stage and its reference from the zero-current state

.include benches/lmatch.spice

* SUPPLY AND ENABLE
* VDD_PA ramps while EN is low. The enable inverter then holds the reference off as every node
* rises from 0 V, and only the start-up circuit can leave the zero-current state after the edge.
VPA vpa 0 pwl(0 0 20n {vdd_pa})
VEN en_src 0 pwl(0 0 200n 0 201n {vdd})
REN en_src en 1k

* STAGE
RIN in 0 300                    ; rf_buffer output, low in power-down
XPA vpa 0 en in rfout pa
XLM rfout load lmatch

* SECOND STAGE, STARTED IN ITS RUNNING STATE
* Enabled throughout, with its reference preset near the running point, so its current is the one
* that the first stage must reach.
VPB vpb 0 {vdd_pa}
VENB enb_src 0 {vdd}
RENB enb_src enb 1k
RINB inb 0 300
XPB vpb 0 enb inb rfoutb pa
XLMB rfoutb loadb lmatch
.ic v(enb)={vdd} v(xpb.xstage.vn)=0.48 v(xpb.xstage.vp)={vdd_pa-0.62} v(xpb.xstage.vs)=0.07

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(en) i(vpa) i(vpb)
tran 0.1n 1u
wrdata pa_start.txt v(en) i(vpa) i(vpb)
.endc

.end
