.subckt ring_vco VDD VSS EN GN VBP OUT

* RAILS
* The three inverters share one starved rail on each side. XCVG holds the lower rail, so the
* ring's mean current is the starving current and the carrier follows current, not thresholds.
XPS top VBP VDD VDD sg13_lv_pmos w=30u l=0.13u ng=6         ; near-rail drive at the top of the range
XCVG vg VSS cap_cmim w=14u l=14u                            ; 300 fF

* STAGE 1
XP1 out1 OUT top VDD sg13_lv_pmos w=2u l=0.13u ng=2         ; small, the ring's speed at ss is its self-load
XN1 out1 OUT vg VSS sg13_lv_nmos w=1.5u l=0.13u ng=2
XNS1 vg GN s1 VSS sg13_lv_nmos w=12u l=0.5u ng=2            ; 33 times the master
XRD1 s1 VSS VSS rppd w=1u l=1u b=0

* STAGE 2
XP2 out2 out1 top VDD sg13_lv_pmos w=2u l=0.13u ng=2
XN2 out2 out1 vg VSS sg13_lv_nmos w=1.5u l=0.13u ng=2
XNS2 vg GN s2 VSS sg13_lv_nmos w=12u l=0.5u ng=2
XRD2 s2 VSS VSS rppd w=1u l=1u b=0

* STAGE 3
XP3 OUT out2 top VDD sg13_lv_pmos w=2u l=0.13u ng=2
XN3 OUT out2 vg VSS sg13_lv_nmos w=1.5u l=0.13u ng=2
XNS3 vg GN s3 VSS sg13_lv_nmos w=12u l=0.5u ng=2
XRD3 s3 VSS VSS rppd w=1u l=1u b=0

* POWER-DOWN STATE
* Both rails are off, so the ring is parked high. A node pulled low against one pulled high would
* feed the top rail backwards through an inverter PMOS.
XPUP OUT EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1         ; node driving the buffer high
XPUP2 out2 EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1

.ends ring_vco
