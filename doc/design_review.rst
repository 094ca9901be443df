Design review
=============

The cases R1 to R11 were found before any circuit existed, by reading the specification and
the plan and working concrete cases through them by hand. A second reading of the plan, with
no simulation, added S1 and S2, and P1 came from our own benches. R12 to R15 and R21 came from
a review of the first whole schematic, which simulated single benches and its own probe decks.
R16 to R20 came from a review of the plan for the drawn core and for the model.
Each case below is one that held for the design as it stood. The table keeps its failing case,
its severity, the fix that the design carries and the test or run that covers it now. Where no
run covers a case yet, the row says so and the part stands on the pending list.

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
