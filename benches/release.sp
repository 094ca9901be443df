start-up release and kick leakage
.param code=32
.include benches/fixture.spice

* MACRO, BLOCK BY BLOCK
* The blocks are joined as the top cell joins them, except that the start-up meets pgate and ncas
* through ammeters and ngate through a resistor that alter can open. Its devices are read through
* these nets alone, because a drawn start-up renumbers them.
Xcore vdd 0 en tmode t5 t4 t3 t2 t1 t0 tforce tsense_p tsense_n pgate pgate pcas ncas ngate faltrim_core
Xstartup vdd 0 en kick_pgate pcas kick_ncas sense_gate faltrim_startup
Xmirror vdd 0 en pgate pcas itap1 itap2 itap3 itap4 faltrim_mirror
Xbiasgen vdd 0 en pgate pcas vcmi vbn vcn vcp faltrim_biasgen
Vkick_pgate pgate kick_pgate 0
Vkick_ncas ncas kick_ncas 0
Rsense ngate sense_gate 1
Rsense_off sense_gate 0 1T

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

* KICK NODE HOLD
* Rhold starts at 1 TOhm, so the first operating point is the free-running one. alter then lowers
* it to 1 Ohm and holds kick at 0.3 V, above the sense units' saturation voltage and below the
* level at which the trigger lets go (0.48 V at the lowest), so the trigger stays released.
Vhold hold 0 0.3
Rhold hold xstartup.kick 1T

.control
* RUNNING CORE
* leak_na is the larger current that a released kick device passes, into pgate (XMk1) or into
* ncas (XMk2), each the only device of the start-up on its net. The free-running macro has one
* operating point, so this op takes gmin steps of a fixed count, which is quicker. The held ops
* below keep the default stepping, because with kick held the core at rest is a solution too.
option gminsteps=10
op
option gminsteps=1
let tap1_ua = -1e6*i(vtap1)
let kick_v = v(xstartup.kick)
let leak_pgate = abs(i(vkick_pgate))
let leak_ncas = abs(i(vkick_ncas))
let leak_na = 1e9*(leak_pgate + leak_ncas + abs(leak_pgate - leak_ncas))/2
echo "tap1_ua = $&tap1_ua"
echo "kick_v = $&kick_v"
echo "leak_na = $&leak_na"

* RELEASE POINT
* margin is the current of the sense units over that of the pull-up with kick held just below the
* trigger's release level. It is the factor by which the running core outpulls the pull-up, and
* it must stay well above one for kick to sit near vss. Vhold carries the sense current less the
* pull-up's, and with the sense gates opened from ngate and grounded it carries the pull-up's alone.
alter rhold = 1
op
let held = i(vhold)
set held = "$&held"
alter rsense = 1T
alter rsense_off = 1
op
let pullup = abs(i(vhold))
let sense = abs($held - i(vhold))
let sense_ua = 1e6*sense
let pullup_ua = 1e6*pullup
let margin = sense/pullup
echo "sense_ua = $&sense_ua"
echo "pullup_ua = $&pullup_ua"
echo "margin = $&margin"
.endc
.end
