.subckt bias_gen VDD VSS EN VCTRL VBP

* CHOKED BRANCH
* Near the top of the window XPTOP passes almost nothing, and at ss_cold VBP would sit near one
* PMOS threshold for microseconds. XNSINK, long and weak, pulls VBP down there and is a few
* percent of the branch current elsewhere.
XPTOP upper VCTRL VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1         ; chokes the branch at the top of the window
XPCHOKE1 VBP VBP upper upper sg13_lv_pmos w=1.8u l=0.13u ng=1    ; 1:34 into the ring's starving PMOS
XPCHOKE2 lower lower VBP VBP sg13_lv_pmos w=0.5u l=0.13u ng=1    ; narrow, so VBP can fall low at the top
XNCTRL lower VCTRL foot VSS sg13_lv_nmos w=1.3u l=0.4u ng=1      ; same L as the ring's long starving NMOS
XNSINK VBP VCTRL foot VSS sg13_lv_nmos w=0.3u l=5u ng=1         ; long and weak
XNFOOT foot EN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1            ; wide for a small drop in series

* POWER-DOWN
XPOFF VBP EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1            ; lifts 0.3 pF of starving gates in a few ns

* WAKE KICK
* The branch alone needs 25 ns to slew VBP off VDD at the bottom of the window. The falling enb
* couples VBP most of the way to its running level, so the ring runs within 5 ns of the edge.
XPKICK enb EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1           ; swings the kick cap in about 1 ns
XNKICK enb EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XCKICK VBP enb cap_cmim w=9u l=9u                                ; 120 fF against about 0.3 pF on VBP

.ends bias_gen
