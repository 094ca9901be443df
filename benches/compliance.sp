faltrim tap compliance
.param code=32
.csparam code={code}
.include benches/fixture.spice

* SUPPLY AND PINS
Vsup vsup 0 {vdd}
Rsup vsup vdd 0.5
Ren vdd en 1k
Rtmode tmode 0 1G
Rtforce tforce 0 1G

* TAPS ON ONE SWEPT NODE
Vout out 0 1.0
Vtap1 itap1 out 0
Vtap2 itap2 out 0
Vtap3 itap3 out 0
Vtap4 itap4 out 0

Xdut vdd 0 en tmode t5 t4 t3 t2 t1 t0 tforce tsense_p tsense_n vcmi itap1 itap2 itap3 itap4 vbn vcn vcp faltrim

* The start-up kick is not simulated in an operating point, so these hold the core in its running state.
.nodeset v(xdut.pgate)=1.0 v(xdut.ngate)=0.7 v(xdut.ncas)=1.0 v(xdut.pcas)=0.7

.control
* Point 45 of this sweep is the 1.0 V reference.
dc vout 0.55 1.5 0.01
let points = length(v(out))
let vref = v(out)[45]
if points = 96 & abs(vref - 1.0) < 1e-6
  let i1 = -i(vtap1)
  let i2 = -i(vtap2)
  let i3 = -i(vtap3)
  let i4 = -i(vtap4)
  let dev1 = vecmax(abs(i1/i1[45] - 1))*100
  let dev2 = vecmax(abs(i2/i2[45] - 1))*100
  let dev3 = vecmax(abs(i3/i3[45] - 1))*100
  let dev4 = vecmax(abs(i4/i4[45] - 1))*100
  compose devs values $&dev1 $&dev2 $&dev3 $&dev4
  let worst = vecmax(devs)
  echo "code = $&code"
  echo "tap1_pct = $&dev1"
  echo "tap2_pct = $&dev2"
  echo "tap3_pct = $&dev3"
  echo "tap4_pct = $&dev4"
  echo "worst_pct = $&worst"
else
  echo "compliance sweep incomplete, no figures"
end
.endc
.end
