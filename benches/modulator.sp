cavsd2 modulator: half-scale DC input from a supply ramp, sinc2-decimated
.include $ROOT/levels/cavsd2_switch.spice
.include $ROOT/levels/cavsd2_int1.spice
.include $ROOT/levels/cavsd2_int2.spice
.include $ROOT/levels/cavsd2_top.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* Ramp over 2 us, clock from 3 us. The post script counts the 256 cycles that
* follow start-up, so the record holds them for a start-up of up to 11 us.
.param period=244.140625n tramp=2u tclock=3u
.param vinhalf=0.15
.include $ROOT/benches/pins.spice

* HALF-SCALE INPUT
vinp_s inp_s 0 pwl(0 0 {tramp} {0.80+vinhalf})
vinn_s inn_s 0 pwl(0 0 {tramp} {0.80-vinhalf})
rinp inp_s vinp 50
rinn inn_s vinn 50

* TRIM AT 32, CAL LOW
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 0 1k
rtrim4 trim4 0 1k
rtrim5 trim5 vdd 1k
rcal cal 0 1k

.save v(clk) v(dout) v(supply) i(vsupply) v(inp_s) v(inn_s) v(refp_s) v(refn_s) v(cm_s)
+ v(xdut.out1p) v(xdut.out1n) v(xdut.out2p) v(xdut.out2n) v(xdut.rp) v(xdut.rn)

* In one run a corner of this bench at commit 6a7ef4f, KLU took 20 to 23% less
* time than the default solver, with the common modes within 0.1 mV. The
* bitstream, which is chaotic, moved by one step of the decimated value
* (0.0122% FS) at ss_cold alone.
.options klu

.control
* TRANSIENT, WITH PROGRESS EVERY 5 US
* The run pauses at each mark to print how far it has come, since a run takes
* several minutes.
let tstop = 74e-6
let mark = 5e-6
stop when time > $&mark
tran 1n $&tstop 0 0.5n
while mark < tstop
  echo "progress: $&mark of $&tstop s simulated"
  delete all
  let mark = mark + 5e-6
  if mark < tstop
    stop when time > $&mark
  end
  resume
end

* RECORD FOR THE POST SCRIPT
* The supply charge is integrated on the simulator's own time points, because
* the linearized record would miss the sub-nanosecond current spikes.
let qsupply = integ(-i(vsupply))
linearize v(clk) v(dout) v(xdut.rp) v(xdut.rn) v(supply) qsupply v(inp_s) v(inn_s) v(refp_s) v(refn_s) v(cm_s) v(xdut.out1p) v(xdut.out1n) v(xdut.out2p) v(xdut.out2n)
let clk = v(clk)
let dout = v(dout)
let dacp = v(xdut.rp)
let dacn = v(xdut.rn)
let cm1 = (v(xdut.out1p)+v(xdut.out1n))/2
let cm2 = (v(xdut.out2p)+v(xdut.out2n))/2
let vin = v(inp_s)-v(inn_s)
let vref = v(refp_s)-v(refn_s)
let vcm = v(cm_s)
let vsupply = v(supply)
wrdata modulator.dat clk dout dacp dacn cm1 cm2 vin vref vcm vsupply qsupply
.endc
.end
