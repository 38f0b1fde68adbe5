.subckt cavsd2_ota2 inp inn outp outn cmc vbp vbpc vbnc vdd vss
* TAIL AND INPUT PAIR
Xtail tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=97.1 l=2 ad=28.16 as=28.16 pd=194.8 ps=194.8 $ 32.8 uA
Xinp foldn inp tail tail sky130_fd_pr__pfet_01v8_lvt w=91.8 l=0.7 ad=26.62 as=26.62 pd=184.2 ps=184.2 $ OTA1 pair scaled
Xinn foldp inn tail tail sky130_fd_pr__pfet_01v8_lvt w=91.8 l=0.7 ad=26.62 as=26.62 pd=184.2 ps=184.2 $ matched to inp

* FOLDING SINKS
Xsinkp foldp cmc vss vss sky130_fd_pr__nfet_01v8 w=99.2 l=4 ad=28.77 as=28.77 pd=199 ps=199 $ vbn density at 40 uA
Xsinkn foldn cmc vss vss sky130_fd_pr__nfet_01v8 w=99.2 l=4 ad=28.77 as=28.77 pd=199 ps=199 $ matched to sinkp

* NMOS CASCODES
Xcasnp outp vbnc foldp vss sky130_fd_pr__nfet_01v8 w=49.2 l=1 ad=14.27 as=14.27 pd=98.98 ps=98.98 $ vdsat 0.07 V for swing
Xcasnn outn vbnc foldn vss sky130_fd_pr__nfet_01v8 w=49.2 l=1 ad=14.27 as=14.27 pd=98.98 ps=98.98 $ matched to casnp

* TOP SOURCES AND PMOS CASCODES
Xtopp topp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=69.5 l=2 ad=20.15 as=20.15 pd=139.6 ps=139.6 $ 23 uA fold
Xtopn topn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=69.5 l=2 ad=20.15 as=20.15 pd=139.6 ps=139.6 $ matched to topp
Xcaspp outp vbpc topp vdd sky130_fd_pr__pfet_01v8 w=52.5 l=0.5 ad=15.22 as=15.22 pd=105.6 ps=105.6 $ vdsat 0.09 V for swing
Xcaspn outn vbpc topn vdd sky130_fd_pr__pfet_01v8 w=52.5 l=0.5 ad=15.22 as=15.22 pd=105.6 ps=105.6 $ matched to caspp
.ends cavsd2_ota2
