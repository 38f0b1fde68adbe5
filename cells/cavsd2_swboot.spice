.subckt cavsd2_swboot vin vout clk clkb en vdd vss

* LOCAL RAILS
* The switch runs from vddlow, 50 to 90 mV under vdd, and its input inverters
* pull down to vsshigh, about 0.1 V over vss. Every logic edge kicks its
* neighbours a few tens of mV past the rail they sit on, and at 1.98 V a full vdd
* swing leaves no room for that within the 1.98 V rating.
* Keep the gate of xmhead on vss. On vsshigh it formed a loop that can settle
* with vddlow near 0.3 V and vsshigh near 1 V, and the tt sampler run started
* there and stayed for 13 cycles.
xmhead vddlow vss vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 95 mV drop at ff_cold with the bleed and the switch's own current
xmbleed vddlow vddlow vsshigh vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 2 to 6 uA, so the drop holds with the clock stopped
xmfoot vsshigh vddlow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bleed current lifts vsshigh to about 0.1 V
xmdecap vss vddlow vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 0.5 pF, Cb recharge sags vddlow by 0.27 V at most
xmdecaph vdd vsshigh vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ to vdd, because tied to vddlow it coupled the sag and pulled vsshigh below vss

* INPUT INVERTERS
* Only these gates see the full-swing pins, and their sources sit on vsshigh, so
* an output kicked under its low level still leaves the pin-gated device in rating.
xmenbn enb en vsshigh vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, en is static
xmenbp enb en vddlow vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, balanced
xmclkn clkinv clk vsshigh vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast turn-on
xmclkp clkinv clk vddlow vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slower rise, at w = 2 it kicked ck 50 mV over vddlow

* ENABLE GATING
* ck = clk and en. The enb device of the stack sits at the rail, so cks is held
* while en is high.
xmckn1 ck clkinv vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nor pull-down
xmckn2 ck enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nor pull-down
xmckp1 cks enb vddlow vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series stack, twice the inverter
xmckp2 ck clkinv cks vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series stack, twice the inverter

* RELEASE DELAY
* Starved inverter: the long device sits between the switching device and ckd,
* so the clock edge reaches ckd only through short devices.
xmdlyp starve clkinv vddlow vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch of the slow rise
xmdlyr ckd vss starve vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ always on, sets the 1.5 ns (ff_cold) to 4 ns (ss_cold) release delay
xmdlyn ckd clkinv vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fast fall at turn-off
xmdlycn vss ckd vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ with the pmos, 35 fF at either level
xmdlycp vddlow ckd vddlow vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ with the nmos, 35 fF at either level

* BOT RELEASE
* rel = ck nand ckd. bot is held at vss until the gate node has charged from Cb.
* Released with ck, bot floats while Cb feeds the gate node and dips to -0.45 V.
* The price is a short current from vin through xmin and xmbot at the start of
* the track phase.
xmrln1 rel ckd rels vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ckd on top, so rels is left charged, not at vss, when ckd falls
xmrln2 rels ck vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand pull-down
xmrlp1 rel ck vddlow vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow start of the bot pull-down, see below
xmrlp2 rel ckd vddlow vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds rel, and so bot, through the turn-on

* TURN-OFF ORDER
* ckb and rel leave together, but rel rises through the narrow xmrlp1 until ckd
* falls, so xmoff turns the gate node off before xmbot has pulled bot far. When
* bot led, the gate fell with it by vin and the turn-off charge followed vin
* (sampler SFDR 80.6 dB at tt, all third harmonic).
xmckbn ckb ck vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives xmoff and little else
xmckbp ckb ck vddlow vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ balanced

* BOOTSTRAP CAPACITOR
* 0.32 pF against about 40 fF on the gate node keeps Vgs at 0.86 to 0.92 vddlow
xcb top bot sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5

* RECHARGE WHILE OFF
* The pmos wells sit on top, the highest node in both phases, to avoid forward
* biasing a junction when top rises to vin + vddlow.
xmchg vddlow gate top top sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tops up the charge lost to the gate node
xmbot bot rel vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ holds bot near vss while top shares its charge with the gate node

* GATE DRIVE WHILE ON
xmtop top ctl gate top sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gate node to 90% within 0.3 ns
xmctlp top gate ctl top sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds ctl at top while off
xmctln ctl ck bot vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ starts the turn-on
xmctlg ctl gate bot vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeps ctl on bot as vin rises
xmin vin gate bot vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lifts bot to vin

* GATE PULL-DOWN
* The cascode with its gate on vddlow keeps the pull-down within rating while
* the gate node sits at vin + vddlow.
xmcas gate vddlow mid vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four times xmoff, so mid stays up while the gate node falls (1.97 V at w = 2, ss_cold)
xmoff mid ckb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ at w = 2 mid fell ahead of the gate node and xmcas saw 2.02 to 2.05 V

* MAIN SWITCH
xmsw vin gate vout vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 131 ohm at worst over 0.5 to 1.1 V at ss_cold, 0.21 ns with Cs1

.ends cavsd2_swboot
