.subckt cavsd2_ota1 inp inn outp outn cmc foldp foldn vbp vbpc vbnc vdd vss
* TAIL AND INPUT PAIR
Xtail tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=296 l=2 ad=85.84 as=85.84 pd=592.58 ps=592.58 $ 100 uA
Xinp_0 foldn inp tail tail sky130_fd_pr__pfet_01v8_lvt w=280 l=1 ad=81.2 as=81.2 pd=560.58 ps=560.58 $ half of 560/1, gm 0.73 mS at ss_hot, 560 um2
Xinp_1 foldn inp tail tail sky130_fd_pr__pfet_01v8_lvt w=280 l=1 ad=81.2 as=81.2 pd=560.58 ps=560.58 $ L = 1 halves the pair's load on the fold node
Xinn_0 foldp inn tail tail sky130_fd_pr__pfet_01v8_lvt w=280 l=1 ad=81.2 as=81.2 pd=560.58 ps=560.58 $ matched to inp
Xinn_1 foldp inn tail tail sky130_fd_pr__pfet_01v8_lvt w=280 l=1 ad=81.2 as=81.2 pd=560.58 ps=560.58 $ matched to inp

* FOLDING SINKS
Xsinkp_0 foldp cmc vss vss sky130_fd_pr__nfet_01v8 w=572 l=3 ad=165.88 as=165.88 pd=1144.58 ps=1144.58 $ half of 1144/3, the density of 1280/3 at 0.9 of its current
Xsinkp_1 foldp cmc vss vss sky130_fd_pr__nfet_01v8 w=572 l=3 ad=165.88 as=165.88 pd=1144.58 ps=1144.58 $ L = 3 for ro near the edge, 3432 um2 for flicker
Xsinkn_0 foldn cmc vss vss sky130_fd_pr__nfet_01v8 w=572 l=3 ad=165.88 as=165.88 pd=1144.58 ps=1144.58 $ matched to sinkp
Xsinkn_1 foldn cmc vss vss sky130_fd_pr__nfet_01v8 w=572 l=3 ad=165.88 as=165.88 pd=1144.58 ps=1144.58 $ matched to sinkp

* NMOS CASCODES
Xcasnp outp vbnc foldp vss sky130_fd_pr__nfet_01v8 w=300 l=1 ad=87 as=87 pd=600.58 ps=600.58 $ density kept, so vbnc and vdsat 0.07 V hold at 3/4 of the current
Xcasnn outn vbnc foldn vss sky130_fd_pr__nfet_01v8 w=300 l=1 ad=87 as=87 pd=600.58 ps=600.58 $ matched to casnp

* TOP SOURCES AND PMOS CASCODES
Xtopp topp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=245 l=3 ad=71.05 as=71.05 pd=490.58 ps=490.58 $ 3/4 of 326/3 on the same vbp, less fold noise a side
Xtopn topn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=245 l=3 ad=71.05 as=71.05 pd=490.58 ps=490.58 $ matched to topp
Xcaspp_0 outp vbpc topp vdd sky130_fd_pr__pfet_01v8 w=375 l=1 ad=108.75 as=108.75 pd=750.58 ps=750.58 $ quarter of 1500/1, density kept for vbpc
Xcaspp_1 outp vbpc topp vdd sky130_fd_pr__pfet_01v8 w=375 l=1 ad=108.75 as=108.75 pd=750.58 ps=750.58 $ part of caspp
Xcaspp_2 outp vbpc topp vdd sky130_fd_pr__pfet_01v8 w=375 l=1 ad=108.75 as=108.75 pd=750.58 ps=750.58 $ part of caspp
Xcaspp_3 outp vbpc topp vdd sky130_fd_pr__pfet_01v8 w=375 l=1 ad=108.75 as=108.75 pd=750.58 ps=750.58 $ part of caspp
Xcaspn_0 outn vbpc topn vdd sky130_fd_pr__pfet_01v8 w=375 l=1 ad=108.75 as=108.75 pd=750.58 ps=750.58 $ matched to caspp
Xcaspn_1 outn vbpc topn vdd sky130_fd_pr__pfet_01v8 w=375 l=1 ad=108.75 as=108.75 pd=750.58 ps=750.58 $ matched to caspp
Xcaspn_2 outn vbpc topn vdd sky130_fd_pr__pfet_01v8 w=375 l=1 ad=108.75 as=108.75 pd=750.58 ps=750.58 $ matched to caspp
Xcaspn_3 outn vbpc topn vdd sky130_fd_pr__pfet_01v8 w=375 l=1 ad=108.75 as=108.75 pd=750.58 ps=750.58 $ matched to caspp

* OUTPUT LOAD
* Two 0.4 pF units across the outputs and one to ground a side give 2.0 pF a
* side in differential mode. The load and the folded branch at 3/4 of its
* current bring the sampled noise under 11 uV at the 110 C crossings, for
* 0.90 mV of settle at ss_hot on the extracted core (Corner crossings notes).
Xloadd outp outn sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
Xloadd2 outp outn sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
Xloadp outp vss sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
Xloadn outn vss sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
.ends cavsd2_ota1
