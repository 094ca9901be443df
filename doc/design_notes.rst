Design notes
============

Each note below is a failure that we met while building the schematic, with its cause and
the fix that is now in the cells or benches. Figures come from ``signoff sim`` runs of the
schematic at the corner named, unless a note says otherwise.

Core
----

M1 in strong inversion
   The first M1 was four units of W/L = 10 in all. At code 32 the core ran 14.3 uA at tt
   with gm/ID of 7.6, so gm times R came out 1.09 and the OTA pairs would have needed more
   current than the taps give. M1 is now eight units (W/L = 20) and M2 thirty-two, which puts
   the core near 9.5 uA with gm/ID near 10.5.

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
   The common-mode loop now refers to vbn, which follows the load and sits at 0.55 V, 0.58 V
   and 0.50 V at tt, ss and ff.

Trim procedure and runner
-------------------------

libngspice ignores the start-up file
   The shared library does not read ``.spiceinit``, so ``ngbehavior`` was unset and the kit's
   models would have parsed in the wrong mode. The session now sends the file's ``set`` lines
   before it loads the deck, and checks that ``ngbehavior`` reads hsa.

A command bench with one cell
   With ``cell = "faltrim_core"`` the netlist that signoff hands a command held only the core,
   and the trim deck failed on the other blocks. Every command bench now lists all four
   leaf cells.
