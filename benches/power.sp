own power
.param code=32
.include benches/fixture.spice
Xdut vdd 0 en tmode t5 t4 t3 t2 t1 t0 tforce tsense_p tsense_n vcmi itap1 itap2 itap3 itap4 vbn vcn vcp faltrim

* SUPPLY AND PINS
Vsup vsup 0 pwl(0 0 1u {vdd})
Rsup vsup vdd 0.5
Ven en_drive 0 pwl(0 0 1u {vdd})
Ren en_drive en 1k
Rtmode tmode 0 1G
Rtforce tforce 0 1G
Rtsense_p tsense_p 0 1G
Rtsense_n tsense_n 0 1G

* TAPS HELD BY THEIR OWN SOURCES
* The tap currents flow from these sources, so the supply current is the macro's own.
Vtap1 itap1 0 1.0
Vtap2 itap2 0 1.0
Vtap3 itap3 0 1.0
Vtap4 itap4 0 1.0
Cvbn vbn 0 1p
Cvcn vcn 0 1p
Cvcp vcp 0 1p

.control
tran 20n 40u
let supply_power = -i(vsup)*v(vsup)
meas tran own_power avg supply_power from=30u to=40u
let own_uw = own_power*1e6
echo "own_uw = $&own_uw"
.endc
.end
