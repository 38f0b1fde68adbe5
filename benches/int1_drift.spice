* Bench side of int1 alone in cal mode, shared by the offset, isolation and trim
* decks. The including deck sets period and tclock, drives vinp, vinn and trim0
* to trim5, and presets cmc and the summing nodes.

* SOLVER
* KLU in place of the default sparse solver gave the same drift offsets to
* 1 nV in nominal runs at tt, ss_hot and ss_cold of commit e7d6798, and the
* offset run at tt took 9.0 s in place of 11.0 s.
.options klu

* SUPPLY AND REFERENCES
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
cboard vdd 0 1n
vbench bench 0 {vdd}
vrefp_s refp_s 0 1.10
vrefn_s refn_s 0 0.50
vcm_s cm_s 0 0.80
vcmi_s cmi_s 0 0.45
rrefp refp_s vrefp 50
rrefn refn_s vrefn 50
rcm cm_s vcm 50
rcmi cmi_s vcmi 50
ibias vdd ibias 10u
rbias vdd ibias 10meg

* CLOCK
vclock_s clock_s 0 pulse(0 {vdd} {tclock} 200p 200p {period/2-200p} {period})
xclockbuf clock_s 0 0 bench bench clk sky130_fd_sc_hd__buf_4

* BIT
* d rises 20 ns after the first clock edge and toggles every cycle, as the latch
* would, so int1 steps down and up by half of vref in alternate p2 phases
vbit_s bit_s 0 pulse(0 {vdd} {tclock+20n} 200p 200p {period-200p} {2*period})
xbitbuf bit_s 0 0 bench bench d sky130_fd_sc_hd__buf_1
xbitinv d 0 0 bench bench db sky130_fd_sc_hd__inv_1

* CAL HIGH
rcal cal bench 1k

* INT1 WITH ITS DRIVERS
xclk clk p1 p1b p1a p1ab p2 p2b p2a p2ab vdd 0 cavsd2_clkgen
xbias ibias vbp vbpc vbnc vbn vdd 0 cavsd2_bias
xdacsw d db p1 p2 cal rp rpb rn rnb cp cpb en vdd 0 cavsd2_dacsw
xint1 vinp vinn out1p out1n vrefp vrefn vcm vcmi
+ p1 p1b p1a p1ab p2 p2b p2a p2ab rp rpb rn rnb cp cpb en
+ trim0 trim1 trim2 trim3 trim4 trim5 vbp vbpc vbnc vbn vdd 0 cavsd2_int1

* LOAD
* int2's input and DAC switches and Cs2, with Cs2's far side at vcmi in place of
* int2's summing node
xin2p out1p a2p p1 p1b vdd 0 cavsd2_tgate2
xin2n out1n a2n p1 p1b vdd 0 cavsd2_tgate2
xref2pp vrefp a2p rp rpb vdd 0 cavsd2_tgate2
xref2pn vrefn a2p rn rnb vdd 0 cavsd2_tgate2
xref2np vrefn a2n rp rpb vdd 0 cavsd2_tgate2
xref2nn vrefp a2n rn rnb vdd 0 cavsd2_tgate2
xcs2p b2p a2p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcs2n b2n a2n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xhold2p b2p vcmi p1a 0 cavsd2_nswitch2
xhold2n b2n vcmi p1a 0 cavsd2_nswitch2
xsum2p b2p vcmi p2a 0 cavsd2_nswitch2
xsum2n b2n vcmi p2a 0 cavsd2_nswitch2
cwa2p a2p 0 20f
cwa2n a2n 0 20f
cwb2p b2p 0 10f
cwb2n b2n 0 10f
