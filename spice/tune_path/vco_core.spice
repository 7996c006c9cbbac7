.include tune_converter.spice
.include bias_gen.spice
.include ring_vco.spice
.include rf_buffer.spice

.subckt vco_core VDDB VDDR VDDF VSS EN VCTRL OUT
Xconverter VDDB VSS EN VCTRL gn fb fb tune_converter
Xbias VDDB VSS EN gn vbp bias_gen
Xring VDDR VSS EN gn vbp ring ring_vco
Xbuffer VDDF VSS EN ring OUT rf_buffer
.ends vco_core
