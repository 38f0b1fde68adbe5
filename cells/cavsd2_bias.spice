.subckt cavsd2_bias ibias vbp vbpc vbnc vbn vdd vss
* MASTER AND VBN
Xmaster ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=24.78 l=4 ad=7.186 as=7.186 pd=50.14 ps=50.14 $ 10 uA reference for the L = 4 mirrors
Xvbnsrc vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=21.4 l=2 ad=6.206 as=6.206 pd=43.38 ps=43.38 $ 7.5 uA, vbp density
Xvbndiode vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=74.32 l=3 ad=21.5528 as=21.5528 pd=149.22 ps=149.22 $ folding sink density (130 uA in 1280/3) at 7.5 uA

* VBP
Xvbpsink vbp ibias vss vss sky130_fd_pr__nfet_01v8 w=18.58 l=4 ad=5.388 as=5.388 pd=37.74 ps=37.74 $ 7.5 uA from the master
Xvbpdiode vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=21.4 l=2 ad=6.206 as=6.206 pd=43.38 ps=43.38 $ 0.35 uA/um at L = 2, as the OTA sources

* VBPC
* The top device runs in triode and sets the top sources' vsd near 0.2 V at ss_hot.
Xvbpcsink vbpc ibias vss vss sky130_fd_pr__nfet_01v8 w=18.58 l=4 ad=5.388 as=5.388 pd=37.74 ps=37.74 $ 7.5 uA from the master
Xvbpcdiode vbpc vbpc vbpcmid vdd sky130_fd_pr__pfet_01v8 w=214.2 l=1 ad=62.118 as=62.118 pd=428.98 ps=428.98 $ PMOS cascode density (70 uA in 2000/1)
Xvbpcdeg vbpcmid vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=7.8 l=1 ad=2.262 as=2.262 pd=16.18 ps=16.18 $ triode, sets top source vsd

* VBNC
* The bottom device runs in triode and sets the folding sinks' vds near 0.16 V at ss_hot.
Xvbncsrc vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=21.4 l=2 ad=6.206 as=6.206 pd=43.38 ps=43.38 $ 7.5 uA, vbp density
Xvbncdiode vbnc vbnc vbncmid vss sky130_fd_pr__nfet_01v8 w=42.84 l=1 ad=12.4236 as=12.4236 pd=86.26 ps=86.26 $ NMOS cascode density (70 uA in 400/1)
Xvbncdeg vbncmid vbnc vss vss sky130_fd_pr__nfet_01v8 w=3.16 l=1 ad=0.9164 as=0.9164 pd=6.9 ps=6.9 $ triode, sets folding sink vds
.ends cavsd2_bias
