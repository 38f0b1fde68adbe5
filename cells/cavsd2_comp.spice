.subckt cavsd2_comp inp inn clk outp outn vdd vss

* TAIL AND INPUT PAIR
Xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ twice the pair width, fast start
Xinp xp inp tail vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ small pair keeps the kick into int2 low, lvt for 0.8 V at ss_cold
Xinn xn inn tail vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ separate instance of the pair

* REGENERATIVE PAIRS
Xlatnp qp qn xp vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ small, the loads are a few fF
Xlatnn qn qp xn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ small, the loads are a few fF
Xlatpp qp qn vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ small, the loads are a few fF
Xlatpn qn qp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ small, the loads are a few fF

* RESET WHILE CLK IS LOW
* Precharging xp and xn as well clears the last decision from the pair drains.
Xrstqp qp clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, reset has all of p2
Xrstqn qn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, reset has all of p2
Xrstxp xp clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, reset has all of p2
Xrstxn xn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, reset has all of p2

* OUTPUT INVERTERS
* qp falls when inp is higher, so outp is taken from qp.
Xoutpn outp qp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, one NOR input to drive
Xoutpp outp qp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice the n width
Xoutnn outn qn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, one NOR input to drive
Xoutnp outn qn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice the n width

.ends cavsd2_comp
