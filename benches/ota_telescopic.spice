.subckt ota_slice vdd vss itap vinp vinn voutp voutn vbn vcn vcp tail dp dn lp ln cmfb cms cmrs cmss cmtailp cmtailn gcp gcn

* TAIL
* W/L = 7.5 at 10 uA puts itap at 0.80 V at ss, 0 C, 1.62 V and 1.42 V at ff, 85 C, 1.98 V.
* L = 8 holds the tail within 1.6% of the diode with only 0.3 V across it at ss.
XMdiode itap itap vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=8 ad=17.4 as=17.4 pd=120.6 ps=120.6
XMtail tail itap vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=8 ad=17.4 as=17.4 pd=120.6 ps=120.6

* INPUT PAIR
* Four units a side at 1.25 uA, at M1's W/L per unit current and the length of a pipeline
* stage's pair, so each side loads the summing node with about 45 fF a slice
XMinp1 dn vinp tail tail sky130_fd_pr__pfet_01v8_lvt w=1.9 l=1 ad=0.551 as=0.551 pd=4.38 ps=4.38
XMinp2 dn vinp tail tail sky130_fd_pr__pfet_01v8_lvt w=1.9 l=1 ad=0.551 as=0.551 pd=4.38 ps=4.38
XMinp3 dn vinp tail tail sky130_fd_pr__pfet_01v8_lvt w=1.9 l=1 ad=0.551 as=0.551 pd=4.38 ps=4.38
XMinp4 dn vinp tail tail sky130_fd_pr__pfet_01v8_lvt w=1.9 l=1 ad=0.551 as=0.551 pd=4.38 ps=4.38
XMinn1 dp vinn tail tail sky130_fd_pr__pfet_01v8_lvt w=1.9 l=1 ad=0.551 as=0.551 pd=4.38 ps=4.38
XMinn2 dp vinn tail tail sky130_fd_pr__pfet_01v8_lvt w=1.9 l=1 ad=0.551 as=0.551 pd=4.38 ps=4.38
XMinn3 dp vinn tail tail sky130_fd_pr__pfet_01v8_lvt w=1.9 l=1 ad=0.551 as=0.551 pd=4.38 ps=4.38
XMinn4 dp vinn tail tail sky130_fd_pr__pfet_01v8_lvt w=1.9 l=1 ad=0.551 as=0.551 pd=4.38 ps=4.38

* PMOS CASCODES
* The short pair's output resistance is low, so the differential gain rests on these. L = 2.5
* and W/L = 20 keep gm/gds high with only 0.3 V across them at ff, 85 C. W = 80 um at L = 3 um
* gained 0.2% of stage gain but put a pole near 17 MHz on the pair's drain, and the stage then
* settled as two poles. The replica cascode in the generator holds the same density. Each
* gate is driven by its booster below, not by vcp.
XMcasp voutp gcp dp dp sky130_fd_pr__pfet_01v8_lvt w=50 l=2.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMcasn voutn gcn dn dn sky130_fd_pr__pfet_01v8_lvt w=50 l=2.5 ad=14.5 as=14.5 pd=100.58 ps=100.58

* NMOS CASCODES
* L = 1 keeps the capacitance on lp and ln small. The pole there sat near the stage's crossover
* at L = 3, and its drift with temperature moved the stage's time constant 25% from 27 C to
* 85 C at ff. At L = 1 it moves 3%, for a tenth of a percent of gain error at the swing's peak.
* MB2 and MS2 in the generator run at the same density.
XMncasp voutp vcn lp vss sky130_fd_pr__nfet_01v8 w=27 l=1 ad=7.83 as=7.83 pd=54.58 ps=54.58
XMncasn voutn vcn ln vss sky130_fd_pr__nfet_01v8 w=27 l=1 ad=7.83 as=7.83 pd=54.58 ps=54.58

* NMOS LOADS
* L = 1 gives the output conductance of a longer load at the load's VDS near 0.2 V, and keeps
* the gate capacitance on cmfb, the second pole of the common-mode loop, small.
XMloadp lp cmfb vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMloadn ln cmfb vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* COMMON-MODE SENSE
* Each output is compared with vbn by a pair of its own, and the two reference sides sum into
* the load's reference diode. The pairs' differential currents cancel whatever the swing, so
* the loop sees only the output common mode and nothing loads the differential output.
* Each tail carries 5 uA, so the diode carries one side's load current when the outputs sit
* at vbn. One pair unit at twice its current keeps gm low enough for the loop's second pole
* with 0.25 pF a slice on the outputs, and leaves the tails room at ss.
XMcmtailp cmtailp itap vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=8 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMcmtailn cmtailn itap vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=8 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMcmsensep cms voutp cmtailp cmtailp sky130_fd_pr__pfet_01v8_lvt w=1.9 l=1 ad=0.551 as=0.551 pd=4.38 ps=4.38
XMcmrefp cmfb vbn cmtailp cmtailp sky130_fd_pr__pfet_01v8_lvt w=1.9 l=1 ad=0.551 as=0.551 pd=4.38 ps=4.38
XMcmsensen cms voutn cmtailn cmtailn sky130_fd_pr__pfet_01v8_lvt w=1.9 l=1 ad=0.551 as=0.551 pd=4.38 ps=4.38
XMcmrefn cmfb vbn cmtailn cmtailn sky130_fd_pr__pfet_01v8_lvt w=1.9 l=1 ad=0.551 as=0.551 pd=4.38 ps=4.38

* REFERENCE DIODE
* A copy of one side's load under a copy of its cascode, so cmrs sits where lp sits.
XMcmrefc cmfb vcn cmrs vss sky130_fd_pr__nfet_01v8 w=27 l=1 ad=7.83 as=7.83 pd=54.58 ps=54.58
XMcmrefl cmrs cmfb vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* The sense sides sink into a matched diode, so both sides of each pair see the same VDS.
XMcmsensec cms vcn cmss vss sky130_fd_pr__nfet_01v8 w=27 l=1 ad=7.83 as=7.83 pd=54.58 ps=54.58
XMcmsensel cmss cms vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

.ends ota_slice

.subckt ota_booster vdd vss itap vcp dp dn gcp gcn params: slices=1

* PMOS CASCODE BOOSTERS
* One booster serves every slice of an OTA, its widths scaled with the slices.
* Near its edge a cascode's gm/gds does not grow with its length, so at ff, 85 C the plain
* cascodes left the 0.2 V swing at 1.03% of gain error. Each PMOS cascode's gate is driven by
* a booster that holds its pair's drain at refp. refp is vcp plus the VSG of a replica
* cascode at the cascodes' density (2 uA at W/L = 8), which is where the generator's replica
* puts the pairs' drains.
XMbrc vss vcp refp refp sky130_fd_pr__pfet_01v8_lvt w={20*slices} l=2.5 ad={5.8*slices} as={5.8*slices} pd={40*slices+0.58} ps={40*slices+0.58}
XMbrs refp itap vdd vdd sky130_fd_pr__pfet_01v8_lvt w={12*slices} l=8 ad={3.48*slices} as={3.48*slices} pd={24*slices+0.58} ps={24*slices+0.58}
* The drains and refp sit too high for a PMOS input pair, so low-threshold NMOS followers at
* 2 uA drop all three by the same VGS first. Their sinks are short, so they stay saturated
* with the followers' sources near 0.16 V at fs, 85 C.
XMbfb fb itap vdd vdd sky130_fd_pr__pfet_01v8_lvt w={12*slices} l=8 ad={3.48*slices} as={3.48*slices} pd={24*slices+0.58} ps={24*slices+0.58}
XMbfd fb fb vss vss sky130_fd_pr__nfet_01v8 w={4*slices} l=2 ad={1.16*slices} as={1.16*slices} pd={8*slices+0.58} ps={8*slices+0.58}
XMbfr vdd refp sr vss sky130_fd_pr__nfet_01v8_lvt w={16*slices} l=1 ad={4.64*slices} as={4.64*slices} pd={32*slices+0.58} ps={32*slices+0.58}
XMbsr sr fb vss vss sky130_fd_pr__nfet_01v8 w={4*slices} l=2 ad={1.16*slices} as={1.16*slices} pd={8*slices+0.58} ps={8*slices+0.58}
XMbfp vdd dp sp vss sky130_fd_pr__nfet_01v8_lvt w={16*slices} l=1 ad={4.64*slices} as={4.64*slices} pd={32*slices+0.58} ps={32*slices+0.58}
XMbsp sp fb vss vss sky130_fd_pr__nfet_01v8 w={4*slices} l=2 ad={1.16*slices} as={1.16*slices} pd={8*slices+0.58} ps={8*slices+0.58}
XMbfn vdd dn sn vss sky130_fd_pr__nfet_01v8_lvt w={16*slices} l=1 ad={4.64*slices} as={4.64*slices} pd={32*slices+0.58} ps={32*slices+0.58}
XMbsn sn fb vss vss sky130_fd_pr__nfet_01v8 w={4*slices} l=2 ad={1.16*slices} as={1.16*slices} pd={8*slices+0.58} ps={8*slices+0.58}
* Each booster is a PMOS pair at 5 uA into a low-threshold NMOS mirror, whose diode then sits
* near the booster's output, so its systematic offset stays under 10 mV but at fs, 85 C.
XMbtp btp itap vdd vdd sky130_fd_pr__pfet_01v8_lvt w={30*slices} l=8 ad={8.7*slices} as={8.7*slices} pd={60*slices+0.58} ps={60*slices+0.58}
XMbip1 bdp sr btp btp sky130_fd_pr__pfet_01v8_lvt w={4*slices} l=1 ad={1.16*slices} as={1.16*slices} pd={8*slices+0.58} ps={8*slices+0.58}
XMbip2 gcp sp btp btp sky130_fd_pr__pfet_01v8_lvt w={4*slices} l=1 ad={1.16*slices} as={1.16*slices} pd={8*slices+0.58} ps={8*slices+0.58}
XMblp1 bdp bdp vss vss sky130_fd_pr__nfet_01v8_lvt w={16*slices} l=2 ad={4.64*slices} as={4.64*slices} pd={32*slices+0.58} ps={32*slices+0.58}
XMblp2 gcp bdp vss vss sky130_fd_pr__nfet_01v8_lvt w={16*slices} l=2 ad={4.64*slices} as={4.64*slices} pd={32*slices+0.58} ps={32*slices+0.58}
XMbtn btn itap vdd vdd sky130_fd_pr__pfet_01v8_lvt w={30*slices} l=8 ad={8.7*slices} as={8.7*slices} pd={60*slices+0.58} ps={60*slices+0.58}
XMbin1 bdn sr btn btn sky130_fd_pr__pfet_01v8_lvt w={4*slices} l=1 ad={1.16*slices} as={1.16*slices} pd={8*slices+0.58} ps={8*slices+0.58}
XMbin2 gcn sn btn btn sky130_fd_pr__pfet_01v8_lvt w={4*slices} l=1 ad={1.16*slices} as={1.16*slices} pd={8*slices+0.58} ps={8*slices+0.58}
XMbln1 bdn bdn vss vss sky130_fd_pr__nfet_01v8_lvt w={16*slices} l=2 ad={4.64*slices} as={4.64*slices} pd={32*slices+0.58} ps={32*slices+0.58}
XMbln2 gcn bdn vss vss sky130_fd_pr__nfet_01v8_lvt w={16*slices} l=2 ad={4.64*slices} as={4.64*slices} pd={32*slices+0.58} ps={32*slices+0.58}

.ends ota_booster

* SCALED OTAS
* Slices in parallel share every node, so each unit stays its own instance. Each OTA has one
* booster scaled to its slices, because boosters of their own in each slice pulled against
* each other through their offsets and the stage no longer settled as one pole.

.subckt ota_x1 vdd vss itap vinp vinn voutp voutn vbn vcn vcp
Xs1 vdd vss itap vinp vinn voutp voutn vbn vcn vcp tail dp dn lp ln cmfb cms cmrs cmss cmtailp cmtailn gcp gcn ota_slice
Xb vdd vss itap vcp dp dn gcp gcn ota_booster slices=1
.ends ota_x1

.subckt ota_x2 vdd vss itap vinp vinn voutp voutn vbn vcn vcp
Xs1 vdd vss itap vinp vinn voutp voutn vbn vcn vcp tail dp dn lp ln cmfb cms cmrs cmss cmtailp cmtailn gcp gcn ota_slice
Xs2 vdd vss itap vinp vinn voutp voutn vbn vcn vcp tail dp dn lp ln cmfb cms cmrs cmss cmtailp cmtailn gcp gcn ota_slice
Xb vdd vss itap vcp dp dn gcp gcn ota_booster slices=2
.ends ota_x2

.subckt ota_x4 vdd vss itap vinp vinn voutp voutn vbn vcn vcp
Xs1 vdd vss itap vinp vinn voutp voutn vbn vcn vcp tail dp dn lp ln cmfb cms cmrs cmss cmtailp cmtailn gcp gcn ota_slice
Xs2 vdd vss itap vinp vinn voutp voutn vbn vcn vcp tail dp dn lp ln cmfb cms cmrs cmss cmtailp cmtailn gcp gcn ota_slice
Xs3 vdd vss itap vinp vinn voutp voutn vbn vcn vcp tail dp dn lp ln cmfb cms cmrs cmss cmtailp cmtailn gcp gcn ota_slice
Xs4 vdd vss itap vinp vinn voutp voutn vbn vcn vcp tail dp dn lp ln cmfb cms cmrs cmss cmtailp cmtailn gcp gcn ota_slice
Xb vdd vss itap vcp dp dn gcp gcn ota_booster slices=4
.ends ota_x4
