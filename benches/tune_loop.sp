tune_loop: loop gain of the tune converter, opened between FB and SENSE, over the VTUNE range
.include spice/tune_path/bias_gen.spice
.include spice/tune_path/ring_vco.spice

.param vc=0.15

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
let pm_deg = 360
let ugf_low_mhz = 1e6
let ugf_high_mhz = 0
foreach level 0.15 0.25 0.35 0.5 0.7 0.9
  alterparam vc=$level
  reset
  ac dec 40 1k 3g
  let loop = -v(fb) / v(sense)
  let gain_db = db(loop)
  let phase_deg = 180 * cph(loop) / pi
  meas ac phase_dc find phase_deg at=1k
  meas ac ugf_hz when gain_db=0 fall=1
  meas ac phase_ugf find phase_deg at=ugf_hz
  let margin = 180 + phase_ugf - phase_dc
  echo "tune_loop at $level V: ugf $&ugf_hz Hz, phase margin $&margin degrees"
  let pm_deg = min(pm_deg, margin)
  let ugf_low_mhz = min(ugf_low_mhz, ugf_hz / 1e6)
  let ugf_high_mhz = max(ugf_high_mhz, ugf_hz / 1e6)
end
print pm_deg ugf_low_mhz ugf_high_mhz
.endc

.end
