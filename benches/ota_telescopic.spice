.subckt ota_slice vdd vss itap vinp vinn voutp voutn vbn vcn vcp tail dp dn lp ln vs csrc cmfb cmrs cms cmss

* TAIL
* W/L = 7.5 at 10 uA puts itap at 0.80 V at ss, 0 C, 1.62 V and 1.42 V at ff, 85 C, 1.98 V.
* L = 8 holds the tail within 1.6% of the diode with only 0.3 V across it at ss.
XMdiode itap itap vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=8 ad=17.4 as=17.4 pd=120.6 ps=120.6
XMtail tail itap vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=8 ad=17.4 as=17.4 pd=120.6 ps=120.6

* INPUT PAIR
* Units of M1, four a side at 5 uA, which is M1's W/L per unit current
XMinp1 dn vinp tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMinp2 dn vinp tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMinp3 dn vinp tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMinp4 dn vinp tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMinn1 dp vinn tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMinn2 dp vinn tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMinn3 dp vinn tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMinn4 dp vinn tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* PMOS CASCODES
* 5 um per 1.25 uA, the density of the replica cascode in the generator
XMcasp voutp vcp dp dp sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMcasn voutn vcp dn dn sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* NMOS CASCODES
* 5 um per 1.25 uA, the density of MA2 and MB2 in the generator
XMncasp voutp vcn lp vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMncasn voutn vcn ln vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* NMOS LOADS
* 10 um per 1.25 uA, the density of MA1, which sets the gate near 0.55 V at tt. L = 0.5 keeps
* the gate capacitance, the second pole of the common-mode loop, small.
XMloadp lp cmfb vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMloadn ln cmfb vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* COMMON-MODE SENSE
* 100 kOhm a side, low enough that the pole at vs leaves the loop near 10% overshoot
XRsensep voutp vs vss sky130_fd_pr__res_high_po w=0.69 l=211
XRsensen voutn vs vss sky130_fd_pr__res_high_po w=0.69 l=211

* COMMON-MODE AMPLIFIER
* The pair compares the sensed output common mode with vbn. Its reference side drives a copy
* of one side's load and cascode, so the loads carry the tail current with their gates near vbn
* and the outputs settle at vbn. The pair runs near weak inversion (w=10 l=1 at 5 uA), so its
* common source leaves its tail the same room as the main tail at ss.
XMcmtail csrc itap vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=8 ad=17.4 as=17.4 pd=120.6 ps=120.6
XMcmsense cms vs csrc csrc sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMcmref cmfb vbn csrc csrc sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMcmrefc cmfb vcn cmrs vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMcmrefl cmrs cmfb vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMcmsensec cms vcn cmss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMcmsensel cmss cms vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* OUTPUT LOADS
XCloadp voutp vss sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
XCloadn voutn vss sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18

.ends ota_slice

* SCALED OTAS
* Slices in parallel share every node, so each unit stays its own instance.

.subckt ota_x1 vdd vss itap vinp vinn voutp voutn vbn vcn vcp
Xs1 vdd vss itap vinp vinn voutp voutn vbn vcn vcp tail dp dn lp ln vs csrc cmfb cmrs cms cmss ota_slice
.ends ota_x1

.subckt ota_x2 vdd vss itap vinp vinn voutp voutn vbn vcn vcp
Xs1 vdd vss itap vinp vinn voutp voutn vbn vcn vcp tail dp dn lp ln vs csrc cmfb cmrs cms cmss ota_slice
Xs2 vdd vss itap vinp vinn voutp voutn vbn vcn vcp tail dp dn lp ln vs csrc cmfb cmrs cms cmss ota_slice
.ends ota_x2

.subckt ota_x4 vdd vss itap vinp vinn voutp voutn vbn vcn vcp
Xs1 vdd vss itap vinp vinn voutp voutn vbn vcn vcp tail dp dn lp ln vs csrc cmfb cmrs cms cmss ota_slice
Xs2 vdd vss itap vinp vinn voutp voutn vbn vcn vcp tail dp dn lp ln vs csrc cmfb cmrs cms cmss ota_slice
Xs3 vdd vss itap vinp vinn voutp voutn vbn vcn vcp tail dp dn lp ln vs csrc cmfb cmrs cms cmss ota_slice
Xs4 vdd vss itap vinp vinn voutp voutn vbn vcn vcp tail dp dn lp ln vs csrc cmfb cmrs cms cmss ota_slice
.ends ota_x4
