* Bench side of int1 alone in cal mode, shared by the offset and isolation decks.
* The including deck sets period, tclock and preset and drives vinp and vinn.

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

* INT1 WITH ITS DRIVERS, TRIM AT 32
xclk clk p1 p1b p1a p1ab p2 p2b p2a p2ab vdd 0 cavsd2_clkgen
xbias ibias vbp vbpc vbnc vbn vdd 0 cavsd2_bias
xdacsw d db p1 p2 cal rp rpb rn rnb cp cpb en vdd 0 cavsd2_dacsw
xint1 vinp vinn out1p out1n vrefp vrefn vcm vcmi
+ p1 p1b p1a p1ab p2 p2b p2a p2ab rp rpb rn rnb cp cpb en
+ 0 0 0 0 0 vdd vbp vbpc vbnc vbn vdd 0 cavsd2_int1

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

* PRESET
* The operating point is taken with bench switches that open 1 ns into the
* transient and hold
* cmc at the CMFB's switched-capacitor steady state, v(cmc) = outcm - vcm + vbn,
* and the summing nodes at vcmi with int1 at +preset, so the first p2 starts
* from a settled CMFB and int1 then swings symmetrically about zero. The CMFB
* would otherwise take about 80 cycles to charge the 15 pF on cmc. Inductor
* holds of 1e6 H stalled the first time step in 6 of 80 samples.
vrelease release 0 pwl(0 1 1n 1 2n 0)
.model hold sw vt=0.5 vh=0.1 ron=1k roff=1e15
ecmc cmc_s 0 vol='v(out1p)/2 + v(out1n)/2 - v(vcm) + v(vbn)'
scmc cmc_s xint1.xcore.cmc release 0 hold
esump sump_s 0 vol='v(vcmi) + (v(out1p) - v(out1n) - preset)/2'
esumn sumn_s 0 vol='v(vcmi) - (v(out1p) - v(out1n) - preset)/2'
ssump sump_s xint1.xcore.sump release 0 hold
ssumn sumn_s xint1.xcore.sumn release 0 hold

