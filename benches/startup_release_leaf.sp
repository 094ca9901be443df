start-up release on a replica of the core's NMOS mirror
.csparam running={running}

* SUPPLY AND ENABLE
Vsup vdd 0 {vdd}
Ren vdd en 1k
Rpcas pcas 0 1G

Xstartup vdd 0 en pgate pcas ncas ngate faltrim_startup

* MIRROR REPLICA
* One M3 unit, diode-connected, carries a quarter of the branch current, so ngate sits where the
* core's four units put it. The current rises from zero to the corner's running current over
* 100 us, slow against the kick node, and then holds there for 20 us.
Iunit vdd unit pwl(0 0 2u 0 102u {running/4} 122u {running/4})
Vunit unit ngate 0
XMunit ngate ngate 0 0 sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* KICK LOADS
* pgate sees one M1 unit as a diode from vdd, and ncas one M3 unit as a diode to vss, each through
* a meter.
XMpgate pload pload vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.6 l=4 ad=2.204 as=2.204 pd=15.78 ps=15.78
Vpgate pload pgate 0
XMncas nload nload 0 0 sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
Vncas ncas nload 0

.control
* Trapezoidal integration rang in the meters by about 0.1 uA for as long as the current ramped
* after the kick had let go, so the deck integrates by Gear.
option method=gear
tran 10n 122u 0 50n

* RELEASE
* The kick has let go when the larger of its two currents falls below 0.1 uA, 1% of the core
* current. release_ua is the branch current then, four times the replica's.
let pgate_kick = abs(i(vpgate))
let ncas_kick = abs(i(vncas))
let kick_current = (pgate_kick + ncas_kick + abs(pgate_kick - ncas_kick))/2
meas tran t_release when kick_current=0.1u fall=1
meas tran unit_release find i(vunit) at=t_release
meas tran ngate_release find v(ngate) at=t_release
let release_ua = 4e6*unit_release
let ngate_release_mv = 1e3*ngate_release

* AT THE RUNNING CURRENT
* release_pct is release_ua as a share of the running branch current, and 100 if the kick passes
* 0.1 uA or more while the replica holds the running current.
meas tran held avg kick_current from=112u to=122u
let held_na = 1e9*held
let running_ua = 1e6*running
let release_pct = 100*release_ua/running_ua
if held > 0.1u
  let release_pct = 100
end
echo "release_ua = $&release_ua"
echo "ngate_release_mv = $&ngate_release_mv"
echo "running_ua = $&running_ua"
echo "held_na = $&held_na"
echo "release_pct = $&release_pct"
.endc
.end
