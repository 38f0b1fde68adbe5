.subckt cavsd2_ota1 inp inn outp outn cmc foldp foldn vbp vbpc vbnc vdd vss
* TAIL AND INPUT PAIR
Xtail tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=296 l=2 ad=85.84 as=85.84 pd=592.6 ps=592.6 $ 100 uA
Xinp foldn inp tail tail sky130_fd_pr__pfet_01v8_lvt w=280 l=0.7 ad=81.2 as=81.2 pd=560.6 ps=560.6 $ gm 0.75 mS at 50 uA, 196 um2
Xinn foldp inn tail tail sky130_fd_pr__pfet_01v8_lvt w=280 l=0.7 ad=81.2 as=81.2 pd=560.6 ps=560.6 $ matched to inp

* FOLDING SINKS
Xsinkp foldp cmc vss vss sky130_fd_pr__nfet_01v8 w=320 l=4 ad=92.8 as=92.8 pd=640.6 ps=640.6 $ 1280 um2 for flicker, vdsat 0.11 V for swing
Xsinkn foldn cmc vss vss sky130_fd_pr__nfet_01v8 w=320 l=4 ad=92.8 as=92.8 pd=640.6 ps=640.6 $ matched to sinkp

* NMOS CASCODES
Xcasnp outp vbnc foldp vss sky130_fd_pr__nfet_01v8 w=150 l=1 ad=43.5 as=43.5 pd=300.6 ps=300.6 $ vdsat 0.07 V for swing
Xcasnn outn vbnc foldn vss sky130_fd_pr__nfet_01v8 w=150 l=1 ad=43.5 as=43.5 pd=300.6 ps=300.6 $ matched to casnp

* TOP SOURCES AND PMOS CASCODES
Xtopp topp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=212 l=2 ad=61.48 as=61.48 pd=424.6 ps=424.6 $ 70 uA fold, 400 um2 for flicker
Xtopn topn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=212 l=2 ad=61.48 as=61.48 pd=424.6 ps=424.6 $ matched to topp
Xcaspp outp vbpc topp vdd sky130_fd_pr__pfet_01v8 w=160 l=0.5 ad=46.4 as=46.4 pd=320.6 ps=320.6 $ vdsat 0.09 V for swing
Xcaspn outn vbpc topn vdd sky130_fd_pr__pfet_01v8 w=160 l=0.5 ad=46.4 as=46.4 pd=320.6 ps=320.6 $ matched to caspp
.ends cavsd2_ota1
