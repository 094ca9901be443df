start-up release and kick leakage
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

* KICK NODE HOLD
* Rhold starts at 1 TOhm, so the first operating point is the free-running one. alter then lowers
* it to 1 Ohm and holds kick at 0.3 V, above the sense units' saturation voltage and below the
* level at which the trigger lets go (0.48 V at the lowest), so the trigger stays released.
Vhold hold 0 0.3
Rhold hold xdut.xstartup.kick 1T

.control
* RUNNING CORE
* leak_na is the larger current that a released kick device passes, into pgate (XMk1) or into
* ncas (XMk2).
op
let tap1_ua = -1e6*i(vtap1)
let kick_v = v(xdut.xstartup.kick)
let leak_pgate = abs(@m.xdut.xstartup.xmk1.msky130_fd_pr__nfet_01v8[id])
let leak_ncas = abs(@m.xdut.xstartup.xmk2.msky130_fd_pr__pfet_01v8[id])
let leak_na = 1e9*(leak_pgate + leak_ncas + abs(leak_pgate - leak_ncas))/2
echo "tap1_ua = $&tap1_ua"
echo "kick_v = $&kick_v"
echo "leak_na = $&leak_na"

* RELEASE POINT
* margin is the current of the sense units over that of the pull-up with kick held just below the
* trigger's release level. It is the factor by which the running core outpulls the pull-up, and
* it must stay well above one for kick to sit near vss.
alter rhold = 1
op
let sense = abs(@m.xdut.xstartup.xmsense1.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xdut.xstartup.xmsense2.msky130_fd_pr__nfet_01v8[id])
let pullup = abs(@m.xdut.xstartup.xmpu1.msky130_fd_pr__pfet_01v8[id])
let sense_ua = 1e6*sense
let pullup_ua = 1e6*pullup
let margin = sense/pullup
echo "sense_ua = $&sense_ua"
echo "pullup_ua = $&pullup_ua"
echo "margin = $&margin"
.endc
.end
