.subckt faltrim_mirror vdd vss en pgate pcas itap1 itap2 itap3 itap4

* ENABLE
XDen vss en sky130_fd_pr__diode_pw2nd_05v5 area=0.36 perim=2.4
XMenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* PMOS COPY OF THE CORE CURRENT
* Units of M1, and a cascode at M1's cascode density, so the copy sits at M1's VSD. The cascode
* is eight fingers of 5/1 as the core draws M1's, because the kit bins pfet_01v8_lvt by width and
* one 40 um device is another model (a copy cascode drawn unlike M1's moved tap 1 by 0.2% at ff).
XMcopya copy pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.6 l=4 ad=2.204 as=2.204 pd=15.78 ps=15.78
XMcopyb copy pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.6 l=4 ad=2.204 as=2.204 pd=15.78 ps=15.78
XMcopyc copy pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.6 l=4 ad=2.204 as=2.204 pd=15.78 ps=15.78
XMcopyd copy pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.6 l=4 ad=2.204 as=2.204 pd=15.78 ps=15.78
XMcopye copy pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.6 l=4 ad=2.204 as=2.204 pd=15.78 ps=15.78
XMcopyf copy pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.6 l=4 ad=2.204 as=2.204 pd=15.78 ps=15.78
XMcopyg copy pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.6 l=4 ad=2.204 as=2.204 pd=15.78 ps=15.78
XMcopyh copy pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.6 l=4 ad=2.204 as=2.204 pd=15.78 ps=15.78
XMcopycas_1 ncas pcas copy copy sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMcopycas_2 ncas pcas copy copy sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMcopycas_3 ncas pcas copy copy sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMcopycas_4 ncas pcas copy copy sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMcopycas_5 ncas pcas copy copy sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMcopycas_6 ncas pcas copy copy sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMcopycas_7 ncas pcas copy copy sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMcopycas_8 ncas pcas copy copy sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* REFERENCE
* The reference current sets the cascode gate 0.29 V above nref through Rcas (30 kOhm at tt),
* which holds every main unit at Vdsat + 0.1 V at ss and 0 C and needs no bias branch of its own.
XRcas ncas nref vss sky130_fd_pr__res_high_po w=0.69 l=63
XMrefcas nref ncas refsource vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMref_1 refsource nref vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=10 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMref_2 refsource nref vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=10 ad=2.175 as=2.175 pd=15.58 ps=15.58

* TAP UNITS
* Current mismatch in strong inversion falls as 1/L at a fixed current, so L = 10 sets the 2:1
* spread (the ss model gives NaN at L = 20). W/L = 1.5 keeps Vdsat between
* 0.17 V at ss and 0.28 V at ff. Each unit has its own cascode, W/L = 10 for a Vdsat of 0.08 V
* to 0.13 V, so all units see the same VDS as the reference. Each unit and the reference are two
* fingers of 7.5/10, as drawn, each finger its own instance with its own mismatch draw.
XMtap1a_1 source1a nref vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=10 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMtap1a_2 source1a nref vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=10 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMcas1a itap1 ncas source1a vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMtap1b_1 source1b nref vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=10 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMtap1b_2 source1b nref vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=10 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMcas1b itap1 ncas source1b vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMtap1c_1 source1c nref vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=10 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMtap1c_2 source1c nref vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=10 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMcas1c itap1 ncas source1c vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMtap1d_1 source1d nref vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=10 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMtap1d_2 source1d nref vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=10 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMcas1d itap1 ncas source1d vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMtap2a_1 source2a nref vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=10 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMtap2a_2 source2a nref vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=10 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMcas2a itap2 ncas source2a vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMtap2b_1 source2b nref vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=10 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMtap2b_2 source2b nref vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=10 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMcas2b itap2 ncas source2b vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMtap3_1 source3 nref vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=10 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMtap3_2 source3 nref vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=10 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMcas3 itap3 ncas source3 vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMtap4_1 source4 nref vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=10 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMtap4_2 source4 nref vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=10 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMcas4 itap4 ncas source4 vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* POWER-DOWN
* en = 0 pulls both NMOS gate lines to vss (NMOS switches, on at enb high). The core holds
* pgate at vdd, so the copy is off too.
XMoffref nref enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMoffcas ncas enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends faltrim_mirror
