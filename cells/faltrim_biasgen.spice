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
XMca vbn pcas pa pa sky130_fd_pr__pfet_01v8_lvt w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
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

* OUTPUT COMMON-MODE REFERENCE
* The OTA holds its outputs at vbn. MA1 runs at a twentieth of the OTA load's density, near
* weak inversion, so vbn sits about 0.13 V below the load gate: 0.45 V at tt, 0.49 V at ss and
* 0.38 V at ff, where the input pair's source falls to 1.0 V and the PMOS cascode needs the room.
* MA2 is three NMOS cascode units (w=10 l=3), so na sits where the loads' drains sit.
XMa2 vbn vcn na vss sky130_fd_pr__nfet_01v8 w=30 l=3 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMa1 na vbn vss vss sky130_fd_pr__nfet_01v8 w=300 l=1 ad=87 as=87 pd=600.58 ps=600.58

* NMOS CASCODE GATE
* MB2 is three cascode units in saturation. MB1 shares its gate and is held in triode, and its
* W/L of 0.6 sets nb, and so the load drains, near Vdsat + 0.1 V. L = 4 gives it matching area.
XMb2 vcn vcn nb vss sky130_fd_pr__nfet_01v8 w=30 l=3 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMb1 nb vcn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=4 ad=0.725 as=0.725 pd=5.58 ps=5.58

* INPUT PAIR REPLICA
* Three input units at vcmi, body at source, carry three copy units, so srep sits where the
* pairs' common source sits. vcmi sees gates only.
XMr1 vss vcmi srep srep sky130_fd_pr__pfet_01v8_lvt w=1.9 l=1 ad=0.551 as=0.551 pd=4.38 ps=4.38
XMr2 vss vcmi srep srep sky130_fd_pr__pfet_01v8_lvt w=1.9 l=1 ad=0.551 as=0.551 pd=4.38 ps=4.38
XMr3 vss vcmi srep srep sky130_fd_pr__pfet_01v8_lvt w=1.9 l=1 ad=0.551 as=0.551 pd=4.38 ps=4.38

* PMOS CASCODE GATE
* The other three copy units leave srep through Rsh and a replica cascode (three quarters of
* an OTA cascode at 3.75 uA, w=37.5 l=2.5), so the pairs' drains sit one Rsh drop below their
* source. Rsh (about 90 kOhm) puts the pairs at VSD near 0.32 V at every corner, where the
* output conductance of an L = 1 unit is half its value at Vdsat + 0.1 V. It is the core's resistor at a copy of the core current, so
* the drop follows I/gm of M1 over temperature.
XRsh srep xsh vss sky130_fd_pr__res_high_po w=0.69 l=190
XMrc vcp vcp xsh xsh sky130_fd_pr__pfet_01v8_lvt w=37.5 l=2.5 ad=10.875 as=10.875 pd=75.58 ps=75.58
* The sink copies MB2 and MB1, so it carries the same three units.
XMs2 vcp vcn ns vss sky130_fd_pr__nfet_01v8 w=30 l=3 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMs1 ns vcn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=4 ad=0.725 as=0.725 pd=5.58 ps=5.58

* POWER-DOWN
* At en = 0 the core lifts pgate and pcas, which stops every copy, and these switches pull the
* three outputs to vss (NMOS switches, on at enb high).
XMoff1 vbn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoff2 vcn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoff3 vcp enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* WIRE LOADS
Cw_vbn vbn vss 20f
Cw_vcn vcn vss 30f
Cw_vcp vcp vss 30f
Cw_srep srep vss 15f
Cw_pgate pgate vss 20f
Cw_pcas pcas vss 15f

.ends faltrim_biasgen
