* ring, extracted by Magic
.subckt vco_core VDDR VSS OUT
X0 xring_out1 ring xring_top VDDR sg13_lv_pmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.13u
X1 xring_out2 xring_out1 xring_top VDDR sg13_lv_pmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.13u
X2 ring xring_out2 xring_top VDDR sg13_lv_pmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.13u
X3 OUT ring VDDR VDDR sg13_lv_pmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.13u
Cw0 VSS xring_out1 2.0e-15
Cw1 xring_out1 VDDR 0.5e-15
Cw1 xring_out1 VD
