.subckt faltrim_startup vdd vss en pgate pcas ncas ngate

* ENABLE
XMen1p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMen1n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SENSE
* A copy of one M3 unit sinks a quarter of the M2 branch current (2.3 uA at tt) against a weak
* pull-up (0.8 uA at ss, 1.4 uA at tt, 2.2 uA at ff), so kick falls once the core runs and rises
* while it does not. The idle kick node sits below 0.09 V.
XMpu kick enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsense kick ngate vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMoff kick enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMkinvp kickb kick vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMkinvn kickb kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* KICK
* pgate is pulled down (NMOS, on at kick high) and ncas lifted (PMOS, on at kickb low) together.
* pcas follows pgate through Rbp and ngate follows ncas through Rbn, so both cascode stacks open
* at once. Standard VT and L = 2 keep the idle leakage into pgate and ncas small at ff and 85 C.
XMk1 pgate kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMk2 ncas kickb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* WIRE LOADS
Cw_kick kick vss 10f
Cw_kickb kickb vss 5f

.ends faltrim_startup
