core ringing after a small kick
.param code=32
.include benches/fixture.spice
Xdut vdd 0 en tmode t5 t4 t3 t2 t1 t0 tforce tsense_p tsense_n vcmi itap1 itap2 itap3 itap4 vbn vcn vcp faltrim

* SUPPLY AND PINS
Vsup vsup 0 {vdd}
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

* KICK
* 1 uA for 50 ns into pgate, about a tenth of the core current, once the core has settled.
Ikick xdut.pgate 0 pulse(0 1u 10u 5n 5n 50n 1)

.control
save v(vdd) v(xdut.xcore.rbot)
tran 5n 25u 0 20n

* CORE CURRENT
* Read as the voltage across the trim array, which is the current through R times R at the run's code
let core_voltage = v(vdd) - v(xdut.xcore.rbot)

* PEAK TO PEAK 10 TO 15 US AFTER THE KICK
meas tran before avg core_voltage from=8u to=10u
meas tran high max core_voltage from=20u to=25u
meas tran low min core_voltage from=20u to=25u
let ring_pct = 100*(high - low)/before
echo "ring_pct = $&ring_pct"

* LARGEST DEVIATION FROM 2 US AFTER THE KICK
meas tran settled_high max core_voltage from=12.06u to=25u
meas tran settled_low min core_voltage from=12.06u to=25u
let settle_pct = 100*max(settled_high - before, before - settled_low)/before
echo "settle_pct = $&settle_pct"
.endc
.end
