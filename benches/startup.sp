core start-up from a supply ramp
.param code=32
.param tramp=1e-6
.csparam tramp={tramp}
* The step limit follows the ramp, 0.2 us on the fast one and 1 us on the slow one, which
* moves the supply by 1.8 mV a step.
.param tmax={max(0.2u, tramp/1000)}
.csparam tmax={tmax}
.include benches/fixture.spice
Xdut vdd 0 en tmode t5 t4 t3 t2 t1 t0 tforce tsense_p tsense_n vcmi itap1 itap2 itap3 itap4 vbn vcn vcp faltrim

* SUPPLY RAMP, EN TIED HIGH
Vsup vsup 0 pwl(0 0 {tramp} {vdd})
Rsup vsup vdd 0.5
Ren vdd en 1k
Rtmode tmode 0 1G
Rtforce tforce 0 1G
Rtsense_p tsense_p 0 1G
Rtsense_n tsense_n 0 1G

* OTA AT EACH TAP
.include benches/loads.spice
Vota vota_supply 0 pwl(0 0 {tramp} {vdd})
Rota vota_supply vdd_ota 0.5

.control
save v(vdd) v(xdut.xcore.rbot) i(vitap4)
let tstop = tramp + 40e-6
let tail = tstop - 2e-6
tran 10n $&tstop 0 $&tmax

* CORE CURRENT
* The voltage across the trim array is the current through R times R at the run's code. Tap 4
* carries one unit of the core current, so its meter at the end of the run puts the record in amperes.
let core_voltage = v(vdd) - v(xdut.xcore.rbot)
let tap_current = -i(vitap4)
meas tran end_voltage avg core_voltage from=$&tail to=$&tstop
meas tran end_current avg tap_current from=$&tail to=$&tstop
let core_current = core_voltage*end_current/end_voltage
wrdata current.txt core_current
echo "t0 = $&tramp"
.endc
.end
