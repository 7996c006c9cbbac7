.subckt ring_vco VDD VSS EN VCTRL VBP OUT

* ENABLE INVERTER
XPEN enb EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1         ; two small gates, no speed needed
XNEN enb EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* STAGE 1
XPS1 top1 VBP VDD VDD sg13_lv_pmos w=62u l=0.13u ng=31       ; starving PMOS, near-rail drive at the top of the window
XP1 out1 OUT top1 VDD sg13_lv_pmos w=7u l=0.13u ng=4         ; 2.5x the NMOS for even edges
XN1 out1 OUT bottom1 VSS sg13_lv_nmos w=2.8u l=0.13u ng=1     ; sets the unstarved speed
XNS1 bottom1 VCTRL VSS VSS sg13_lv_nmos w=4.5u l=0.4u ng=2   ; long L has the lower VT here, straight tune curve
XNF1 bottom1 VCTRL VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=2  ; short L turns on late, lifts the top at ss
XNB1 bottom1 EN VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1     ; bleed, floor of the tune curve

* STAGE 2
XPS2 top2 VBP VDD VDD sg13_lv_pmos w=62u l=0.13u ng=31
XP2 out2 out1 top2 VDD sg13_lv_pmos w=7u l=0.13u ng=4
XN2 out2 out1 bottom2 VSS sg13_lv_nmos w=2.8u l=0.13u ng=1
XNS2 bottom2 VCTRL VSS VSS sg13_lv_nmos w=4.5u l=0.4u ng=2
XNF2 bottom2 VCTRL VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=2
XNB2 bottom2 EN VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1

* STAGE 3
XPS3 top3 VBP VDD VDD sg13_lv_pmos w=62u l=0.13u ng=31
XP3 OUT out2 top3 VDD sg13_lv_pmos w=7u l=0.13u ng=4
XN3 OUT out2 bottom3 VSS sg13_lv_nmos w=2.8u l=0.13u ng=1
XNS3 bottom3 VCTRL VSS VSS sg13_lv_nmos w=4.5u l=0.4u ng=2
XNF3 bottom3 VCTRL VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=2
XNB3 bottom3 EN VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1

* POWER-DOWN STATE
* The starving PMOS are off with VBP at VDD, so these two set the ring without a fight.
XPUP OUT EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1         ; node driving the buffer high
XNDN out2 enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1       ; node before it low

.ends ring_vco
