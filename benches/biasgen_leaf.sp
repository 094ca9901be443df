faltrim bias generator alone, its three gate voltages from an ideal core current

* SUPPLY AND ENABLE
Vsup vdd 0 {vdd}
Ven en 0 {vdd}

* CORE REPLICA
* Eight M1 units with their cascode and Rbp, as the core has them, carry an ideal 10 uA,
* the trimmed core current at 27 C, so pgate and pcas sit where the core puts them.
XM1a n1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.6 l=4 ad=2.204 as=2.204 pd=15.78 ps=15.78
XM1b n1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.6 l=4 ad=2.204 as=2.204 pd=15.78 ps=15.78
XM1c n1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.6 l=4 ad=2.204 as=2.204 pd=15.78 ps=15.78
XM1d n1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.6 l=4 ad=2.204 as=2.204 pd=15.78 ps=15.78
XM1e n1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.6 l=4 ad=2.204 as=2.204 pd=15.78 ps=15.78
XM1f n1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.6 l=4 ad=2.204 as=2.204 pd=15.78 ps=15.78
XM1g n1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.6 l=4 ad=2.204 as=2.204 pd=15.78 ps=15.78
XM1h n1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.6 l=4 ad=2.204 as=2.204 pd=15.78 ps=15.78
XMC1 pgate pcas n1 n1 sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XRbp pgate pcas 0 sky130_fd_pr__res_high_po w=0.69 l=51.96
Iref pcas 0 10u

* INPUT COMMON MODE
Vcmi vcmi 0 0.6

* GATE LOADS
* Sixteen OTA slices put about 11 pF of cascode gates on vcp and vcn together.
Cvcp vcp 0 5.5p
Cvcn vcn 0 5.5p
Cvbn vbn 0 0.1p

Xdut vdd 0 en pgate pcas vcmi vbn vcn vcp faltrim_biasgen

.control
op
let wtop = v(xdut.wtop)
let wbot = v(xdut.wbot)
let vbn_offset_mv = (v(vbn) - (wtop + wbot)/2)*1e3
let window_mv = (wtop - wbot)*1e3
let vbn_v = v(vbn)
let vcn_v = v(vcn)
let vcp_v = v(vcp)
let pair_vsd_mv = (v(xdut.srep) - v(xdut.xsh))*1e3
echo "vbn_offset_mv = $&vbn_offset_mv"
echo "window_mv = $&window_mv"
echo "vbn_v = $&vbn_v"
echo "vcn_v = $&vcn_v"
echo "vcp_v = $&vcp_v"
echo "pair_vsd_mv = $&pair_vsd_mv"
.endc
.end
