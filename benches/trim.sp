cavsd2 trim: drift offset at code 32, then the DC offset at every trim code, on the same instances
.include $ROOT/levels/cavsd2_switch.spice
.include $ROOT/levels/cavsd2_int1.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param period=244.140625n tclock=50n
.param preset=0.15

.include $ROOT/benches/int1_drift.spice

* INPUT AT VCM
rinp cm_s vinp 50
rinn cm_s vinn 50

* TRIM CODE, 32 IN THE TRANSIENT
* Each bit level is taken from the one code source rounded to an integer, so
* the six bits change together while the code sweep ramps the source. Bits taken
* from floor(v(code)/w + 1e-3) changed up to 0.03 of a code apart, and a ramp
* point between them read as code 31.
vcode code 0 pwl(0 32 1 32)
.func trimbit(c, w) = floor(floor(c + 0.5)/w) - 2*floor(floor(c + 0.5)/(2*w))
bt0 t0 0 v = {vdd} * trimbit(v(code), 1)
bt1 t1 0 v = {vdd} * trimbit(v(code), 2)
bt2 t2 0 v = {vdd} * trimbit(v(code), 4)
bt3 t3 0 v = {vdd} * trimbit(v(code), 8)
bt4 t4 0 v = {vdd} * trimbit(v(code), 16)
bt5 t5 0 v = {vdd} * trimbit(v(code), 32)
rt0 t0 trim0 1k
rt1 t1 trim1 1k
rt2 t2 trim2 1k
rt3 t3 trim3 1k
rt4 t4 trim4 1k
rt5 t5 trim5 1k

* PRESET
* Bench switches hold cmc at the CMFB's switched-capacitor steady state,
* v(cmc) = outcm - vcm + vbn, and the summing nodes at vcmi with int1 at
* +preset, as in the offset bench. They open 1 ns into the transient and are
* closed again for the DC code sweep, where the release source is held at its
* time-zero level. 1e6 H inductor holds stalled the transient in 11 of 80 samples.
vrelease release 0 pwl(0 1 1n 1 2n 0)
.model hold sw vt=0.5 vh=0.1 ron=1k roff=1e15
ecmc cmc_s 0 vol='v(out1p)/2 + v(out1n)/2 - v(vcm) + v(vbn)'
scmc cmc_s cmc_l release 0 hold
rcmcloop cmc_l xint1.xcore.cmc 1m
esump sump_s 0 vol='v(vcmi) + (v(out1p) - v(out1n) - preset)/2'
esumn sumn_s 0 vol='v(vcmi) - (v(out1p) - v(out1n) - preset)/2'
ssump sump_s xint1.xcore.sump release 0 hold
ssumn sumn_s xint1.xcore.sumn release 0 hold

* DC CMC HOLD
* Switched in for the code sweep in place of the cmc loop. Through the loop every
* DC point failed Newton and fell back to gmin stepping, even with the code
* unchanged, which cost 0.45 s a point.
vcmchold cmc_h 0 0
rcmchold cmc_h xint1.xcore.cmc 1e15

.save v(clk) v(d) v(supply) v(refp_s) v(refn_s) v(out1p) v(out1n) v(code)
.save v(xint1.xcore.sump) v(xint1.xcore.sumn) v(xint1.xcore.cmc)
.save v(t0) v(t1) v(t2) v(t3) v(t4) v(t5)

.control
* DRIFT AT CODE 32
* Step limit as in the offset bench
tran 1n 3.11u 0 6n

* DC CONFIGURATION
* cmc is held where the transient's operating point put it, which is the code-32
* DC point of the loop, and the loop is opened.
alter vcmchold dc = v(xint1.xcore.cmc)[0]
alter rcmchold 1
alter rcmcloop 1e15

linearize v(clk) v(d) v(supply) v(refp_s) v(refn_s) v(out1p) v(out1n)
let clk = v(clk)
let dout = v(d)
let out1 = v(out1p)-v(out1n)
let vref = v(refp_s)-v(refn_s)
let vsupply = v(supply)
wrdata offset.dat clk dout out1 vref vsupply

* DC POINT AT EVERY CODE
* The clock and bit sources are held at their time-zero levels, so each point
* is taken in p2 with the summing-node holds closing the differential loop.
* A dc sweep here cost as many iterations a point as a separate op, so no point
* started from the one before, and from the junction defaults Newton misses
* this circuit: all 64 points went to gmin stepping (16,400 iterations at
* ss_cold, 85,600 at ff_cold, on decks of the clean-clone run of 05a639e). The
* code is ramped instead through a transient at one code a second in steps of
* 0.25 s, which leaves the capacitors almost no current, so the last point on
* each code is its DC point, reached by Newton from the point before. On those
* decks it took 22 to 25% of the iterations, and every offset lay within 20 nV
* of the dc sweep's at ss_cold, ss_hot and ff_cold. Backward Euler is used
* because trapezoidal steps this long ring, and trtol is raised so that the
* truncation check does not cut the steps back to the circuit's settling.
* Steps of 50 s or more stalled on Newton at ff_cold.
alter @vclock_s[pulse] = [ 0 0 1e6 1 1 1 2e6 ]
alter @vbit_s[pulse] = [ 0 0 1e6 1 1 1 2e6 ]
alter @vrelease[pwl] = [ 0 1 1 1 ]
alter @vcode[pwl] = [ 0 -0.25 64 63.75 ]
option noopiter gminfactor=100 method=gear maxord=1 trtol=1e9
tran 0.25 63.7 0 0.25

* LAST POINT OF EVERY CODE
* The code column is read back from the bit levels, so that the post script's
* check of the codes 0 to 63 sees the bits that were applied.
let level = floor(v(code) + 0.5)
let points = vector(64) * 0
let codes = vector(64)
let offsets = vector(64)
let outputs = vector(64)
let commons = vector(64)
let i = 0
while i < length(level)
  let k = level[i]
  let points[k] = points[k] + 1
  let codes[k] = (v(t0)[i] + 2*v(t1)[i] + 4*v(t2)[i] + 8*v(t3)[i] + 16*v(t4)[i] + 32*v(t5)[i])/v(supply)[i]
  let offsets[k] = v(xint1.xcore.sump)[i] - v(xint1.xcore.sumn)[i]
  let outputs[k] = v(out1p)[i] - v(out1n)[i]
  let commons[k] = (v(out1p)[i] + v(out1n)[i])/2
  let i = i + 1
end

if vecmin(points) < 3
  echo "Error: a trim code has fewer than three time points, trim.dat is not written"
else
  set sweep = $curplot
  setplot new
  let code = {$sweep}.codes
  let offset = {$sweep}.offsets
  let out1 = {$sweep}.outputs
  let outcm = {$sweep}.commons
  wrdata trim.dat code offset out1 outcm
end
.endc
.end
