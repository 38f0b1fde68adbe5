.subckt cavsd2_trimdac t0 t1 t2 t3 t4 t5 foldp foldn vbp vbpc vdd vss

* The cascodes and steering pairs are lvt and scale with the bit, so every unit
* source sits at the same vds and stays saturated at ss_cold (0.50 V at code 32 in
* trimstep, nominal). With standard-threshold cascodes the units ran in triode at
* 0.14 to 0.23 V, and the MSB then carried 2% less current a unit than the lower
* bits together, so the 31-to-32 step fell to 0.26 mV.
* The mid-code step then rests on the 63 units' random mismatch. At 9.8 um2 a
* unit (w 1.75, l 5.6) its spread was 0.20 of a step over 40 samples at ss_cold,
* with one sample at -0.52, and at 52 um2 (w 4.64, l 11.2) 0.10 of a step. The
* unit is 5.2/11.2, so that against the gm of OTA1's pair at its 110 uA tail
* the mean step is about 0.74 mV at ss_hot.

* BIT 0
Xinv0p t0b t0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ complement, static
Xinv0n t0b t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ complement, static
Xunit0_0 src0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=11.2 ad=1.508 as=1.508 pd=10.98 ps=10.98 $ unit, about 0.3 uA; 58 um2, a step of 1/gm of the pair at 110 uA of tail
Xcas0 mid0 vbpc src0 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode, lvt for unit headroom under vbpc
Xsteer0p foldp t0b mid0 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ to foldp when the bit is high, lvt keeps mid low
Xsteer0n foldn t0 mid0 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ to foldn when the bit is low

* BIT 1
Xinv1p t1b t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xinv1n t1b t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit1_0 src1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=11.2 ad=1.508 as=1.508 pd=10.98 ps=10.98 $ unit
Xunit1_1 src1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=11.2 ad=1.508 as=1.508 pd=10.98 ps=10.98
Xcas1 mid1 vbpc src1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode, same density as bit 0
Xsteer1p foldp t1b mid1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same density as bit 0
Xsteer1n foldn t1 mid1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* BIT 2
Xinv2p t2b t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xinv2n t2b t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit2_0 src2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=11.2 ad=1.508 as=1.508 pd=10.98 ps=10.98 $ unit
Xunit2_1 src2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=11.2 ad=1.508 as=1.508 pd=10.98 ps=10.98
Xunit2_2 src2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=11.2 ad=1.508 as=1.508 pd=10.98 ps=10.98
Xunit2_3 src2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=11.2 ad=1.508 as=1.508 pd=10.98 ps=10.98
Xcas2 mid2 vbpc src2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode, same density as bit 0
Xsteer2p foldp t2b mid2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same density as bit 0
Xsteer2n foldn t2 mid2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* BIT 3
Xinv3p t3b t3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xinv3n t3b t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit3_0 src3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=11.2 ad=1.508 as=1.508 pd=10.98 ps=10.98 $ unit
Xunit3_1 src3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=11.2 ad=1.508 as=1.508 pd=10.98 ps=10.98
Xunit3_2 src3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=11.2 ad=1.508 as=1.508 pd=10.98 ps=10.98
Xunit3_3 src3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=11.2 ad=1.508 as=1.508 pd=10.98 ps=10.98
Xunit3_4 src3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=11.2 ad=1.508 as=1.508 pd=10.98 ps=10.98
Xunit3_5 src3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=11.2 ad=1.508 as=1.508 pd=10.98 ps=10.98
Xunit3_6 src3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=11.2 ad=1.508 as=1.508 pd=10.98 ps=10.98
Xunit3_7 src3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=11.2 ad=1.508 as=1.508 pd=10.98 ps=10.98
Xcas3 mid3 vbpc src3 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode, same density as bit 0
Xsteer3p foldp t3b mid3 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same density as bit 0
Xsteer3n foldn t3 mid3 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* BIT 4
Xinv4p t4b t4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xinv4n t4b t4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit4_0 src4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=11.2 ad=1.508 as=1.508 pd=10.98 ps=10.98 $ unit
Xunit4_1 src4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=11.2 ad=1.508 as=1.508 pd=10.98 ps=10.98
Xunit4_2 src4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=11.2 ad=1.508 as=1.508 pd=10.98 ps=10.98
Xunit4_3 src4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=11.2 ad=1.508 as=1.508 pd=10.98 ps=10.98
Xunit4_4 src4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=11.2 ad=1.508 as=1.508 pd=10.98 ps=10.98
Xunit4_5 src4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=11.2 ad=1.508 as=1.508 pd=10.98 ps=10.98
Xunit4_6 src4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=11.2 ad=1.508 as=1.508 pd=10.98 ps=10.98
Xunit4_7 src4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=11.2 ad=1.508 as=1.508 pd=10.98 ps=10.98
Xunit4_8 src4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=11.2 ad=1.508 as=1.508 pd=10.98 ps=10.98
Xunit4_9 src4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=11.2 ad=1.508 as=1.508 pd=10.98 ps=10.98
Xunit4_10 src4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=11.2 ad=1.508 as=1.508 pd=10.98 ps=10.98
Xunit4_11 src4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=11.2 ad=1.508 as=1.508 pd=10.98 ps=10.98
Xunit4_12 src4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=11.2 ad=1.508 as=1.508 pd=10.98 ps=10.98
Xunit4_13 src4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=11.2 ad=1.508 as=1.508 pd=10.98 ps=10.98
Xunit4_14 src4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=11.2 ad=1.508 as=1.508 pd=10.98 ps=10.98
Xunit4_15 src4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=11.2 ad=1.508 as=1.508 pd=10.98 ps=10.98
Xcas4 mid4 vbpc src4 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ cascode, same density as bit 0
Xsteer4p foldp t4b mid4 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ same density as bit 0
Xsteer4n foldn t4 mid4 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58

* BIT 5
Xinv5p t5b t5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xinv5n t5b t5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xunit5_0 src5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=11.2 ad=1.508 as=1.508 pd=10.98 ps=10.98 $ unit
Xunit5_1 src5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=11.2 ad=1.508 as=1.508 pd=10.98 ps=10.98
Xunit5_2 src5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=11.2 ad=1.508 as=1.508 pd=10.98 ps=10.98
Xunit5_3 src5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=11.2 ad=1.508 as=1.508 pd=10.98 ps=10.98
Xunit5_4 src5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=11.2 ad=1.508 as=1.508 pd=10.98 ps=10.98
Xunit5_5 src5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=11.2 ad=1.508 as=1.508 pd=10.98 ps=10.98
Xunit5_6 src5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=11.2 ad=1.508 as=1.508 pd=10.98 ps=10.98
Xunit5_7 src5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=11.2 ad=1.508 as=1.508 pd=10.98 ps=10.98
Xunit5_8 src5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=11.2 ad=1.508 as=1.508 pd=10.98 ps=10.98
Xunit5_9 src5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=11.2 ad=1.508 as=1.508 pd=10.98 ps=10.98
Xunit5_10 src5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=11.2 ad=1.508 as=1.508 pd=10.98 ps=10.98
Xunit5_11 src5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=11.2 ad=1.508 as=1.508 pd=10.98 ps=10.98
Xunit5_12 src5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=11.2 ad=1.508 as=1.508 pd=10.98 ps=10.98
Xunit5_13 src5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=11.2 ad=1.508 as=1.508 pd=10.98 ps=10.98
Xunit5_14 src5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=11.2 ad=1.508 as=1.508 pd=10.98 ps=10.98
Xunit5_15 src5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=11.2 ad=1.508 as=1.508 pd=10.98 ps=10.98
Xunit5_16 src5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=11.2 ad=1.508 as=1.508 pd=10.98 ps=10.98
Xunit5_17 src5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=11.2 ad=1.508 as=1.508 pd=10.98 ps=10.98
Xunit5_18 src5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=11.2 ad=1.508 as=1.508 pd=10.98 ps=10.98
Xunit5_19 src5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=11.2 ad=1.508 as=1.508 pd=10.98 ps=10.98
Xunit5_20 src5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=11.2 ad=1.508 as=1.508 pd=10.98 ps=10.98
Xunit5_21 src5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=11.2 ad=1.508 as=1.508 pd=10.98 ps=10.98
Xunit5_22 src5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=11.2 ad=1.508 as=1.508 pd=10.98 ps=10.98
Xunit5_23 src5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=11.2 ad=1.508 as=1.508 pd=10.98 ps=10.98
Xunit5_24 src5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=11.2 ad=1.508 as=1.508 pd=10.98 ps=10.98
Xunit5_25 src5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=11.2 ad=1.508 as=1.508 pd=10.98 ps=10.98
Xunit5_26 src5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=11.2 ad=1.508 as=1.508 pd=10.98 ps=10.98
Xunit5_27 src5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=11.2 ad=1.508 as=1.508 pd=10.98 ps=10.98
Xunit5_28 src5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=11.2 ad=1.508 as=1.508 pd=10.98 ps=10.98
Xunit5_29 src5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=11.2 ad=1.508 as=1.508 pd=10.98 ps=10.98
Xunit5_30 src5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=11.2 ad=1.508 as=1.508 pd=10.98 ps=10.98
Xunit5_31 src5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=11.2 ad=1.508 as=1.508 pd=10.98 ps=10.98
Xcas5 mid5 vbpc src5 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ cascode, same density as bit 0
Xsteer5p foldp t5b mid5 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ same density as bit 0
Xsteer5n foldn t5 mid5 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58
.ends cavsd2_trimdac
