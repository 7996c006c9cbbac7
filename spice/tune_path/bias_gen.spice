.subckt bias_gen VDD VSS EN GN VBP

* CHOKED BRANCH
* XNCTRL copies half the master, so VBP follows VDD less the master's gate voltage. Near the top of the
* range GN turns XPTOP off, and VBP falls close to VSS, so the starving PMOS drives the ring's top
* rail nearly to VDD.
XPTOP upper GN VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1     ; chokes the branch at the top of the range
XPCH VBP VBP upper VDD sg13_lv_pmos w=0.8u l=0.13u ng=1      ; XPS is 125 times this, stronger than the starving NMOS
XNCTRL VBP GN sc VSS sg13_lv_nmos w=1.8u l=0.5u ng=1        ; half the master
XRC sc VSS VSS rppd w=2u l=8.3u b=0

* POWER-DOWN AND KICK
* VBP is parked at VDD and carries the gate of the 100 um XPS. The enable edge kicks it down near
* its running level at the bottom of the range, which its own branch would take 50 ns to reach.
XPOFF VBP EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XPE enb EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XNE enb EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XCK VBP enb cap_cmim w=6u l=6u                              ; 54 fF

.ends bias_gen
