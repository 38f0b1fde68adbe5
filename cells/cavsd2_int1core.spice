.subckt cavsd2_int1core vinp vinn outp outn vrefp vrefn vcm vcmi
+ p1 p1b p1a p2 p2b p2a rp rpb rn rnb cp cpb en foldp foldn vbp vbpc vbnc vbn vdd vss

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
* Four 0.4 pF units a side, as drawn in the common-centroid array. Top plate on
* the summing-node side, bottom plate on the driven side.
xcsp0 bp ap sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
xcsp1 bp ap sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
xcsp2 bp ap sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
xcsp3 bp ap sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
xcsn0 bn an sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
xcsn1 bn an sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
xcsn2 bn an sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
xcsn3 bn an sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99

* RIGHT-PLATE SWITCHES
xholdp bp vcmi p1a vss cavsd2_nswitch1
xholdn bn vcmi p1a vss cavsd2_nswitch1
xsump bp sump p2a vss cavsd2_nswitch1
xsumn bn sumn p2a vss cavsd2_nswitch1

* INTEGRATING CAPACITORS
* Eight units a side, top plate on the summing node.
xcip0 sump outp sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
xcip1 sump outp sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
xcip2 sump outp sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
xcip3 sump outp sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
xcip4 sump outp sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
xcip5 sump outp sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
xcip6 sump outp sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
xcip7 sump outp sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
xcin0 sumn outn sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
xcin1 sumn outn sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
xcin2 sumn outn sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
xcin3 sumn outn sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
xcin4 sumn outn sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
xcin5 sumn outn sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
xcin6 sumn outn sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
xcin7 sumn outn sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99

* OTA AND CMFB
* The p-side summing node drives the inverting input, so outp follows vinp.
xota sumn sump outp outn cmc foldp foldn vbp vbpc vbnc vdd vss cavsd2_ota1
xcmfb outp outn cmc vcm vbn p1 p1b p2 p2b vdd vss cavsd2_cmfb1
.ends cavsd2_int1core
