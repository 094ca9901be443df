# faltrim

faltrim is a trimmed constant-gm bias macro on SKY130 for the telescopic cascode OTAs of a
pipelined ADC. A PMOS beta multiplier on res_high_po sets gm = 2(1 − 1/√K)/R for its device
M1, with K = 4. R carries a 6-bit binary-weighted trim, set once at 27 C on static pins. A
cascoded NMOS mirror sinks 40, 20, 10 and 10 uA (nominal) at four taps, one for each of the
first four pipeline stages, and a wide-swing generator gives the OTAs their gate biases. Each
OTA input pair has M1's W/L at a length of 1 um and runs at M1's current per unit, so its gm
is the core's gm scaled by its current, and each stage keeps its settling product as its
capacitors scale down the pipe.

```
 t5..t0  tmode  tforce  tsense_p/n                  vcmi
    |      |      |        |                          |
 +--v------v------v--------v--+  pgate, pcas  +-------v---------+  vbn vcn vcp
 | faltrim_core               |-------------->| faltrim_biasgen |-------------> OTA gates
 |  M1, M2 = 4 M1, cascodes   |               +-----------------+
 |  faltrim_trim (R, code)    |  pgate, pcas  +-----------------+  itap1..itap4
 |  pdrv joined to pgate      |-------------->| faltrim_mirror  |-------------> OTA tails
 +--^------------^------------+               +-----------------+
    | en         | kick on pgate and ncas
    |   +--------+--------+
    +---| faltrim_startup |
        +-----------------+
```

## Results

Every block is drawn. Every figure below comes from the run `signoff run
signoff/faltrim.toml` (`make signoff`), which simulates the core, the start-up, the
distribution mirror and the bias generator each extracted from its layout (capacitance
only). The two model rows compare the Verilog-A model, fitted in the same run, with those
transistors. The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives
the conditions of each. Every locked and project row is met.

| Row | Limit | Result (extracted) |
|---|---|---|
| trim_r_error | within ±1% | −0.35% to +0.35% over 10 samples at each corner |
| gm_tap1 | 180 to 220 uS | 190.8 to 201.0 uS |
| gm_tap1_temp (stretch) | 188 to 212 uS | 191.8 to 200.4 uS |
| ratio_tap1_tap2 | ±1.5% at 3 sigma | 0.53% |
| tap_compliance | at most 1% | 0.020% |
| core_supply | at most 2% | 0.24% |
| startup_time | at most 20 us | 1.18 us |
| startup_zero | at most 20 us | 1.41 us |
| core_loop | at most 0.9 | 0.56 |
| own_power | at most 180 uW | 88.7 uW |
| function_typ | at most 10% | 1.18% |
| function_corners | at most 10% | 1.78% |
| model_agreement | at most 2% | 0.14% at tt, 0.18% at ss, 0.10% at ff (model against the extracted blocks) |

The project adds rows of its own:

| Row | Limit | Result (extracted) |
|---|---|---|
| tap1_rated | 40 uA within 3% at tt | 40.27 uA |
| gm_tap1_mismatch | 180 to 220 uS, ten trimmed samples at each corner, 0 C and 85 C | 189.2 to 206.6 uS |
| core_supply_mismatch | at most 2%, ten samples at each corner, 0 C and 85 C | 0.34% |
| startup_release | sense over pull-up current at least 3 | 9.55 |
| startup_leak | at most 1 nA at ff, 0 C, 1.98 V | 1.4 pA |
| stage_tau_match | four stage time constants within 5%, every corner at 0 C, 27 C and 85 C | 0.20% (1.6% over ten samples at tt) |
| stage_gain_error | gain-of-4 stage error under 1% at a 20 mV step, every corner at 0 C, 27 C and 85 C | 0.31% at ff, 85 C (0.35% over ten samples at tt) |
| stage_swing | gain-of-4 stage error under 1% at 0.2 V differential output, every corner at 0 C, 27 C and 85 C | 0.38% at ff, 85 C |
| stage_tau_temperature | each stage's time constant at 0 C and 85 C within 5% of its 27 C value on the same die | 3.10% at ff, 85 C |
| wake_lines | vbn, vcn and vcp within 1% of final within 20 us of en rising, every corner at 0 C and 85 C | 1.94 us |
| mode_isolation | at most 1% | 0.0015% |
| core_ring, core_ring_settle | at most 0.1% | 0% and 0.00001% |
| trim_dnl | at most 0.5 LSB | 0.12 LSB (ten samples at tt) |
| model_gm_temperature | model's tap-1 gm within 2% of the transistors' at 0 C and 85 C | 0.42% (model against the extracted blocks) |

The bench OTA, which stands for the ADC's amplifier, boosts its PMOS cascodes. Without the
boosters three attempts left stage_swing at ff and 85 C between 0.985% and 1.07%, as
doc/design_notes.rst records.

`make window` sweeps the stage's large step at each corner and temperature and writes the
largest differential output with under 1% gain error to
[doc/window.rst](doc/window.rst), a record that is not part of CI. Its run, on the
schematic, gives 0.34 V at ff and 85 C, 0.46 V at tt and 85 C, 0.58 V at ss and 85 C,
0.52 V at ff and 27 C, and 0.6 V or more (the sweep's end) at every other corner and
temperature.

Every block is drawn, and each has a configuration of its own whose run ends in SIGNOFF PASS:
no DRC error in the kit's KLayout deck or in Magic's full rules, an LVS match against its
schematic, and its one row met at tt, ss and ff on the block extracted. The top cell faltrim
places and wires the four blocks, and signoff/faltrim_macro.toml runs the whole bench on the
macro extracted as one cell, so that its row judges the wiring between the blocks, and
judges the LEF that Magic writes from the GDS.

| Configuration | Row | Limit | Result (extracted) |
|---|---|---|---|
| faltrim_core | kelvin_r32, Kelvin reading at code 32 against one reference unit | within ±0.25% | 0.004% to 0.010% |
| faltrim_startup | startup_release_leaf, release current over the running current | at most 33% | 7.8% at tt, 6.2% at ss, 9.7% at ff |
| faltrim_mirror | mirror_tap1_gain, tap 1 against four times a replica's reference | within ±1% | +0.045% at tt, −0.098% at ss, +0.416% at ff |
| faltrim_biasgen | vbn_centre, vbn less the middle of the window's ends | −40 to +10 mV | −13.7 mV at tt, −17.5 mV at ss, −8.1 mV at ff |
| faltrim_macro | macro_function, worst gm error of the four OTA pairs | at most 10% | 1.18% at tt, 1.74% at ss, 1.78% at ff |

LVS gives the macro's area as 68 216 um² (258.2 um by 264.2 um). The datasheet's section
Layout gives each block's area, the pins and the views: the LEF abstract, a Verilog blackbox
with its power pins under USE_POWER_PINS (cells/faltrim.v) and an xschem symbol
(cells/faltrim.sym). No tool ran antenna rules. Each gate-only input has a kit antenna diode
where it enters its block.
Four planted faults are caught: a drain strap on the wrong bus in the core fails LVS, a kick
that holds the cascode gates shut (in the start-up's schematic and layout script) fails
startup_zero, a group of four M2 units left out of both the core's schematic and its layout
script (LVS still matches) fails model_agreement at 12.5% to 12.9%, and tap 1 and tap 2 crossed in
the top cell's wiring fail the macro's LVS.

The crossed corners (ss and ff at the other supply end, sf and fs at both ends of temperature
and supply, and passives crossed against transistors) were run outside CI with each block's
short benches, as the datasheet's section Crossed corners lists, before the start-up, the
mirror and the generator were drawn. Every short bench of the core, the start-up and the
mirror met its row at each of them, and so did the whole bench. The stage meets its rows at
every crossing but one: at fs and 85 C its time constant moves 7.6% from 27 C (limit 5%),
and 7.65% with every block extracted, which stands on the pending list. signoff/faltrim_cross.toml keeps
the stage at fs, 85 C, 1.98 V and at ff, 85 C, 1.62 V, where the 50 mV step once missed 1%.

R_target, the one resistance that every die is trimmed to, is 11 240 ohm. It was chosen to put
the tap-1 pair at 202 uS at 27 C and 1.8 V on a typical die. Since the generator places the
pair's drain from a Vdsat replica, the pair sits at a smaller VSD and reads 197.6 uS there
(tap 1 at 40.3 uA), because the short pair's gm falls with its VSD. Every gm row is still
met. Moving R_target about 2% lower would centre the drift again, and that is not done.

In the CI run pinned to two cores below, of commit 1131763, the specification rows of
signoff/faltrim.toml took 28 minutes 22 seconds and its planted faults 3 minutes 51 seconds.

## Model and trim yield

models/faltrim.va is a Verilog-A model of the macro, compiled by OpenVAF, that gives the core
current, the four tap currents and the tap-1 pair gm against code, temperature and supply.
The model bench of signoff/faltrim.toml fits it at each corner from block runs on the same
netlist, runs it in ngspice through its OSDI file, and compares it with the transistors
(rows model_agreement and model_gm_temperature above). `make yield` runs it over 10 000
mismatch dies at each corner and writes the trim-yield record,
[doc/trim_yield.rst](doc/trim_yield.rst), which is not part of CI. In that record every one of the 30 000 dies trims and
meets trim_r_error and gm_tap1 at every temperature and supply, with the model's tap-1 gm
between 188.1 and 209.4 uS.

## What does not apply

faltrim has no logic. It has no RTL, no register and no standard cell, so the
specification's self-checking logic bench, its reset test in Icarus and its OpenROAD flow do
not apply, and neither does a planted fault in logic. `signoff run` marks the logic, liberty,
arcs and reference checks not applicable for the same reason.

## Getting started

The project needs ngspice 45, OpenVAF, the sky130A kit under `$PDK_ROOT`, Python 3 with
numpy, pytest, matplotlib and the klayout module, KLayout, Magic and Netgen, GNU make, and
`signoff`, the sign-off command installed on the design machines.
`signoff run` judges every row of the specification. Only a run whose last line reads
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on
[signoff/pending](signoff/pending), each with its reason.

On a fresh machine these two commands do all the set-up. The first runs the whole macro at
27 C and 1.8 V with an OTA at each tap, and prints the tap currents, the gm of each OTA pair,
vbn, vcn, vcp and the macro's own power. The second runs the tests.

```
make setup typ
make setup test
```

| Target | What it does |
|---|---|
| `make typ` | The whole bench at tt, with the trim first |
| `make corners` | Every bench at ss, tt and ff, over 0 C to 85 C and 1.62 V to 1.98 V |
| `make trim CORNER=ss SEED=4` | The production trim on one mismatch die, printing code and residual |
| `make test` | The unit tests (pytest) |
| `make signoff` | `signoff run` on each configuration in signoff/ |
| `make plots` | The datasheet's plots, from the output of `make signoff` |
| `make gds` | Writes every block's GDS and the macro's under build/layout/ from the scripts in layout/, and the macro's LEF with Magic |
| `make layout` | The GDS and the LEF, then `signoff run` on every block's configuration, on the macro's and on signoff/faltrim.toml |
| `make layout-plot` | The layout plot doc/layout.png, from the macro's GDS |
| `make symbol` | The xschem symbol cells/faltrim.sym, from the port order of cells/faltrim.spice |
| `make yield` | The trim-yield record doc/trim_yield.rst and its histogram, from the model over 10 000 dies a corner |
| `make window` | The output-window record doc/window.rst, from the stage bench at five steps for each corner and temperature |

CI (`.ci/run`) installs the Python packages, writes every GDS and the macro's LEF, runs
`make test`, then `signoff run` on each configuration in signoff/, and prints
signoff/pending. Pinned to two cores (`taskset -c 0,1 bash .ci/run`) on a fresh clone of
commit 1131763 with an empty HOME, the whole of it took 35 minutes 42 seconds, with the same
verdicts as before. An earlier timed run, of commit 5c3d955 before the last change to code,
took 54 minutes 6 seconds, and we plan against that larger figure. Drawing the start-up, the
mirror and the generator first took the same run to 75 minutes 51 seconds. The model bench,
the release deck and the start-up bench were then made quicker without touching a row, as
doc/design_notes.rst records under CI ran past an hour again.

## Files

| Path | Contents |
|---|---|
| cells/ | One subcircuit a block: faltrim_core (with faltrim_trim), faltrim_startup, faltrim_mirror, faltrim_biasgen, and the top cell faltrim with its Verilog blackbox and xschem symbol |
| benches/ | Plain ngspice decks, one a bench, the OTA load and the shared pin fixture |
| faltrim/ | The trim procedure, the bench runner, the measurements, the model bench, the trim-yield run and the window sweep (Python) |
| models/ | The Verilog-A model of the macro, faltrim.va |
| layout/ | One klayout.db script a block, the top cell's script, their shared primitives and the LEF script for Magic |
| signoff/ | The sign-off configurations, the locked limits and the pending list |
| tests/ | Unit tests, with the trim tables in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | Datasheet, design review, design notes and the plot scripts |
