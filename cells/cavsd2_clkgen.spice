.subckt cavsd2_clkgen clk p1 p1b p1a p1ab p2 p2b p2a p2ab vdd vss

* INPUT AND NOR LATCH
* The NORs take p1 and p2 back from the loaded output pins, so the gap includes the
* output buffers and the slow edges at the switch gates.
Xinclkn clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ light load on the bench clock
Xinclkp clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ about equal rise and fall
Xnor1na n1 clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ drives one delay stage only
Xnor1nb n1 p2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ drives one delay stage only
Xnor1pa nor1_mid clkb vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ series pair, twice the n width
Xnor1pb n1 p2 nor1_mid vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ series pair, twice the n width
Xnor2na n2 clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as nor1
Xnor2nb n2 p1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as nor1
Xnor2pa nor2_mid clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as nor1
Xnor2pb n2 p1 nor2_mid vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as nor1

* PHASE 1 NON-OVERLAP DELAY
Xgap1an g1x n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long channel sets the gap, 2 ns at ff_cold
Xgap1ap g1x n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum width, same length
Xgap1bn g1 g1x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ second half of the gap delay
Xgap1bp g1 g1x vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum width, same length

* P1A DRIVERS
Xpre1an a1x g1 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ fan-out about 4 into the driver
Xpre1ap a1x g1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ p/n about 2.5
Xpre1abn a1y a1x vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as the other predriver
Xpre1abp a1y a1x vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ p/n about 2.5
Xout1an p1a a1x vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 400 fF under 1 ns at ss_cold
Xout1ap p1a a1x vdd vdd sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 400 fF under 1 ns at ss_cold
Xout1abn p1ab a1y vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 400 fF under 1 ns at ss_cold
Xout1abp p1ab a1y vdd vdd sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 400 fF under 1 ns at ss_cold

* ADVANCE DELAY
Xadv1an d1x g1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long channel sets the p1a lead
Xadv1ap d1x g1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum width, same length
Xadv1bn d1 d1x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ second half of the lead
Xadv1bp d1 d1x vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum width, same length

* P1 DRIVERS
Xpre1n m1x d1 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ fan-out about 4 into the driver
Xpre1p m1x d1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ p/n about 2.5
Xpre1bn m1y m1x vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as the other predriver
Xpre1bp m1y m1x vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ p/n about 2.5
Xout1n p1 m1x vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 400 fF under 1 ns at ss_cold
Xout1p p1 m1x vdd vdd sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 400 fF under 1 ns at ss_cold
Xout1bn p1b m1y vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 400 fF under 1 ns at ss_cold
Xout1bp p1b m1y vdd vdd sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 400 fF under 1 ns at ss_cold

* PHASE 2 NON-OVERLAP DELAY
Xgap2an g2x n2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long channel sets the gap, 2 ns at ff_cold
Xgap2ap g2x n2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum width, same length
Xgap2bn g2 g2x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ second half of the gap delay
Xgap2bp g2 g2x vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum width, same length

* P2A DRIVERS
Xpre2an a2x g2 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ fan-out about 4 into the driver
Xpre2ap a2x g2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ p/n about 2.5
Xpre2abn a2y a2x vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as the other predriver
Xpre2abp a2y a2x vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ p/n about 2.5
Xout2an p2a a2x vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 400 fF under 1 ns at ss_cold
Xout2ap p2a a2x vdd vdd sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 400 fF under 1 ns at ss_cold
Xout2abn p2ab a2y vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 400 fF under 1 ns at ss_cold
Xout2abp p2ab a2y vdd vdd sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 400 fF under 1 ns at ss_cold

* ADVANCE DELAY
Xadv2an d2x g2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long channel sets the p2a lead
Xadv2ap d2x g2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum width, same length
Xadv2bn d2 d2x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ second half of the lead
Xadv2bp d2 d2x vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum width, same length

* P2 DRIVERS
Xpre2n m2x d2 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ fan-out about 4 into the driver
Xpre2p m2x d2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ p/n about 2.5
Xpre2bn m2y m2x vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as the other predriver
Xpre2bp m2y m2x vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ p/n about 2.5
Xout2n p2 m2x vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 400 fF under 1 ns at ss_cold
Xout2p p2 m2x vdd vdd sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 400 fF under 1 ns at ss_cold
Xout2bn p2b m2y vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 400 fF under 1 ns at ss_cold
Xout2bp p2b m2y vdd vdd sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 400 fF under 1 ns at ss_cold

.ends cavsd2_clkgen
