.subckt tune_converter VDD VSS EN VCTRL GN FB SENSE

* ENABLE INVERTER
XPE enb EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XNE enb EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* REFERENCE
* Only the amplifier's tails, its followers and the floor hang on it, so its spread over the corners
* (about two times) never reaches the carrier.
XPB pb pb VDD VDD sg13_lv_pmos w=1u l=2u ng=1               ; about 0.26 uA at tt
XRB pb rb VSS rhigh w=0.5u l=680u b=0                       ; 2.2 Mohm
XNBF rb EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1         ; footer, opens the reference when EN is low
XPBOFF pb EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XCPB pb enb cap_cmim w=4u l=4u                              ; kick, the diode alone needs 150 ns at ss_cold
XPNB nb pb VDD VDD sg13_lv_pmos w=0.5u l=2u ng=1
XNNB nb nb VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1          ; tails run at twice this branch
XNBOFF nb enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* PAIR A, DIRECT
* Serves the upper part of the range, where the NMOS pair has headroom above its tail.
XNTA ta nb VSS VSS sg13_lv_nmos w=1u l=2u ng=1
XNA1 d1 SENSE ea1 VSS sg13_lv_nmos w=2u l=0.5u ng=1
XNA2 d2 VCTRL ea2 VSS sg13_lv_nmos w=2u l=0.5u ng=1
XRA1 ea1 ta VSS rhigh w=0.5u l=45u b=0                      ; degeneration, slew rate at low gm
XRA2 ea2 ta VSS rhigh w=0.5u l=45u b=0

* PAIR B, SHIFTED UP ONE VSG
* Serves the bottom of the range. The two followers match, so their drops cancel.
XPF1 fd SENSE s1 s1 sg13_lv_pmos w=1u l=0.5u ng=1           ; own NWell on its source
XPF2 fd VCTRL s2 s2 sg13_lv_pmos w=1u l=0.5u ng=1
XNFD fd EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1          ; footer, the parked followers draw nothing
XPK1 s1 pb VDD VDD sg13_lv_pmos w=0.5u l=2u ng=1
XPK2 s2 pb VDD VDD sg13_lv_pmos w=0.5u l=2u ng=1
XPU1 s1 EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1        ; followers start high and fall fast
XPU2 s2 EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XNTB tb nb VSS VSS sg13_lv_nmos w=1u l=2u ng=1
XNB1 d1 s1 eb1 VSS sg13_lv_nmos w=2u l=0.5u ng=1
XNB2 d2 s2 eb2 VSS sg13_lv_nmos w=2u l=0.5u ng=1
XRB1 eb1 tb VSS rhigh w=0.5u l=45u b=0
XRB2 eb2 tb VSS rhigh w=0.5u l=45u b=0

* MIRROR LOAD
XPL1 d1 d1 VDD VDD sg13_lv_pmos w=1u l=1u ng=1
XPL2 d2 d1 VDD VDD sg13_lv_pmos w=1u l=1u ng=1
XPD2 d2 EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1         ; output stage off when EN is low

* OUTPUT STAGE
* XPR forces SENSE to VCTRL across R, so its current is VCTRL / R with no threshold in it,
* and XPM hands the same current to the master.
XPR FB d2 VDD VDD sg13_lv_pmos w=14u l=0.35u ng=2           ; wide, for headroom at the top at ss_cold
XPM GN d2 VDD VDD sg13_lv_pmos w=28u l=0.35u ng=4           ; twice XPR, the master takes 1/50 of the ring
XR FB VSS VSS rppd w=0.5u l=154u b=0                        ; 78 kohm, rppd for its tight corner

* COMPENSATION
* The dominant pole sits on the output PMOS gates. A Miller capacitor to FB would draw its current
* through XPR, and XPM would copy it into the master, so the carrier would follow dVCTRL/dt.
* Most of it returns to enb, so the enable edge kicks d2 from VDD near its running level. All of it
* on enb kicked d2 0.13 V too far, and FB overshot to 1 V at ss_cold.
XCC d2 enb cap_cmim w=7u l=7u                               ; 74 fF
XCV d2 VDD cap_cmim w=3u l=3u                               ; 14 fF

* WAKE BOOST
* For about 60 ns after EN rises, XNXA and XNXB add several microamperes to the tails, so the
* amplifier slews the gates of XPR and XPM to their running level. bst charges through XRBS, and
* boost follows EN until bst passes a threshold.
XCB bst VSS cap_cmim w=8u l=8u
XRBS VDD rbs VSS rhigh w=0.5u l=120u b=0
XPRB rbs enb bst VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XNBR bst enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1        ; empties bst while EN is low
XPBS boost bst EN VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XNBS boost bst VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XNXA ta boost VSS VSS sg13_lv_nmos w=0.3u l=2u ng=1
XNXB tb boost VSS VSS sg13_lv_nmos w=0.3u l=2u ng=1

* FLOOR
XPF GN pb VDD VDD sg13_lv_pmos w=0.15u l=4u ng=1           ; keeps the bias ratio at the bottom of the range

* MASTER
* One fiftieth of the ring's starving NMOS, with the same length and degeneration. At 1/100 its
* conductance against the 0.8 pF of starving gates on GN made a pole near 12 MHz.
XM GN GN sm VSS sg13_lv_nmos w=3.6u l=0.5u ng=1
XRM sm VSS VSS rppd w=4u l=8.3u b=0                         ; 17 times XRD
XNGOFF GN enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

.ends tune_converter
