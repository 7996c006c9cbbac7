* ring, extracted by Magic
.subckt vco_core VDDR VSS OUT
X1 xring_out2 xring_one xring_top VDDR sg13_lv_pmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.13u
X2 ring xring_out2 xring_top VDDR sg13_lv_pmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.13u
X3 OUT ring VDDR VDDR sg13_lv_pmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.13u
Cw0 VSS xring_one 2.0e-15
Cw1 xring_one VDDR 0.5e-15
Cw2 xring_one xring_out2 1.2e-15
Cw3 xring_out2 VSS 1.8e-15
Cw4 ring VSS 2.5e-15
Cw5 ring OUT
+ 0.25f
Cw6 xring_out2 ring 0.4e-15
Cw7 ring xring_one 0.3e-15
Cw8 VSS ring 0.5e-15
.ends vco_core
