faltrim mirror tap 1 against its reference

* SUPPLY AND ENABLE
Vdd vdd 0 {vdd}
Ven en 0 {vdd}

* REPLICA OF THE CORE'S M1 SIDE
* Eight M1 units with M1's cascode and Rbp set pgate and pcas as the core does, from an ideal
* 10 uA in place of the core's NMOS mirror. The cascode is eight fingers of 5/1, as the core
* draws it, because the kit bins pfet_01v8_lvt by width and a 40 um device is another model.
XM1a n1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.6 l=4 ad=2.204 as=2.204 pd=15.78 ps=15.78
XM1b n1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.6 l=4 ad=2.204 as=2.204 pd=15.78 ps=15.78
XM1c n1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.6 l=4 ad=2.204 as=2.204 pd=15.78 ps=15.78
XM1d n1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.6 l=4 ad=2.204 as=2.204 pd=15.78 ps=15.78
XM1e n1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.6 l=4 ad=2.204 as=2.204 pd=15.78 ps=15.78
XM1f n1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.6 l=4 ad=2.204 as=2.204 pd=15.78 ps=15.78
XM1g n1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.6 l=4 ad=2.204 as=2.204 pd=15.78 ps=15.78
XM1h n1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.6 l=4 ad=2.204 as=2.204 pd=15.78 ps=15.78
XMC1a pgate pcas n1 n1 sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMC1b pgate pcas n1 n1 sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMC1c pgate pcas n1 n1 sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMC1d pgate pcas n1 n1 sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMC1e pgate pcas n1 n1 sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMC1f pgate pcas n1 n1 sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMC1g pgate pcas n1 n1 sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMC1h pgate pcas n1 n1 sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRbp pgate pcas 0 sky130_fd_pr__res_high_po w=0.69 l=51.96
Iref pcas 0 10u

* OTA TAIL DIODES
* Each tap pulls from the diode of its OTA's tail, 60/8 a slice as in the bench OTA, so it sits
* where the macro puts it (about 0.8 V at ss and 1.4 V at ff).
XMdiode1a tail1 tail1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=8 ad=17.4 as=17.4 pd=120.6 ps=120.6
XMdiode1b tail1 tail1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=8 ad=17.4 as=17.4 pd=120.6 ps=120.6
XMdiode1c tail1 tail1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=8 ad=17.4 as=17.4 pd=120.6 ps=120.6
XMdiode1d tail1 tail1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=8 ad=17.4 as=17.4 pd=120.6 ps=120.6
XMdiode2a tail2 tail2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=8 ad=17.4 as=17.4 pd=120.6 ps=120.6
XMdiode2b tail2 tail2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=8 ad=17.4 as=17.4 pd=120.6 ps=120.6
XMdiode3 tail3 tail3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=8 ad=17.4 as=17.4 pd=120.6 ps=120.6
XMdiode4 tail4 tail4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=8 ad=17.4 as=17.4 pd=120.6 ps=120.6
Vtap1 tail1 itap1 0
Vtap2 tail2 itap2 0
Vtap3 tail3 itap3 0
Vtap4 tail4 itap4 0

Xdut vdd 0 en pgate pcas itap1 itap2 itap3 itap4 faltrim_mirror

.control
op
let i1_ua = i(vtap1)*1e6
let i2_ua = i(vtap2)*1e6
let i3_ua = i(vtap3)*1e6
let i4_ua = i(vtap4)*1e6
let vtap1 = v(itap1)
let err = (i(vtap1)/(4*10e-6) - 1)*100
echo "i1_ua = $&i1_ua"
echo "i2_ua = $&i2_ua"
echo "i3_ua = $&i3_ua"
echo "i4_ua = $&i4_ua"
echo "vtap1 = $&vtap1"
echo "tap1_err_pct = $&err"
.endc
.end
