faltrim tap compliance
.param code=32
.include benches/fixture.spice

* SUPPLY AND PINS
Vsup vsup 0 pwl(0 0 1u {vdd})
Rsup vsup vdd 0.5
Ren vdd en 1k
Rtmode tmode 0 1G
Rtforce tforce 0 1G
Rtsense_p tsense_p 0 1G
Rtsense_n tsense_n 0 1G

* TAPS ON ONE RAMPED NODE
* The core starts with the taps at 0.5 V, then the node ramps to 1.55 V and back over 380 us.
* The ramp is slow against the core's settling, so each point is a running operating point
* reached with the start-up in action. A DC sweep needed gmin stepping at every point and took
* about five minutes. The ramp turns 50 mV outside the rated 0.55 V to 1.5 V, because at a turn
* the node's charging current is on one branch only and does not cancel in their average.
.param tsweep=20u
.csparam tsweep={tsweep}
Vout out 0 pwl(0 0.5 {tsweep} 0.5 {tsweep+190u} 1.55 {tsweep+380u} 0.5)
Vtap1 itap1 out 0
Vtap2 itap2 out 0
Vtap3 itap3 out 0
Vtap4 itap4 out 0
Cvbn vbn 0 1p
Cvcn vcn 0 1p
Cvcp vcp 0 1p

Xdut vdd 0 en tmode t5 t4 t3 t2 t1 t0 tforce tsense_p tsense_n vcmi itap1 itap2 itap3 itap4 vbn vcn vcp faltrim

.control
save v(out) i(vtap1) i(vtap2) i(vtap3) i(vtap4)
* Run with gear integration, because the trapezoidal rule held the taps 3% low at ss while the
* node stood still before the ramp, and the error vanished once the node moved.
option method=gear
tran 10n 400u 0 0.5u
let tap1 = -i(vtap1)
let tap2 = -i(vtap2)
let tap3 = -i(vtap3)
let tap4 = -i(vtap4)
let output = v(out)
set wr_singlescale
wrdata compliance.txt output tap1 tap2 tap3 tap4
echo "t0 = $&tsweep"
.endc
.end
