.subckt cavsd2_ota1 inp inn outp outn cmc foldp foldn vbp vbpc vbnc vdd vss
* TAIL AND INPUT PAIR
Xtail tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=325.6 l=2 ad=94.424 as=94.424 pd=651.78 ps=651.78 $ 110 uA at the vbp density; half of it is the slew current a side in p2
Xinp_0 foldn inp tail tail sky130_fd_pr__pfet_01v8_lvt w=280 l=1 ad=81.2 as=81.2 pd=560.58 ps=560.58 $ half of 560/1, 560 um2; not widened with the tail, since more gate area lowers the p2 feedback factor
Xinp_1 foldn inp tail tail sky130_fd_pr__pfet_01v8_lvt w=280 l=1 ad=81.2 as=81.2 pd=560.58 ps=560.58 $ L = 1 halves the pair's load on the fold node
Xinn_0 foldp inn tail tail sky130_fd_pr__pfet_01v8_lvt w=280 l=1 ad=81.2 as=81.2 pd=560.58 ps=560.58 $ matched to inp
Xinn_1 foldp inn tail tail sky130_fd_pr__pfet_01v8_lvt w=280 l=1 ad=81.2 as=81.2 pd=560.58 ps=560.58 $ matched to inp

* FOLDING SINKS
Xsinkp_0 foldp cmc vss vss sky130_fd_pr__nfet_01v8 w=629.2 l=3 ad=182.468 as=182.468 pd=1258.98 ps=1258.98 $ half of 1258/3 at vbn's density, for the fold, half the tail and half the trim DAC
Xsinkp_1 foldp cmc vss vss sky130_fd_pr__nfet_01v8 w=629.2 l=3 ad=182.468 as=182.468 pd=1258.98 ps=1258.98 $ L = 3 for ro near the edge, 3775 um2 for flicker
Xsinkn_0 foldn cmc vss vss sky130_fd_pr__nfet_01v8 w=629.2 l=3 ad=182.468 as=182.468 pd=1258.98 ps=1258.98 $ matched to sinkp
Xsinkn_1 foldn cmc vss vss sky130_fd_pr__nfet_01v8 w=629.2 l=3 ad=182.468 as=182.468 pd=1258.98 ps=1258.98 $ matched to sinkp

* NMOS CASCODES
Xcasnp outp vbnc foldp vss sky130_fd_pr__nfet_01v8 w=330 l=1 ad=95.7 as=95.7 pd=660.58 ps=660.58 $ density kept, so vbnc and vdsat 0.07 V hold at the fold current
Xcasnn outn vbnc foldn vss sky130_fd_pr__nfet_01v8 w=330 l=1 ad=95.7 as=95.7 pd=660.58 ps=660.58 $ matched to casnp

* TOP SOURCES AND PMOS CASCODES
Xtopp topp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=269.5 l=3 ad=78.155 as=78.155 pd=539.58 ps=539.58 $ fold at 0.52 of the tail on vbp, less fold noise a side than 326/3
Xtopn topn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=269.5 l=3 ad=78.155 as=78.155 pd=539.58 ps=539.58 $ matched to topp
Xcaspp_0 outp vbpc topp vdd sky130_fd_pr__pfet_01v8 w=412.5 l=1 ad=119.625 as=119.625 pd=825.58 ps=825.58 $ quarter of 1650/1, density kept for vbpc
Xcaspp_1 outp vbpc topp vdd sky130_fd_pr__pfet_01v8 w=412.5 l=1 ad=119.625 as=119.625 pd=825.58 ps=825.58 $ part of caspp
Xcaspp_2 outp vbpc topp vdd sky130_fd_pr__pfet_01v8 w=412.5 l=1 ad=119.625 as=119.625 pd=825.58 ps=825.58 $ part of caspp
Xcaspp_3 outp vbpc topp vdd sky130_fd_pr__pfet_01v8 w=412.5 l=1 ad=119.625 as=119.625 pd=825.58 ps=825.58 $ part of caspp
Xcaspn_0 outn vbpc topn vdd sky130_fd_pr__pfet_01v8 w=412.5 l=1 ad=119.625 as=119.625 pd=825.58 ps=825.58 $ matched to caspp
Xcaspn_1 outn vbpc topn vdd sky130_fd_pr__pfet_01v8 w=412.5 l=1 ad=119.625 as=119.625 pd=825.58 ps=825.58 $ matched to caspp
Xcaspn_2 outn vbpc topn vdd sky130_fd_pr__pfet_01v8 w=412.5 l=1 ad=119.625 as=119.625 pd=825.58 ps=825.58 $ matched to caspp
Xcaspn_3 outn vbpc topn vdd sky130_fd_pr__pfet_01v8 w=412.5 l=1 ad=119.625 as=119.625 pd=825.58 ps=825.58 $ matched to caspp

* OUTPUT LOAD
* Two 0.4 pF units across the outputs and one to ground a side give 2.0 pF a
* side in differential mode, for the sampled noise at the 110 C crossings
* (Corner crossings notes). The tail's 110 uA slews it within the settle rows
* at ss_hot, the macro's included.
Xloadd outp outn sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
Xloadd2 outp outn sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
Xloadp outp vss sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
Xloadn outn vss sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
.ends cavsd2_ota1
