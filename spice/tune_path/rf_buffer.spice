.subckt rf_buffer VDD VSS EN IN OUT

* ENABLE INVERTER
XPE enb EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XNE enb EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* SELF-BIASED FIRST STAGE
* The ring's swing is centred 0.1 to 0.25 V above VDD/2 (its lower rail reaches 0.5 V at ff_hot),
* and an inverter reading it directly gave a duty cycle of 15% at OUT. The first stage takes the
* ring through a capacitor and sits at its own threshold.
XCC IN inb cap_cmim w=4.5u l=4.5u                           ; 30 fF
XRF mid1 inb VSS rhigh w=0.5u l=20u b=0                     ; 65 kohm, corner near 70 MHz
XPH hs enb VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2            ; header, the biased stage draws nothing powered down
XP1 mid1 inb hs VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XN1 mid1 inb VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XNPD mid1 enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1       ; OUT low powered down, as before

* DRIVERS
XP2 mid2 mid1 VDD VDD sg13_lv_pmos w=2.8u l=0.13u ng=2      ; a stage biased at its threshold is slow, so the taper is 2.3, then 1.4
XN2 mid2 mid1 VSS VSS sg13_lv_nmos w=1.4u l=0.13u ng=1
XP3 OUT mid2 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2         ; near-rail swing into the PA input at 5 GHz
XN3 OUT mid2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1

.ends rf_buffer
