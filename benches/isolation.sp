cavsd2 isolation: int1 drift in cal mode with a live input of each polarity
.include $ROOT/levels/cavsd2_switch.spice
.include $ROOT/levels/cavsd2_int1.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param period=244.140625n tclock=50n
.param preset=0.15
.param vinhalf=0.15 tflip={tclock+11.75*period}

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

* HALF-SCALE INPUT, REVERSED ONCE
* The input is reversed in p2 of cycle 12, and the post script counts the last
* 10 cycles of each polarity. With cal high the input must not reach Cs1.
vinp_s inp_s 0 pwl(0 {0.80+vinhalf} {tflip} {0.80+vinhalf} {tflip+20n} {0.80-vinhalf})
vinn_s inn_s 0 pwl(0 {0.80-vinhalf} {tflip} {0.80-vinhalf} {tflip+20n} {0.80+vinhalf})
rinp inp_s vinp 50
rinn inn_s vinn 50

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
* The operating point is taken with 1e12 H holds, which are open in the transient:
* cmc at the CMFB's switched-capacitor steady state, v(cmc) = outcm - vcm + vbn,
* and the summing nodes at vcmi with int1 at +preset, so the first p2 starts
* from a settled CMFB and int1 then swings symmetrically about zero. The CMFB
* would otherwise take about 80 cycles to charge the 15 pF on cmc.
ecmc cmc_s 0 vol='v(out1p)/2 + v(out1n)/2 - v(vcm) + v(vbn)'
lcmc cmc_s xint1.xcore.cmc 1e6
esump sump_s 0 vol='v(vcmi) + (v(out1p) - v(out1n) - preset)/2'
esumn sumn_s 0 vol='v(vcmi) - (v(out1p) - v(out1n) - preset)/2'
lsump sump_s xint1.xcore.sump 1e6
lsumn sumn_s xint1.xcore.sumn 1e6

.save v(clk) v(d) v(supply) v(refp_s) v(refn_s) v(inp_s) v(inn_s) v(out1p) v(out1n)

.control
tran 1n 5.8u 0 2n
linearize v(clk) v(d) v(supply) v(refp_s) v(refn_s) v(inp_s) v(inn_s) v(out1p) v(out1n)
let clk = v(clk)
let dout = v(d)
let out1 = v(out1p)-v(out1n)
let vref = v(refp_s)-v(refn_s)
let vin = v(inp_s)-v(inn_s)
let vsupply = v(supply)
wrdata isolation.dat clk dout out1 vref vin vsupply
.endc
.end
