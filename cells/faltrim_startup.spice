.subckt faltrim_startup vdd vss en pgate pcas ncas ngate

* ENABLE
* The kit diode at en's entry keeps the antenna ratio of its trunk on two small gates in bounds.
XDen vss en sky130_fd_pr__diode_pw2nd_05v5 area=0.36 perim=2.4
XMen1p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMen1n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SENSE
* Two copies of one M3 unit sink half the M2 branch current (4.5 uA at ff, 0 C and 1.98 V)
* against a pull-up of four long PMOS in series (0.2 uA at 1.62 V, 0.56 uA at ff, 0 C and
* 1.98 V), so a running core holds kick near vss with a current margin of about eight or more.
* The pull-up still lifts kick to the trigger within a fraction of a microsecond when the core
* is off. Each sense unit is its own instance, so it draws its own mismatch.
XMpu1 kick enb pu1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpu2 pu1 enb pu2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpu3 pu2 enb pu3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpu4 pu3 enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsense1 kick ngate vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMsense2 kick ngate vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMoff kick enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* TRIGGER
* A CMOS Schmitt trigger turns kick into rail levels. It fires near 0.62 vdd and lets go near
* 0.3 vdd (0.48 V at 1.62 V), so the sense units are saturated when they release it and a kick,
* once fired, runs until the core current is well up. L = 0.5 keeps its crossbar current small
* while kick moves slowly.
XMtn1 trig kick tn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtn2 tn kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtn3 vdd trig tn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtp1 trig kick tp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMtp2 tp kick vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMtp3 vss trig tp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* DRIVER
XMdp kickon trig vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdn kickon trig vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* KICK
* pgate is pulled down (NMOS, on at kickon high) and ncas lifted (PMOS, on at trig low) together.
* pcas follows pgate through Rbp and ngate follows ncas through Rbn, so both cascode stacks open
* at once. Once the core runs, kickon sits at vss and trig at vdd, so both are hard off. Standard
* VT and L = 2 keep their idle leakage into pgate and ncas small at ff and 85 C.
XMk1 pgate kickon vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMk2 ncas trig vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends faltrim_startup
