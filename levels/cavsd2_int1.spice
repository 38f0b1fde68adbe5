* First integrator: the drawn core with the schematic trim DAC at its folding nodes
.subckt cavsd2_int1 vinp vinn outp outn vrefp vrefn vcm vcmi
+ p1 p1b p1a p1ab p2 p2b p2a p2ab rp rpb rn rnb cp cpb en
+ t0 t1 t2 t3 t4 t5 vbp vbpc vbnc vbn vdd vss

xcore vinp vinn outp outn vrefp vrefn vcm vcmi
+ p1 p1b p1a p2 p2b p2a rp rpb rn rnb cp cpb en foldp foldn vbp vbpc vbnc vbn vdd vss cavsd2_int1core
xtrim t0 t1 t2 t3 t4 t5 foldp foldn vbp vbpc vdd vss cavsd2_trimdac

* ESTIMATED WIRE LOADS
* Folding-node run to the trim DAC, and the output run to int2
cwfoldp foldp vss 20f
cwfoldn foldn vss 20f
cwoutp outp vss 60f
cwoutn outn vss 60f
.ends cavsd2_int1
