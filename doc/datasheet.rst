faltrim datasheet
=================

faltrim is a constant-gm bias macro for the telescopic cascode OTAs of a pipelined ADC on
SKY130 at 1.8 V. A PMOS beta multiplier with K = 4 sets gm = 1/R for its device M1, where R
is a res_high_po resistor with a 6-bit trim. One trim at 27 C sets R to R_target. A
cascoded NMOS mirror sinks 4, 2, 1 and 1 times the core current at four taps, and a
wide-swing generator gives the OTAs their output common-mode, cascode and pair-cascode gates.
M1's unit is pfet_01v8_lvt at W = 7.6 um and L = 4 um. Each OTA input pair is built from the
same W/L at L = 1 um (W = 1.9 um), the length of a pipeline stage's pair, at M1's current per
unit, so its gm is the core's gm scaled by its current.

Every block is drawn. Each figure on this page names its source:

- *Extracted* figures come from the run ``signoff run signoff/faltrim.toml``, which simulates
  the core, the start-up, the distribution mirror and the bias generator each extracted from
  its layout (capacitance only).
- *Block alone* figures come from the run of that block's own configuration
  (signoff/faltrim_core.toml, faltrim_startup.toml, faltrim_mirror.toml or
  faltrim_biasgen.toml), which judges the drawn block by itself.
- *Macro extracted* figures come from ``signoff run signoff/faltrim_macro.toml``, which
  simulates the macro extracted as one cell, the wiring between its blocks included.
- *Model* figures come from the Verilog-A model, either in the model bench of the first run
  or in the trim-yield record of ``make yield``.
- *Crossed* figures come from ``signoff sim`` runs of signoff/faltrim_cross.toml, with the
  same netlists as the first run (see Crossed corners).

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.8 V (1.62 V to 1.98 V) and ground
   * - en
     - in
     - 1 runs the macro, 0 powers it down
   * - tmode
     - in
     - With en = 0, 1 selects test mode. A weak pull-down holds it low when open.
   * - t5 .. t0
     - in
     - Trim code, static, t5 the MSB. R falls as the code rises.
   * - tforce
     - analog
     - Test current, sunk by the tester
   * - tsense_p, tsense_n
     - analog out
     - Kelvin sense of the vdd end and the M2 end of R
   * - vcmi
     - analog in
     - OTA input common mode (0.6 V in the benches, gates only)
   * - itap1 .. itap4
     - analog out
     - Current sinks of 4, 2, 1 and 1 times the core current (40.2, 20.1, 10.1 and 10.1 uA
       at tt, 27 C and 1.8 V), rated from 0.55 V to 1.5 V
   * - vbn, vcn, vcp
     - analog out
     - OTA output common-mode reference, NMOS cascode gate and PMOS cascode gate (in a
       boosted OTA, the gate of the replica cascode that sets the boosters' reference)

Every input except tmode must be driven by the chip. Only tmode has a pull-down. An open
vcmi floats the gates of the pair replica and leaves vcp undefined, and an open en or trim
pin leaves the macro's state undefined.

.. list-table::
   :header-rows: 1

   * - en
     - tmode
     - Mode
   * - 1
     - any
     - Normal operation, test pins isolated
   * - 0
     - 1
     - Test: the force and Kelvin switches join the test pins to R
   * - 0
     - 0
     - Power-down, test pins isolated

Characteristics
---------------

Corners are tt (1.8 V, 27 C), ss (1.62 V, 0 C, res and cap high) and ff (1.98 V, 85 C, res
and cap low). The gm rows also run at 0 C, 27 C and 85 C and at 1.62 V, 1.8 V and 1.98 V on
each corner. Every bench that judges the macro in operation trims its own die first.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Result
     - Conditions
     - Source
   * - R after trim, error from R_target
     - within 1%
     - −0.35% to +0.35%
     - 27 C, 1.8 V, ten mismatch samples at each corner
     - extracted
   * - Tap-1 pair gm after trim
     - 180 uS to 220 uS
     - 190.8 uS to 201.0 uS
     - every corner, temperature and supply
     - extracted
   * - Tap-1 pair gm over temperature (stretch)
     - 188 uS to 212 uS
     - 191.8 uS to 200.4 uS
     - every corner and temperature, 1.8 V
     - extracted
   * - Tap-1 pair gm with mismatch
     - 180 uS to 220 uS
     - 189.2 uS to 206.6 uS
     - ten samples at each corner, 0 C and 85 C
     - extracted
   * - Tap-1 current on a typical die
     - 40 uA within 3%
     - 40.27 uA
     - tt, 27 C, 1.8 V
     - extracted
   * - Tap 1 to tap 2 ratio error
     - within 1.5% at 3 sigma
     - 0.53%
     - 30 samples at tt
     - extracted
   * - Tap change from 0.55 V to 1.5 V
     - at most 1%
     - 0.020%
     - ss
     - extracted
   * - Core current change over supply
     - at most 2%
     - 0.24% (0.34% with mismatch)
     - worst corner (ff), and ten samples at each corner at 0 C and 85 C
     - extracted
   * - Start-up from a 1 us or 1 ms ramp, to 1%
     - at most 20 us
     - 1.18 us
     - worst of 0 C and 85 C at every corner
     - extracted
   * - Wake from power-down, to 1%
     - at most 20 us
     - 1.41 us
     - worst of 0 C and 85 C at every corner
     - extracted
   * - Wake of vbn, vcn and vcp from power-down, to 1%
     - at most 20 us
     - 1.94 us
     - worst of 0 C and 85 C at every corner
     - extracted
   * - Start-up sense current over pull-up current
     - at least 3
     - 9.55
     - every corner at 0 C and 85 C, 1.62 V and 1.98 V, ten samples
     - extracted
   * - Current of the released kick devices
     - at most 1 nA
     - 1.4 pA
     - ff, 0 C, 1.98 V, ten samples
     - extracted
   * - Core loop gain, largest magnitude
     - at most 0.9
     - 0.56
     - worst corner (ff)
     - extracted
   * - Core current after a 1 uA, 50 ns kick into pgate
     - within 0.1% from 2 us on
     - 0.00001%
     - every corner
     - extracted
   * - Own consumption, taps excluded
     - at most 180 uW
     - 88.7 uW
     - tt
     - extracted
   * - Worst gm error of the four OTA pairs
     - at most 10%
     - 1.18% at tt, 1.75% at ss, 1.78% at ff
     - power-up from a 1 us ramp with an OTA at each tap
     - extracted
   * - Spread of the four stages' settling time constants
     - at most 5%
     - 0.20% (1.6% with mismatch)
     - every corner at 0 C, 27 C and 85 C, and ten samples at tt
     - extracted
   * - Gain error of the gain-of-4 stages, 20 mV step
     - at most 1%
     - 0.31% at ff, 85 C, 0.29% at most elsewhere (0.35% with mismatch)
     - every corner at 0 C, 27 C and 85 C, and ten samples at tt
     - extracted
   * - Gain error of the gain-of-4 stages, 0.2 V differential output
     - at most 1%
     - 0.38% at ff, 85 C, 0.30% at most elsewhere
     - every corner at 0 C, 27 C and 85 C
     - extracted
   * - Stage time constant at 0 C and 85 C against 27 C on the same die
     - within 5%
     - 3.10% at ff, 85 C, 1.8% at most elsewhere
     - every corner
     - extracted
   * - Trim array DNL
     - at most 0.5 LSB
     - 0.12 LSB
     - all 64 codes, ten samples at tt
     - extracted
   * - Model tap-1 current against the transistors
     - within 2%
     - 0.14% at tt, 0.18% at ss, 0.10% at ff
     - all 64 codes at 27 C, each corner's supply
     - model against extracted
   * - Model tap-1 pair gm against the transistors
     - within 2%
     - 0.41% at tt, 0.31% at ss, 0.42% at ff
     - die trimmed at 27 C, read at 0 C and 85 C
     - model against extracted

At tt the whole bench reads vbn = 0.477 V, vcn = 0.731 V and vcp = 0.358 V. The smallest VDS
minus Vdsat of the OTA devices, common-mode devices included, is 0.061 V to 0.065 V over the
corners. That device is the NMOS load, which the generator holds about 60 mV over its Vdsat
by design.

Each stage bench runs the tap's OTA as a fully differential gain-of-4 switched-capacitor
stage. Per slice the stage samples on 400 fF, amplifies with 100 fF and drives 200 fF a side,
so everything scales 4, 2, 1 and 1 with the tap. The capacitors are kit MIM units and the
switches nfet_01v8, and two-phase clocks of 0.8 us with 1 ns edges come through 100 Ohm, so
each phase is about ten time constants of the slowest stage. Two cycles sample a 20 mV
differential step of either sign and two a 50 mV step, which gives 0.2 V of differential
output. The settling time constant is fitted to the error from 30% to 1% of the step in the
20 mV amplify phases, so its drift figures describe that part of the settling only. It reads
25.2 ns at tt, 30.8 ns at ss and 20.8 ns at ff in all four stages. At 0 C and 85 C the
bench also runs the same die at 27 C in its own session and gives each stage's drift. The
stage's noise is not quoted.

Output window
-------------

The generator places each OTA's stack for the widest output window. A triode device whose
drop follows a replica cascode's overdrive sets the pair's drain about 120 mV over the pair's
Vdsat, a wider MB1 sets the loads' drains about 60 mV over theirs, and vbn sits between two
followers that mark the window's top (vcp plus a PMOS threshold) and bottom (vcn less an NMOS
threshold). The outputs then sit at 0.54 V at ss and 0.39 V at ff, and follow the window as
it moves with the PMOS pair's source. The OTA's NMOS cascode is 27 um by 1 um, which keeps
the pole at the loads' drains far enough from the stage's crossover that the stage's time
constant moves 3.1% at most from 27 C to 85 C.

Near its edge a cascode's gm/gds does not grow with its length, so a plain telescopic OTA
left the 0.2 V swing at ff, 85 C just over 1% of gain error. The bench OTA, which stands for
the ADC's amplifier, therefore boosts its PMOS cascodes. In each slice a replica cascode at
the cascodes' density sets refp at vcp plus the cascodes' VSG, which is where the generator's
replica puts the pairs' drains, and two boosters (a PMOS pair behind low-threshold NMOS
followers) hold the drains there. The NMOS cascodes take vcn directly.

``make window`` sweeps the large step from 50 mV to 150 mV at each corner and temperature
and writes the largest differential output with under 1% gain error to doc/window.rst. Its
run, with every block a schematic (the core too), gives these figures. The sweep stops at
0.6 V of differential output.

.. list-table::
   :header-rows: 1

   * - Corner
     - 0 C
     - 27 C
     - 85 C
   * - tt
     - 0.60 V or more
     - 0.60 V or more
     - 0.46 V
   * - ss
     - 0.60 V or more
     - 0.60 V or more
     - 0.58 V
   * - ff
     - 0.60 V or more
     - 0.52 V
     - 0.34 V

With the window placed and the cascodes boosted, a 50 mV step kicks vcp by 0.5 mV to 3.5 mV
and vcn by about 1 mV, and both settle within the amplify phase. These figures come from a
run of the stage bench with the lines saved, on the schematic core, and are not part of CI.

.. image:: gm_tap1_temperature.png

.. image:: wake_current.png

.. image:: stage_settling.png

The plots are drawn by ``doc/plot_datasheet.py`` (``make plots``) from the output of the run above.

Trim procedure
--------------

The trim runs at 27 C and 1.8 V with en = 0 and tmode = 1, which opens the core and closes
the force and Kelvin switches. The tester sinks 10 uA from tforce, which puts the ends of R
where the running core holds them, and reads V = V(tsense_p) - V(tsense_n) with a 1 GOhm
meter. An error in the force current or in the meter passes one for one into R, and each
degree of the die away from 27 C adds about 0.05% (the res_high_po body's tc1, given under
Model). With residuals up to 0.47%, these together must stay within 0.5% for R to stay
within 1% of R_target. Each test pin carries up to 50 pF of tester capacitance.

#. Read codes 0, 31, 32 and 63, and reject the die unless R falls with the code.
#. Search from t5 down to t0, keeping each bit while V / 10 uA stays at or above R_target.
#. Read the final code and the next one up, and keep the nearer.
#. Reject the die if the residual (R - R_target) / R_target exceeds 0.47%, which is half of
   the largest step (0.79%) plus 0.1 step for unit mismatch, at any final code.

R_target is 11 240 ohm for every die. It was chosen at tt so that the tap-1 pair read
202 uS at 27 C and 1.8 V, which centred the resistor's drift between 0 C and 85 C. With the
pair's drain now placed by the generator's Vdsat replica the pair reads 197.6 uS there, and
R_target has not been moved. A typical
die trims to code 32, a slow die with high resistance near 51, and a fast die with low
resistance near 11.

Model
-----

``models/faltrim.va`` models the macro for system simulation. OpenVAF compiles it
(``openvaf models/faltrim.va -o faltrim.osdi``) and ngspice loads it with ``pre_osdi``. It has
the macro's supply, trim and tap pins, and three readouts given as voltages.

.. list-table::
   :header-rows: 1

   * - Port
     - Function
   * - vdd, vss
     - Supply, which moves the currents by one measured coefficient
   * - t5 .. t0
     - Trim code, a bit set above vdd / 2
   * - itap1 .. itap4
     - Current sinks of 4, 2, 1 and 1 times the core current
   * - icore
     - Core current, in uA
   * - gm1
     - Tap-1 pair gm, in uS
   * - rcore
     - R at the code and temperature, in kOhm

It reads like its equations. Every fitted parameter p is p0 + p1 (T − 27) + p2 (T − 27)²,
through its values at 0 C, 27 C and 85 C.

- R(code, T) is the four main units in parallel with the set shunts, each conductance taken
  at 27 C and scaled by the res_high_po body's law (tc1 = 0.514e-3, tc2 = 1.22e-6 about
  30 C). Each open shunt adds its switch's leakage, in proportion to the switch's width.
- The core current solves I R = VSG1(I / 8) − VSG2(I / 32), with
  VSG(i) = VT + 2 n UT ln(exp(sqrt(i / Is)) − 1) for a unit of each side and K = 4.
- Tap k sinks m_k g_k (1 + s (I / 10 uA − 1)) I, with m_k = 4, 2, 1 and 1 and the mirror's
  measured gains g_k and slope s, times 1 + k_V (vdd − vfit).
- The tap-1 pair gm is 16 times the EKV gm of one pair unit,
  (i / (n UT)) (1 − exp(−sqrt(i / Is))) / sqrt(i / Is), at i = tail I_tap1 / 32, where tail
  is the OTA tail's measured ratio.

The model bench (bench ``model`` of signoff/faltrim.toml) fits every parameter at its corner
from block runs made in one session, on the same netlist as the rows:

- the trim array's Kelvin readings at all 64 codes at 27 C, and at codes 0 and 63 at 0 C and
  85 C,
- both sides of the core as they sit, M1's eight units as the cascoded diode and M2's 32
  units under their cascode, each with an ideal current, swept at 0 C, 27 C and 85 C,
- the distribution mirror driven by the M1 side,
- one pair unit at the VSD that the OTA's pair has, at each temperature,
- the macro's tap-1 current at 1.62 V, 1.8 V and 1.98 V,
- the OTA tail's ratio and the pair's gm at 0 C, 27 C and 85 C in the gm bench's circuit.

The bench then compiles the model, runs it through its OSDI file, and prints the worst tap-1 error
over the 64 codes at 27 C and the worst gm error at 0 C and 85 C. Each run leaves its card,
``faltrim_fit.model``, and the code-by-code comparison in its folder. Instance parameters
carry one die's mismatch (offset, mirror, copy, tap1 .. tap4, tail, and rmain and rshunt0 ..
rshunt5 for the array), all zero by default.

The model is static. Its taps are ideal current sinks with no compliance limit, and it has no
enable, test mode, start-up or settling.

.. image:: model_agreement.png

Trim yield
----------

``make yield`` runs the model over 10 000 mismatch dies at each corner, draws their spreads
from 100-sample mismatch runs of the blocks on the schematic, trims each die by the
production search and judges it against trim_r_error, gm_tap1, gm_tap1_temp and tap1_rated.
The record, with the spreads it used and a check of the model's spread against the ten
transistor samples of gm_tap1_mismatch, is doc/trim_yield.rst.

Every one of the 30 000 dies trims, and every one meets trim_r_error and gm_tap1 at every
temperature and supply. The model's tap-1 gm spans 188.1 uS to 209.4 uS over all dies and
conditions, and the stretch range of 188 uS to 212 uS holds as well. At tt 314 dies (3.1%)
carry a tap-1 current outside 40 uA ± 3% at 27 C and 1.8 V, which tap1_rated states for a
typical die only. The model's gm spread agrees with the ten transistor samples of
gm_tap1_mismatch at each corner at 0 C and 85 C by the record's check.

.. list-table::
   :header-rows: 1

   * - Corner
     - Dies
     - Good
     - Tap-1 gm over dies and conditions
   * - tt
     - 10 000
     - 10 000
     - 190.6 uS to 209.4 uS
   * - ss
     - 10 000
     - 10 000
     - 188.1 uS to 208.6 uS
   * - ff
     - 10 000
     - 10 000
     - 191.2 uS to 208.8 uS

.. image:: trim_yield.png

Layout
------

Every block is drawn by a short klayout.db script of its own (``layout/faltrim_core.py``,
``layout/faltrim_startup.py``, ``layout/faltrim_mirror.py`` and ``layout/faltrim_biasgen.py``),
and the four share their device and via primitives through ``layout/primitives.py``.
``layout/faltrim.py`` places the blocks and wires them into the top cell faltrim. ``make gds``
writes every GDS and the macro's LEF under build/layout/.

The core sits at the top of the macro, its pair array at its foot. Below it runs a routing
channel, and below that a band holds the distribution mirror and the bias generator side by
side with their tops aligned. pgate, pcas, ncas, ngate and en leave the core's top edge,
turn right and run down columns just right of the core into the channel, where each meets
the blocks that use it. The start-up stands right of the columns, beside the core's foot,
turned half a turn so that its pins face the channel. Throughout this wiring met2 runs only
across and met3 only up and down. A vdd ring outside and a vss ring inside, each 3 um wide on met4, run round the
macro and are labelled on every side. Each block's met4 rails join them, vdd passing under
the vss ring on met3. Met5 is left for the chip's grid.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size
     - Area
     - Run
   * - faltrim (macro)
     - 258.2 um by 264.2 um
     - 68 216 um²
     - ``signoff run signoff/faltrim_macro.toml``
   * - faltrim_core
     - 193.1 um by 179.4 um
     - 34 633 um²
     - ``signoff run signoff/faltrim_core.toml``
   * - faltrim_biasgen
     - 110.6 um by 51.8 um
     - 5 734 um²
     - ``signoff run signoff/faltrim_biasgen.toml``
   * - faltrim_mirror
     - 127.6 um by 49.3 um
     - 6 294 um²
     - ``signoff run signoff/faltrim_mirror.toml``
   * - faltrim_startup
     - 23.8 um by 26.7 um
     - 635 um²
     - ``signoff run signoff/faltrim_startup.toml``

Each area is the figure CELL.area_um2 of that cell's LVS run. The macro is about half as
large again as the plan's estimate of 46 000 um², mostly because the band under the core is
wider than the core, which leaves the space right of the core's upper part empty.

Each of these five runs ends in SIGNOFF PASS. It finds no DRC error in the kit's KLayout
deck or in Magic's full rules, its LVS matches the cell's schematic, and the one row of the
cell holds at tt, ss and ff on the cell extracted.

.. list-table::
   :header-rows: 1

   * - Row
     - Cell
     - Limit
     - Result (extracted)
   * - Kelvin reading at code 32 against one reference unit, 27 C and 1.8 V
     - faltrim_core
     - within 0.25%
     - 0.004% to 0.010% over the three corners
   * - Release current of the kick over the corner's running current
     - faltrim_startup
     - at most 33%
     - 7.8% at tt, 6.2% at ss, 9.7% at ff
   * - Tap 1 against four times a replica's reference current
     - faltrim_mirror
     - within 1%
     - +0.045% at tt, −0.098% at ss, +0.416% at ff
   * - vbn less the middle of the window's ends, wtop and wbot
     - faltrim_biasgen
     - −40 mV to +10 mV
     - −13.7 mV at tt, −17.5 mV at ss, −8.1 mV at ff
   * - Worst gm error of the four OTA pairs, whole bench after trim
     - faltrim (macro)
     - at most 10%
     - 1.18% at tt, 1.74% at ss, 1.78% at ff

The macro's row runs the whole bench on the macro extracted as one cell, so it carries the
wiring between the blocks. Its planted fault takes tap 1 and tap 2 out to each other's pins,
and LVS refuses it. With the core redrawn for its ties, its loop rows were read again on the
new extraction in the run with every block extracted: core_loop reads 0.54 to 0.56 and
core_ring 0% at every corner, as before.

Pins
~~~~

Every signal pin is a metal stub that reaches the macro's edge. The numbers are from
build/layout/faltrim.lef, in um from the macro's lower left corner.

.. list-table::
   :header-rows: 1

   * - Pin
     - Edge
     - Layer
     - Left edge x
   * - vdd
     - every side, outer ring
     - met4
     - 3 um wide ring at the edge
   * - vss
     - every side, inner ring, and between the bottom pins
     - met4, met3
     - 3 um wide ring 4 um in from the edge
   * - itap1, itap2, itap3, itap4
     - bottom
     - met3
     - 11.5, 15.5, 19.5 and 23.5, each 1 um wide
   * - vbn, vcmi, vcn, vcp
     - bottom
     - met3
     - 217.04, 221.04, 225.04 and 229.04, each 1 um wide
   * - t0, t1, t2, t3, t4, t5
     - top
     - met2
     - 24.27, 26.30, 28.77, 32.12, 37.23 and 45.86, each 0.5 um wide
   * - tsense_p, tsense_n, tforce
     - top
     - met3
     - 110.1, 111.5 and 112.9, each 1 um wide
   * - en, tmode
     - top
     - met3
     - 115.375 and 122.9, each 1 um wide

On the bottom edge a vss stub on met3 stands between every two neighbouring pins, so that no
two tap or bias lines run side by side.

Views
~~~~~

.. list-table::
   :header-rows: 1

   * - View
     - File
     - Made by
   * - Layout
     - build/layout/faltrim.gds
     - ``make gds``, from ``layout/faltrim.py``
   * - Abstract
     - build/layout/faltrim.lef
     - ``make gds``, Magic's ``lef write`` from the GDS, judged by signoff's lef check. Its
       pins carry no DIRECTION and no USE, so the chip's flow must declare vdd as power and
       vss as ground.
   * - Netlist
     - cells/faltrim.spice and the four blocks' subcircuits in cells/
     - hand-written
   * - Verilog blackbox
     - cells/faltrim.v, power pins under USE_POWER_PINS
     - hand-written
   * - Symbol
     - cells/faltrim.sym (xschem), pins in the netlist's port order
     - ``make symbol`` (``python3 -m faltrim.symbol``)

Matching and ties
~~~~~~~~~~~~~~~~~

M1 and M2 stand in two equal rows of M2, M1, M2, M1, M2 (4, 2, 8, 2 and 4 units), so both
centroids sit at the array's centre. Each group lies in a well of its own (M2's at rbot,
M1's at vdd) and ends in a shorted dummy unit inside that well, so every active unit has a
gate at the unit pitch on both sides and is at least one pitch from a well edge. Every unit
is one finger of 7.6 um by 4 um with its source on the left. The core's NMOS mirror is ABBA
in each of two rows, 3 um from the nearest well, with n3 and n4 over the row taps rather
than over the gates. The 67 units of the trim array stand in one row with two dummies at
each end, the MSB shunt at the centre and every other group split evenly about it. The
Kelvin switches join tsense_p and tsense_n to R_main's own end nodes by wires that carry no
core current.

The PMOS copies of the mirror and of the generator use M1's unit, pitch, dummies and well
margins. The mirror's reference and tap units are two fingers of 7.5 um by 10 um each, one in
each of two rows of nine. The rows read 1 2 3 1 R 1 4 2 1 over 1 2 4 1 R 1 3 2 1, each digit a
finger of that tap and R one of the reference. A unit's two fingers stand in columns
point-symmetric about the centre column, so the reference and every tap unit share one
centroid. The lower row is the upper one turned half a turn, so each unit has one finger with
its source on the left and one with its source on the right. Every finger is a diffusion of
its own, so no two units share a drain, and each row ends in a shorted dummy at both ends.
All sources meet one met1 bus between the rows, which joins vss at one point at its right end.

The generator's copy units (3 of pa, 3 of pb, 6 of pr and 2 of qn) stand in one row of M1's
unit and pitch between two dummies. Every group is mirrored about the row's centre except
the centre pair, which holds one unit of pa and one of pb. The centroids of pr and qn
therefore sit at the row's centre, and those of pa and pb a sixth of a unit either side of
it, the nearest that three units allow. MB2 and MS2 are interdigitated (ABBA) between
dummies. MB1 and MS1 stay single fingers of 4 um by 4 um side by side between dummies,
because two fingers of 2 um fall in another model bin and moved vcn by 8 mV. Rtop's 21 units
and Rbot's 19 alternate in one row with two dummies at each end. The pattern is mirrored
about the row's centre except for the centre pair, so the two centroids lie 0.05 unit
(0.06 um) apart, and a gradient along the row leaves the ratio that sets vbn unchanged to
first order.

The generator stands in three bands within the mirror's height: the copy row with its
cascodes on top, the NMOS mirror, MBOT and the PMOS replicas in the middle, and the resistor
row, the MIM and the MB and MS pairs at the foot. Each row's nets run on short met2 tracks
above it and meet on met3 columns over the devices, and every NMOS row stays 3 um from the
nearest well.

Every block has a p-tap ring on vss and an n-tap on every well. Measured once on the GDS by a
KLayout script that is not part of the project, every NMOS gate lies within 12.2 um of a
p-tap and every PMOS gate within 12.5 um of an n-tap. The trim row's centre lies
42 um from its ring, because the kit keeps diffusion 0.48 um from the resistor poly, the
whole gap between units.

A kit antenna diode (sky130_fd_pr__diode_pw2nd_05v5, 0.36 um²) sits where each gate-only
input enters its block: en in every block, tmode and t5 .. t0 in the core and vcmi in the
generator. **No tool ran antenna rules.** signoff's DRC leaves them aside, and Magic's
antennacheck was not run on these cells.

.. image:: layout.png

The layout plot is drawn by ``doc/plot_layout.py`` (``make layout-plot``) from the macro's
GDS that ``make gds`` writes.

Crossed corners
---------------

The locked corners move process, passives, temperature and supply together. We also ran the
shortest bench of each block once at the twelve crossings that the specification's ranges
allow, on a die with no mismatch. They are the corners of signoff/faltrim_cross.toml:

- ss transistors at 0 C and 1.98 V, and ff transistors at 85 C and 1.62 V, each with the
  passives of its locked corner,
- sf and fs transistors at 0 C and 85 C and at 1.62 V and 1.98 V, with typical passives,
- ss transistors with low res and cap (0 C, 1.62 V), and ff transistors with high res and
  cap (85 C, 1.98 V).

Each bench ran as ``signoff sim signoff/faltrim_cross.toml BENCH --corner CORNERS -j 2
--samples 0``, with the twelve corners in one list. These runs were made before the
start-up, the distribution mirror and the bias generator were drawn, so the core was
extracted from its layout (capacitance only) and the other three blocks were schematics.
signoff/faltrim_cross.toml now lists every block's layout, so its own run of the stage (see
below) simulates all four extracted. Every bench trims its die at 27 C and 1.8 V at the
crossing's process and passives, then runs at the crossing's temperature and supply. The
trim's own figure therefore depends on the process and the passives alone.

The benches ran are trim, supply, loop, wake and release for the core and the start-up, gm
and compliance for the distribution mirror, and whole and stage for the macro with an OTA at
each tap. Every figure meets the limit of the row that it stands for but one: the stage's
time constant at fs and 85 C. The first table was run with the generator as it stood before
the window was placed, which draws the same copies of the core current but for two, and was
not run again. The other benches of the sign-off run were not run at the crossings.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - R error after trim (trim_r_error, within 1%)
     - Core current over supply (core_supply, at most 2%)
     - Loop gain (core_loop, at most 0.9)
     - Wake to 1% (startup_zero, at most 20 us)
     - Sense over pull-up (startup_release, at least 3)
     - Kick leakage (startup_leak, at most 1 nA)
     - All met
   * - ss_0c_1v98 (ss, res and cap high, 0 C, 1.98 V)
     - 51
     - +0.173%
     - 0.14%
     - 0.54
     - 1.48 us
     - 10.9
     - 0.0065 pA
     - yes
   * - ff_85c_1v62 (ff, res and cap low, 85 C, 1.62 V)
     - 11
     - −0.295%
     - 0.19%
     - 0.56
     - 1.29 us
     - 24.3
     - 3.1 pA
     - yes
   * - sf_0c_1v62 (sf, typical passives, 0 C, 1.62 V)
     - 32
     - +0.012%
     - 0.18%
     - 0.54
     - 1.52 us
     - 26.0
     - 0.036 pA
     - yes
   * - sf_0c_1v98 (sf, typical passives, 0 C, 1.98 V)
     - 32
     - +0.012%
     - 0.18%
     - 0.54
     - 0.87 us
     - 10.4
     - 0.042 pA
     - yes
   * - sf_85c_1v62 (sf, typical passives, 85 C, 1.62 V)
     - 32
     - +0.012%
     - 0.14%
     - 0.55
     - 1.00 us
     - 27.6
     - 4.6 pA
     - yes
   * - sf_85c_1v98 (sf, typical passives, 85 C, 1.98 V)
     - 32
     - +0.012%
     - 0.14%
     - 0.55
     - 0.96 us
     - 12.6
     - 5.1 pA
     - yes
   * - fs_0c_1v62 (fs, typical passives, 0 C, 1.62 V)
     - 32
     - +0.003%
     - 0.17%
     - 0.56
     - 1.53 us
     - 23.2
     - 0.0031 pA
     - yes
   * - fs_0c_1v98 (fs, typical passives, 0 C, 1.98 V)
     - 32
     - +0.003%
     - 0.17%
     - 0.56
     - 1.17 us
     - 10.3
     - 0.0035 pA
     - yes
   * - fs_85c_1v62 (fs, typical passives, 85 C, 1.62 V)
     - 32
     - +0.003%
     - 0.40%
     - 0.56
     - 1.42 us
     - 25.4
     - 0.7 pA
     - yes
   * - fs_85c_1v98 (fs, typical passives, 85 C, 1.98 V)
     - 32
     - +0.003%
     - 0.39%
     - 0.57
     - 0.92 us
     - 12.5
     - 0.78 pA
     - yes
   * - ss_rc_low (ss, res and cap low, 0 C, 1.62 V)
     - 6
     - +0.193%
     - 0.28%
     - 0.54
     - 1.70 us
     - 26.3
     - 0.0056 pA
     - yes
   * - ff_rc_high (ff, res and cap high, 85 C, 1.98 V)
     - 57
     - +0.061%
     - 0.31%
     - 0.56
     - 1.02 us
     - 11.5
     - 3.4 pA
     - yes

.. list-table::
   :header-rows: 1

   * - Corner
     - Tap-1 pair gm (gm_tap1, 180 uS to 220 uS)
     - Tap-1 current (tap1_rated, tt only)
     - Tap change from 0.55 V to 1.5 V (tap_compliance, at most 1%)
     - Worst OTA gm error (function_corners, at most 10%)
     - Least VDS − Vdsat in the OTAs (no row)
     - All met
   * - ss_0c_1v98
     - 198.1 uS
     - 35.94 uA
     - 0.020%
     - 0.96%
     - +60 mV
     - yes
   * - ff_85c_1v62
     - 195.3 uS
     - 47.19 uA
     - 0.038%
     - 2.37%
     - +66 mV
     - yes
   * - sf_0c_1v62
     - 197.9 uS
     - 34.82 uA
     - 0.027%
     - 1.08%
     - +61 mV
     - yes
   * - sf_0c_1v98
     - 200.4 uS
     - 34.93 uA
     - 0.028%
     - 0.19%
     - +60 mV
     - yes
   * - sf_85c_1v62
     - 193.4 uS
     - 41.03 uA
     - 0.031%
     - 3.31%
     - +70 mV
     - yes
   * - sf_85c_1v98
     - 194.7 uS
     - 41.13 uA
     - 0.031%
     - 2.63%
     - +69 mV
     - yes
   * - fs_0c_1v62
     - 196.5 uS
     - 41.69 uA
     - 0.020%
     - 1.73%
     - +57 mV
     - yes
   * - fs_0c_1v98
     - 197.6 uS
     - 41.82 uA
     - 0.020%
     - 1.19%
     - +56 mV
     - yes
   * - fs_85c_1v62
     - 188.1 uS
     - 49.10 uA
     - 0.041%
     - 6.26%
     - -55 mV
     - yes
   * - fs_85c_1v98
     - 190.0 uS
     - 49.63 uA
     - 0.043%
     - 5.32%
     - -55 mV
     - yes
   * - ss_rc_low
     - 195.6 uS
     - 35.66 uA
     - 0.045%
     - 2.24%
     - +61 mV
     - yes
   * - ff_rc_high
     - 195.2 uS
     - 46.85 uA
     - 0.050%
     - 2.38%
     - +67 mV
     - yes

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain error, 20 mV step (stage_gain_error, at most 1%)
     - Gain error, 0.2 V out (stage_swing, at most 1%)
     - Time constant against 27 C (stage_tau_temperature, at most 5%)
     - All met
   * - ss_0c_1v98
     - 0.21%
     - 0.20%
     - 0.18%
     - yes
   * - ff_85c_1v62
     - 0.29%
     - 0.37%
     - 2.80%
     - yes
   * - sf_0c_1v62
     - 0.22%
     - 0.25%
     - 0.76%
     - yes
   * - sf_0c_1v98
     - 0.18%
     - 0.20%
     - 0.50%
     - yes
   * - sf_85c_1v62
     - 0.21%
     - 0.24%
     - 0.10%
     - yes
   * - sf_85c_1v98
     - 0.17%
     - 0.22%
     - 0.32%
     - yes
   * - fs_0c_1v62
     - 0.18%
     - 0.26%
     - 0.85%
     - yes
   * - fs_0c_1v98
     - 0.27%
     - 0.26%
     - 0.87%
     - yes
   * - fs_85c_1v62
     - 0.47%
     - 0.75%
     - 7.91%
     - **no**
   * - fs_85c_1v98
     - 0.52%
     - 0.75%
     - 7.59%
     - **no**
   * - ss_rc_low
     - 0.17%
     - 0.21%
     - 0.67%
     - yes
   * - ff_rc_high
     - 0.33%
     - 0.36%
     - 3.36%
     - yes

Notes on these runs:

- The tap-1 current moves from 34.8 uA (sf, 0 C) to 49.6 uA (fs, 85 C, 1.98 V), while the
  tap-1 pair gm stays between 188.1 uS and 200.4 uS. tap1_rated holds the current on a
  typical die at tt, 27 C and 1.8 V only, so it is not judged here.
- At fs and 85 C the generator gives the pair a VSD only about 70 mV over its Vdsat, and the
  short pair's gm then reads 5.3% to 6.3% under its target in the whole bench, against 1.4%
  to 2.3% with the old generator. The least margin there is in the bench OTA's common-mode
  sense and reference pairs, which sit 55 mV inside triode because the output common mode
  follows the window down to 0.36 V. No row judges that margin.
- At fs and 85 C each stage's time constant moves 7.6% (1.98 V) and 7.9% (1.62 V) from its
  27 C value, against 5%. That case stands on the pending list with its attempts.
- The compliance figures come from the DC sweep that the compliance bench used before it
  became a transient ramp. The other figures come from the present benches, the gm and the
  whole and stage benches after the generator was placed for the window.

signoff/faltrim_cross.toml keeps only the stage, at fs, 85 C, 1.98 V, where the PMOS cascode
sits nearest triode, and at ff, 85 C, 1.62 V, where its 50 mV step read 1.015% before the
cascodes were boosted. Its run with all four blocks extracted (``signoff run
signoff/faltrim_cross.toml``) reads, at fs, 85 C, 1.98 V, a gain error of 0.52% at the 20 mV
step and 0.75% at 0.2 V of output, and a time-constant drift of 7.65% (limit 5%, on the
pending list), and at ff, 85 C, 1.62 V a gain error of 0.37% at 0.2 V of output.
