.subckt ring_vco VDD VSS EN GN VBP OUT

* RAILS
* The three inverters share one starved rail on each side, and both rails are held by a capacitor,
* so the ring's mean current is the starving current and the carrier follows current, not thresholds.
XPS top VBP VDD VDD sg13_lv_pmos w=100u l=0.13u ng=20       ; 60 um lost 4% at the ss top
XCT top VSS cap_cmim w=14u l=14u                            ; 300 fF
XCVG vg VSS cap_cmim w=14u l=14u                            ; 300 fF

* STAGE 1
XP1 out1 OUT top VDD sg13_lv_pmos w=10.5u l=0.13u ng=6      ; smallest with 3.6 GHz at both ss corners alone, starving gates at VDD, under the estimated wiring
XN1 out1 OUT vg VSS sg13_lv_nmos w=7u l=0.13u ng=4
XNS1 vg GN s1 VSS sg13_lv_nmos w=60u l=0.5u ng=10           ; 17 times the master
XRD1 s1 VSS VSS rppd w=8u l=1u b=0

* STAGE 2
XP2 out2 out1 top VDD sg13_lv_pmos w=10.5u l=0.13u ng=6
XN2 out2 out1 vg VSS sg13_lv_nmos w=7u l=0.13u ng=4
XNS2 vg GN s2 VSS sg13_lv_nmos w=60u l=0.5u ng=10
XRD2 s2 VSS VSS rppd w=8u l=1u b=0

* STAGE 3
XP3 OUT out2 top VDD sg13_lv_pmos w=10.5u l=0.13u ng=6
XN3 OUT out2 vg VSS sg13_lv_nmos w=7u l=0.13u ng=4
XNS3 vg GN s3 VSS sg13_lv_nmos w=60u l=0.5u ng=10
XRD3 s3 VSS VSS rppd w=8u l=1u b=0

* POWER-DOWN STATE
* Both rails and every ring node float, held only by leakage. Parking nodes high through pull-ups
* let them feed the 180 um of starving NMOS, 3.1 uA at ff_hot, against 0.36 uA for the floating ring.

.ends ring_vco
