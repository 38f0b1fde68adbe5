cavsd2 clock generator: non-overlap, advance and supply current

.param tclk=244.140625n
.param thigh={tclk/2-0.2n}

* SUPPLY AND CLOCK
vsupply vdd 0 {vdd}
vclk clksrc 0 pulse(0 {vdd} 61n 200p 200p {thigh} {tclk})
rclk clksrc clk 100

xdut clk p1 p1b p1a p1ab p2 p2b p2a p2ab vdd 0 cavsd2_clkgen

* 400 fF on every phase stands for the switch gates of both integrators
cp1 p1 0 400f
cp1b p1b 0 400f
cp1a p1a 0 400f
cp1ab p1ab 0 400f
cp2 p2 0 400f
cp2b p2b 0 400f
cp2a p2a 0 400f
cp2ab p2ab 0 400f

.save v(vdd) v(clk) v(p1) v(p1b) v(p1a) v(p1ab) v(p2) v(p2b) v(p2a) v(p2ab) i(vsupply)

.control
tran 20p 1.35u
let supply = mean(v(vdd))
let half = supply/2
let tclk = 244.140625e-9
let lo = 0.1*supply
let hi = 0.9*supply

* edges of cycles 2 and 3
let gap = 1
let p2high = 1
let advance = 1
let edge = 0
foreach cycle 2 3
  let trise = 61e-9 + $cycle*tclk - 10e-9
  let tfall = trise + tclk/2
  meas tran p2f_s when v(p2)=$&half fall=1 td=$&trise
  meas tran p2af_s when v(p2a)=$&half fall=1 td=$&trise
  meas tran p1r_s when v(p1)=$&half rise=1 td=$&trise
  meas tran p1ar_s when v(p1a)=$&half rise=1 td=$&trise
  meas tran p1f_s when v(p1)=$&half fall=1 td=$&tfall
  meas tran p1af_s when v(p1a)=$&half fall=1 td=$&tfall
  meas tran p2r_s when v(p2)=$&half rise=1 td=$&tfall
  meas tran p2ar_s when v(p2a)=$&half rise=1 td=$&tfall
  meas tran p2next_s when v(p2)=$&half fall=1 td=$&tfall
  let gap = min(gap, min(p1r_s, p1ar_s) - max(p2f_s, p2af_s))
  let gap = min(gap, min(p2r_s, p2ar_s) - max(p1f_s, p1af_s))
  let advance = min(advance, p1f_s - p1af_s)
  let advance = min(advance, p2f_s - p2af_s)
  let p2high = min(p2high, p2next_s - p2r_s)
  foreach node p1 p1b p1a p1ab p2 p2b p2a p2ab
    meas tran tr_s trig v($node) val=$&lo rise=1 td=$&trise targ v($node) val=$&hi rise=1 td=$&trise
    meas tran tf_s trig v($node) val=$&hi fall=1 td=$&trise targ v($node) val=$&lo fall=1 td=$&trise
    let edge = max(edge, max(tr_s, tf_s))
  end
end

let tstop = 4*tclk
meas tran isupply_a avg i(vsupply) from=$&tclk to=$&tstop

let gap_ns = gap*1e9
let p2_ns = p2high*1e9
let advance_ns = advance*1e9
let edge_ns = edge*1e9
let clkgen_ua = -isupply_a*1e6
echo "gap_ns = $&gap_ns"
echo "p2_ns = $&p2_ns"
echo "advance_ns = $&advance_ns"
echo "edge_ns = $&edge_ns"
echo "clkgen_ua = $&clkgen_ua"
.endc
.end
