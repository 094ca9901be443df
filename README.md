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

Every figure below comes from the schematic, in the run `signoff run signoff/faltrim.toml`
(`make signoff`). No block is drawn and the model is not built yet, so no figure comes from
an extracted layout or from the model. The datasheet, [doc/datasheet.rst](doc/datasheet.rst),
gives the conditions of each.

| Row | Limit | Result (schematic) |
|---|---|---|
| trim_r_error | within ±1% | −0.34% to +0.35% over 10 samples at each corner |
| gm_tap1 | 180 to 220 uS | 195.1 to 204.2 uS |
| gm_tap1_temp (stretch) | 188 to 212 uS | 196.0 to 203.6 uS |
| ratio_tap1_tap2 | ±1.5% at 3 sigma | 0.55% |
| tap_compliance | at most 1% | 0.020% |
| core_supply | at most 2% | 0.21% |
| startup_time | at most 20 us | 1.22 us |
| startup_zero | at most 20 us | 1.86 us |
| core_loop | at most 0.9 | 0.56 |
| own_power | at most 180 uW | 82.1 uW |
| function_typ | at most 10% | 1.04% |
| function_corners | at most 10% | 1.04% |
| model_agreement | at most 2% | not built yet |

The project adds rows of its own, all met in the same run:

| Row | Limit | Result (schematic) |
|---|---|---|
| tap1_rated | 40 uA within 3% at tt | 40.25 uA |
| gm_tap1_mismatch | 180 to 220 uS, ten trimmed samples at each corner, 0 C and 85 C | 192.0 to 207.5 uS |
| core_supply_mismatch | at most 2%, ten samples at each corner, 0 C and 85 C | 0.30% |
| startup_release | sense over pull-up current at least 3 | 8.85 |
| startup_leak | at most 1 nA at ff, 0 C, 1.98 V | 0.034 pA |
| stage_tau_match | four stage time constants within 5% | 0.009% (2.4% over ten samples at tt) |
| stage_gain_error | gain-of-4 stage error under 1% | 0.82% at ff (0.38% over ten samples at tt) |
| mode_isolation | at most 1% | 0.006% |
| core_ring, core_ring_settle | at most 0.1% | 0% and 0.0001% |
| trim_dnl | at most 0.5 LSB | 0.11 LSB |

R_target, the one resistance that every die is trimmed to, is 11 240 ohm. It puts the tap-1
pair at 202 uS and tap 1 at 40.25 uA at 27 C and 1.8 V on a typical die. The whole run takes
about 28 CPU minutes, 3 minutes 50 seconds on eight cores.

## Getting started

The project needs ngspice 45, the sky130A kit under `$PDK_ROOT`, Python 3 with numpy, pytest
and matplotlib, GNU make, and `signoff`, the sign-off command installed on the design machines.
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
| `make layout` | Fails for now, because the core is not drawn yet |

CI (`.ci/run`) installs the Python packages, runs `make test`, then `signoff run` on each
configuration in signoff/, and prints signoff/pending.

## Files

| Path | Contents |
|---|---|
| cells/ | One subcircuit a block: faltrim_core (with faltrim_trim), faltrim_startup, faltrim_mirror, faltrim_biasgen, and the top cell faltrim |
| benches/ | Plain ngspice decks, one a bench, the OTA load and the shared pin fixture |
| faltrim/ | The trim procedure, the bench runner and the measurements (Python) |
| signoff/ | The sign-off configuration, the locked limits and the pending list |
| tests/ | Unit tests, with the trim tables in tests/cases/ |
| doc/ | Datasheet, design review, design notes and the plot script |
