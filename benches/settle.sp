cavsd2 settle: int1 output 100 ns after a full DAC step, against its final value
.include $ROOT/levels/cavsd2_switch.spice
.include $ROOT/levels/cavsd2_int1.spice
* The drawn core's own configuration supplies only the core, so the deck names
* the schematic cells around it; signoff's copies come first where it has them.
.include $ROOT/cells/cavsd2_clkgen.spice
.include $ROOT/cells/cavsd2_bias.spice
.include $ROOT/cells/cavsd2_dacsw.spice
.include $ROOT/cells/cavsd2_trimdac.spice
.include $ROOT/cells/cavsd2_ota2.spice
.include $ROOT/cells/cavsd2_cmfb2.spice
.include $ROOT/levels/cavsd2_int2.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* The bench sets the bit and a full-scale input of the opposite sign in each
* cycle, so every p2 steps int1 by 0.6 V differential. int1 starts from the
* preset state of the offset bench, with int1 at +preset, so its six steps
* swing between preset - 0.6 V and preset. The clock stops low after cycle 6,
* whose p2 runs 1.6 us to its final value.
.param period=244.140625n tclock=50n cycles=6 tstop={tclock+cycles*period}
.param preset=0.28 tend={tstop+1.6u}

* SUPPLY AND REFERENCES
vsupply vdd 0 {vdd}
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

* CLOCK, GATED OFF AFTER CYCLE 40
vclock_s clock_s 0 pulse(0 {vdd} {tclock} 200p 200p {period/2-200p} {period})
vrun run 0 pwl(0 {vdd} {tstop-period/4} {vdd} {tstop-period/4+1n} 0)
xclockgate clock_s run 0 0 bench bench clk sky130_fd_sc_hd__and2_1

* BIT AND INPUT
* d toggles 20 ns after each rising clock edge, as the latch would, and stays
* low with the clock; the input toggles in p2 ahead of it
vbit_s bit_s 0 pulse(0 {vdd} {tclock+20n} 200p 200p {period-200p} {2*period})
xbitgate bit_s run 0 0 bench bench d sky130_fd_sc_hd__and2_1
xbitinv d 0 0 bench bench db sky130_fd_sc_hd__inv_1
vinp_s inp_s 0 pulse(1.10 0.50 {tclock-period/4} 1n 1n {period-1n} {2*period})
vinn_s inn_s 0 pulse(0.50 1.10 {tclock-period/4} 1n 1n {period-1n} {2*period})
rinp inp_s vinp 50
rinn inn_s vinn 50

* INT1 WITH ITS DRIVERS, TRIM AT 32, CAL LOW
.include $ROOT/benches/int1_preset.spice
xclk clk p1 p1b p1a p1ab p2 p2b p2a p2ab vdd 0 cavsd2_clkgen
xbias ibias vbp vbpc vbnc vbn vdd 0 cavsd2_bias
xdacsw d db p1 p2 0 rp rpb rn rnb cp cpb en vdd 0 cavsd2_dacsw
xint1 vinp vinn out1p out1n vrefp vrefn vcm vcmi
+ p1 p1b p1a p1ab p2 p2b p2a p2ab rp rpb rn rnb cp cpb en
+ trim0 trim1 trim2 trim3 trim4 trim5 vbp vbpc vbnc vbn vdd 0 cavsd2_int1

* LOAD
* int2 samples int1 in p1
xint2 out1p out1n out2p out2n vrefp vrefn vcm vcmi
+ p1 p1b p1a p1ab p2 p2b p2a p2ab rp rpb rn rnb vbp vbpc vbnc vbn vdd 0 cavsd2_int2
cout2p out2p 0 20f
cout2n out2n 0 20f

.save v(vdd) v(p2) v(out1p) v(out1n)
.tran 0.2n {tend} 0 1n

.control
run
let out1 = v(out1p)-v(out1n)
meas tran supply_v avg v(vdd) from=0 to=40n
let half = supply_v/2
meas tran step_s when v(p2)=$&half rise=last
meas tran early_v find out1 when v(p2)=$&half rise=last
let at_s = step_s+100e-9
meas tran late_v find out1 at=$&at_s
let end_s = time[length(time)-1]-50e-9
meas tran final_v find out1 at=$&end_s
let error_mv = abs(late_v-final_v)*1e3
let step_mv = abs(final_v-early_v)*1e3
echo "error_mv = $&error_mv"
echo "step_mv = $&step_mv"

* RECORD FOR THE DATASHEET
linearize out1 v(p2)
let p2 = v(p2)
wrdata settle.dat out1 p2
.endc
.end
