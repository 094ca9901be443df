.subckt faltrim_trim top bot vdd vss t5 t4 t3 t2 t1 t0

* BIT INVERTERS
* A set bit drives its switch gate low, so the PMOS switch closes and R falls as the code rises.
XMP5i tb5 t5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN5i tb5 t5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP4i tb4 t4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN4i tb4 t4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP3i tb3 t3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN3i tb3 t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP2i tb2 t2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2i tb2 t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP1i tb1 t1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN1i tb1 t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP0i tb0 t0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN0i tb0 t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* MAIN RESISTOR
* Four units in parallel give R_main = 1.25 R_target, so code 32 trims a typical die. A unit is
* 56.2 kOhm at 27 C (5 R_target), and 0.69 um width keeps its mismatch near 0.25%, or 0.08 LSB.
XRm0 top bot vss sky130_fd_pr__res_high_po w=0.69 l=118.21
XRm1 top bot vss sky130_fd_pr__res_high_po w=0.69 l=118.21
XRm2 top bot vss sky130_fd_pr__res_high_po w=0.69 l=118.21
XRm3 top bot vss sky130_fd_pr__res_high_po w=0.69 l=118.21

* SHUNT SWITCHES
* Each switch sits at the vdd end, where it sees the full supply as VSG, and is scaled with its
* shunt conductance. The MSB switch reads 43 ohm at ss and 1.62 V, 0.07% of its shunt.
XMS5 s5_0 tb5 top vdd sky130_fd_pr__pfet_01v8 w=96 l=0.15 ad=27.84 as=27.84 pd=192.58 ps=192.58
XMS4 s4_0 tb4 top vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58
XMS3 s3_0 tb3 top vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMS2 s2_0 tb2 top vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMS1 s1_0 tb1 top vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMS0 s0_0 tb0 top vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* SHUNT 5, 1 UNIT IN SERIES
XR5_0 s5_0 bot vss sky130_fd_pr__res_high_po w=0.69 l=118.21

* SHUNT 4, 2 UNITS IN SERIES
XR4_0 s4_0 s4_1 vss sky130_fd_pr__res_high_po w=0.69 l=118.21
XR4_1 s4_1 bot vss sky130_fd_pr__res_high_po w=0.69 l=118.21

* SHUNT 3, 4 UNITS IN SERIES
XR3_0 s3_0 s3_1 vss sky130_fd_pr__res_high_po w=0.69 l=118.21
XR3_1 s3_1 s3_2 vss sky130_fd_pr__res_high_po w=0.69 l=118.21
XR3_2 s3_2 s3_3 vss sky130_fd_pr__res_high_po w=0.69 l=118.21
XR3_3 s3_3 bot vss sky130_fd_pr__res_high_po w=0.69 l=118.21

* SHUNT 2, 8 UNITS IN SERIES
XR2_0 s2_0 s2_1 vss sky130_fd_pr__res_high_po w=0.69 l=118.21
XR2_1 s2_1 s2_2 vss sky130_fd_pr__res_high_po w=0.69 l=118.21
XR2_2 s2_2 s2_3 vss sky130_fd_pr__res_high_po w=0.69 l=118.21
XR2_3 s2_3 s2_4 vss sky130_fd_pr__res_high_po w=0.69 l=118.21
XR2_4 s2_4 s2_5 vss sky130_fd_pr__res_high_po w=0.69 l=118.21
XR2_5 s2_5 s2_6 vss sky130_fd_pr__res_high_po w=0.69 l=118.21
XR2_6 s2_6 s2_7 vss sky130_fd_pr__res_high_po w=0.69 l=118.21
XR2_7 s2_7 bot vss sky130_fd_pr__res_high_po w=0.69 l=118.21

* SHUNT 1, 16 UNITS IN SERIES
XR1_0 s1_0 s1_1 vss sky130_fd_pr__res_high_po w=0.69 l=118.21
XR1_1 s1_1 s1_2 vss sky130_fd_pr__res_high_po w=0.69 l=118.21
XR1_2 s1_2 s1_3 vss sky130_fd_pr__res_high_po w=0.69 l=118.21
XR1_3 s1_3 s1_4 vss sky130_fd_pr__res_high_po w=0.69 l=118.21
XR1_4 s1_4 s1_5 vss sky130_fd_pr__res_high_po w=0.69 l=118.21
XR1_5 s1_5 s1_6 vss sky130_fd_pr__res_high_po w=0.69 l=118.21
XR1_6 s1_6 s1_7 vss sky130_fd_pr__res_high_po w=0.69 l=118.21
XR1_7 s1_7 s1_8 vss sky130_fd_pr__res_high_po w=0.69 l=118.21
XR1_8 s1_8 s1_9 vss sky130_fd_pr__res_high_po w=0.69 l=118.21
XR1_9 s1_9 s1_10 vss sky130_fd_pr__res_high_po w=0.69 l=118.21
XR1_10 s1_10 s1_11 vss sky130_fd_pr__res_high_po w=0.69 l=118.21
XR1_11 s1_11 s1_12 vss sky130_fd_pr__res_high_po w=0.69 l=118.21
XR1_12 s1_12 s1_13 vss sky130_fd_pr__res_high_po w=0.69 l=118.21
XR1_13 s1_13 s1_14 vss sky130_fd_pr__res_high_po w=0.69 l=118.21
XR1_14 s1_14 s1_15 vss sky130_fd_pr__res_high_po w=0.69 l=118.21
XR1_15 s1_15 bot vss sky130_fd_pr__res_high_po w=0.69 l=118.21

* SHUNT 0, 32 UNITS IN SERIES
XR0_0 s0_0 s0_1 vss sky130_fd_pr__res_high_po w=0.69 l=118.21
XR0_1 s0_1 s0_2 vss sky130_fd_pr__res_high_po w=0.69 l=118.21
XR0_2 s0_2 s0_3 vss sky130_fd_pr__res_high_po w=0.69 l=118.21
XR0_3 s0_3 s0_4 vss sky130_fd_pr__res_high_po w=0.69 l=118.21
XR0_4 s0_4 s0_5 vss sky130_fd_pr__res_high_po w=0.69 l=118.21
XR0_5 s0_5 s0_6 vss sky130_fd_pr__res_high_po w=0.69 l=118.21
XR0_6 s0_6 s0_7 vss sky130_fd_pr__res_high_po w=0.69 l=118.21
XR0_7 s0_7 s0_8 vss sky130_fd_pr__res_high_po w=0.69 l=118.21
XR0_8 s0_8 s0_9 vss sky130_fd_pr__res_high_po w=0.69 l=118.21
XR0_9 s0_9 s0_10 vss sky130_fd_pr__res_high_po w=0.69 l=118.21
XR0_10 s0_10 s0_11 vss sky130_fd_pr__res_high_po w=0.69 l=118.21
XR0_11 s0_11 s0_12 vss sky130_fd_pr__res_high_po w=0.69 l=118.21
XR0_12 s0_12 s0_13 vss sky130_fd_pr__res_high_po w=0.69 l=118.21
XR0_13 s0_13 s0_14 vss sky130_fd_pr__res_high_po w=0.69 l=118.21
XR0_14 s0_14 s0_15 vss sky130_fd_pr__res_high_po w=0.69 l=118.21
XR0_15 s0_15 s0_16 vss sky130_fd_pr__res_high_po w=0.69 l=118.21
XR0_16 s0_16 s0_17 vss sky130_fd_pr__res_high_po w=0.69 l=118.21
XR0_17 s0_17 s0_18 vss sky130_fd_pr__res_high_po w=0.69 l=118.21
XR0_18 s0_18 s0_19 vss sky130_fd_pr__res_high_po w=0.69 l=118.21
XR0_19 s0_19 s0_20 vss sky130_fd_pr__res_high_po w=0.69 l=118.21
XR0_20 s0_20 s0_21 vss sky130_fd_pr__res_high_po w=0.69 l=118.21
XR0_21 s0_21 s0_22 vss sky130_fd_pr__res_high_po w=0.69 l=118.21
XR0_22 s0_22 s0_23 vss sky130_fd_pr__res_high_po w=0.69 l=118.21
XR0_23 s0_23 s0_24 vss sky130_fd_pr__res_high_po w=0.69 l=118.21
XR0_24 s0_24 s0_25 vss sky130_fd_pr__res_high_po w=0.69 l=118.21
XR0_25 s0_25 s0_26 vss sky130_fd_pr__res_high_po w=0.69 l=118.21
XR0_26 s0_26 s0_27 vss sky130_fd_pr__res_high_po w=0.69 l=118.21
XR0_27 s0_27 s0_28 vss sky130_fd_pr__res_high_po w=0.69 l=118.21
XR0_28 s0_28 s0_29 vss sky130_fd_pr__res_high_po w=0.69 l=118.21
XR0_29 s0_29 s0_30 vss sky130_fd_pr__res_high_po w=0.69 l=118.21
XR0_30 s0_30 s0_31 vss sky130_fd_pr__res_high_po w=0.69 l=118.21
XR0_31 s0_31 bot vss sky130_fd_pr__res_high_po w=0.69 l=118.21

.ends faltrim_trim
