.subckt faltrim_mirror vdd vss en pgate pcas itap1 itap2 itap3 itap4

* ENABLE
XMenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* PMOS COPY, EIGHT UNITS
XMcopya copy pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMcopyb copy pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMcopyc copy pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMcopyd copy pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMcopye copy pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMcopyf copy pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMcopyg copy pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMcopyh copy pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMcopycas ncas pcas copy copy sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* REFERENCE
XRcas ncas nref vss sky130_fd_pr__res_high_po w=0.69 l=56
XMrefcas nref ncas refsrc vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMref refsrc nref vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58

* TAP 1
XMtap1a src1a nref vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMcas1a itap1 ncas src1a vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMtap1b src1b nref vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMcas1b itap1 ncas src1b vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMtap1c src1c nref vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMcas1c itap1 ncas src1c vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMtap1d src1d nref vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMcas1d itap1 ncas src1d vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* TAP 2
XMtap2a src2a nref vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMcas2a itap2 ncas src2a vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMtap2b src2b nref vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMcas2b itap2 ncas src2b vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* TAP 3
XMtap3a src3a nref vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMcas3a itap3 ncas src3a vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* TAP 4
XMtap4a src4a nref vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMcas4a itap4 ncas src4a vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* POWER-DOWN
XMoff1 nref enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMoff2 ncas enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* WIRE LOADS
Cw_copy copy vss 10f
Cw_ncas ncas vss 20f
Cw_nref nref vss 30f

.ends faltrim_mirror
