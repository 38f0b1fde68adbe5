cavsd2 comparator, latch and DAC drive: decision time, polarity and supply current

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param tclk=244.140625n
.param thigh={tclk/2-0.2n}
.param vcm=0.8

* SUPPLIES
vclkgen vddclk 0 {vdd}
vcomp vddcomp 0 {vdd}
vlatch vddlatch 0 {vdd}
vlogic vddlogic 0 {vdd}
vflop vddflop 0 {vdd}

* CLOCK
vclk clksrc 0 pulse(0 {vdd} 61n 200p 200p {thigh} {tclk})
rclk clksrc clk 100
xclkgen clk p1 p1b p1a p1ab p2 p2b p2a p2ab vddclk 0 cavsd2_clkgen

* 400 fF on every phase stands for the switch gates of both integrators
cp1 p1 0 400f
cp1b p1b 0 400f
cp1a p1a 0 400f
cp1ab p1ab 0 400f
cp2 p2 0 400f
cp2b p2b 0 400f
cp2a p2a 0 400f
cp2ab p2ab 0 400f

* INT2 OUTPUT MODEL
* Decisions at clk rises 1 to 6: +0.6 V, -1 mV, +1 mV, -0.6 V, +1 mV, -1 mV. Each input
* changes 10 ns after clk falls, so it has settled well before the next p1 edge.
vinp srcp 0 pwl(0 {vcm+0.3}
+ 437n {vcm+0.3} 437.2n {vcm-0.0005}
+ 681n {vcm-0.0005} 681.2n {vcm+0.0005}
+ 925n {vcm+0.0005} 925.2n {vcm-0.3}
+ 1169n {vcm-0.3} 1169.2n {vcm+0.0005}
+ 1413n {vcm+0.0005} 1413.2n {vcm-0.0005})
vinn srcn 0 pwl(0 {vcm-0.3}
+ 437n {vcm-0.3} 437.2n {vcm+0.0005}
+ 681n {vcm+0.0005} 681.2n {vcm-0.0005}
+ 925n {vcm-0.0005} 925.2n {vcm+0.3}
+ 1169n {vcm+0.3} 1169.2n {vcm-0.0005}
+ 1413n {vcm-0.0005} 1413.2n {vcm+0.0005})
rsrcp srcp intp 5k
rsrcn srcn intn 5k
cintp intp 0 1p
cintn intn 0 1p

* zero-volt sources read the kickback current
vkickp intp inp 0
vkickn intn inn 0

* DEVICES UNDER TEST
xcomp inp inn p1 outp outn vddcomp 0 cavsd2_comp
xlatch outp outn q qb vddlatch 0 cavsd2_latch
xdacsw q qb p1 p2 cal rp rpb rn rnb cp cpb en vddlogic 0 cavsd2_dacsw
vcal calsrc 0 0
rcal calsrc cal 100

* calibration logic flip-flop, clocked near the clk fall
xflop p2 q 0 0 vddflop vddflop flopq sky130_fd_sc_hd__dfxtp_1
cflop flopq 0 5f

* 300 fF on every drive stands for the lvt transmission gates of both integrators
crp rp 0 300f
crpb rpb 0 300f
crn rn 0 300f
crnb rnb 0 300f
ccp cp 0 300f
ccpb cpb 0 300f
cen en 0 300f

.save v(vddcomp) v(p1) v(outp) v(outn) v(q) v(flopq) v(rp) v(rpb) v(rn) v(rnb) v(intp) v(intn)
.save i(vcomp) i(vlatch) i(vlogic) i(vkickp) i(vkickn)

.control
tran 20p 1.75u
let supply = mean(v(vddcomp))
let half = supply/2
let tclk = 244.140625e-9

* The outputs are both low in reset and only the winner rises, so their sum times
* the decision whichever way it goes.
let outsum = v(outp) + v(outn)
let small = 0
let large = 0
let wrong = 0
let glitch = 0
foreach cycle 1 2 3 4 5 6
  let tedge = 61e-9 + $cycle*tclk
  let tstart = tedge - 10e-9
  let tcheck = tedge + 60e-9
  let tflop = tedge + tclk/2 + 60e-9
  let positive = $cycle - 2*floor($cycle/2)
  meas tran decide_s trig v(p1) val=$&half rise=1 td=$&tstart targ outsum val=$&half rise=1 td=$&tstart
  meas tran qcheck find v(q) at=$&tcheck
  meas tran flopcheck find v(flopq) at=$&tflop
  meas tran p1rise_s when v(p1)=$&half rise=1 td=$&tstart
  let tp1 = p1rise_s
  let tp1end = tp1 + 100e-9
  meas tran rpmax max v(rp) from=$&tp1 to=$&tp1end
  meas tran rnmax max v(rn) from=$&tp1 to=$&tp1end
  let glitch = max(glitch, max(rpmax, rnmax))
  let wrong = wrong + max(abs((qcheck gt half) - positive), abs((flopcheck gt half) - positive))
  if $cycle = 1 or $cycle = 4
    let large = max(large, decide_s)
  else
    let small = max(small, decide_s)
  end
end

* drive edges, rp in the p2 after cycle 1 and rn after cycle 4
let lo = 0.1*supply
let hi = 0.9*supply
let edge = 0
let tp2 = 61e-9 + tclk
foreach node rp rpb
  meas tran tr_s trig v($node) val=$&lo rise=1 td=$&tp2 targ v($node) val=$&hi rise=1 td=$&tp2
  meas tran tf_s trig v($node) val=$&hi fall=1 td=$&tp2 targ v($node) val=$&lo fall=1 td=$&tp2
  let edge = max(edge, max(tr_s, tf_s))
end
let tp2 = 61e-9 + 4*tclk
foreach node rn rnb
  meas tran tr_s trig v($node) val=$&lo rise=1 td=$&tp2 targ v($node) val=$&hi rise=1 td=$&tp2
  meas tran tf_s trig v($node) val=$&hi fall=1 td=$&tp2 targ v($node) val=$&lo fall=1 td=$&tp2
  let edge = max(edge, max(tr_s, tf_s))
end

* kickback in the +1 mV cycle after a -1 mV one
let kfrom = 61e-9 + 3*tclk - 2e-9
let kto = kfrom + 30e-9
meas tran kickp_c integ i(vkickp) from=$&kfrom to=$&kto
meas tran kickn_c integ i(vkickn) from=$&kfrom to=$&kto

let ifrom = 61e-9 + tclk - 20e-9
let ito = ifrom + 6*tclk
meas tran icomp_a avg i(vcomp) from=$&ifrom to=$&ito
meas tran ilatch_a avg i(vlatch) from=$&ifrom to=$&ito
meas tran ilogic_a avg i(vlogic) from=$&ifrom to=$&ito

let decision_ns = small*1e9
let decision_large_ns = large*1e9
let kick_fc = max(abs(kickp_c), abs(kickn_c))*1e15
let kick_diff_fc = abs(kickp_c - kickn_c)*1e15
let glitch_mv = glitch*1e3
let drive_edge_ns = edge*1e9
let comp_ua = -(icomp_a + ilatch_a + ilogic_a)*1e6
let comparator_ua = -icomp_a*1e6
let latch_ua = -ilatch_a*1e6
let dacsw_ua = -ilogic_a*1e6
echo "decision_ns = $&decision_ns"
echo "decision_large_ns = $&decision_large_ns"
echo "wrong = $&wrong"
echo "kick_fc = $&kick_fc"
echo "kick_diff_fc = $&kick_diff_fc"
echo "glitch_mv = $&glitch_mv"
echo "drive_edge_ns = $&drive_edge_ns"
echo "comp_ua = $&comp_ua"
echo "comparator_ua = $&comparator_ua"
echo "latch_ua = $&latch_ua"
echo "dacsw_ua = $&dacsw_ua"
.endc
.end
