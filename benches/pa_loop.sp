pa_loop: loop gain of the output stage's mean-current bias, opened between COPY and SENSE

.include benches/lmatch.spice

* SUPPLY AND ENABLE
VPA vpa 0 {vdd_pa}
VEN en_src 0 {vdd}
REN en_src en 1k

* STAGE, UNDRIVEN, WITH THE LOOP OPENED
* Without drive the loop has its most gain, which is the state it meets on every enable edge
* before the carrier arrives. The inductor closes the loop at DC and opens it above a few hertz.
RIN in 0 300
Xstage vpa 0 en in rfout copy sense pa_stage
XLM rfout load lmatch
LOPEN copy sense 1G
CDRIVE drive sense 1
VDRIVE drive 0 dc 0 ac 1

* THE SAME STAGE CLOSED
* Its current must equal the opened stage's, which shows that the break leaves the bias point alone.
VPB vpb 0 {vdd_pa}
RINB inb 0 300
XPB vpb 0 en inb rfoutb pa
XLMB rfoutb loadb lmatch

.control
op
let ipa_open_ua = -i(vpa) * 1e6
let ipa_closed_ua = -i(vpb) * 1e6
print ipa_open_ua ipa_closed_ua
ac dec 40 10k 20g
let loop = -v(copy) / v(sense)
let gain_db = db(loop)
let phase_deg = 180 * cph(loop) / pi
meas ac dc_gain_db find gain_db at=10k
meas ac ugf_hz when gain_db=0 fall=1
meas ac phase_ugf find phase_deg at=ugf_hz
meas ac f180_hz when phase_deg=-180 fall=1
meas ac gain_f180 find gain_db at=f180_hz
let pm_deg = 180 + phase_ugf
let gm_db = -gain_f180
let ugf_mhz = ugf_hz / 1e6
print pm_deg gm_db ugf_mhz
.endc

.end
