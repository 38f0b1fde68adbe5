* First integrator: bootstrapped sampling, cal short, 1-bit DAC, OTA1 with CMFB1 and trim DAC
.subckt cavsd2_int1 vinp vinn outp outn vrefp vrefn vcm vcmi
+ p1 p1b p1a p1ab p2 p2b p2a p2ab rp rpb rn rnb cp cpb en
+ t0 t1 t2 t3 t4 t5 vbp vbpc vbnc vbn vdd vss

* INPUT SAMPLING
xbootp vinp ap p1 p1b en vdd vss cavsd2_swboot
xbootn vinn an p1 p1b en vdd vss cavsd2_swboot

* CAL SHORT
* Replaces the input connection in p1 only, so the DAC keeps running in cal mode.
xcalp vcm ap cp cpb vdd vss cavsd2_tgate1
xcaln vcm an cp cpb vdd vss cavsd2_tgate1

* DAC
xdacpp vrefp ap rp rpb vdd vss cavsd2_tgate1
xdacpn vrefn ap rn rnb vdd vss cavsd2_tgate1
xdacnp vrefn an rp rpb vdd vss cavsd2_tgate1
xdacnn vrefp an rn rnb vdd vss cavsd2_tgate1

* SAMPLING CAPACITORS
* Top plate on the summing-node side, bottom plate on the driven side.
xcsp bp ap sky130_fd_pr__cap_mim_m3_1 w=28.13 l=28.13  $ 1.6 pF
xcsn bn an sky130_fd_pr__cap_mim_m3_1 w=28.13 l=28.13  $ 1.6 pF

* RIGHT-PLATE SWITCHES
xholdp bp vcmi p1a vss cavsd2_nswitch1
xholdn bn vcmi p1a vss cavsd2_nswitch1
xsump bp sump p2a vss cavsd2_nswitch1
xsumn bn sumn p2a vss cavsd2_nswitch1

* INTEGRATING CAPACITORS
xcip sump outp sky130_fd_pr__cap_mim_m3_1 w=39.85 l=39.85  $ 3.2 pF
xcin sumn outn sky130_fd_pr__cap_mim_m3_1 w=39.85 l=39.85  $ 3.2 pF

* OTA, CMFB AND TRIM
* The p-side summing node drives the inverting input, so outp follows vinp.
xota sumn sump outp outn cmc foldp foldn vbp vbpc vbnc vdd vss cavsd2_ota1
xcmfb outp outn cmc vcm vbn p1 p1b p2 p2b vdd vss cavsd2_cmfb1
xtrim t0 t1 t2 t3 t4 t5 foldp foldn vbp vbpc vdd vss cavsd2_trimdac

* ESTIMATED WIRE LOADS
* Cs bottom plate on metal3 over field plus its switch wiring
cwap ap vss 50f
cwan an vss 50f
cwbp bp vss 20f
cwbn bn vss 20f
cwsump sump vss 30f
cwsumn sumn vss 30f
* Ci bottom plate, CMFB and the run to int2
cwoutp outp vss 150f
cwoutn outn vss 150f
.ends cavsd2_int1
