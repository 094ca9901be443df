switched-capacitor gain-of-4 stage at each tap
.param code=32
.include benches/fixture.spice
.include benches/ota_telescopic.spice
Xdut vdd 0 en tmode t5 t4 t3 t2 t1 t0 tforce tsense_p tsense_n vcmi itap1 itap2 itap3 itap4 vbn vcn vcp faltrim

* TIMING
* Each cycle samples for half a period and amplifies for the other half. Each phase is about
* ten time constants of the slowest stage, as a pipeline would be clocked, so a bias line that
* a step kicks and that has not settled by the end of the phase shows as gain error.
* Six cycles run while the macro and the OTAs start (3.8 us at ss, 0 C), then four are
* measured: a small step of each sign, then a large step of each sign. The input changes in the middle of each amplify
* phase, so each cycle samples the level that the one before it left.
.param period=0.8u
.param half={period/2}
.param edge=1n
.param gap=10n
.param small_step=20m
.param large_step=50m
.param measure_cycle=6
.param compare_27=0
.csparam period={period}
.csparam half={half}
.csparam gap={gap}
.csparam measure_cycle={measure_cycle}
.csparam compare_27={compare_27}

* SUPPLY RAMP, EN TIED HIGH
Vsup vsup 0 pwl(0 0 1u {vdd})
Rsup vsup vdd 0.5
* The OTAs have their own source, as in the whole bench.
Vota vota_supply 0 pwl(0 0 1u {vdd})
Rota vota_supply vdd_ota 0.5
Ren vdd en 1k
Rtmode tmode 0 1G
Rtforce tforce 0 1G
Rtsense_p tsense_p 0 1G
Rtsense_n tsense_n 0 1G

* CLOCKS
* phi1 samples, phi1e opens the top plates first for bottom-plate sampling, phi2 amplifies.
* The phases are 9 ns apart after their 1 ns edges. Each clock driver is 100 Ohm, fast
* against its edge with the switch gates that it drives.
Vphi1 phi1_source 0 pulse(0 {vdd} 0 {edge} {edge} {half-gap-edge} {period})
Rphi1 phi1_source phi1 100
Vphi1e phi1e_source 0 pulse(0 {vdd} 0 {edge} {edge} {half-2*gap-edge} {period})
Rphi1e phi1e_source phi1e 100
Vphi2 phi2_source 0 pulse(0 {vdd} {half} {edge} {edge} {half-gap-edge} {period})
Rphi2 phi2_source phi2 100

* INPUT
* A differential level about 0.6 V: plus and minus the small step in turn through the start
* and the first two measured cycles, then plus and minus the large step. The driver is
* 100 Ohm, and each stage has 1 kOhm of its own, which settles its sampling capacitors in a
* few nanoseconds.
.param s={small_step/2}
.param extra={(large_step - small_step)/2}
.param large_start={(measure_cycle + 1)*period + 1.5*half}
Vsmall ind_small 0 pulse({s} {-s} {1.5*half} {edge} {edge} {period-edge} {2*period})
Vlarge ind ind_small pwl(0 0 {large_start} 0 {large_start+edge} {extra} {large_start+period} {extra}
+ {large_start+period+edge} {-extra})
Einp inp_source 0 vol='0.6 + v(ind)'
Einn inn_source 0 vol='0.6 - v(ind)'
Rinp inp_source inp 100
Rinn inn_source inn 100

* REFERENCES
* cmx resets the OTA inputs to vcmi's level, cmb takes the bottom plates in the amplify phase.
* 100 Ohm each, a reference buffer's output
Vcmx cmx_source 0 0.6
Rcmx cmx_source cmx 100
Vcmb cmb_source 0 0.6
Rcmb cmb_source cmb 100

.subckt stage_slice vss inp inn xp xn outp outn cmx cmb phi1 phi1e phi2

* SAMPLING SWITCHES
* 5 kOhm at ss settles the slice's 400 fF within a few nanoseconds of the 1 us phase.
XSinp inp phi1 bp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSinn inn phi1 bn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BOTTOM PLATES TO THE REFERENCE
* In series with Cs while the stage amplifies. 0.9 kOhm at ss puts their pole near 0.3 ns,
* far faster than the stage.
XSbotp bp phi2 cmb vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSbotn bn phi2 cmb vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* TOP PLATES TO THE REFERENCE, EARLY PHASE
* Small, so their channel charge moves the summing nodes by under a millivolt, and equally on
* both sides.
XStopp xn phi1e cmx vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XStopn xp phi1e cmx vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT RESET
* The outputs are shorted rather than tied to a level, so the OTA's own common-mode loop keeps
* its output common mode in both phases.
XSout outp phi1 outn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SAMPLING CAPACITORS
* Four units of 100 fF a side, so Cs/Cf is exactly 4. The positive input's Cs and voutp's Cf
* meet at the OTA's negative input, which closes the loop.
XCsp1 xn bp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCsp2 xn bp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCsp3 xn bp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCsp4 xn bp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCsn1 xp bn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCsn2 xp bn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCsn3 xp bn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCsn4 xp bn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* FEEDBACK CAPACITORS
* One unit of 100 fF a side
XCfp xn outp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCfn xp outn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* NEXT STAGE'S SAMPLING CAPACITORS
* Two units a side, the next stage's Cs at half this stage's scale
XCloadp1 outp vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCloadp2 outp vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCloadn1 outn vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCloadn2 outn vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

.ends stage_slice

* STAGES
* Slices of a stage share their nodes and scale 4, 2, 1 and 1 with the tap, like the OTAs.
Rin1p inp in1p 1k
Rin1n inn in1n 1k
Xota1 vdd_ota 0 itap1 x1p x1n out1p out1n vbn vcn vcp ota_x4
Xs1a 0 in1p in1n x1p x1n out1p out1n cmx cmb phi1 phi1e phi2 stage_slice
Xs1b 0 in1p in1n x1p x1n out1p out1n cmx cmb phi1 phi1e phi2 stage_slice
Xs1c 0 in1p in1n x1p x1n out1p out1n cmx cmb phi1 phi1e phi2 stage_slice
Xs1d 0 in1p in1n x1p x1n out1p out1n cmx cmb phi1 phi1e phi2 stage_slice

Rin2p inp in2p 1k
Rin2n inn in2n 1k
Xota2 vdd_ota 0 itap2 x2p x2n out2p out2n vbn vcn vcp ota_x2
Xs2a 0 in2p in2n x2p x2n out2p out2n cmx cmb phi1 phi1e phi2 stage_slice
Xs2b 0 in2p in2n x2p x2n out2p out2n cmx cmb phi1 phi1e phi2 stage_slice

Rin3p inp in3p 1k
Rin3n inn in3n 1k
Xota3 vdd_ota 0 itap3 x3p x3n out3p out3n vbn vcn vcp ota_x1
Xs3a 0 in3p in3n x3p x3n out3p out3n cmx cmb phi1 phi1e phi2 stage_slice

Rin4p inp in4p 1k
Rin4n inn in4n 1k
Xota4 vdd_ota 0 itap4 x4p x4n out4p out4n vbn vcn vcp ota_x1
Xs4a 0 in4p in4n x4p x4n out4p out4n cmx cmb phi1 phi1e phi2 stage_slice

.control
save v(in1p) v(in1n) v(out1p) v(out1n) v(in2p) v(in2n) v(out2p) v(out2n)
save v(in3p) v(in3n) v(out3p) v(out3n) v(in4p) v(in4n) v(out4p) v(out4n)
let tstop = (measure_cycle + 4)*period
set wr_singlescale

* PHASES OF THE FOUR MEASURED CYCLES
let index = 0
foreach name small_positive small_negative large_positive large_negative
  let start = (measure_cycle + index)*period
  let sample_end = start + half - 2*gap
  let amplify_start = start + half
  let amplify_end = start + period - gap
  echo "{$name}_sample_end = $&sample_end"
  echo "{$name}_amplify_start = $&amplify_start"
  echo "{$name}_amplify_end = $&amplify_end"
  let index = index + 1
end

* RUN AT THE ROW'S TEMPERATURE, THEN AT 27 C ON THE SAME DIE
* A 5 ns step limit still gives about 18 points between 30% and 1% of the step. At tt it
* moved the gain error by 0.014 points and the time constant by 0.5% against a 2 ns limit,
* in 55% of the time.
echo "compare_27 = $&compare_27"
tran 1n $&tstop 0 5n
let input1 = v(in1p) - v(in1n)
let output1 = v(out1p) - v(out1n)
let input2 = v(in2p) - v(in2n)
let output2 = v(out2p) - v(out2n)
let input3 = v(in3p) - v(in3n)
let output3 = v(out3p) - v(out3n)
let input4 = v(in4p) - v(in4n)
let output4 = v(out4p) - v(out4n)
wrdata stage.txt input1 output1 input2 output2 input3 output3 input4 output4
if compare_27 = 1
  option temp=27
  tran 1n $&tstop 0 5n
  let input1 = v(in1p) - v(in1n)
  let output1 = v(out1p) - v(out1n)
  let input2 = v(in2p) - v(in2n)
  let output2 = v(out2p) - v(out2n)
  let input3 = v(in3p) - v(in3n)
  let output3 = v(out3p) - v(out3n)
  let input4 = v(in4p) - v(in4n)
  let output4 = v(out4p) - v(out4n)
  wrdata stage_27.txt input1 output1 input2 output2 input3 output3 input4 output4
end
.endc
.end
