core current over the supply range
.param code=32
.include benches/fixture.spice
Xdut vdd 0 en tmode t5 t4 t3 t2 t1 t0 tforce tsense_p tsense_n vcmi itap1 itap2 itap3 itap4 vbn vcn vcp faltrim

* SUPPLY RAMPED, EN TIED HIGH
* The core starts at 1.62 V, then the supply ramps to 1.98 V and back over 360 us. The ramp is
* slow against the core's settling, so each point is a running operating point reached with the
* start-up in action. A DC sweep needed true gmin stepping at every point and took ten times longer.
.param tsweep=20u
.csparam tsweep={tsweep}
Vsup vsup 0 pwl(0 0 1u 1.62 {tsweep} 1.62 {tsweep+180u} 1.98 {tsweep+360u} 1.62)
Rsup vsup vdd 0.5
Ren vdd en 1k
Rtmode tmode 0 1G
Rtforce tforce 0 1G
Rtsense_p tsense_p 0 1G
Rtsense_n tsense_n 0 1G

* TAPS
Vtap1 itap1 0 1.0
Vtap2 itap2 0 1.0
Vtap3 itap3 0 1.0
Vtap4 itap4 0 1.0
Cvbn vbn 0 1p
Cvcn vcn 0 1p
Cvcp vcp 0 1p

.control
save v(vdd) v(xdut.xcore.rbot) i(vtap4)
tran 10n 380u 0 0.5u

* CORE CURRENT
* The voltage across the trim array is the current through R times R at the run's code. Tap 4
* carries one unit of the core current, so its source at the end of the run puts the record in amperes.
let core_voltage = v(vdd) - v(xdut.xcore.rbot)
let tap_current = -i(vtap4)
meas tran end_voltage avg core_voltage from=378u to=380u
meas tran end_current avg tap_current from=378u to=380u
let core_current = core_voltage*end_current/end_voltage
let supply = v(vdd)
set wr_singlescale
wrdata supply.txt supply core_current
echo "t0 = $&tsweep"
.endc
.end
