.subckt faltrim_biasgen vdd vss en pgate pcas vcmi vbn vcn vcp

* ENABLE
XMen1p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMen1n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* CORE CURRENT COPIES
* Each unit is one M1 unit (w=7.6 l=4) with 5 um of pcas cascode, the core's own density, so each
* carries an eighth of the core current at M1's drain voltage.
XMpa1 pa pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.6 l=4 ad=2.204 as=2.204 pd=15.78 ps=15.78
XMpa2 pa pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.6 l=4 ad=2.204 as=2.204 pd=15.78 ps=15.78
XMpa3 pa pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.6 l=4 ad=2.204 as=2.204 pd=15.78 ps=15.78
XMca wtop pcas pa pa sky130_fd_pr__pfet_01v8_lvt w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMpb1 pb pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.6 l=4 ad=2.204 as=2.204 pd=15.78 ps=15.78
XMpb2 pb pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.6 l=4 ad=2.204 as=2.204 pd=15.78 ps=15.78
XMpb3 pb pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.6 l=4 ad=2.204 as=2.204 pd=15.78 ps=15.78
XMcb vcn pcas pb pb sky130_fd_pr__pfet_01v8_lvt w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMpr1 pr pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.6 l=4 ad=2.204 as=2.204 pd=15.78 ps=15.78
XMpr2 pr pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.6 l=4 ad=2.204 as=2.204 pd=15.78 ps=15.78
XMpr3 pr pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.6 l=4 ad=2.204 as=2.204 pd=15.78 ps=15.78
XMpr4 pr pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.6 l=4 ad=2.204 as=2.204 pd=15.78 ps=15.78
XMpr5 pr pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.6 l=4 ad=2.204 as=2.204 pd=15.78 ps=15.78
XMpr6 pr pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.6 l=4 ad=2.204 as=2.204 pd=15.78 ps=15.78
* srep sits near 1.3 V at ss, 0 C, 1.62 V, which puts this cascode at its triode edge. The replica
* units then carry 98% of a unit, a shift of well under 1 mV in vcp.
XMcr srep pcas pr pr sky130_fd_pr__pfet_01v8_lvt w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58

* NMOS CASCODE GATE
* MB2 is three quarters of an OTA NMOS cascode (w=27 l=1) at three quarters of its current.
* MB1 shares its gate and is held in triode, and its W/L of 1 sets nb, and so the loads'
* drains, about 60 mV above the loads' Vdsat at every corner. A larger margin costs the
* window, a smaller one the loads' gain.
XMb2 vcn vcn nb vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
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
XMrc vcp vcp xsh xsh sky130_fd_pr__pfet_01v8_lvt w=37.5 l=2.5 ad=10.875 as=10.875 pd=75.58 ps=75.58
* The sink copies MB2 and MB1, so it carries the same three units.
XMs2 vcp vcn ns vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMs1 ns vcn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* OUTPUT COMMON-MODE REFERENCE
* MTOP follows vcp at four times the OTA cascode's W/L per unit current, so wtop sits near the
* top of the OTA's output window, where its PMOS cascode reaches its edge. MBOT follows vcn
* likewise, so wbot sits near the bottom, where the NMOS cascode reaches its edge. The
* resistors put vbn between them, so the outputs follow the window's middle from ss (0.54 V)
* to fs, 85 C (0.36 V). Rtop is 10% longer than Rbot, which sets vbn about 15 mV under the
* midpoint, where a plain OTA's gain error at the swing's peaks was least.
XMtop vss vcp wtop wtop sky130_fd_pr__pfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
XMbot vdd vcn wbot vss sky130_fd_pr__nfet_01v8 w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
XRtop wtop vbn vss sky130_fd_pr__res_high_po w=0.69 l=420
XRbot vbn wbot vss sky130_fd_pr__res_high_po w=0.69 l=380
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

* WIRE LOADS
Cw_vbn vbn vss 20f
Cw_wtop wtop vss 15f
Cw_wbot wbot vss 15f
Cw_vcn vcn vss 30f
Cw_vcp vcp vss 30f
Cw_srep srep vss 15f
Cw_xsh xsh vss 10f
Cw_pgate pgate vss 20f
Cw_pcas pcas vss 15f

.ends faltrim_biasgen
