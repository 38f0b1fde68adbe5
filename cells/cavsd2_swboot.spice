.subckt cavsd2_swboot vin vout clk clkb en vdd vss

* ENABLE GATING
* ck = clk and en, built from clkb so that en low holds ck low in both phases
xmenbn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum
xmenbp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, balanced
xmckn1 ck clkb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ nor pull-down
xmckn2 ck enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ nor pull-down
xmckp1 cks clkb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series stack, twice the inverter
xmckp2 ck enb cks vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series stack, twice the inverter
xmckbn ckb ck vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives three small gates
xmckbp ckb ck vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives three small gates

* BOT RELEASE
* bot is held at vss until 1.5 ns (ff_cold) to 3.6 ns (ss_cold) after ck rises,
* when the gate node has charged from Cb. Released with ck, bot floats while Cb
* feeds the gate node, dips to -0.45 V and overstresses the devices gated by ck.
* The price is a short current from vin through xmin and xmbot at the start of
* the track phase. At turn-off bot is pulled down at once, with ckb.
xmdlyn ckd ckb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, slow edge
xmdlyp ckd ckb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, slow edge
xmdlycn vss ckd vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ with the pmos, 35 fF at either level
xmdlycp vdd ckd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ keeps the ckb kick on ckd within 0.1 V
xmrln1 rel ck rels vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand pull-down
xmrln2 rels ckd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand pull-down
xmrlp1 rel ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast rise at turn-off
xmrlp2 rel ckd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast rise at turn-off

* BOOTSTRAP CAPACITOR
* 0.32 pF against about 40 fF on the gate node keeps Vgs at 0.88 to 0.91 vdd
xcb top bot sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5

* RECHARGE WHILE OFF
* The pmos wells sit on top, the highest node in both phases, to avoid forward
* biasing a junction when top rises to vin + vdd.
xmchg vdd gate top top sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tops up the charge lost to the gate node
xmbot bot rel vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ discharges bot within a few ns

* GATE DRIVE WHILE ON
xmtop top ctl gate top sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gate node to 90% within 0.3 ns
xmctlp top gate ctl top sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds ctl at top while off
xmctln ctl ck bot vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ starts the turn-on
xmctlg ctl gate bot vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeps ctl on bot as vin rises
xmin vin gate bot vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lifts bot to vin

* GATE PULL-DOWN
* The cascode with its gate on vdd keeps the pull-down within rating while the
* gate node sits at vin + vdd.
xmcas gate vdd mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the pull-down
xmoff mid ckb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ turns the switch off, also while en is low

* MAIN SWITCH
xmsw vin gate vout vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 98 ohm at worst over 0.5 to 1.1 V at ss_cold, 0.16 ns with Cs1

.ends cavsd2_swboot
