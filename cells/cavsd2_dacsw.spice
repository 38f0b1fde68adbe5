.subckt cavsd2_dacsw d db p1 p2 cal rp rpb rn rnb cp cpb en vdd vss

* The clock input of each NAND sits next to the output, because the data input
* settles during p1 and the clock edge then sets the timing.

* RP DRIVE
Xnandrpna rp_n p2 nandrp_mid vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ series pair, drives a driver and a predriver
Xnandrpnb nandrp_mid d vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ series pair, drives a driver and a predriver
Xnandrppa rp_n p2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ parallel pair, as wide as the n stack
Xnandrppb rp_n d vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ parallel pair, as wide as the n stack
Xprerpn rp_a rp_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ fan-out about 4 into the driver
Xprerpp rp_a rp_n vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ about equal rise and fall
Xoutrpn rp rp_n vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ 300 fF under 1 ns at ss_cold
Xoutrpp rp rp_n vdd vdd sky130_fd_pr__pfet_01v8 w=6.5 l=0.15 ad=1.885 as=1.885 pd=13.58 ps=13.58  $ 300 fF under 1 ns at ss_cold
Xoutrpbn rpb rp_a vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ 300 fF under 1 ns at ss_cold
Xoutrpbp rpb rp_a vdd vdd sky130_fd_pr__pfet_01v8 w=6.5 l=0.15 ad=1.885 as=1.885 pd=13.58 ps=13.58  $ 300 fF under 1 ns at ss_cold

* RN DRIVE
Xnandrnna rn_n p2 nandrn_mid vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ series pair, drives a driver and a predriver
Xnandrnnb nandrn_mid db vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ series pair, drives a driver and a predriver
Xnandrnpa rn_n p2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ parallel pair, as wide as the n stack
Xnandrnpb rn_n db vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ parallel pair, as wide as the n stack
Xprernn rn_a rn_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ fan-out about 4 into the driver
Xprernp rn_a rn_n vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ about equal rise and fall
Xoutrnn rn rn_n vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ 300 fF under 1 ns at ss_cold
Xoutrnp rn rn_n vdd vdd sky130_fd_pr__pfet_01v8 w=6.5 l=0.15 ad=1.885 as=1.885 pd=13.58 ps=13.58  $ 300 fF under 1 ns at ss_cold
Xoutrnbn rnb rn_a vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ 300 fF under 1 ns at ss_cold
Xoutrnbp rnb rn_a vdd vdd sky130_fd_pr__pfet_01v8 w=6.5 l=0.15 ad=1.885 as=1.885 pd=13.58 ps=13.58  $ 300 fF under 1 ns at ss_cold

* CP DRIVE
Xnandcpna cp_n p1 nandcp_mid vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ series pair, drives a driver and a predriver
Xnandcpnb nandcp_mid cal vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ series pair, drives a driver and a predriver
Xnandcppa cp_n p1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ parallel pair, as wide as the n stack
Xnandcppb cp_n cal vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ parallel pair, as wide as the n stack
Xprecpn cp_a cp_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ fan-out about 4 into the driver
Xprecpp cp_a cp_n vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ about equal rise and fall
Xoutcpn cp cp_n vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ 300 fF under 1 ns at ss_cold
Xoutcpp cp cp_n vdd vdd sky130_fd_pr__pfet_01v8 w=6.5 l=0.15 ad=1.885 as=1.885 pd=13.58 ps=13.58  $ 300 fF under 1 ns at ss_cold
Xoutcpbn cpb cp_a vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ 300 fF under 1 ns at ss_cold
Xoutcpbp cpb cp_a vdd vdd sky130_fd_pr__pfet_01v8 w=6.5 l=0.15 ad=1.885 as=1.885 pd=13.58 ps=13.58  $ 300 fF under 1 ns at ss_cold

* INPUT SWITCH ENABLE
Xencaln cal_n cal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum load on cal
Xencalp cal_n cal vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice the n width
Xenpren en_n cal_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ fan-out about 4 into the driver
Xenprep en_n cal_n vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ about equal rise and fall
Xenoutn en en_n vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ 300 fF under 1 ns at ss_cold
Xenoutp en en_n vdd vdd sky130_fd_pr__pfet_01v8 w=6.5 l=0.15 ad=1.885 as=1.885 pd=13.58 ps=13.58  $ 300 fF under 1 ns at ss_cold

.ends cavsd2_dacsw
