.include bias_gen.spice
.include ring_vco.spice
.include rf_buffer.spice

.subckt vco_core VDDB VDDR VDDF VSS EN VCTRL OUT
Xbias VDDB VSS EN VCTRL vbp bias_gen
Xring VDDR VSS EN VCTRL vbp ring ring_vco
Xbuffer VDDF VSS ring OUT rf_buffer
.ends vco_core
