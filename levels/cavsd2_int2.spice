* Second integrator: samples int1 in p1, integrates with the DAC in p2
.subckt cavsd2_int2 inp inn outp outn vrefp vrefn vcm vcmi
+ p1 p1b p1a p1ab p2 p2b p2a p2ab rp rpb rn rnb vbp vbpc vbnc vbn vdd vss

* INPUT SAMPLING
xinp inp ap p1 p1b vdd vss cavsd2_tgate2
xinn inn an p1 p1b vdd vss cavsd2_tgate2

* DAC
xdacpp vrefp ap rp rpb vdd vss cavsd2_tgate2
xdacpn vrefn ap rn rnb vdd vss cavsd2_tgate2
xdacnp vrefn an rp rpb vdd vss cavsd2_tgate2
xdacnn vrefp an rn rnb vdd vss cavsd2_tgate2

* SAMPLING CAPACITORS
xcsp bp ap sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66  $ 0.5 pF
xcsn bn an sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66  $ 0.5 pF

* RIGHT-PLATE SWITCHES
xholdp bp vcmi p1a vss cavsd2_nswitch2
xholdn bn vcmi p1a vss cavsd2_nswitch2
xsump bp sump p2a vss cavsd2_nswitch2
xsumn bn sumn p2a vss cavsd2_nswitch2

* INTEGRATING CAPACITORS
xcip sump outp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21  $ 1.0 pF
xcin sumn outn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21  $ 1.0 pF

* OTA AND CMFB
xota sumn sump outp outn cmc vbp vbpc vbnc vdd vss cavsd2_ota2
xcmfb outp outn cmc vcm vbn p1 p1b p2 p2b vdd vss cavsd2_cmfb2

* ESTIMATED WIRE LOADS
cwap ap vss 20f
cwan an vss 20f
cwbp bp vss 10f
cwbn bn vss 10f
cwsump sump vss 15f
cwsumn sumn vss 15f
* Ci bottom plate, CMFB and the run to the comparator
cwoutp outp vss 60f
cwoutn outn vss 60f
.ends cavsd2_int2
