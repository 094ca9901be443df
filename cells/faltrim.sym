v {xschem version=3.4.6 file_version=1.2
* Written by python3 -m faltrim.symbol from the port order of cells/faltrim.spice.
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -140 120 -140 {}
L 4 -120 140 120 140 {}
L 4 -120 -140 -120 140 {}
L 4 120 -140 120 140 {}
L 4 0 -160 0 -140 {}
L 4 0 160 0 140 {}
L 4 -140 -110 -120 -110 {}
L 4 -140 -90 -120 -90 {}
L 4 -140 -70 -120 -70 {}
L 4 -140 -50 -120 -50 {}
L 4 -140 -30 -120 -30 {}
L 4 -140 -10 -120 -10 {}
L 4 -140 10 -120 10 {}
L 4 -140 30 -120 30 {}
L 4 -140 50 -120 50 {}
L 4 -140 70 -120 70 {}
L 4 -140 90 -120 90 {}
L 4 -140 110 -120 110 {}
L 4 140 -60 120 -60 {}
L 4 140 -40 120 -40 {}
L 4 140 -20 120 -20 {}
L 4 140 0 120 0 {}
L 4 140 20 120 20 {}
L 4 140 40 120 40 {}
L 4 140 60 120 60 {}
B 5 -2.5 -162.5 2.5 -157.5 {name=vdd dir=inout sim_pinnumber=1}
B 5 -2.5 157.5 2.5 162.5 {name=vss dir=inout sim_pinnumber=2}
B 5 -142.5 -112.5 -137.5 -107.5 {name=en dir=in sim_pinnumber=3}
B 5 -142.5 -92.5 -137.5 -87.5 {name=tmode dir=in sim_pinnumber=4}
B 5 -142.5 -72.5 -137.5 -67.5 {name=t5 dir=in sim_pinnumber=5}
B 5 -142.5 -52.5 -137.5 -47.5 {name=t4 dir=in sim_pinnumber=6}
B 5 -142.5 -32.5 -137.5 -27.5 {name=t3 dir=in sim_pinnumber=7}
B 5 -142.5 -12.5 -137.5 -7.5 {name=t2 dir=in sim_pinnumber=8}
B 5 -142.5 7.5 -137.5 12.5 {name=t1 dir=in sim_pinnumber=9}
B 5 -142.5 27.5 -137.5 32.5 {name=t0 dir=in sim_pinnumber=10}
B 5 -142.5 47.5 -137.5 52.5 {name=tforce dir=inout sim_pinnumber=11}
B 5 -142.5 67.5 -137.5 72.5 {name=tsense_p dir=inout sim_pinnumber=12}
B 5 -142.5 87.5 -137.5 92.5 {name=tsense_n dir=inout sim_pinnumber=13}
B 5 -142.5 107.5 -137.5 112.5 {name=vcmi dir=in sim_pinnumber=14}
B 5 137.5 -62.5 142.5 -57.5 {name=itap1 dir=out sim_pinnumber=15}
B 5 137.5 -42.5 142.5 -37.5 {name=itap2 dir=out sim_pinnumber=16}
B 5 137.5 -22.5 142.5 -17.5 {name=itap3 dir=out sim_pinnumber=17}
B 5 137.5 -2.5 142.5 2.5 {name=itap4 dir=out sim_pinnumber=18}
B 5 137.5 17.5 142.5 22.5 {name=vbn dir=out sim_pinnumber=19}
B 5 137.5 37.5 142.5 42.5 {name=vcn dir=out sim_pinnumber=20}
B 5 137.5 57.5 142.5 62.5 {name=vcp dir=out sim_pinnumber=21}
T {vdd} 5 -137 0 0 0.2 0.2 {}
T {vss} 5 125 0 0 0.2 0.2 {}
T {en} -115 -116 0 0 0.2 0.2 {}
T {tmode} -115 -96 0 0 0.2 0.2 {}
T {t5} -115 -76 0 0 0.2 0.2 {}
T {t4} -115 -56 0 0 0.2 0.2 {}
T {t3} -115 -36 0 0 0.2 0.2 {}
T {t2} -115 -16 0 0 0.2 0.2 {}
T {t1} -115 4 0 0 0.2 0.2 {}
T {t0} -115 24 0 0 0.2 0.2 {}
T {tforce} -115 44 0 0 0.2 0.2 {}
T {tsense_p} -115 64 0 0 0.2 0.2 {}
T {tsense_n} -115 84 0 0 0.2 0.2 {}
T {vcmi} -115 104 0 0 0.2 0.2 {}
T {itap1} 115 -66 0 1 0.2 0.2 {}
T {itap2} 115 -46 0 1 0.2 0.2 {}
T {itap3} 115 -26 0 1 0.2 0.2 {}
T {itap4} 115 -6 0 1 0.2 0.2 {}
T {vbn} 115 14 0 1 0.2 0.2 {}
T {vcn} 115 34 0 1 0.2 0.2 {}
T {vcp} 115 54 0 1 0.2 0.2 {}
T {@symname} -40 -90 0 0 0.3 0.3 {}
T {@name} 125 -160 0 0 0.2 0.2 {}
