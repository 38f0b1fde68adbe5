.subckt cavsd2_ota2 inp inn outp outn cmc vbp vbpc vbnc vdd vss
* TAIL AND INPUT PAIR
Xtail tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=97.1 l=2 ad=28.16 as=28.16 pd=194.8 ps=194.8 $ 32.8 uA
Xinp foldn inp tail tail sky130_fd_pr__pfet_01v8_lvt w=91.8 l=0.7 ad=26.62 as=26.62 pd=184.2 ps=184.2 $ OTA1 pair scaled
Xinn foldp inn tail tail sky130_fd_pr__pfet_01v8_lvt w=91.8 l=0.7 ad=26.62 as=26.62 pd=184.2 ps=184.2 $ matched to inp

* FOLDING SINKS
Xsinkp foldp cmc vss vss sky130_fd_pr__nfet_01v8 w=340 l=2 ad=98.6 as=98.6 pd=680.58 ps=680.58 $ L = 2 for loop2's margin, 340 wide since 264.5 held int2's output common mode 14 mV high
Xsinkn foldn cmc vss vss sky130_fd_pr__nfet_01v8 w=340 l=2 ad=98.6 as=98.6 pd=680.58 ps=680.58 $ matched to sinkp

* NMOS CASCODES
Xcasnp outp vbnc foldp vss sky130_fd_pr__nfet_01v8 w=131.2 l=1 ad=38.048 as=38.048 pd=262.98 ps=262.98 $ NMOS cascode density at 23 uA
Xcasnn outn vbnc foldn vss sky130_fd_pr__nfet_01v8 w=131.2 l=1 ad=38.048 as=38.048 pd=262.98 ps=262.98 $ matched to casnp

* TOP SOURCES AND PMOS CASCODES
Xtopp topp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=69.5 l=2 ad=20.15 as=20.15 pd=139.6 ps=139.6 $ 23 uA fold
Xtopn topn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=69.5 l=2 ad=20.15 as=20.15 pd=139.6 ps=139.6 $ matched to topp
Xcaspp outp vbpc topp vdd sky130_fd_pr__pfet_01v8 w=656.2 l=1 ad=190.298 as=190.298 pd=1312.98 ps=1312.98 $ PMOS cascode density at 23 uA
Xcaspn outn vbpc topn vdd sky130_fd_pr__pfet_01v8 w=656.2 l=1 ad=190.298 as=190.298 pd=1312.98 ps=1312.98 $ matched to caspp
.ends cavsd2_ota2
