Design notes
============

Each note below is a failure that we met while building the schematic, drawing the blocks or
fitting the model, with its cause and the fix that is now in the cells, the layout script,
the benches or the model.
Figures come from ``signoff sim`` runs of the schematic at the corner named, unless a note
says otherwise.

Core
----

M1 in strong inversion
   The first M1 was four units of W/L = 10 in all. At code 32 the core ran 14.3 uA at tt
   with gm/ID of 7.6, so gm times R came out 1.09 and the OTA pairs would have needed more
   current than the taps give. M1 became eight units and M2 thirty-two, which put the core
   near 9.5 uA with gm/ID near 10.5. The next note gives the unit's final width.

Taps below their rated currents
   With eight units of W = 10 um and L = 4 um, M1 ran at gm/ID near 11. A typical die trimmed
   for 202 uS at tap 1 then gave taps of 36.6, 18.3, 9.1 and 9.1 uA at tt, 27 C and 1.8 V,
   8.6% below their rating, and 32.9 uA at ss. The shared unit (M1, M2, the PMOS copies and,
   at L = 1 um, the OTA pairs and their replica) is now W = 7.6 um. We stepped the width
   through 8.6, 8 and 7.6 um and chose R_target again at each step. At 7.6 um R_target
   returns to 11 240 ohm and tap 1 reads 40.25 uA at 202.0 uS (``signoff sim
   signoff/faltrim.toml gm trim --corner tt --at temp=27``). The project row tap1_rated
   holds it within 3% of 40 uA.

tmode pull-down gives NaN at ss
   The weak pull-down on tmode was nfet_01v8 at W = 0.42 um and L = 20 um. At the ss corner
   the kit's model evaluates to NaN with VDS = 0, every node of the deck became NaN and the
   operating point failed. L is now 10 um, which the ss model evaluates, and the same limit
   is kept in the mirror's units.

PMOS cascode in triode at ff
   With 30 kOhm in the self-biased PMOS cascode and a cascode of W/L = 10, M1's cascode had
   0.08 V of VSD at ff and 85 C. The VSD of M1 and of its cascode add up to M1's VSG, which
   is only 0.47 V there. The cascode is now W/L = 40, so its VSG sits below M1's, and the
   resistor was reduced (see the next note for its final value).

Core current moved 2.5% over supply at ss
   With Rbp at 15 kOhm, M2 had only 0.10 V of VSD at ss and 0 C, close to triode, and the
   VSD of its cascode follows vdd. The supply bench read 2.46% against the 2% limit. Rbp is
   now 25 kOhm, which gives M2 0.17 V, and the drift reads 0.25% at ss. Longer cascodes at
   the same W/L (W = 80 um, L = 2 um) were tried first and made it 6.4%, because their VSG
   rose and took M2's room.

Loop bench read a loop gain of 150
   The first core put pdrv on the drain of M1's cascode, so opening pdrv from pgate also
   opened M1's own diode connection. Tian's probe then read the local gain of a diode with
   no load, not the return ratio of the beta multiplier. M1's cascode now drains into pgate,
   and pdrv is the top of Rbp, so the break sits in the branch current and the diode stays
   whole. The bench now reads 0.53 to 0.55.

Core rang at 1.3 MHz
   The wake bench at ss first showed the core current wandering by 3% for 40 us at default
   tolerances. We took that for numerical noise, because it vanished at reltol = 1e-5, and
   tightened the deck. A 0.1 uA, 50 ns kick into pgate then showed a sustained oscillation
   at 1.3 MHz with pcas swinging 0.28 V, at tt and ss, with Rbp at 25 kOhm (15 kOhm was
   stable). The loop runs through pcas, both PMOS cascodes and the NMOS mirror, and stays
   closed when the bench opens pdrv from pgate, so core_loop could not see it. A MIM
   capacitor of 1.8 pF now sits across Rbp (0.5 pF already damped it). The decks run at
   default tolerances again, where the wake settles in 1.7 us, and the ring bench kicks the
   core at every corner and holds the remaining swing under 0.1%.

Start-up
--------

Start-up held on at ff, 0 C and 1.98 V
   The first start-up sensed the core with one copy of an M3 unit (2.25 uA there) against a
   single long pull-up (2.29 uA there), and its kick device took the raw kick node as its
   gate. The kick node rested at 0.40 V and, on mismatch dies, the kick device pushed up to
   133 nA into pgate. ``signoff sim signoff/faltrim.toml supply --corner ff --at temp=0
   --samples 10`` read 2.35% on one sample against the 2% limit, and CI missed it because
   core_supply runs ff only at 85 C. The start-up now has two sense units against four long
   PMOS in series (a current ratio of 8.0 or more on every corner, temperature, supply and
   sample), and a CMOS Schmitt trigger drives both kick devices to the rails. The same
   command now reads 0.22% to 0.32% on every sample. The project rows startup_release,
   startup_leak and core_supply_mismatch cover it.

A DC sweep shows no hysteresis
   A DC sweep of the Schmitt trigger landed on its unstable middle solution and showed a soft
   transfer curve with several crossings. A slow transient ramp up and down gave the real
   levels (it fires at 0.99 V to 1.24 V and lets go at 0.48 V to 0.68 V over the corners).
   The release bench holds the kick node at 0.3 V, below the lowest release level, so its
   operating point has one solution.

Supply sweep needed gmin stepping at every point
   With the new start-up, the supply bench's DC sweep failed plain Newton and dynamic gmin
   stepping at each of its 37 points and fell back to true gmin stepping, about 24 s a run.
   The bench now starts the core at 1.62 V and ramps the supply to 1.98 V and back over
   360 us, slow against the core's settling. It reads the same drift as the sweep within
   0.03% and takes about 3 s a run.

Distribution mirror
-------------------

Wider tap units did not narrow the ratio spread
   Widening the NMOS units from W = 12 um to W = 16 um at L = 8 um left the 3 sigma ratio
   error at 1.05%. In strong inversion at a fixed current the current mismatch falls with L
   and does not depend on W. The units are now W = 15 um and L = 10 um, and the spread fell
   to 0.84% in the mirror's own 30-sample run (0.64% in the sign-off run).

Bias generator and OTA load
---------------------------

Tail mirror in the saturation knee
   The OTA's PMOS tail read 3.1% below its tap at ss, 0 C and 1.62 V with L = 4 um, because
   only 0.3 V of VSD is left across it there. L = 8 um at the same W/L brought it to 1.55%
   below. That is still outside the 1% budget line for the tail mirror, and stays open.

Replica current in the vcp generator
   With six copy units into the replica node and a four-unit sink, the replica pair carried
   the difference, which tripled the sink's error, and a 3-sample run showed a 19 mV range
   in vcp. The generator now runs three units each way into a sink that copies the vcn pair.

Narrowed replica cascode
   Narrowing the cascode of the six-unit copy to keep it out of triode at ss moved the copies
   off M1's VSD and the replica current by 3.5%. The core's 5 um per unit was restored, and
   that cascode now sits 8 mV into triode at ss, where the replica units still carry 99.8% of
   a unit.

Output common mode referred to vcmi
   Holding the OTA outputs at vcmi (0.6 V) would leave the PMOS cascode about 0.05 V at ff.
   The common-mode loop refers to vbn instead (see the note on the stage OTA's headroom for
   its present level).

Stage OTA gave a gain of 1.2 instead of 4
   Built into a gain-of-4 switched-capacitor stage, the first OTA gave a closed-loop gain of
   1.23 at tt, 1.39 at ss and 1.04 at ff. Its common-mode sense resistors (100 kOhm a side,
   25 kOhm at tap 1) held the differential DC gain near 5, and its L = 4 um pair put about
   3.6 pF a side on the summing node of a stage sampled on 1.6 pF. The pair is now L = 1 um
   at M1's W/L per unit current, and each output is compared with vbn by a differential pair
   of its own, so nothing loads the differential output. Resistor sensing at 5 MOhm was
   tried in a scratch copy first, and the body capacitance of the long res_high_po (about
   0.7 pF an output) doubled the stage's time constant.

No room for gain at ff
   At ff and 85 C the pair's VSG is 0.4 V, so its source sits near 1.0 V and four stacked
   devices share it. With the outputs at the load's gate voltage the PMOS cascode had 0.2 V
   and the DC gain was 48 dB. The load-gate reference MA1 now runs at a twentieth of the
   load's density, which puts vbn, and so the outputs, at 0.46 V, 0.49 V and 0.39 V at tt, ss
   and ff. The gain at ff reached 59.7 dB in a scratch AC deck. 60 dB there would need a
   higher vcmi or gain-boosted cascodes, and the stage's gain error stays inside its row.

Short pair leaked through its drain
   At the old Rsh drop (Vdsat + 0.1 V) the L = 1 um pair's output conductance was twice what
   it is now. Rsh is raised to about 90 kOhm, so the pairs sit at VSD near 0.32 V at every
   corner.

Common-mode loop rang
   Three causes were met in scratch decks. Loads at L = 2 um put the loop's second pole low
   (25 degrees of phase margin), so the loads are L = 1 um, which gives the same output
   conductance at 0.2 V. A copy of the L = 3 um cascode in the reference diode put 0.7 pF on
   cmrs and rang at 42 MHz in transient although the broken-loop margin read 74 degrees, so
   that cascode is L = 1 um at the same W/L. NMOS cascodes wider than 40 um rang through the
   pole at lp and ln. With 0.25 pF or more a slice on each output the loop now shows 53 to 79
   degrees of margin. An OTA with no capacitor on its outputs oscillates in common mode, so
   every bench loads it (0.25 pF a slice in loads.spice, the next stage in the stage bench).

Stage settled as two poles
   With PMOS cascodes of W = 80 um and L = 3 um the stage bench at tt could not fit one time
   constant to the amplify phase (the logarithm of the error left the fit by 0.073). The
   cascodes' gate capacitance put a pole near 17 MHz on the pair's drains, close to the
   stage's 5 MHz loop crossover. At W = 50 um and L = 2.5 um the settling fits one pole at
   every corner, and the worst gain error is 0.82% at ff (W = 40 um at L = 2 um gave 0.88%,
   and W = 30 um at L = 1.5 um missed 1% at ff).

Output window
-------------

The figures in this section come from scratch runs of the stage bench (benches/stage.sp, or a
one-stage copy of it at tap 3) with the whole macro as schematics, the core included, at the
corner's nominal trim code, unless a note names a ``signoff sim`` run.

Output window collapsed at the hot corners
   At the 50 mV step of the stage bench at ff, 85 C, the rising output left the PMOS cascode
   41 mV over its Vdsat and the falling output left the NMOS cascode 4 mV under it, while the
   pair sat 150 mV and the loads 125 mV over theirs. At fs, 85 C and 1.98 V the PMOS cascode
   was in triode (gm/gds of 1.7). The generator's resistor drop held the pair's VSD near
   0.34 V at every corner, although the pair's Vdsat runs from 0.14 V at ss, 0 C to 0.22 V at
   fs, 85 C, and the output common mode followed the loads' gate and not the window. The
   generator now sets the pair's drain through MT, a triode device whose drop follows the
   replica cascode's overdrive, cuts the loads' margin to about 60 mV through a wider MB1, and
   puts vbn between two followers that mark the window's top and bottom. At fs, 85 C the PMOS
   cascode keeps 86 mV at the swing's peak.

Time constant rose with temperature
   With the window repaired, the stage's time constant at ff still rose 6.4% from 27 C to
   85 C on one die. About 1.5% of that is the pair's gm itself, which falls with the
   resistor's temperature coefficient (2.5% at tt and ss). The rest is the pole at lp and ln,
   which the NMOS cascode's gate capacitance sets near the stage's crossover, and which moves
   down as its gm falls at 85 C. A cascode of W = 53 um and L = 4 um gave a drift of 20%, one
   of 40 um by 1.5 um 5%, and the cascode is now 27 um by 1 um, which gave 3.3% at ff in
   ``signoff sim signoff/faltrim.toml stage`` before the PMOS cascodes were boosted, and gives
   3.1% at ff, 1.8% at tt and 1.4% at ss in ``signoff run signoff/faltrim.toml`` with them.
   Smaller PMOS cascodes (30 um by 1.5 um) slowed the stage by 19% instead.

Gain ran out at ff and 85 C
   At ff, 85 C the 50 mV step's gain error stayed near 1% whatever the placement. Every
   millivolt given to one device's margin is taken from another, and near its edge a
   cascode's gm/gds does not grow with length (27 at 85 mV for both L = 2.5 um and 4 um).
   Three attempts without boosting fell short:

   - the window placed by the new generator around the first OTA: 1.003%, with a time
     constant drift of 6.4%;
   - longer PMOS cascodes (80 um by 4 um), NMOS cascodes (53 um by 4 um) and loads (40 um by
     2 um): 0.86% at the best placement, but the stage then settled as two poles and no time
     constant could be fitted; loads of 60 um by 3 um read 0.995% but put about 3 pF on the
     common-mode loop's node, where L = 2 um loads had already cost that loop its margin;
   - the short NMOS cascode with the loads' margin and the common mode swept by ±20 mV: 0.985%
     to 1.07% (1.033% in ``signoff sim`` at ff, 85 C).

   Ideal boosters of gain 20 on the PMOS cascodes alone brought the error to 0.37%, on the
   NMOS cascodes alone to 0.71%. Each PMOS cascode's gate is now driven by a booster that holds
   its pair's drain at a replica level, which gives 0.38% at ff, 85 C.

Booster held the pair in triode
   The first booster's reference replica ran at half the cascodes' current density, so it
   held the pairs' drains 0.2 V high and the pairs in triode. The replica is now W/L = 8 at
   2 uA, the cascodes' density, and the reference sits within 1 mV of the generator's
   replica drain at every corner.

Booster railed at the hot corners
   With plain NMOS followers (4 um by 1 um) and a plain NMOS mirror (2 um by 2 um), the
   followers dropped the drains to 0.11 V at ff, 85 C, their sinks left saturation, and the
   mirror's diode needed 0.67 V against the input pair's tail at 0.73 V. The booster railed
   and held the drains 0.2 V above their reference at fs, 85 C, worse than no booster. The
   followers and the mirror are now low-threshold devices, and the sinks are short. The
   drains then sit within 8 mV of the reference at every locked corner, and 52 mV above it at
   fs, 85 C, where the stage's time constant still drifts 8.2% from 27 C.

Boosters in each slice pulled against each other
   With a booster of its own in every slice, nine of ten mismatch samples at tt gave no time
   constant, because the error left a single exponential by 0.056 (the fit allows 0.05). The
   slices share their drains, so each booster's offset pulled the others' cascodes. Joining
   the boosters' nodes across the slices mended it but kept 152 booster devices in every
   bench with OTAs. Each OTA now has one booster whose widths scale with its slices. Scaling it
   with m on the instance did not work: m did not reach the kit's devices, which are
   subcircuits themselves, so the tap-1 OTA's booster stayed one slice strong and the stages'
   time constants spread by 24%. The stage runs at tt took 12 CPU minutes instead of 28.

Stage not running after four cycles at ss
   With the clock at 0.8 us, four cycles (3.2 us) before the first measured one left the stage
   at ss, 0 C with no output in that cycle, because the macro and the OTAs need about 3.8 us
   to start there. The bench now runs six cycles first.

Kick on the shared lines
   At the 50 mV step the lines moved by 7 to 13 mV (vcp) and about 1 mV (vcn) at tt, ss and
   ff once the window was placed, against 113 mV to 220 mV and 32 mV to 71 mV with the old
   window, because no OTA side leaves saturation. With the boosters vcp drives only the
   replica cascodes' gates, and it moves by 0.5 mV to 3.5 mV. Both lines are within 0.5 mV of
   their amplify-phase level 207 ns into the 390 ns phase at ff, 85 C, so they stay shared
   and unbuffered.

Drawn core
----------

Two-finger units moved the taps by 6%
   The first pair array drew each unit of M1 and M2 as two fingers of W = 3.8 um, so that
   every unit carried current both ways. With the core extracted, tap 1 read 37.78 uA at tt,
   27 C and 1.8 V against 40.25 uA on the schematic, and tap1_rated failed (``signoff sim
   signoff/faltrim.toml gm --corner tt``). The kit bins pfet_01v8_lvt by width, so a 3.8 um
   finger is another model than the 7.6 um units of the PMOS copies in the distribution
   mirror and the bias generator, and the copies no longer mirrored M1. Each unit is now one
   finger of 7.6 um on a diffusion of its own, with its source on the left, so every unit
   still carries current the same way. Tap 1 then read 40.23 uA extracted.

The first assembly left n1 and n2 open
   LVS of the first assembled core found M1's and M2's drains apart from their cascodes.
   The mirror block returned the n1 and n2 ports as met2 boxes but drew only the via over
   them, and its own test had passed because the test's labels drew the metal. The block now
   draws each port it returns, and a scratch check that every returned port is drawn found
   no other.

Kelvin reading low at ff and 85 C
   Judged at each corner's own temperature and supply, the Kelvin reading at code 32 in
   test mode read 0.43% below its reference unit at ff, 85 C and 1.98 V with the core
   extracted (0.28% on the schematic). The five open shunt switches leak about 31 nA in all
   there (read in the schematic at ff, 85 C), a path in parallel with R that takes 0.3% of
   the 10 uA forced current. Production trims only at 27 C and 1.8 V, so the row kelvin_r32
   is judged there, where the reading is within 0.011% at every corner. The leakage stays in
   every normal-mode row at 85 C, which the extracted run meets.

Drawn mirror
------------

NMOS rows 17 um from a substrate tie
   The first floorplan of the distribution mirror tied the substrate only through its ring
   and one p-tap strip above Rcas. That left the lower edge of the upper NMOS row 17.5 um
   from the nearest tie. Magic's full rules failed it on LU.2 (NMOS diffusion within 15 um
   of a p-tap) at 18 places, while the kit's KLayout deck passed it (``signoff run
   signoff/faltrim_mirror.toml --only drc,lvs``). In the drawing that followed, with the
   reference and the taps on one centroid, a p-tap strip runs over the upper row and the
   ring's lower side under the lower row, so every finger lies within 8 um of a tie.

Drawn macro
-----------

The release bench read the start-up's devices by name
   The release deck read the kick devices' and the sense units' currents as
   ``@m.xdut.xstartup.xmk1`` and the like. A drawn start-up is extracted with its devices
   renumbered, so the deck would have stopped the moment the start-up got its layout. The
   deck now places the four blocks one by one, as the top cell joins them, and the start-up
   meets pgate and ncas through ammeters, whose currents are the kick devices' own. It meets
   ngate through a resistor that alter opens, so the current that holds kick reads the sense
   units less the pull-up, and then the pull-up alone. On the schematic at tt the margin
   reads 15.955 both ways. The leakage reads 1.25 pA against 0.079 pA from the device,
   because the net also carries the kick devices' drain junctions.

A schematic patch no longer planted the start-up fault
   The planted fault startup_cascodes swapped the kick devices' drains in the start-up's
   schematic alone. With the start-up drawn, every row of signoff/faltrim.toml simulates its
   extraction, so the patch would have changed nothing that runs. The patch now swaps the
   two pins in the layout script as well, and the fault rebuilds the start-up's GDS.

The macro's trim could not find rbot
   The first run of signoff/faltrim_macro.toml gave no value at any corner, because the trim
   search reads the core's rbot as ``xdut.xcore.rbot`` and the macro, extracted as one flat
   cell, names that net ``xcore_rbot``. The search now takes the flat name whenever the
   netlist holds faltrim itself, and the whole bench leaves out the schematic top cell there.

Shared columns over a leaf's pins
   The first top cell ran the columns of pgate, pcas, ncas, ngate and en down just right of
   the core. A scratch run with placeholder leaves put a leaf's pin, rising to a higher
   track, under another net's column, and Magic and KLayout both found met3 too close. The
   columns now run right of every block, which makes the macro wider, and met2 runs only
   across the channel and met3 only up and down.

Model
-----

These figures come from the model bench's own block runs on the schematic (scratch runs of
``faltrim.model``'s functions at each corner, with ``.temp 27``), unless a note names the
extracted run.

One EKV description of M1 left the core current 1.7% high
   The first model fitted one M1 unit swept at VSD = 0.3 V and solved
   I R = VSG(I/8) − VSG(I/32). At tt it read the core current 1.6% to 1.9% above the
   transistors over the 64 codes. In the core M2 sits 0.10 V to 0.12 V below M1 in VSD
   (0.17 V against 0.27 V at code 0), and at L = 4 um the unit's VSG moves by 10 mV to
   25 mV per volt of VSD near those levels. The model now fits an EKV description to each
   side as it sits in the core, M1's eight units as the cascoded diode and M2's 32 units
   under their cascode, with the design's K between them.

The M2 side's cascode drained into its own diode
   The first replica of M2's side was a cascoded diode like M1's, so its cascode saw 0.33 V
   of VSD against 0.6 V to 0.7 V in the core, where it drains into ncas. Even read as a
   table, that replica left the core current 0.3% low at code 0. The M2 side's cascode now
   drains into 1.0 V, the middle of ncas's 0.87 V to 1.13 V, with the gate set against the
   bias resistor's drop by a copy of the side's own current. The table then reads within
   0.09%.

Side fits over the whole sweep
   Fitted over the 4 uA to 24 uA of the sweep, the side EKV descriptions missed VSG by up to
   0.58 mV and left the core current −0.30% to +0.19% off at tt. The fits now keep the
   readings within 15% of the core's currents at codes 0 and 63 at each temperature, and
   miss by 0.06 mV or less.

Mirror gain slope at ss
   The distribution mirror's gain falls off at the top of the sweep at ss and 1.62 V. A
   slope fitted over the whole sweep put the model's tap current 4.2% high at code 0 at ss.
   The slope is now fitted over the same current range as the side fits.

Pair unit at the wrong drain voltage
   The pair unit swept at VSD = 0.4 V gave a gm/ID 0.9% to 1.2% above the OTA's own pair,
   which sits at 0.34 V at tt, and the model's gm read 1.16% high at 0 C. The bench now reads
   the pair's VSD in the OTA at each temperature and sweeps the unit there. The gm then
   agrees within 0.37% at every corner and temperature.

Open shunt switches leak at ff and 85 C
   With the body's temperature law alone, the model's R at 85 C at ff read 0.66% high at
   code 0 and 0.02% at code 63, and ``signoff sim signoff/faltrim.toml model --corner ff``
   (core extracted) read the model's gm at 85 C 1.0% low. The open shunt switches leak in
   parallel with R, in proportion to their width. The bench now reads codes 0 and 63 in test
   mode at 0 C and 85 C as well, takes what the body law leaves at code 0 as leakage per unit
   of switch width, and the model adds it for every open shunt. The tap current then agrees
   within 0.1% at every corner and temperature on the schematic, and the extracted run's gm
   within 0.34%.

The core solve found no root
   Each side's fit holds near 10 uA only. With different slope factors on the two sides,
   VSG1 − VSG2 falls without bound at small currents, and the bisection between 10 nA and
   1 mA found no change of sign at ff. The search now stays between 1 uA and 100 uA.

Trim procedure and runner
-------------------------

A core that never started gave no figure
   The start-up benches find the settling time from the tap current, and the measure raised
   an error when the final current was below 1 uA. A run with a dead core therefore ended
   with no value, which counts as no catch for a planted fault. A final current within
   1 uA of zero now reads as the whole record after the event, 40 us, which fails the 20 us
   limit, and a negative final current is still an error.

The 1 ms ramp was never simulated
   The startup deck sets ``.param tramp=1e-6`` for runs by hand. The runner placed it after
   signoff's header, which sets tramp for each row, so it overrode the header and the 1 ms
   rows of startup_time ran the 1 us ramp again. The runner now drops a deck's own default
   for any parameter that the header sets, and the 1 ms ramp runs.

libngspice ignores the start-up file
   The shared library does not read ``.spiceinit``, so ``ngbehavior`` was unset and the kit's
   models would have parsed in the wrong mode. The session now sends the file's ``set`` lines
   before it loads the deck, and checks that ``ngbehavior`` reads hsa.

A command bench with one cell
   With ``cell = "faltrim_core"`` the netlist that signoff hands a command held only the core,
   and the trim deck failed on the other blocks. Every command bench now lists all four
   leaf cells.

Benches
-------

Tap currents read at one transient point
   The whole bench read each tap current at the last point of its transient. In a deck that
   stepped the trim code, the tap-1 current flipped by about 0.5 uA between 20 ns points for
   the first 20 us, which looks like trapezoidal ringing, so a single point can carry an
   error of that size. The whole bench now reads each tap current as its average over the
   last microsecond of the run. We checked the reading against an operating point of the
   same circuit at tt, 27 C and 1.8 V with the core extracted and the rest as schematics.
   The bench ran as ``signoff sim signoff/faltrim.toml whole --corner tt`` and trimmed to
   code 32. A scratch copy of its deck at that code, with both supplies at a constant 1.8 V
   and the compliance bench's node sets on the core, ran ``op``. The averages read 40.22529,
   20.11265, 10.05632 and 10.05632 uA, and the operating point read 40.22528, 20.11264,
   10.05632 and 10.05632 uA, so they agree within 0.0001%. The last transient point read
   40.22537 uA for tap 1 in the same run, 0.0002% above the operating point.

Compliance sweep took five minutes
   The compliance bench swept the taps' output node from 0.55 V to 1.5 V as a DC sweep with
   node sets on the core. Each of its 96 points needed gmin stepping, and one run at ss took
   about five minutes. The bench now starts the core in a transient and ramps the node slowly
   up and back down, as the supply bench does, and each tap's figure comes from the average
   of the two branches, which cancels the current that charges the node on the ramp. Two
   things went wrong on the way. With the trapezoidal rule the taps read 3% low at ss while
   the node stood still before the ramp, and the error vanished as soon as the node moved, so
   the bench runs with gear integration. With the ramp turning at 0.55 V and 1.5 V, the
   charging current stood on one branch only at each turn, and the end points read 14 ppm
   and 17 ppm off the DC sweep, so the ramp now turns at 0.5 V and 1.55 V. At ss, with the
   core extracted and the rest as schematics (``signoff sim signoff/faltrim.toml compliance
   --corner ss``), the DC sweep read 0.02013% in 4 minutes 52 seconds of CPU time and the
   ramp reads 0.02009% in 16 seconds.

CI ran past an hour on two cores
   With the boosted OTA in every bench that carries the OTAs, a fresh clone pinned to two
   cores spent 46 minutes on the specification rows of signoff/faltrim.toml alone, and the
   whole of CI would have run to about 67 minutes. Three changes paid for it without
   touching a row. Each OTA has one booster instead of one a slice (see above). The stage
   transient's step is limited to 5 ns instead of 2 ns, which moved the gain error by
   0.014 points and the time constant by 0.5% at tt in 55% of the time. The gm deck, whose
   operating point failed dynamic gmin stepping before true gmin stepping converged, now asks
   for gmin steps of a fixed count and then takes source stepping. It reaches the same point
   (every gm figure within 0.13% over all 87 runs) in about 60% of the time. The release deck
   took the same option at first, and on one mismatch sample at ff, 85 C and 1.62 V source
   stepping left the start-up in its other state, where the release margin read 0.71. The
   release deck keeps its plain operating point.

CI ran past an hour again with every block drawn
   With the start-up, the mirror and the generator extracted, a fresh clone pinned to two
   cores took 75 minutes 51 seconds, 55 minutes 50 seconds of it on the specification rows of
   signoff/faltrim.toml and 14 minutes 56 seconds on its planted faults. The extracted blocks
   carry about a fifth more transistors and every net's capacitance, and the release deck,
   now read through nets, took three operating points where it took two. Four changes paid
   for it without touching a row:

   - The model bench's 67 operating points over the codes and the supply failed dynamic gmin
     stepping before true gmin stepping converged, about 3.2 s each. They now take gmin steps
     of a fixed count, as the gm deck does, since the free-running macro has one operating
     point. The figures at tt came out the same to every printed digit, and model_agreement
     moved by 0.0003 points at ss and by 0.0001 at ff.
   - The model bench swept the M2 side over 176 points of VSG at each temperature and kept
     about 32 of them. A sweep in 20 mV steps now finds the span, and the 4 mV sweep covers
     only that span on the same grid, so the fit keeps the same points.
   - The release deck's first operating point, where the macro runs free, takes gmin steps of
     a fixed count too. The held ones keep the default stepping, because with kick held the
     core at rest is a solution as well. Over all 120 runs of the bench every figure stayed
     within 0.007% of the run before.
   - The start-up bench's step limit follows the supply ramp: 0.2 us on the 1 us ramp as
     before, and 1 us on the 1 ms ramp, where a step moves the supply by 1.8 mV. Every
     startup_time figure stayed the same. A step limit of 2 us on the supply bench's slow ramp
     was tried as well and moved core_supply from 0.14% to 0.25% at ss, so that bench keeps
     0.5 us.

   Together these cut the model bench from about 290 s to 111 s a run and the start-up
   bench's slow-ramp runs to about a fifth, which matters most in the planted fault that
   reruns the model bench at the three corners one after another.

A dead core's lines hid the start-up fault
   Once the wake bench measured vbn, vcn and vcp too, the planted fault whose kick holds the
   cascode gates shut was no longer caught. With the core at rest, vbn at ff, 85 C sat neither
   at zero nor settled, so the line measure raised an error. signoff counts a run with no
   value as no catch. A core that rests at zero now gives its lines the whole record as well,
   as it gives itself, and the fault fails startup_zero again at every corner.
