.subckt cavsd2_ota1 inp inn outp outn cmc foldp foldn vbp vbpc vbnc vdd vss
* TAIL AND INPUT PAIR
Xtail tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=296 l=2 ad=85.84 as=85.84 pd=592.58 ps=592.58 $ 100 uA
Xinp_0 foldn inp tail tail sky130_fd_pr__pfet_01v8_lvt w=280 l=1 ad=81.2 as=81.2 pd=560.58 ps=560.58 $ half of 560/1, gm 0.73 mS at ss_hot, 560 um2
Xinp_1 foldn inp tail tail sky130_fd_pr__pfet_01v8_lvt w=280 l=1 ad=81.2 as=81.2 pd=560.58 ps=560.58 $ L = 1 halves the pair's load on the fold node
Xinn_0 foldp inn tail tail sky130_fd_pr__pfet_01v8_lvt w=280 l=1 ad=81.2 as=81.2 pd=560.58 ps=560.58 $ matched to inp
Xinn_1 foldp inn tail tail sky130_fd_pr__pfet_01v8_lvt w=280 l=1 ad=81.2 as=81.2 pd=560.58 ps=560.58 $ matched to inp

* FOLDING SINKS
Xsinkp_0 foldp cmc vss vss sky130_fd_pr__nfet_01v8 w=640 l=3 ad=185.6 as=185.6 pd=1280.58 ps=1280.58 $ half of 1280/3, vdsat 0.08 V at ss_hot for a 0.16 V fold node
Xsinkp_1 foldp cmc vss vss sky130_fd_pr__nfet_01v8 w=640 l=3 ad=185.6 as=185.6 pd=1280.58 ps=1280.58 $ L = 3 for ro near the edge, 3840 um2 for flicker
Xsinkn_0 foldn cmc vss vss sky130_fd_pr__nfet_01v8 w=640 l=3 ad=185.6 as=185.6 pd=1280.58 ps=1280.58 $ matched to sinkp
Xsinkn_1 foldn cmc vss vss sky130_fd_pr__nfet_01v8 w=640 l=3 ad=185.6 as=185.6 pd=1280.58 ps=1280.58 $ matched to sinkp

* NMOS CASCODES
Xcasnp outp vbnc foldp vss sky130_fd_pr__nfet_01v8 w=400 l=1 ad=116 as=116 pd=800.58 ps=800.58 $ vdsat 0.07 V, no wider since OTA2 follows this density
Xcasnn outn vbnc foldn vss sky130_fd_pr__nfet_01v8 w=400 l=1 ad=116 as=116 pd=800.58 ps=800.58 $ matched to casnp

* TOP SOURCES AND PMOS CASCODES
Xtopp topp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=326 l=3 ad=94.54 as=94.54 pd=652.58 ps=652.58 $ 69 uA at ss_hot, L = 3 for ro at 0.2 V vsd
Xtopn topn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=326 l=3 ad=94.54 as=94.54 pd=652.58 ps=652.58 $ matched to topp
Xcaspp_0 outp vbpc topp vdd sky130_fd_pr__pfet_01v8 w=500 l=1 ad=145 as=145 pd=1000.58 ps=1000.58 $ quarter of 2000/1, vdsat 0.07 V at ss_hot
Xcaspp_1 outp vbpc topp vdd sky130_fd_pr__pfet_01v8 w=500 l=1 ad=145 as=145 pd=1000.58 ps=1000.58 $ part of caspp
Xcaspp_2 outp vbpc topp vdd sky130_fd_pr__pfet_01v8 w=500 l=1 ad=145 as=145 pd=1000.58 ps=1000.58 $ part of caspp
Xcaspp_3 outp vbpc topp vdd sky130_fd_pr__pfet_01v8 w=500 l=1 ad=145 as=145 pd=1000.58 ps=1000.58 $ part of caspp
Xcaspn_0 outn vbpc topn vdd sky130_fd_pr__pfet_01v8 w=500 l=1 ad=145 as=145 pd=1000.58 ps=1000.58 $ matched to caspp
Xcaspn_1 outn vbpc topn vdd sky130_fd_pr__pfet_01v8 w=500 l=1 ad=145 as=145 pd=1000.58 ps=1000.58 $ matched to caspp
Xcaspn_2 outn vbpc topn vdd sky130_fd_pr__pfet_01v8 w=500 l=1 ad=145 as=145 pd=1000.58 ps=1000.58 $ matched to caspp
Xcaspn_3 outn vbpc topn vdd sky130_fd_pr__pfet_01v8 w=500 l=1 ad=145 as=145 pd=1000.58 ps=1000.58 $ matched to caspp

* OUTPUT LOAD
* Three 0.4 pF units give 1.2 pF a side in differential mode, which sets the noise
* bandwidth of the sampled noise against settling (0.301 mV at ss_hot, extracted).
Xloadd outp outn sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
Xloadp outp vss sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
Xloadn outn vss sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
.ends cavsd2_ota1
