.subckt faltrim vdd vss en tmode t5 t4 t3 t2 t1 t0 tforce tsense_p tsense_n vcmi itap1 itap2 itap3 itap4 vbn vcn vcp

* The core's loop closes here, so that a bench can open it between pdrv and pgate.
Xcore vdd vss en tmode t5 t4 t3 t2 t1 t0 tforce tsense_p tsense_n pgate pgate pcas ncas ngate faltrim_core
Xstartup vdd vss en pgate pcas ncas ngate faltrim_startup
Xmirror vdd vss en pgate pcas itap1 itap2 itap3 itap4 faltrim_mirror
Xbiasgen vdd vss en pgate pcas vcmi vbn vcn vcp faltrim_biasgen

.ends faltrim
