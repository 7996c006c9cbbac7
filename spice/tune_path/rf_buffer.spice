.subckt rf_buffer VDD VSS IN OUT

* THREE INVERTERS
XP1 mid1 IN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1     ; light load on the ring node, 3% on the ss top
XN1 mid1 IN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XP2 mid2 mid1 VDD VDD sg13_lv_pmos w=1.4u l=0.13u ng=2   ; taper of 2.3, then 2.9
XN2 mid2 mid1 VSS VSS sg13_lv_nmos w=0.7u l=0.13u ng=1
XP3 OUT mid2 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2      ; near-rail swing into the PA input at 5 GHz
XN3 OUT mid2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1

.ends rf_buffer
