cavsd2 switch on-resistance, 0.3 to 1.3 V

.include $ROOT/levels/cavsd2_switch.spice
.include $ROOT/cells/cavsd2_swboot.spice

* SUPPLY AND STATIC GATE DRIVE
vdd vdd 0 {vdd}
von onsrc 0 {vdd}
ron onsrc on 100
voff offsrc 0 0
roff offsrc onb 100

* PLAIN SWITCHES
* Each switch sits between the swept node and a copy of it 1 mV lower, and the
* current in the 1 mV source gives its resistance.
vsweep a 0 0.9
xtg1 a b1 on onb vdd 0 cavsd2_tgate1
vd1 b1 a -1m
xns1 a b2 on 0 cavsd2_nswitch1
vd2 b2 a -1m
xtg2 a b3 on onb vdd 0 cavsd2_tgate2
vd3 b3 a -1m
xns2 a b4 on 0 cavsd2_nswitch2
vd4 b4 a -1m

* BOOTSTRAPPED SWITCH
* The bootstrap needs its clock, so vin steps from 0.3 to 1.3 V in 0.1 V steps
* of two periods each and the current is read late in the second p1. Four
* periods at 0.3 V come first, because the switch's local rails and Cb charge
* over the first cycles after the supply comes up.
vclk clksrc 0 pulse(0 {vdd} 1n 200p 200p 118.5n 244.140625n)
rclk clksrc clk 100
vclkb clkbsrc 0 pulse({vdd} 0 1n 200p 200p 118.5n 244.140625n)
rclkb clkbsrc clkb 100
ren onsrc en 100
vin vin 0 pwl(0 0.3
+ 1464.84375n 0.3 1464.94375n 0.4 1953.12500n 0.4 1953.22500n 0.5
+ 2441.40625n 0.5 2441.50625n 0.6 2929.68750n 0.6 2929.78750n 0.7
+ 3417.96875n 0.7 3418.06875n 0.8 3906.25000n 0.8 3906.35000n 0.9
+ 4394.53125n 0.9 4394.63125n 1 4882.81250n 1 4882.91250n 1.1
+ 5371.09375n 1.1 5371.19375n 1.2 5859.37500n 1.2 5859.47500n 1.3)
xsw vin vout clk clkb en vdd 0 cavsd2_swboot
vd5 vout vin -1m

.control
set wr_singlescale
set wr_vecnames

* PLAIN SWITCHES, DC SWEEP
dc vsweep 0.3 1.3 0.01
let r_tg1 = 1e-3 / abs(i(vd1))
let r_ns1 = 1e-3 / abs(i(vd2))
let r_tg2 = 1e-3 / abs(i(vd3))
let r_ns2 = 1e-3 / abs(i(vd4))
wrdata switch_ron_dc.txt r_tg1 r_ns1 r_tg2 r_ns2

* nmos-only switches are judged on vcmi 0.45 V +- 0.15 V, where they work
let window = (v(a) le 0.605)
let tgate1_ron_kohm = vecmax(r_tg1) / 1e3
let tgate2_ron_kohm = vecmax(r_tg2) / 1e3
let nswitch1_ron_kohm = vecmax(r_ns1 * window) / 1e3
let nswitch2_ron_kohm = vecmax(r_ns2 * window) / 1e3
let nswitch1_ron_full_kohm = vecmax(r_ns1) / 1e3
let nswitch2_ron_full_kohm = vecmax(r_ns2) / 1e3
let tgate1_tau_ns = tgate1_ron_kohm * 1.6
let nswitch1_tau_ns = nswitch1_ron_kohm * 1.6
let tgate2_tau_ns = tgate2_ron_kohm * 0.5
let nswitch2_tau_ns = nswitch2_ron_kohm * 0.5
let tgate1_at_0v9_kohm = r_tg1[60] / 1e3
let tgate2_at_0v9_kohm = r_tg2[60] / 1e3
echo "tgate1_ron_kohm = $&tgate1_ron_kohm"
echo "tgate1_tau_ns = $&tgate1_tau_ns"
echo "nswitch1_ron_kohm = $&nswitch1_ron_kohm"
echo "nswitch1_tau_ns = $&nswitch1_tau_ns"
echo "tgate2_ron_kohm = $&tgate2_ron_kohm"
echo "tgate2_tau_ns = $&tgate2_tau_ns"
echo "nswitch2_ron_kohm = $&nswitch2_ron_kohm"
echo "nswitch2_tau_ns = $&nswitch2_tau_ns"
echo "info: nswitch1 over 0.3 to 1.3 V $&nswitch1_ron_full_kohm kohm, nswitch2 $&nswitch2_ron_full_kohm kohm"
echo "info: at 0.9 V tgate1 $&tgate1_at_0v9_kohm kohm, tgate2 $&tgate2_at_0v9_kohm kohm"

* BOOTSTRAPPED SWITCH, TRANSIENT
tran 0.2n 6347.65625n
let k = 0
let swboot_ron_kohm = 0
while k < 11
  let t_read = (2 * k + 5) * 244.140625e-9 + 110e-9
  meas tran i_on find i(vd5) at=$&t_read
  let r_step = 1e-3 / abs(i_on) / 1e3
  let vin_step = 0.3 + 0.1 * k
  echo "info: swboot at vin $&vin_step V $&r_step kohm"
  if r_step > swboot_ron_kohm
    let swboot_ron_kohm = r_step
  end
  let k = k + 1
end
let swboot_tau_ns = swboot_ron_kohm * 1.6

echo "swboot_ron_kohm = $&swboot_ron_kohm"
echo "swboot_tau_ns = $&swboot_tau_ns"
.endc

.end
