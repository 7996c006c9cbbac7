.subckt rf_buffer VDD VSS EN IN OUT

* ENABLE INVERTER
XPE enb EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XNE enb EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* SELF-BIASED FIRST STAGE
* The ring's swing is centred 0.1 to 0.25 V above VDD/2 (its lower rail reaches 0.5 V at ff_hot),
* and an inverter reading it directly gave a duty cycle of 15% at OUT. The first stage takes the
* ring through a capacitor and sits at its own threshold.
XCC IN inb cap_cmim w=6u l=6u                               ; 54 fF, against the doubled first stage
XRF mid1 inb VSS rhigh w=0.5u l=20u b=0                     ; 65 kohm, corner near 70 MHz
XP1 mid1 inb hs VDD sg13_lv_pmos w=2.4u l=0.13u ng=2        ; follows the 4 GHz drawn ring at ss
XN1 mid1 inb VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1

* HEADER
* All three stages hang on one header, so they share one threshold and the first stage biases
* itself where the second switches. A header on the first stage alone put mid1 below it.
XPH hs enb VDD VDD sg13_lv_pmos w=20u l=0.13u ng=4
XNPD OUT enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1        ; OUT low powered down

* DRIVERS
XP2 mid2 mid1 hs VDD sg13_lv_pmos w=4u l=0.13u ng=2         ; tapers of 1.7 and 1.5 from the first stage
XN2 mid2 mid1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XP3 OUT mid2 hs VDD sg13_lv_pmos w=6u l=0.13u ng=2          ; 80% of VDD_OSC into the PA input near 3.6 GHz at ss
XN3 OUT mid2 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1

.ends rf_buffer
