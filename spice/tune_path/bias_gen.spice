.subckt bias_gen VDD VSS EN GN VBP

* CHOKED BRANCH
* XNCTRL copies the master, so VBP follows VDD less the master's gate voltage. Near the top of the
* range GN turns XPTOP off, and VBP falls close to VSS, so the starving PMOS drives the ring's top
* rail nearly to VDD.
XPTOP upper GN VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1     ; chokes the branch at the top of the range
XPCH VBP VBP upper VDD sg13_lv_pmos w=0.15u l=1u ng=1       ; narrow and long, VBP low at the top
XNCTRL VBP GN sc VSS sg13_lv_nmos w=0.36u l=0.5u ng=1       ; copy of the master
XRC sc VSS VSS rppd w=1u l=33u b=0

* POWER-DOWN
XPOFF VBP EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1

.ends bias_gen
