.subckt cavsd2_bias ibias vbp vbpc vbnc vbn vdd vss
* MASTER AND VBN
Xmaster ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=24.78 l=4 ad=7.186 as=7.186 pd=50.14 ps=50.14 $ folding sink density (129 uA in 320/4) at 10 uA
Xvbnsrc vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=21.4 l=2 ad=6.206 as=6.206 pd=43.38 ps=43.38 $ 7.5 uA, vbp density
Xvbndiode vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=18.58 l=4 ad=5.388 as=5.388 pd=37.74 ps=37.74 $ folding sink density at 7.5 uA

* VBP
Xvbpsink vbp ibias vss vss sky130_fd_pr__nfet_01v8 w=18.58 l=4 ad=5.388 as=5.388 pd=37.74 ps=37.74 $ 7.5 uA from the master
Xvbpdiode vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=21.4 l=2 ad=6.206 as=6.206 pd=43.38 ps=43.38 $ 0.35 uA/um at L = 2, as the OTA sources

* VBPC
* The bottom device runs in triode and sets the top sources' vds near 0.22 V.
Xvbpcsink vbpc ibias vss vss sky130_fd_pr__nfet_01v8 w=18.58 l=4 ad=5.388 as=5.388 pd=37.74 ps=37.74 $ 7.5 uA from the master
Xvbpcdiode vbpc vbpc vbpcmid vdd sky130_fd_pr__pfet_01v8 w=17.14 l=0.5 ad=4.971 as=4.971 pd=34.86 ps=34.86 $ PMOS cascode density
Xvbpcdeg vbpcmid vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=1.9 l=1 ad=0.551 as=0.551 pd=4.38 ps=4.38 $ triode, sets top source vds

* VBNC
* The bottom device runs in triode and sets the folding sinks' vds near 0.22 V.
Xvbncsrc vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=21.4 l=2 ad=6.206 as=6.206 pd=43.38 ps=43.38 $ 7.5 uA, vbp density
Xvbncdiode vbnc vbnc vbncmid vss sky130_fd_pr__nfet_01v8 w=16.07 l=1 ad=4.66 as=4.66 pd=32.72 ps=32.72 $ NMOS cascode density
Xvbncdeg vbncmid vbnc vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ triode, sets folding sink vds
.ends cavsd2_bias
