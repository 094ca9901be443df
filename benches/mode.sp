mode pins stepped in every order
.param code=32
.include benches/fixture.spice
Xdut vdd 0 en tmode t5 t4 t3 t2 t1 t0 tforce tsense_p tsense_n vcmi itap1 itap2 itap3 itap4 vbn vcn vcp faltrim

* SUPPLY
Vsup vsup 0 {vdd}
Rsup vsup vdd 0.5

* EN AND TMODE
* States at 20 us each: normal, normal with tmode high, test, off, normal, off, test,
* normal with tmode high, normal. That steps each pin before and after the other in both directions.
Ven en_drive 0 pwl(0 {vdd} 40u {vdd} 40.01u 0 80u 0 80.01u {vdd} 100u {vdd} 100.01u 0 140u 0 140.01u {vdd})
Ren en_drive en 1k
Vtmode tmode_drive 0 pwl(0 0 20u 0 20.01u {vdd} 60u {vdd} 60.01u 0 120u 0 120.01u {vdd} 160u {vdd} 160.01u 0)
Rtmode tmode_drive tmode 1k

* TESTER ON THE TEST PINS
* 50 pF of tester capacitance on each pin, a 10 uA sink on tforce that runs out of compliance near
* 0 V, and a 1 GOhm meter across the sense pins.
Ctforce tforce 0 50p
Ctsense_p tsense_p 0 50p
Ctsense_n tsense_n 0 50p
Bsink tforce 0 I=10u*(1-exp(-max(v(tforce),0)/0.05))
Rmeter tsense_p tsense_n 1G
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
save v(vdd) v(xdut.xcore.rbot)
tran 10n 180u 0 0.1u
* NORMAL-MODE CURRENT AT THE END OF EACH NORMAL STATE
* Read as the voltage across the trim array, which is the core current times R at the run's code
let core_voltage = v(vdd) - v(xdut.xcore.rbot)
meas tran reference find core_voltage at=19u
meas tran tmode_high_1 find core_voltage at=39u
meas tran normal_2 find core_voltage at=99u
meas tran tmode_high_2 find core_voltage at=159u
meas tran normal_3 find core_voltage at=179u
let worst = abs(tmode_high_1 - reference)
foreach state tmode_high_2 normal_2 normal_3
  let deviation = abs($state - reference)
  if deviation > worst
    let worst = deviation
  end
end
let worst_pct = 100*worst/reference
let reference_mv = reference*1e3
echo "reference_mv = $&reference_mv"
echo "worst_pct = $&worst_pct"
.endc
.end
