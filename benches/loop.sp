core loop gain by double injection across pdrv and pgate
.param code=32
.include benches/fixture.spice

* MACRO WITH ITS LOOP OPEN
* The top cell joins pdrv and pgate. Here the blocks are placed one by one so the probe can sit
* between them.
Xcore vdd 0 en tmode t5 t4 t3 t2 t1 t0 tforce tsense_p tsense_n pdrv pgate pcas ncas ngate faltrim_core
Xstartup vdd 0 en pgate pcas ncas ngate faltrim_startup
Xmirror vdd 0 en pgate pcas itap1 itap2 itap3 itap4 faltrim_mirror
Xbiasgen vdd 0 en pgate pcas vcmi vbn vcn vcp faltrim_biasgen

* PROBE
Vinj x pdrv dc 0 ac 1
Vf x pgate dc 0
Iinj 0 x dc 0 ac 0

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

.control
set wr_singlescale
ac dec 20 1 10G
let forward_voltage = v(pgate)
let return_voltage = v(pdrv)
alter vinj acmag=0
alter iinj acmag=1
ac dec 20 1 10G
wrdata tian.txt ac1.forward_voltage ac1.return_voltage i(vf) i(vinj)
.endc
.end
