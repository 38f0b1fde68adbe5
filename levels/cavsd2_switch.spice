* INT1 REFERENCE AND CAL SWITCH
* Cs1 left plate (1.6 pF) to vrefp, vrefn or vcm. At ss_cold 1.33 kohm at
* worst (0.9 V), so R.C is 2.1 ns against 4 ns. Wider than the 10/10 gate,
* because the p2a switch adds its own Ron in series.
.subckt cavsd2_tgate1 a b on onb vdd vss
xmn a on b vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmp a onb b vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends cavsd2_tgate1

* INT1 RIGHT-PLATE SWITCH
* Cs1 right plate (1.6 pF) to vcmi on p1a or to the OTA1 summing node on p2a.
* At ss_cold 0.48 kohm at worst over 0.3 to 0.6 V, so R.C is 0.77 ns.
.subckt cavsd2_nswitch1 a b on vss
xmn a on b vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends cavsd2_nswitch1

* INT2 INPUT AND REFERENCE SWITCH
* int1 output (0.39 to 1.21 V) or a reference onto Cs2 (0.5 pF). At ss_cold
* 4.25 kohm at worst (0.87 V), so R.C is 2.1 ns. The pmos is the weaker half
* at the upper end of the swing, so it is made wider.
.subckt cavsd2_tgate2 a b on onb vdd vss
xmn a on b vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp a onb b vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends cavsd2_tgate2

* INT2 RIGHT-PLATE SWITCH
* Cs2 right plate (0.5 pF) at vcmi. At ss_cold 1.07 kohm at worst over 0.3 to
* 0.6 V, so R.C is 0.54 ns.
.subckt cavsd2_nswitch2 a b on vss
xmn a on b vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends cavsd2_nswitch2
