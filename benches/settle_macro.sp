cavsd2 settle_macro: int1 inside cavsd2_top 100 ns after a full DAC step, against its final value
.include $ROOT/levels/cavsd2_switch.spice
.include $ROOT/levels/cavsd2_int1.spice
.include $ROOT/levels/cavsd2_int2.spice
.include $ROOT/levels/cavsd2_top.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* TIMING
* The bench sets the bit and a full-scale input of the opposite sign in each
* cycle, so every p2 steps int1 by 0.6 V differential. After the counted
* cycles the clock stays low for 1.6 us longer in two successive p2 phases,
* one step each way. cycles must be even, since the bit and input sources
* count pulses of two cycles.

* START
* The record starts from the operating point, with int1's outputs at the rail,
* and CMFB1 brings their common mode within 2 mV of its final level by about
* 7 us. A preset of int1 as in the offset deck leaves that common mode moving
* by about 20 mV in the stretched phases, so the bench runs 40 cycles first.
.param period=244.140625n tclock=100n cycles=40 stretch=1.6u
.param tfirst={tclock+(cycles-1)*period+period/2}
.param tlast={tclock+cycles*period+stretch}
.param tsecond={tlast+period/2}
* The record ends after the second averaging window, since nothing later is read.
.param tend={tsecond+1.05u}
* times for the control section
.csparam first_s={tfirst}
.csparam second_s={tsecond}
.csparam record_s={tfirst-period}
.csparam half_v={vdd/2}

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
* Exactly 10 uA into the pin. A 10 Mohm source resistance to vdd beside it
* adds about 1% to the bias, which lowers the error at ss_hot by about a tenth.
ibias vdd ibias 10u

* CLOCK
* the counted cycles, then the one clock pulse between the stretched phases
vclock clock_a 0 pulse(0 {vdd} {tclock} 1n 1n {period/2-1n} {period} {cycles})
vclock_last clock_s clock_a pwl(0 0 {tlast} 0 {tlast+1n} {vdd} {tlast+period/2} {vdd} {tlast+period/2+1n} 0)
xclockbuf clock_s 0 0 bench bench clk sky130_fd_sc_hd__clkbuf_4

* BIT AT THE COMPARATOR
* int2's outputs are held 0.3 V apart through 1 kohm against OTA2's high
* output impedance, in the opposite sense each cycle and once more for the
* clock pulse between the stretched phases, so the macro's own comparator,
* latch and DAC drive carry the bit from the rise of p1. A bench driver that
* fights the latch or the comparator's output stage instead held ngspice for
* over 30 minutes at ss_cold and ff_cold.
vout2p_a out2p_a 0 pulse(0.65 0.95 {tclock-period/2} 1n 1n {period-1n} {2*period} {cycles/2})
vout2p_last out2p_s out2p_a pwl(0 0 {tlast-period/2} 0 {tlast-period/2+1n} 0.3)
rout2p out2p_s xtop.out2p 1k
vout2n_a out2n_a 0 pulse(0.95 0.65 {tclock-period/2} 1n 1n {period-1n} {2*period} {cycles/2})
vout2n_last out2n_s out2n_a pwl(0 0 {tlast-period/2} 0 {tlast-period/2+1n} -0.3)
rout2n out2n_s xtop.out2n 1k

* INPUT
* moves a quarter period ahead of each clock edge, in p2
vinp_a inp_a 0 pulse(1.10 0.50 {tclock-period/4} 1n 1n {period-1n} {2*period} {cycles/2})
vinp_last inp_s inp_a pwl(0 0 {tlast-period/4} 0 {tlast-period/4+1n} -0.6)
vinn_a inn_a 0 pulse(0.50 1.10 {tclock-period/4} 1n 1n {period-1n} {2*period} {cycles/2})
vinn_last inn_s inn_a pwl(0 0 {tlast-period/4} 0 {tlast-period/4+1n} 0.6)
rinp inp_s vinp 50
rinn inn_s vinn 50

* TRIM AT 32, CAL LOW
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 0 0
vtrim5 trim5 0 {vdd}
vcal cal 0 0

* MODULATOR
xtop vdd 0 clk vinp vinn vrefp vrefn vcm vcmi ibias
+ trim0 trim1 trim2 trim3 trim4 trim5 cal dout doutb cavsd2_top

* OUTPUT LOADS
* one gate each, as the calibration logic's register and the outgoing doutb
xdoutload dout 0 0 bench bench doutn sky130_fd_sc_hd__inv_1
xdoutbload doutb 0 0 bench bench doutbn sky130_fd_sc_hd__inv_1

.save v(xtop.p2) v(xtop.out1p) v(xtop.out1n)

* KLU for speed
.options klu
.tran 0.2n {tend} 0 0.5n

.control
run
let int1 = v(xtop.out1p)-v(xtop.out1n)

* STEPS INTO THE STRETCHED PHASES
meas tran first_start when v(xtop.p2)=$&half_v rise=1 td=$&first_s
meas tran second_start when v(xtop.p2)=$&half_v rise=1 td=$&second_s
meas tran first_early find int1 at=$&first_start
meas tran second_early find int1 at=$&second_start
let at_s = first_start+100e-9
meas tran first_late find int1 at=$&at_s
let at_s = second_start+100e-9
meas tran second_late find int1 at=$&at_s
let from_s = first_start+0.9e-6
let to_s = first_start+1.0e-6
meas tran first_final avg int1 from=$&from_s to=$&to_s
let from_s = second_start+0.9e-6
let to_s = second_start+1.0e-6
meas tran second_final avg int1 from=$&from_s to=$&to_s

* FIGURES
let first_error_mv = abs(first_late-first_final)*1e3
let second_error_mv = abs(second_late-second_final)*1e3
let first_step_mv = (first_final-first_early)*1e3
let second_step_mv = (second_final-second_early)*1e3
if first_step_mv < 0
  let fall_error_mv = first_error_mv
  let fall_step_mv = -first_step_mv
  let rise_error_mv = second_error_mv
  let rise_step_mv = second_step_mv
else
  let rise_error_mv = first_error_mv
  let rise_step_mv = first_step_mv
  let fall_error_mv = second_error_mv
  let fall_step_mv = -second_step_mv
end
let error_mv = fall_error_mv
if rise_error_mv > fall_error_mv
  let error_mv = rise_error_mv
end
* A step under 550 mV means the bit or the input did not follow the bench,
* so error_mv is left out and the row has no value.
if fall_step_mv > 550 & rise_step_mv > 550
  echo "error_mv = $&error_mv"
else
  echo "settle_macro: steps of $&fall_step_mv and $&rise_step_mv mV, not a full DAC step"
end
echo "fall_error_mv = $&fall_error_mv"
echo "rise_error_mv = $&rise_error_mv"
echo "fall_step_mv = $&fall_step_mv"
echo "rise_step_mv = $&rise_step_mv"

* RECORD FOR A PLOT
* from one cycle before the first stretched phase
linearize int1 v(xtop.p2)
let first_row = floor((record_s-time[0])/(time[1]-time[0]))
let last_row = length(time)-1
let record_time = time[first_row,last_row]
let out1 = int1[first_row,last_row]
let p2 = v(xtop.p2)[first_row,last_row]
setscale record_time
wrdata settle_macro.dat out1 p2
.endc
.end
