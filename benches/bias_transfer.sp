* VBP and supply current of bias_gen against a two-transistor replica, VCTRL swept
* The corner's .lib, .temp and vdd lines come first, from lofsweep.bias_figure.
.include ../spice/bias_gen.spice

* SUPPLIES AND CONTROL
VDDB vddb 0 {vdd}
VDDC vddc 0 {vdd}
VEN en 0 {vdd}
VCTRL vctrl 0 0

* CHOKED BIAS
Xbias vddb 0 en vctrl vbp bias_gen

* CLASSIC REPLICA
* Sized as one stage's starving devices in ring_vco, the two NMOS side by side.
XNREP1 vbp_classic vctrl 0 0 sg13_lv_nmos w=4.5u l=0.4u ng=2
XNREP2 vbp_classic vctrl 0 0 sg13_lv_nmos w=2.5u l=0.13u ng=2
XPREP vbp_classic vbp_classic vddc vddc sg13_lv_pmos w=62u l=0.13u ng=31

.csparam vdd_now={vdd}
.control
set wr_singlescale
set wr_vecnames
option numdgt=8
dc VCTRL 0 $&vdd_now 5m
let i_choked = -i(vddb)
let i_classic = -i(vddc)
wrdata bias_transfer.txt v(vbp) v(vbp_classic) i_choked i_classic
.endc

.end
