* cavsd2 modulator: clock, bias, both integrators, comparator, latch and DAC drive
.subckt cavsd2_top vdd vss clk vinp vinn vrefp vrefn vcm vcmi ibias
+ trim0 trim1 trim2 trim3 trim4 trim5 cal dout doutb

* CLOCK AND BIAS
xclk clk p1 p1b p1a p1ab p2 p2b p2a p2ab vdd vss cavsd2_clkgen
xbias ibias vbp vbpc vbnc vbn vdd vss cavsd2_bias

* INTEGRATORS
xint1 vinp vinn out1p out1n vrefp vrefn vcm vcmi
+ p1 p1b p1a p1ab p2 p2b p2a p2ab rp rpb rn rnb cp cpb en
+ trim0 trim1 trim2 trim3 trim4 trim5 vbp vbpc vbnc vbn vdd vss cavsd2_int1
xint2 out1p out1n out2p out2n vrefp vrefn vcm vcmi
+ p1 p1b p1a p1ab p2 p2b p2a p2ab rp rpb rn rnb vbp vbpc vbnc vbn vdd vss cavsd2_int2

* QUANTIZER AND DAC DRIVE
xcomp out2p out2n p1 setp resetn vdd vss cavsd2_comp
xlatch setp resetn dout doutb vdd vss cavsd2_latch
xdacsw dout doutb p1 p2 cal rp rpb rn rnb cp cpb en vdd vss cavsd2_dacsw

* ESTIMATED WIRE LOADS
* Phase lines run the length of both integrators
cwp1 p1 vss 60f
cwp1b p1b vss 60f
cwp1a p1a vss 60f
cwp1ab p1ab vss 60f
cwp2 p2 vss 60f
cwp2b p2b vss 60f
cwp2a p2a vss 60f
cwp2ab p2ab vss 60f
cwrp rp vss 50f
cwrpb rpb vss 50f
cwrn rn vss 50f
cwrnb rnb vss 50f
cwbp vbp vss 30f
cwbpc vbpc vss 30f
cwbnc vbnc vss 30f
cwbn vbn vss 30f
.ends cavsd2_top
