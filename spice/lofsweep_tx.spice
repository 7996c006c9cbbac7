.subckt lofsweep_tx VDD_OSC VDD_PA VSS EN VTUNE TRIM2 TRIM1 TRIM0 DATA RFOUT
Xsub VDD_OSC VSS EN DATA TRIM2 TRIM1 TRIM0 VTUNE VCTRL subcarrier
Xvco VDD_OSC VDD_OSC VDD_OSC VSS EN VCTRL RF vco_core
Xpa VDD_PA VSS EN RF RFOUT pa

* ESTIMATED WIRE LOADS
XW1 VCTRL VSS cparasitic c=6f  ; Cc plate to the starving gates
XW2 RF VSS cparasitic c=4f     ; buffer to PA coupling cap
XW3 EN VSS cparasitic c=8f     ; enable fans out to every block
.ends lofsweep_tx
