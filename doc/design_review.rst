Design review
=============

The cases R1 to R11 were found before any circuit existed, by reading the specification and
the plan and working concrete cases through them by hand. A second reading of the plan, with
no simulation, added S1 and S2, and P1 came from our own benches. R12 to R15 and R21 came from
a review of the first whole schematic, which simulated single benches and its own probe decks.
R16 to R20 came from a review of the plan for the drawn core and for the model. R22 to R29
came from a review of the finished specification, which ran the macro as the ADC team would
use it, ran held-out corners and read the drawn core, and R30 to R34 from a review of the plan
for the output window and the drawn macro.
Each case below is one that held for the design as it stood. The table keeps its failing case,
its severity, the fix that the design carries and the test or run that covers it now. Where no
run covers a case yet, the row says so and the part stands on the pending list. The fixes for
R22 to R25 and R30 to R34 were made in the bias generator, the stage bench and the bench OTA,
and their figures come from the run ``signoff run signoff/faltrim.toml`` with the core
extracted.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - pfet_01v8 needs about 1.09 V of VSG at ss and 0 C, so a PMOS pair at 0.55 V common
       mode has no room at 1.62 V and the taps fall below 0.55 V.
     - Fatal
     - M1, M2, the OTA pairs and their tail diodes are pfet_01v8_lvt.
     - gm_tap1 and function_corners at ss, tap_compliance, and margin_min of the whole
       bench (smallest VDS minus Vdsat of the OTA devices).
   * - R2
     - The cascode gates come from the core's own current, so at zero current a kick into
       one mirror gate meets shut cascodes and the core never starts.
     - Fatal
     - The kick pulls pgate down and lifts ncas together, release is sensed from a copy of
       the M2 branch, and en = 0 drives every core gate to a defined level.
     - startup_zero (wake bench) and startup_time, and the planted fault whose kick holds
       the cascode gates shut, which fails startup_zero.
   * - R3
     - A vcp generator hung from vdd puts the tap-1 pair in triode at ff, 85 C and 1.98 V,
       and gm falls by about half.
     - Fatal
     - vcp comes from a replica input device whose gate sits at vcmi.
     - gm_tap1 at every corner, temperature and supply, and function_corners.
   * - R4
     - A bench at a fixed code judges a state that no trimmed die reaches, for example taps
       21% low at ss with res high.
     - Serious
     - Every bench that judges the macro in operation runs the trim procedure for its own
       corner and sample first and prints the code that it used.
     - The runner ``python3 -m faltrim.run``, used by the gm, compliance, supply, startup,
       wake, power, loop, whole, mode and ring benches.
   * - R5
     - Series segments with bypass switches make the 31 to 32 carry a 4 LSB step and move
       the core current by 2.2% to 2.7% over supply through the switches.
     - Serious
     - R is R_main in parallel with six switched shunts of 2^(5-i) unit resistors, each
       switch 0.07% of its shunt.
     - trim_r_error at every corner and sample, core_supply, and the project row trim_dnl
       (all 64 codes, ten mismatch samples at tt).
   * - R6
     - One inverter per pin gave the wrong polarity for the PMOS switches, so en = 1 held
       the core off, and a reversed array sends the search to an end code.
     - Serious
     - The polarity of each switch is written beside it in its cell, and the trim procedure
       reads codes 0, 31, 32 and 63 and rejects the die unless R falls with the code.
     - The trim procedure's tests (tests/test_trim_search.py) and function_typ.
   * - R7
     - With the test switches on tmode alone, a tester's capacitance reaches the M2 source
       of a running core, a forced current leaves it no operating point, and a floating
       tmode half-closes the switches.
     - Serious
     - The switches close only for tmode = 1 and en = 0, and tmode has a weak pull-down.
     - The project row mode_isolation (en and tmode stepped in every order with 50 pF and a
       10 uA sink on the test pins) and core_loop.
   * - R8
     - The gm budget left out mismatch, which the trim of R does not remove.
     - Serious
     - M1 and M2 are sized for about 0.7 mV sigma of offset, and the budget carries a 3
       sigma mismatch line.
     - The project row gm_tap1_mismatch, and the trim-yield record (``make yield``).
   * - R9
     - The resistor drift was budgeted about 30 C while the trim is at 27 C.
     - Minor
     - R_target is chosen so that the tap-1 pair reads 202 uS at 27 C.
     - gm_tap1 and gm_tap1_temp at 0 C, 27 C and 85 C.
   * - R10
     - The OTA output window and its common mode did not agree.
     - Minor
     - The output common mode follows vbn and sits mid-window.
     - margin_min of the whole bench.
   * - R11
     - The CPU table left out the trim step and the loop row.
     - Minor
     - Every operating bench now carries its trim, and core_loop is in the table.
     - The time of each CI run.
   * - S1
     - Systematic terms of up to 8.1% plus an untrimmed 3 sigma mismatch of 4.2% exceed
       10% at the worst corner, and no row drew mismatch for gm.
     - Serious
     - M1, M2 and the OTA pairs share one unit (W = 10 um, L = 4 um), and M1 and M2 are
       large. A gating gm row draws mismatch with each sample trimmed on its own.
     - The project row gm_tap1_mismatch (ten samples at tt, ss and ff, at 0 C and 85 C).
   * - S2
     - A die with a dead t3 shunt passes the monotonic check and ends near code 31 or 32
       with R 2.5% off, because the residual was judged only at codes 0 and 63.
     - Serious
     - The procedure rejects a die whose residual exceeds half the largest step plus the
       unit mismatch allowance (0.47%) at any final code.
     - tests/cases/dead_bit_3.csv, the kit test with the t3 shunt cut open, and trim_dnl.
   * - P1
     - A local loop through pcas, the PMOS cascodes and the NMOS mirror stays closed when
       the core_loop bench opens pdrv from pgate, and it rang at 1.3 MHz (see the design
       notes).
     - Serious
     - 1.8 pF across Rbp.
     - The project row core_ring (1 uA kick into pgate at every corner).
   * - R12
     - The start-up's single sense unit (2.25 uA) lost to its pull-up (2.29 uA) at ff, 0 C
       and 1.98 V, so the kick node rested at 0.40 V and the kick device, gated by it, pushed
       up to 133 nA into pgate on mismatch dies. The supply drift read 2.35% on one sample.
     - Serious
     - Two sense units against four long PMOS in series, and a Schmitt trigger that drives
       both kick devices to the rails once the core runs.
     - The project rows startup_release (current ratio at least 3 at every corner, 0 C and
       85 C, 1.62 V and 1.98 V, ten samples), startup_leak (ten samples at ff, 0 C and
       1.98 V) and core_supply_mismatch (ten samples at every corner, 0 C and 85 C), with
       startup_time and startup_zero for the start itself.
   * - R13
     - M1's unit ran near gm/ID = 11, so a typical die trimmed for 202 uS gave taps 8.6% below
       their rated 40, 20, 10 and 10 uA.
     - Serious
     - The shared unit is W = 7.6 um at L = 4 um (and W = 1.9 um at L = 1 um in the OTA
       pairs and their replica), with R_target chosen again.
     - The project row tap1_rated (tap 1 within 3% of 40 uA at tt, 27 C and 1.8 V), with
       every gm row.
   * - R14
     - core_ring read only a sustained oscillation 10 us after the kick, when a ring with a
       Q of a few has died.
     - Minor
     - The ring bench also reads the largest deviation from 2 us after the kick on.
     - The project row core_ring_settle (within 0.1% from 2 us after the kick, every corner).
   * - R15
     - Only tmode has a pull-down. An open vcmi leaves vcp undefined, and an open en or trim
       pin leaves the state undefined.
     - Minor
     - The pins are driven by the chip, and the datasheet says so.
     - The port table of the datasheet.
   * - R21
     - In a gain-of-4 stage the OTA gave a gain of 1.04 to 1.39, because its sense resistors
       loaded the differential output and its L = 4 um pair put 3.6 pF a side on the summing
       node of a stage sampled on 1.6 pF.
     - Serious
     - The pair is L = 1 um at M1's W/L per unit current, and the common-mode loop compares
       each output with vbn by a differential pair of its own, so nothing loads the output.
     - The stage bench (each tap's OTA in a clocked gain-of-4 switched-capacitor stage) and
       its project rows stage_tau_match and stage_gain_error at every corner, and
       stage_tau_match_samples and stage_gain_error_samples with ten samples at tt, with
       the gm rows on the new pair.
   * - R16
     - A missing M2 unit written only in the schematic either leaves the drawn 32 units in
       every simulation or breaks LVS, and one unit of 32 moves the tap current by only
       about 2.8%, which a model error of 0.8% would hide.
     - Fatal
     - The planted slip drops a group of four M2 units from both the schematic and the
       layout script, and its build remakes the GDS, so LVS matches and the extracted core
       carries K = 3.5. The clean model is held to about 0.1% at 27 C.
     - The planted fault missing_m2_unit, which must fail model_agreement, and
       model_agreement itself at tt, ss and ff.
   * - R17
     - The model's temperature laws were neither fitted nor checked, though the kit's
       mobility exponent for pfet_01v8_lvt at L = 4 um is near −0.13, and the model took the
       pair current to be the tap current.
     - Serious
     - The model bench sweeps both core sides, the distribution mirror and a pair unit at
       0 C, 27 C and 85 C, reads the OTA tail's ratio at each, and compares the model's
       tap-1 gm with the transistors' at 0 C and 85 C.
     - The project row model_gm_temperature (within 2% at every corner).
   * - R18
     - The CI mismatch rows print only lumped figures, and ten samples leave sigma uncertain
       by a factor of up to 1.8, so no run gave the spreads that a yield figure needs.
     - Serious
     - ``make yield`` runs its own 100-sample mismatch runs of each block on the schematic
       (``python3 -m faltrim.spreads``) and checks the ten transistor samples of
       gm_tap1_mismatch against the model's spread.
     - The committed trim-yield record, doc/trim_yield.rst, and its generator
       ``python3 -m faltrim.trim_yield``.
   * - R19
     - In rows of M2, M1, M2, M1, M2 whose wells sit at different potentials, every M1 unit
       would face a well gap with no poly beside it, and only eight of the 32 M2 units would.
       The kit's models have no well-proximity terms, so no simulation shows the offset.
     - Serious
     - Each group of the pair array ends in a shorted dummy unit inside its own well, so every
       M1 and M2 unit has a gate at the unit pitch on both sides and at least one pitch to a
       well edge along the row.
     - The layout script and its plot (doc/layout.png), and LVS, which drops the dummies as
       shorted. The added capacitance on rbot is judged by core_loop (0.56) and by core_ring
       and core_ring_settle (0% and 0.00001%) with the core extracted.
   * - R20
     - CI time on two cores was estimated at 70 to 80 CPU minutes from the plan's rates.
     - Minor
     - The whole of .ci/run is timed pinned to two cores, with the layout checks, the model
       bench and the three planted faults in it.
     - README, which records that run: 22 minutes 0 seconds pinned to two cores, about 39
       CPU minutes.
   * - R22
     - The tap-1 gain-of-4 stage keeps its gain error under 1% only up to about 0.49 V of
       differential output at tt, 0.25 V at tt and 85 C and 0.13 V at ff, while CI tests
       0.08 V. The NMOS cascode leaves saturation first, because the generator spends about
       0.28 V of the stack on excess margin.
     - Serious
     - The generator places the stack for the window. A triode Vdsat replica sets the pair's
       VSD about 120 mV over its Vdsat, a wider MB1 holds the loads about 60 mV over theirs,
       and vbn sits between followers that mark the window's top and bottom. The bench OTA's
       PMOS cascodes are boosted (R30).
     - stage_swing, the 50 mV step (0.2 V of differential output) at every corner at 0 C,
       27 C and 85 C. ``make window`` records the largest output with 1% gain error at each
       corner and temperature.
   * - R23
     - Stage 1's time constant reads 29.5 ns at tt and 27 C but 38.0 ns on the same die at
       85 C and 37.2 ns at ff, while the pair's gm holds, and stage_tau_match compares the
       stages at one corner only.
     - Serious
     - As R22. The rest was the pole that the NMOS cascode's gate capacitance puts on the
       loads' drains, whose frequency falls at 85 C, and the pair's own gm, which falls 1.5%
       to 2.5% with the resistor's temperature coefficient. The NMOS cascode is now 27 um by
       1 um (design notes, Time constant rose with temperature).
     - stage_tau_temperature, each stage at 0 C and 85 C against 27 C on the same die at
       every corner.
   * - R24
     - At the held-out crossed corners the stage's gain error reads 3.40% at fs and 85 C and
       1.25% at ff with high passives, and the PMOS cascodes of OTAs 3 and 4 sit 34 mV inside
       triode at fs.
     - Serious
     - As R22 and R30.
     - The stage rows at fs, 85 C and 1.98 V and at ff, 85 C and 1.62 V in the crossing
       configuration signoff/faltrim_cross.toml. The time-constant drift at fs, 85 C still
       misses 5% and stands on the pending list.
   * - R25
     - vcp and vcn settle with time constants of 160 to 330 ns against the stage's 30 to
       37 ns, and a 0.59 V output swing kicks vcp by up to 220 mV, so settling to 0.1% takes
       701 ns against 471 ns on ideal lines at tt.
     - Minor
     - Fix the window first and measure the kick again. If the lines still do not settle
       within the amplify phase, give each stage its own line or buffer vcp and vcn, and check
       the wake time afterwards.
     - With the window placed and the PMOS cascodes boosted, a 50 mV step kicks vcp by 0.5 mV
       to 3.5 mV and vcn by about 1 mV, settled within the amplify phase (design notes, Kick
       on the shared lines), so the lines stay shared. Covered by the stage rows clocked at
       about ten time constants a phase, and by wake_lines.
   * - R26
     - The core's M2 wells lie 18.7 um to 65 um from the nearest substrate tie, and the pair
       array and the resistor row reach 102 um and 96 um. The extraction ties the substrate to
       vss, so no row can see substrate noise reach rbot.
     - Serious (layout)
     - A p-tap ring on vss round the pair array, the resistor row and the mirror, and n-tap
       rings on the wells where the rules allow.
     - Every drawn block has a p-tap ring on vss round its matched devices and resistors and
       an n-tap on every well. Measured once on the GDS of ``make gds`` by a KLayout script
       that is not part of the project, every NMOS gate of the macro lies within 12.2 um of a
       p-tap, every PMOS gate within 12.5 um of an n-tap, and the edge of every core well
       within 14.3 um of a p-tap (from 92 um). The trim row's centre stays 42 um from its ring
       (from 96 um), because the row is 83 um wide and the kit keeps any diffusion 0.48 um
       from the resistor poly, the whole gap between units. Magic's
       full rules, which hold every NMOS diffusion within 15 um of a p-tap (LU.2), pass in
       every block's run and in the macro's.
   * - R27
     - en's met3 trunk of about 124 um ends on two gates with 0.213 um² between them, a
       side-wall antenna ratio near 990 against the kit's 400 by hand, and no tool checks
       antenna rules.
     - Minor (layout)
     - A kit antenna diode at every gate-only input of every drawn block (en, tmode, t5 .. t0,
       vcmi), and the datasheet says that no tool ran antenna rules.
     - A sky130_fd_pr__diode_pw2nd_05v5 of 0.36 um² sits where each of en, tmode and t5 .. t0
       enters the core, where en enters the start-up, the mirror and the generator, and where
       vcmi enters the generator, each inside a p-tap ring. The diodes are in the schematics,
       so LVS of each block and of the macro matches them. No tool ran antenna rules, and
       the datasheet says so.
   * - R28
     - A well edge 1.5 um above the core mirror lies under 13.9 um of M3's gate length but
       8.8 um of M4's, and M3 carries 1.46% of gm per 1% of current. The n3 and n4 lines cover
       10% and 14% of the two gate areas.
     - Minor (layout)
     - At least 3 um from the mirror rows to any well, and n3 and n4 routed beside the rows.
     - The core's mirror rows now start 3.0 um above the cascode wells and end 5 um below the
       mode logic's wells. Each row's tap is drawn in li, so the drains rise across it on met1,
       and n3 and n4 run on met2 over the row taps. They cross no active gate, and the two
       met3 risers to the cascodes cross only the rows' end dummies. The distribution
       mirror's NMOS rows keep 3 um from every well too. Shown in the layout script and its
       plot, and by LVS of the core.
   * - R29
     - A tap current read at one transient point may carry trapezoidal ringing, seen as
       ±0.5 uA between 20 ns points in a deck that stepped the trim code, and the whole bench
       read its tap currents at its last point.
     - Minor (benches)
     - The whole bench reads each tap current as its average over the last microsecond of
       the run.
     - The whole bench, whose averages agree with an operating point of the same circuit
       within 0.0001% at tt with the core extracted (design notes, Benches).
   * - R30
     - Cutting the pair to Vdsat + 50 mV and the loads to 0.128 V would lower a tap-1 slice's
       open-loop gain at ff, 85 C and 1.98 V from about 546 to about 240, a 2.2% gain error.
     - Fatal
     - The budget carries a gain line, Aβ at least 100 at the peaks of the rated swing at
       every corner, and the bench OTA may take longer or gain-boosted cascodes, with its pair
       kept at M1's W/L per unit current.
     - The bench OTA's PMOS cascodes are boosted. Without boosting, three attempts left the
       0.2 V swing at ff, 85 C between 0.985% and 1.07% (design notes, Gain ran out at ff and
       85 C). Covered by stage_gain_error and stage_swing at every corner and temperature.
   * - R31
     - At fs, 85 C and 1.98 V the window is 0.312 V single-ended, so 0.3 V of differential
       output leaves 6 mV over the cascodes' Vdsat, and the window's centre moves from 0.59 V
       at ss to 0.375 V at fs.
     - Serious
     - The gating swing is 0.2 V differential, the datasheet reports the largest swing with
       1% gain error at each corner and temperature, and the common-mode reference comes from
       both the PMOS replica and an NMOS stack.
     - stage_swing, ``make window`` (doc/window.rst), and the stage rows at fs in the
       crossing configuration signoff/faltrim_cross.toml.
   * - R32
     - The stage runs, the crossing configuration, the compliance DC sweeps and the drawn
       configurations would take CI past 60 minutes on two cores.
     - Serious
     - The stage transient clocked at about ten time constants a phase with its three figures
       from one run, the compliance bench as a transient ramp, the crossing configuration
       limited to the short benches that failed, and non-gating sweeps as make targets.
     - The two-core CI time recorded in README, 52 minutes 59 seconds with the boosted OTA
       and the crossing configuration. The compliance ramp takes 16 seconds of CPU time at ss
       against 4 minutes 52 seconds for the DC sweep (design notes, Compliance sweep took five
       minutes), and the stage, gm and booster changes are in the design notes (CI ran past an
       hour on two cores).
   * - R33
     - signoff judges each run on its own, so an 85 C run has no 27 C time constant to
       compare with, and stage_tau_temperature could not be measured.
     - Serious
     - The stage command at 0 C or 85 C also simulates 27 C on the same die in its own
       session and prints the drift, and the crossing configuration runs the stage at fs,
       85 C and 1.98 V.
     - stage_tau_temperature. Its post function checks in the log that the second analysis
       ran at 27 C.
   * - R34
     - Decoupling vcp and vcn would need about 33 pF, some 16,000 um² of MIM against a band
       of 8,550 um² that already holds the mirror, and startup_zero reads only the core
       current, so a slow line would pass.
     - Serious
     - Fix the window first and measure the kick again. If the lines still do not settle
       within the amplify phase, give each stage its own line or buffer vcp and vcn.
     - wake_lines, every corner at 0 C and 85 C, and the stage rows at an amplify phase of
       about ten time constants. The kick no longer needs a line per stage (R25).
