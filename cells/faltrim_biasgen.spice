.subckt faltrim_biasgen vdd vss en pgate pcas vcmi vbn vcn vcp

* ENABLE
XMen1p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMen1n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ANTENNA DIODES
XDen vss en sky130_fd_pr__diode_pw2nd_05v5 area=0.36 perim=2.4
XDvcmi vss vcmi sky130_fd_pr__diode_pw2nd_05v5 area=0.36 perim=2.4

* CORE CURRENT COPIES
* Each unit is one M1 unit (w=7.6 l=4) with 5 um of pcas cascode, the core's own density, so each
* carries an eighth of the core current at M1's drain voltage.
XMpa1 pa pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.6 l=4 ad=2.204 as=2.204 pd=15.78 ps=15.78
XMpa2 pa pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.6 l=4 ad=2.204 as=2.204 pd=15.78 ps=15.78
XMpa3 pa pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.6 l=4 ad=2.204 as=2.204 pd=15.78 ps=15.78
* Each cascode is drawn as fingers of 7.5 um, inside the kit's widest bin like the whole device.
XMca1 wtop pcas pa pa sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMca2 wtop pcas pa pa sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMpb1 pb pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.6 l=4 ad=2.204 as=2.204 pd=15.78 ps=15.78
XMpb2 pb pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.6 l=4 ad=2.204 as=2.204 pd=15.78 ps=15.78
XMpb3 pb pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.6 l=4 ad=2.204 as=2.204 pd=15.78 ps=15.78
XMcb1 vcn pcas pb pb sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMcb2 vcn pcas pb pb sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMpr1 pr pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.6 l=4 ad=2.204 as=2.204 pd=15.78 ps=15.78
XMpr2 pr pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.6 l=4 ad=2.204 as=2.204 pd=15.78 ps=15.78
XMpr3 pr pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.6 l=4 ad=2.204 as=2.204 pd=15.78 ps=15.78
XMpr4 pr pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.6 l=4 ad=2.204 as=2.204 pd=15.78 ps=15.78
XMpr5 pr pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.6 l=4 ad=2.204 as=2.204 pd=15.78 ps=15.78
XMpr6 pr pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.6 l=4 ad=2.204 as=2.204 pd=15.78 ps=15.78
* srep sits near 1.3 V at ss, 0 C, 1.62 V, which puts this cascode at its triode edge. The replica
* units then carry 98% of a unit, a shift of well under 1 mV in vcp.
XMcr1 srep pcas pr pr sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMcr2 srep pcas pr pr sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMcr3 srep pcas pr pr sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMcr4 srep pcas pr pr sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58

* NMOS CASCODE GATE
* MB2 is three quarters of an OTA NMOS cascode (w=27 l=1) at three quarters of its current.
* MB1 shares its gate and is held in triode, and its W/L of 1 sets nb, and so the loads'
* drains, about 60 mV above the loads' Vdsat at every corner. A larger margin costs the
* window, a smaller one the loads' gain.
* MB2 is drawn as two fingers of 10 um, interdigitated with MS2's. MB1 and MS1 stay single
* fingers side by side, because two fingers of 2 um fall in another bin and moved vcn 8 mV.
XMb2a vcn vcn nb vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMb2b vcn vcn nb vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMb1 nb vcn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* INPUT PAIR REPLICA
* Three input units at vcmi, body at source, carry three copy units, so srep sits where the
* pairs' common source sits. vcmi sees gates only.
XMr1 vss vcmi srep srep sky130_fd_pr__pfet_01v8_lvt w=1.9 l=1 ad=0.551 as=0.551 pd=4.38 ps=4.38
XMr2 vss vcmi srep srep sky130_fd_pr__pfet_01v8_lvt w=1.9 l=1 ad=0.551 as=0.551 pd=4.38 ps=4.38
XMr3 vss vcmi srep srep sky130_fd_pr__pfet_01v8_lvt w=1.9 l=1 ad=0.551 as=0.551 pd=4.38 ps=4.38

* PMOS CASCODE GATE
* The other three copy units leave srep through MT and a replica cascode MRC (three quarters
* of an OTA cascode at 3.75 uA). MT's gate is vcp, so it sits in triode with a drop that is a
* fixed multiple of MRC's overdrive. xsh, and so each pair's drain, then sits a Vdsat replica
* below the pairs' source: 100 mV to 120 mV over the pair's Vdsat at the locked corners (70 mV
* at fs, 85 C), where a fixed resistor drop gave 150 mV at ff, 85 C and 200 mV at ss, 0 C.
* W/L = 1.2 sets the margin for window and gain together. Less margin halves the short pair's
* gm/gds.
XMt xsh vcp srep srep sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMrc1 vcp vcp xsh xsh sky130_fd_pr__pfet_01v8_lvt w=7.5 l=2.5 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMrc2 vcp vcp xsh xsh sky130_fd_pr__pfet_01v8_lvt w=7.5 l=2.5 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMrc3 vcp vcp xsh xsh sky130_fd_pr__pfet_01v8_lvt w=7.5 l=2.5 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMrc4 vcp vcp xsh xsh sky130_fd_pr__pfet_01v8_lvt w=7.5 l=2.5 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMrc5 vcp vcp xsh xsh sky130_fd_pr__pfet_01v8_lvt w=7.5 l=2.5 ad=2.175 as=2.175 pd=15.58 ps=15.58
* The sink copies MB2 and MB1, so it carries the same three units.
XMs2a vcp vcn ns vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMs2b vcp vcn ns vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMs1 ns vcn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* OUTPUT COMMON-MODE REFERENCE
* MTOP follows vcp at four times the OTA cascode's W/L per unit current, so wtop sits near the
* top of the OTA's output window, where its PMOS cascode reaches its edge. MBOT follows vcn
* likewise, so wbot sits near the bottom, where the NMOS cascode reaches its edge. The
* resistors put vbn between them, so the outputs follow the window's middle from ss (0.54 V)
* to fs, 85 C (0.36 V). Rtop is 10% longer than Rbot, which sets vbn about 15 mV under the
* midpoint, where a plain OTA's gain error at the swing's peaks was least.
XMtop1 vss vcp wtop wtop sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMtop2 vss vcp wtop wtop sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMtop3 vss vcp wtop wtop sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMtop4 vss vcp wtop wtop sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMtop5 vss vcp wtop wtop sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMtop6 vss vcp wtop wtop sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMtop7 vss vcp wtop wtop sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMtop8 vss vcp wtop wtop sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMbot1 vdd vcn wbot vss sky130_fd_pr__nfet_01v8 w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMbot2 vdd vcn wbot vss sky130_fd_pr__nfet_01v8 w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMbot3 vdd vcn wbot vss sky130_fd_pr__nfet_01v8 w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMbot4 vdd vcn wbot vss sky130_fd_pr__nfet_01v8 w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMbot5 vdd vcn wbot vss sky130_fd_pr__nfet_01v8 w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMbot6 vdd vcn wbot vss sky130_fd_pr__nfet_01v8 w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMbot7 vdd vcn wbot vss sky130_fd_pr__nfet_01v8 w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMbot8 vdd vcn wbot vss sky130_fd_pr__nfet_01v8 w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
* Rtop and Rbot are drawn as 21 and 19 units of 18.92 um, alternating in one row about a shared
* centroid, whose contact heads bring each total within 0.02% of the single bodies of 420 um and
* 380 um.
XRtop1 wtop rt1 vss sky130_fd_pr__res_high_po w=0.69 l=18.92
XRtop2 rt1 rt2 vss sky130_fd_pr__res_high_po w=0.69 l=18.92
XRtop3 rt2 rt3 vss sky130_fd_pr__res_high_po w=0.69 l=18.92
XRtop4 rt3 rt4 vss sky130_fd_pr__res_high_po w=0.69 l=18.92
XRtop5 rt4 rt5 vss sky130_fd_pr__res_high_po w=0.69 l=18.92
XRtop6 rt5 rt6 vss sky130_fd_pr__res_high_po w=0.69 l=18.92
XRtop7 rt6 rt7 vss sky130_fd_pr__res_high_po w=0.69 l=18.92
XRtop8 rt7 rt8 vss sky130_fd_pr__res_high_po w=0.69 l=18.92
XRtop9 rt8 rt9 vss sky130_fd_pr__res_high_po w=0.69 l=18.92
XRtop10 rt9 rt10 vss sky130_fd_pr__res_high_po w=0.69 l=18.92
XRtop11 rt10 rt11 vss sky130_fd_pr__res_high_po w=0.69 l=18.92
XRtop12 rt11 rt12 vss sky130_fd_pr__res_high_po w=0.69 l=18.92
XRtop13 rt12 rt13 vss sky130_fd_pr__res_high_po w=0.69 l=18.92
XRtop14 rt13 rt14 vss sky130_fd_pr__res_high_po w=0.69 l=18.92
XRtop15 rt14 rt15 vss sky130_fd_pr__res_high_po w=0.69 l=18.92
XRtop16 rt15 rt16 vss sky130_fd_pr__res_high_po w=0.69 l=18.92
XRtop17 rt16 rt17 vss sky130_fd_pr__res_high_po w=0.69 l=18.92
XRtop18 rt17 rt18 vss sky130_fd_pr__res_high_po w=0.69 l=18.92
XRtop19 rt18 rt19 vss sky130_fd_pr__res_high_po w=0.69 l=18.92
XRtop20 rt19 rt20 vss sky130_fd_pr__res_high_po w=0.69 l=18.92
XRtop21 rt20 vbn vss sky130_fd_pr__res_high_po w=0.69 l=18.92
XRbot1 vbn rb1 vss sky130_fd_pr__res_high_po w=0.69 l=18.92
XRbot2 rb1 rb2 vss sky130_fd_pr__res_high_po w=0.69 l=18.92
XRbot3 rb2 rb3 vss sky130_fd_pr__res_high_po w=0.69 l=18.92
XRbot4 rb3 rb4 vss sky130_fd_pr__res_high_po w=0.69 l=18.92
XRbot5 rb4 rb5 vss sky130_fd_pr__res_high_po w=0.69 l=18.92
XRbot6 rb5 rb6 vss sky130_fd_pr__res_high_po w=0.69 l=18.92
XRbot7 rb6 rb7 vss sky130_fd_pr__res_high_po w=0.69 l=18.92
XRbot8 rb7 rb8 vss sky130_fd_pr__res_high_po w=0.69 l=18.92
XRbot9 rb8 rb9 vss sky130_fd_pr__res_high_po w=0.69 l=18.92
XRbot10 rb9 rb10 vss sky130_fd_pr__res_high_po w=0.69 l=18.92
XRbot11 rb10 rb11 vss sky130_fd_pr__res_high_po w=0.69 l=18.92
XRbot12 rb11 rb12 vss sky130_fd_pr__res_high_po w=0.69 l=18.92
XRbot13 rb12 rb13 vss sky130_fd_pr__res_high_po w=0.69 l=18.92
XRbot14 rb13 rb14 vss sky130_fd_pr__res_high_po w=0.69 l=18.92
XRbot15 rb14 rb15 vss sky130_fd_pr__res_high_po w=0.69 l=18.92
XRbot16 rb15 rb16 vss sky130_fd_pr__res_high_po w=0.69 l=18.92
XRbot17 rb16 rb17 vss sky130_fd_pr__res_high_po w=0.69 l=18.92
XRbot18 rb17 rb18 vss sky130_fd_pr__res_high_po w=0.69 l=18.92
XRbot19 rb18 wbot vss sky130_fd_pr__res_high_po w=0.69 l=18.92
* Two copy units set MBOT's sink through a long NMOS mirror.
XMq1 qn pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.6 l=4 ad=2.204 as=2.204 pd=15.78 ps=15.78
XMq2 qn pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.6 l=4 ad=2.204 as=2.204 pd=15.78 ps=15.78
XMqd qn qn vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMqs wbot qn vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* vbn is a 94 kOhm node that the common-mode reference gates of every OTA load, so 0.8 pF of
* kit MIM holds it against their kick.
XCvbn vbn vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* POWER-DOWN
* At en = 0 the core lifts pgate and pcas, which stops every copy, and these switches pull the
* three outputs to vss (NMOS switches, on at enb high).
XMoff1 vbn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoff2 vcn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoff3 vcp enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends faltrim_biasgen
