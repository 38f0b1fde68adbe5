.subckt cavsd2_cmfb1 outp outn cmc vcm vbn p1 p1b p2 p2b vdd vss
* SENSE CAPACITORS
Xsensep outp cmc sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99 $ 0.4 pF
Xsensen outn cmc sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99 $ 0.4 pF

* REFRESH CAPACITORS
Xrefreshp ap bp sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99 $ 0.4 pF
Xrefreshn an bn sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99 $ 0.4 pF

* SHARE IN P1, P SIDE
Xsharepn outp p1 ap vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt gate passes 0.39 to 1.21 V, small for little injection
Xsharepp outp p1b ap vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS width
Xsharectlp cmc p1 bp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cmc sits low, NMOS alone

* CHARGE IN P2, P SIDE
Xchargepn vcm p2 ap vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the share gate
Xchargepp vcm p2b ap vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the share gate
Xchargectlp vbn p2 bp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ vbn sits low, NMOS alone

* SHARE IN P1, N SIDE
Xsharenn outn p1 an vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt gate passes 0.39 to 1.21 V, small for little injection
Xsharenp outn p1b an vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS width
Xsharectln cmc p1 bn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cmc sits low, NMOS alone

* CHARGE IN P2, N SIDE
Xchargenn vcm p2 an vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the share gate
Xchargenp vcm p2b an vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the share gate
Xchargectln vbn p2 bn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ vbn sits low, NMOS alone
.ends cavsd2_cmfb1
