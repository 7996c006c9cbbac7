tune_loop: loop gain of the tune converter, opened between FB and SENSE, over the VTUNE range
.include spice/tune_path/bias_gen.spice
.include spice/tune_path/ring_vco.spice

* Levels span the VTUNE range, 0.15 V to VDD_OSC less 0.15 V. At the top XPR runs out of headroom
* and the loop stops regulating, so there only its gain at DC is read.
.param share=0 vc={0.15 + share * (vdd - 0.3)}

* SUPPLIES AND ENABLE
VDDB vddb 0 {vdd}
VDDR vddr 0 {vdd}
VEN en 0 {vdd}
VTUNE vctrl 0 {vc}

* CONVERTER WITH ITS LOOP OPENED
* The inductor closes the loop at DC and opens it above a few hertz. The converter keeps its real
* load, the master, the choked branch and the ring's starving gates.
Xconverter vddb 0 en vctrl gn fb sense tune_converter
LOPEN fb sense 1G
CDRIVE drive sense 1
VDRIVE drive 0 dc 0 ac 1
Xbias vddb 0 en gn vbp bias_gen
Xring vddr 0 en gn vbp ring ring_vco

.control
foreach share 0 0.1 0.2 0.35 0.5 0.75
  alterparam share=$share
  reset
  ac dec 40 1k 3g
  let loop = -v(fb) / v(sense)
  let gain_db = db(loop)
  let phase_deg = 180 * cph(loop) / pi
  meas ac phase_dc find phase_deg at=1k
  meas ac gain_dc find gain_db at=1k
  meas ac ugf_hz when gain_db=0 fall=1
  meas ac phase_ugf find phase_deg at=ugf_hz
  let margin = 180 + phase_ugf - phase_dc
  echo "tune_loop share $share dc_gain $&gain_dc dB ugf $&ugf_hz Hz margin $&margin deg"
  destroy all
end
alterparam share=1
reset
ac dec 40 1k 3g
let top_gain_db = db(-v(fb) / v(sense))
meas ac top_dc_gain_db find top_gain_db at=1k
.endc

.end
