faltrim tap ratio
.param code=32
.csparam code={code}
.include benches/fixture.spice

* SUPPLY AND PINS
Vsup vsup 0 {vdd}
Rsup vsup vdd 0.5
Ren vdd en 1k
Rtmode tmode 0 1G
Rtforce tforce 0 1G

* TAPS HELD AT 1.0 V
Vtap1 itap1 0 1.0
Vtap2 itap2 0 1.0
Vtap3 itap3 0 1.0
Vtap4 itap4 0 1.0

Xdut vdd 0 en tmode t5 t4 t3 t2 t1 t0 tforce tsense_p tsense_n vcmi itap1 itap2 itap3 itap4 vbn vcn vcp faltrim

* The start-up kick is not simulated in an operating point, so these hold the core in its running state.
.nodeset v(xdut.pgate)=1.0 v(xdut.ngate)=0.7 v(xdut.ncas)=1.0 v(xdut.pcas)=0.7

.control
op
* Only this op's plot holds i(vtap1), so a failed op leaves nothing to print.
let i1 = -i(vtap1)
let i2 = -i(vtap2)
let i3 = -i(vtap3)
let i4 = -i(vtap4)
let i1_ua = i1*1e6
let i2_ua = i2*1e6
let i3_ua = i3*1e6
let i4_ua = i4*1e6
let err = (i1/i2/2 - 1)*100
echo "code = $&code"
echo "i1_ua = $&i1_ua"
echo "i2_ua = $&i2_ua"
echo "i3_ua = $&i3_ua"
echo "i4_ua = $&i4_ua"
echo "err_pct = $&err"
.endc
.end
