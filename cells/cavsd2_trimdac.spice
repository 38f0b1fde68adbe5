.subckt cavsd2_trimdac t0 t1 t2 t3 t4 t5 foldp foldn vbp vbpc vdd vss
* BIT 0
Xinv0p t0b t0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ complement, static
Xinv0n t0b t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ complement, static
Xunit0_0 src0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=5.6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit, 0.29 uA, long and wide to track the OTA sources over corners
Xcas0 mid0 vbpc src0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cascode, 0.42 um per unit
Xsteer0p foldp t0b mid0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ to foldp when the bit is high
Xsteer0n foldn t0 mid0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ to foldn when the bit is low

* BIT 1
Xinv1p t1b t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ complement, static
Xinv1n t1b t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ complement, static
Xunit1_0 src1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=5.6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xunit1_1 src1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=5.6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xcas1 mid1 vbpc src1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ cascode, 0.42 um per unit
Xsteer1p foldp t1b mid1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ to foldp when the bit is high
Xsteer1n foldn t1 mid1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ to foldn when the bit is low

* BIT 2
Xinv2p t2b t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ complement, static
Xinv2n t2b t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ complement, static
Xunit2_0 src2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=5.6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xunit2_1 src2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=5.6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xunit2_2 src2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=5.6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xunit2_3 src2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=5.6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xcas2 mid2 vbpc src2 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ cascode, 0.42 um per unit
Xsteer2p foldp t2b mid2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ to foldp when the bit is high
Xsteer2n foldn t2 mid2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ to foldn when the bit is low

* BIT 3
Xinv3p t3b t3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ complement, static
Xinv3n t3b t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ complement, static
Xunit3_0 src3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=5.6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xunit3_1 src3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=5.6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xunit3_2 src3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=5.6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xunit3_3 src3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=5.6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xunit3_4 src3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=5.6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xunit3_5 src3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=5.6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xunit3_6 src3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=5.6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xunit3_7 src3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=5.6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xcas3 mid3 vbpc src3 vdd sky130_fd_pr__pfet_01v8 w=3.36 l=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ cascode, 0.42 um per unit
Xsteer3p foldp t3b mid3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ to foldp when the bit is high
Xsteer3n foldn t3 mid3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ to foldn when the bit is low

* BIT 4
Xinv4p t4b t4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ complement, static
Xinv4n t4b t4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ complement, static
Xunit4_0 src4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=5.6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xunit4_1 src4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=5.6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xunit4_2 src4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=5.6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xunit4_3 src4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=5.6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xunit4_4 src4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=5.6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xunit4_5 src4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=5.6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xunit4_6 src4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=5.6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xunit4_7 src4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=5.6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xunit4_8 src4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=5.6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xunit4_9 src4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=5.6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xunit4_10 src4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=5.6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xunit4_11 src4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=5.6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xunit4_12 src4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=5.6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xunit4_13 src4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=5.6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xunit4_14 src4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=5.6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xunit4_15 src4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=5.6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xcas4 mid4 vbpc src4 vdd sky130_fd_pr__pfet_01v8 w=6.72 l=1 ad=1.949 as=1.949 pd=14.02 ps=14.02 $ cascode, 0.42 um per unit
Xsteer4p foldp t4b mid4 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ to foldp when the bit is high
Xsteer4n foldn t4 mid4 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ to foldn when the bit is low

* BIT 5
Xinv5p t5b t5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ complement, static
Xinv5n t5b t5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ complement, static
Xunit5_0 src5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=5.6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xunit5_1 src5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=5.6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xunit5_2 src5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=5.6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xunit5_3 src5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=5.6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xunit5_4 src5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=5.6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xunit5_5 src5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=5.6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xunit5_6 src5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=5.6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xunit5_7 src5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=5.6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xunit5_8 src5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=5.6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xunit5_9 src5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=5.6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xunit5_10 src5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=5.6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xunit5_11 src5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=5.6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xunit5_12 src5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=5.6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xunit5_13 src5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=5.6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xunit5_14 src5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=5.6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xunit5_15 src5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=5.6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xunit5_16 src5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=5.6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xunit5_17 src5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=5.6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xunit5_18 src5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=5.6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xunit5_19 src5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=5.6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xunit5_20 src5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=5.6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xunit5_21 src5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=5.6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xunit5_22 src5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=5.6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xunit5_23 src5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=5.6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xunit5_24 src5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=5.6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xunit5_25 src5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=5.6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xunit5_26 src5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=5.6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xunit5_27 src5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=5.6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xunit5_28 src5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=5.6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xunit5_29 src5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=5.6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xunit5_30 src5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=5.6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xunit5_31 src5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=5.6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xcas5 mid5 vbpc src5 vdd sky130_fd_pr__pfet_01v8 w=13.44 l=1 ad=3.898 as=3.898 pd=27.46 ps=27.46 $ cascode, 0.42 um per unit
Xsteer5p foldp t5b mid5 vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ to foldp when the bit is high
Xsteer5n foldn t5 mid5 vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ to foldn when the bit is low
.ends cavsd2_trimdac
