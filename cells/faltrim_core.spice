.include faltrim_trim.spice

.subckt faltrim_core vdd vss en tmode t5 t4 t3 t2 t1 t0 tforce tsense_p tsense_n pdrv pgate pcas ncas ngate

* ANTENNA DIODES
* Each gate-only input has a kit diode to the substrate where it enters the block, because
* the long trunks end on small gates.
XDen vss en sky130_fd_pr__diode_pw2nd_05v5 area=0.36 perim=2.4
XDtmode vss tmode sky130_fd_pr__diode_pw2nd_05v5 area=0.36 perim=2.4
XDt5 vss t5 sky130_fd_pr__diode_pw2nd_05v5 area=0.36 perim=2.4
XDt4 vss t4 sky130_fd_pr__diode_pw2nd_05v5 area=0.36 perim=2.4
XDt3 vss t3 sky130_fd_pr__diode_pw2nd_05v5 area=0.36 perim=2.4
XDt2 vss t2 sky130_fd_pr__diode_pw2nd_05v5 area=0.36 perim=2.4
XDt1 vss t1 sky130_fd_pr__diode_pw2nd_05v5 area=0.36 perim=2.4
XDt0 vss t0 sky130_fd_pr__diode_pw2nd_05v5 area=0.36 perim=2.4

* MODE LOGIC
* tmode floats when the tester is away, so a long NMOS pulls it low. L = 10 because the ss
* model of nfet_01v8 at L = 20 evaluates to NaN with VDS = 0.
XMtpd tmode vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMen1p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMen1n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMen2p enp enb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMen2n enp enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* testb = NAND(tmode, enb) is low only in test mode (en = 0, tmode = 1)
XMt1p testb tmode vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt2p testb enb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt1n testb tmode tn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMt2n tn enb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* M1, EIGHT UNITS
* W/L = 15.2 at 10 uA puts gm/ID near 10, so a typical die trimmed for 202 uS at tap 1 runs the
* taps at their rated currents (W/L = 20 left them 8.6% low). L = 4 buys the area for about
* 0.78 mV sigma of VT offset against M2, by the 10.9 mV um of pfet_01v8_lvt.
XM1a n1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.6 l=4 ad=2.204 as=2.204 pd=15.78 ps=15.78
XM1b n1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.6 l=4 ad=2.204 as=2.204 pd=15.78 ps=15.78
XM1c n1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.6 l=4 ad=2.204 as=2.204 pd=15.78 ps=15.78
XM1d n1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.6 l=4 ad=2.204 as=2.204 pd=15.78 ps=15.78
XM1e n1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.6 l=4 ad=2.204 as=2.204 pd=15.78 ps=15.78
XM1f n1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.6 l=4 ad=2.204 as=2.204 pd=15.78 ps=15.78
XM1g n1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.6 l=4 ad=2.204 as=2.204 pd=15.78 ps=15.78
XM1h n1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.6 l=4 ad=2.204 as=2.204 pd=15.78 ps=15.78

* M2 = 4 M1, 32 UNITS, BODY AT ITS OWN SOURCE
XM2_0 n2 pgate rbot rbot sky130_fd_pr__pfet_01v8_lvt w=7.6 l=4 ad=2.204 as=2.204 pd=15.78 ps=15.78
XM2_1 n2 pgate rbot rbot sky130_fd_pr__pfet_01v8_lvt w=7.6 l=4 ad=2.204 as=2.204 pd=15.78 ps=15.78
XM2_2 n2 pgate rbot rbot sky130_fd_pr__pfet_01v8_lvt w=7.6 l=4 ad=2.204 as=2.204 pd=15.78 ps=15.78
XM2_3 n2 pgate rbot rbot sky130_fd_pr__pfet_01v8_lvt w=7.6 l=4 ad=2.204 as=2.204 pd=15.78 ps=15.78
XM2_4 n2 pgate rbot rbot sky130_fd_pr__pfet_01v8_lvt w=7.6 l=4 ad=2.204 as=2.204 pd=15.78 ps=15.78
XM2_5 n2 pgate rbot rbot sky130_fd_pr__pfet_01v8_lvt w=7.6 l=4 ad=2.204 as=2.204 pd=15.78 ps=15.78
XM2_6 n2 pgate rbot rbot sky130_fd_pr__pfet_01v8_lvt w=7.6 l=4 ad=2.204 as=2.204 pd=15.78 ps=15.78
XM2_7 n2 pgate rbot rbot sky130_fd_pr__pfet_01v8_lvt w=7.6 l=4 ad=2.204 as=2.204 pd=15.78 ps=15.78
XM2_8 n2 pgate rbot rbot sky130_fd_pr__pfet_01v8_lvt w=7.6 l=4 ad=2.204 as=2.204 pd=15.78 ps=15.78
XM2_9 n2 pgate rbot rbot sky130_fd_pr__pfet_01v8_lvt w=7.6 l=4 ad=2.204 as=2.204 pd=15.78 ps=15.78
XM2_10 n2 pgate rbot rbot sky130_fd_pr__pfet_01v8_lvt w=7.6 l=4 ad=2.204 as=2.204 pd=15.78 ps=15.78
XM2_11 n2 pgate rbot rbot sky130_fd_pr__pfet_01v8_lvt w=7.6 l=4 ad=2.204 as=2.204 pd=15.78 ps=15.78
XM2_12 n2 pgate rbot rbot sky130_fd_pr__pfet_01v8_lvt w=7.6 l=4 ad=2.204 as=2.204 pd=15.78 ps=15.78
XM2_13 n2 pgate rbot rbot sky130_fd_pr__pfet_01v8_lvt w=7.6 l=4 ad=2.204 as=2.204 pd=15.78 ps=15.78
XM2_14 n2 pgate rbot rbot sky130_fd_pr__pfet_01v8_lvt w=7.6 l=4 ad=2.204 as=2.204 pd=15.78 ps=15.78
XM2_15 n2 pgate rbot rbot sky130_fd_pr__pfet_01v8_lvt w=7.6 l=4 ad=2.204 as=2.204 pd=15.78 ps=15.78
XM2_16 n2 pgate rbot rbot sky130_fd_pr__pfet_01v8_lvt w=7.6 l=4 ad=2.204 as=2.204 pd=15.78 ps=15.78
XM2_17 n2 pgate rbot rbot sky130_fd_pr__pfet_01v8_lvt w=7.6 l=4 ad=2.204 as=2.204 pd=15.78 ps=15.78
XM2_18 n2 pgate rbot rbot sky130_fd_pr__pfet_01v8_lvt w=7.6 l=4 ad=2.204 as=2.204 pd=15.78 ps=15.78
XM2_19 n2 pgate rbot rbot sky130_fd_pr__pfet_01v8_lvt w=7.6 l=4 ad=2.204 as=2.204 pd=15.78 ps=15.78
XM2_20 n2 pgate rbot rbot sky130_fd_pr__pfet_01v8_lvt w=7.6 l=4 ad=2.204 as=2.204 pd=15.78 ps=15.78
XM2_21 n2 pgate rbot rbot sky130_fd_pr__pfet_01v8_lvt w=7.6 l=4 ad=2.204 as=2.204 pd=15.78 ps=15.78
XM2_22 n2 pgate rbot rbot sky130_fd_pr__pfet_01v8_lvt w=7.6 l=4 ad=2.204 as=2.204 pd=15.78 ps=15.78
XM2_23 n2 pgate rbot rbot sky130_fd_pr__pfet_01v8_lvt w=7.6 l=4 ad=2.204 as=2.204 pd=15.78 ps=15.78
XM2_24 n2 pgate rbot rbot sky130_fd_pr__pfet_01v8_lvt w=7.6 l=4 ad=2.204 as=2.204 pd=15.78 ps=15.78
XM2_25 n2 pgate rbot rbot sky130_fd_pr__pfet_01v8_lvt w=7.6 l=4 ad=2.204 as=2.204 pd=15.78 ps=15.78
XM2_26 n2 pgate rbot rbot sky130_fd_pr__pfet_01v8_lvt w=7.6 l=4 ad=2.204 as=2.204 pd=15.78 ps=15.78
XM2_27 n2 pgate rbot rbot sky130_fd_pr__pfet_01v8_lvt w=7.6 l=4 ad=2.204 as=2.204 pd=15.78 ps=15.78
XM2_28 n2 pgate rbot rbot sky130_fd_pr__pfet_01v8_lvt w=7.6 l=4 ad=2.204 as=2.204 pd=15.78 ps=15.78
XM2_29 n2 pgate rbot rbot sky130_fd_pr__pfet_01v8_lvt w=7.6 l=4 ad=2.204 as=2.204 pd=15.78 ps=15.78
XM2_30 n2 pgate rbot rbot sky130_fd_pr__pfet_01v8_lvt w=7.6 l=4 ad=2.204 as=2.204 pd=15.78 ps=15.78
XM2_31 n2 pgate rbot rbot sky130_fd_pr__pfet_01v8_lvt w=7.6 l=4 ad=2.204 as=2.204 pd=15.78 ps=15.78

* R WITH ITS TRIM
Xtrim vdd rbot vdd vss t5 t4 t3 t2 t1 t0 faltrim_trim

* PMOS CASCODES
* VSD of M1 plus VSD of its cascode equals VSG of M1, only 0.47 V at ff and 85 C. M2 needs the
* larger share, because it sits I*R below M1 and goes into triode at ss first (core current then
* moved 2.5% over supply). W/L = 40 puts the cascode VSG about 60 mV below M1's, and at ff
* the diode-side cascode runs in triode, which the supply and loop rows tolerate.
XMC1 pgate pcas n1 n1 sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMC2 ncas pcas n2 n2 sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* CASCODE BIAS RESISTORS
* Each sets a cascode gate a fixed drop beyond its mirror gate and scales with R over corners.
* Rbp is 25 kOhm (0.23 V at tt), which leaves M2 0.17 V of VSD at ss. Rbn is 30 kOhm (0.28 V).
* M1 with its cascode is the diode on pgate, and the branch current leaves it through pdrv, so
* the top cell's join of pdrv and pgate is the one point that opens the positive-feedback loop
* and leaves the diode whole.
XRbp pdrv pcas vss sky130_fd_pr__res_high_po w=0.69 l=51.96
XRbn ncas ngate vss sky130_fd_pr__res_high_po w=0.69 l=62.58

* PCAS BYPASS
* Without it the loop through pcas, the cascodes and the NMOS mirror rings at 1.3 MHz after a
* 0.1 uA kick at tt and ss. 0.5 pF across Rbp already damps it, and 1.8 pF gives a margin of four.
* Its bottom plate sits on pdrv, the low-impedance diode side.
XCbp pcas pdrv sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* NMOS CASCODES
* W/L = 10 runs them near weak inversion, so VGS falls below that of M3 and leaves M3 0.2 V to
* 0.3 V of VDS.
XMC3 ngate ncas n3 vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMC4 pcas ncas n4 vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* NMOS 1:1 MIRROR, FOUR UNITS EACH
* W/L = 1 at L = 8 keeps vdsat near 0.14 V. 256 um2 a side puts the mirror error near 0.3% sigma
* by the 3.4 mV um of nfet_01v8.
XM3a n3 ngate vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM3b n3 ngate vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM3c n3 ngate vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM3d n3 ngate vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM4a n4 ngate vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM4b n4 ngate vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM4c n4 ngate vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM4d n4 ngate vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* POWER-DOWN
* en = 0 pulls pgate and pcas to vdd and ngate and ncas to vss (PMOS on at enp low, NMOS on at
* enb high).
XMoff1 pgate enp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoff2 pcas enp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoff3 ngate enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoff4 ncas enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* FORCE AND KELVIN SWITCHES
* PMOS, closed at testb low. The ends of R sit within 0.1 V of vdd, so a PMOS passes them fully.
* Standard VT keeps their leakage negligible while the core runs.
XMf tforce testb rbot vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsn tsense_n testb rbot vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsp tsense_p testb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends faltrim_core
