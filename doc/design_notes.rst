Design notes
============

Each note is a design failure met while building spirx: what failed, its cause and its
fix. Figures come from ngspice simulations with the SG13G2 models, of the schematic or of
the drawn core's extraction; the run that made each figure, and which netlist it
simulated, is named beside it.

Output buffer
-------------

- **Plain shunt feedback had no headroom.** With Rf alone the buffer's drain sits at its
  own Vgs, about 0.78 V at ss_cold for a device at gm/ID 7, which left the pMOS load
  0.08 V above saturation. A wider nMOS at gm/ID 10 fixed the headroom but its overlap
  capacitance, multiplied by the loop gain, loaded the tank with 200 fF and cost 3.1 dB.
  We added xrup (13 kohm of rppd from vdd to the gate), whose 40 uA through Rf sets the
  drain 0.3 of (vdd - Vgs) below the gate, and kept the narrower device. Block bench
  at tt, ss_cold and ff_cold, schematic.
- **A large coupling capacitor overran the cold current budget.** With Cc large enough
  for 0 dB of gain, gm_b vb reached 73 % of bias at ss_cold. Cc is now 384 fF, which
  with the gate's capacitance divides the tank swing to 0.6, and the buffer's gain is
  about -1 dB. Block transient at 100 mV input with a 2 ps step, schematic: 62 % at
  ss_cold and 54 % at ff_cold.
- **A block bench wrote no data.** A transient ``wrdata`` named a node that was not
  saved, so ngspice wrote nothing. Every bench now saves exactly what it writes, and
  the post scripts fail on a missing file.

The matched buffer at half the current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The buffer became an nMOS and a pMOS that both amplify (250 um and 188 um), with Rf of
280 ohm from the shared drain to the nMOS gate, the pMOS gate coupled through 2.7 pF and
held at pbias through 30 kohm of rhigh, 0.42 pF from the gate to vss_buf and 10 pF of Co.
Figures below are from exploration decks (the extraction with the old buffer's devices taken
out and the schematic buffer put in, not committed), from the buffer block bench and from
``signoff sim`` on the extraction, as named.

- **The tank is not 1.5 kohm.** The stage's impedance at its drain with the buffer cut is
  25.0 + j62.7 ohm at ss_cold and 22.8 + j56.3 ohm at ff_cold (an .ac of the extracted
  amplifier in its package), that is 182 and 162 ohm in parallel with 4.7 and 4.3 nH. The
  transformer's feedback through M1 (about gm M / L1) sets the real part, not Rd. So the
  output resistance (Rf + Rs) / (1 + gm Rs) reaches 50 ohm with Rf of a few hundred ohms,
  not kilohms. The block bench drives the buffer from these two impedances.
- **Lowering Rf alone did not match the output.** A first cut (Rf 150 to 600 ohm, Cc 3 pF,
  Co 5.4 pF, no gate capacitor) left S22 at -3.3 to -8.1 dB, with an output of 37 - j32 ohm
  at Rf 150 ohm: capacitive, whatever Rf. Cause: Cgd lies across Rf and the drain's own
  capacitance reads about 0.7 pF, and with the gate node resonant or inductive the feedback
  passes that reactance to the output. Fix: 0.42 pF from the gate to vss_buf makes the gate
  node slightly capacitive at 2.44 GHz, which turns the feedback's reactance inductive, and
  Co grew from 5.4 to 10 pF (two plates, because MIM.g allows 5625 um2 a device). Cc stays
  large (6.9 pF): at 4 pF S22 was 1.4 dB worse, because the gate then sees less of the
  tank's real part.
- **A current-set nMOS with a self-biased pMOS gave gain but no match.** With the nMOS gate
  fed from the gate feed's filtered replica node and the pMOS diode-biased through Rf, both
  devices ran near gm/ID 15 and S21 rose by 1 to 2 dB, but the wider pMOS's capacitance left
  the output at about 31 - j34 ohm (S22 no better than -6.3 dB over 60 exploration points)
  and the S12 drop fell under 10 dB at ff_cold at most of them. It was dropped; the pMOS takes its
  current from pbias by finger ratio to xmpref as the mirror's other devices do.
- **Gain and match trade at this current.** Over about 200 exploration points the buffer's
  current (94 pMOS fingers of 25 uA, 2.35 mA at tt) was held where power at ff, 1.32 V and
  85 C stays under 9 mW. More Cg or less Rf buys S22 and costs S21 at ss_cold; more Cg also
  costs the S11 guard band at ff_cold (below).
- **The first drawing missed S22 at ss_cold and DRC.** On the extraction, Cg of 0.52 pF and
  Rf of 340 ohm gave S22 of -9.77 dB at ss_cold, and the TopMetal1 strap from the drain
  column to Co lay 0.5 um from the decoupling array's TopMetal1 (TM1.b). Fix: Cg 0.58 pF
  and Rf 320 ohm, and the strap moved up 1.3 um.
- **That fix missed the S11 guard band at ff_cold.** With Cg 0.58 pF and Rf 320 ohm every
  corner had S22 under -10.3 dB, but the greatest S11 from 2.36 to 2.52 GHz was -9.72 dB at
  ff_cold: the S11 band had moved about 60 MHz down (2.21 to 2.51 GHz) with the new
  buffer's load on the tank. A smaller Cc or a larger Cg made it worse. Fix:
  Cg 0.42 pF and Rf 280 ohm, which gives up part of S22 at ss_cold for the guard band.
- **The model bench stopped on the new buffer.** ``signoff sim signoff/spirx.toml model``
  stopped with "expected one buffer load in the core, found 0": the model and its bench took
  the pMOS for a load gated by pbias. Fix: the bench finds the pMOS by its drain and source,
  takes its gate (pgate) as one more port of the buffer's block, and the model's Volterra terms
  take the pMOS's vgs from pgate. The describing function of compression still treats the pMOS
  as linear, whose third-order term is at most 1/30 of the nMOS's at the corners.
- **Where it stood on uncoupled bonds.** ``signoff sim`` on the extraction with the four
  uncoupled ground pads and Lg of 9.62 nH (2026-12-24, no mismatch samples):
  greatest S22 in band -10.87 dB at tt, -11.18 dB at ss_hot, -10.48 dB at ss_cold and
  -10.31 dB at ff_cold; S21 13.97, 13.36, 12.30 and 14.28 dB; least S21 in band 11.97 dB at
  ss_cold; greatest S11 from 2.36 to 2.52 GHz -10.10 dB at ff_cold; mu 1.050 or more; S12
  drop 11.42 dB or more; compression -0.12 dB at ss_cold and -0.07 dB at ff_cold, ringdown
  0.011 mV or less; noise figure 3.53 dB at ss_hot; two-tone intercept -6.18 dBm at ss_hot;
  power 5.19 mW at tt and 8.64 mW at ff_cold and 85 C. The margins on S22 and on the guard
  band are 0.3 and 0.1 dB at ff_cold.

Bias and gate feed
------------------

- **The first constant-gm loop was unstable.** It put the resistor on the side of the
  nMOS diode. A second topology moved its nMOS mirror by 15 % for 10 % of supply. The
  classic loop (resistor under the wide nMOS, pMOS mirror on top, both nMOS in weak
  inversion at a ratio of 4) fixed both, and moves about 7 % for 10 % of supply.
- **The bias starts without its start-up device on a slow ramp.** With xmstart's gate tied
  to vss, the bias still leaves the zero state on the 100 us ramp at tt, ss_hot, ss_cold and
  ff_cold at -20 and 85 C, because xmndeg (400 um at L 1) conducts about 0.2 nA/um at zero
  gate voltage and the loop's gain of 4 runs up from there. We added no bleed path to hold
  the zero state, because that would make the bias depend on xmstart only so that a fault
  is caught. The start-up bench now also starts a third copy from the zero state (pbias at
  vdd and nbias at vss by .ic, supply already up), judged by the project row
  ``startup_zero_state``. It reaches its running current in 0.7 to 2.1 us with xmstart
  (``signoff run``, extracted, 2026-12-23). With xmstart disabled it takes 64.7 us at tt and
  never starts within 120 us at ss_hot and ss_cold at -20 C, so the planted fault
  ``startup_disabled`` is caught there. At 85 C the leakage of xmndeg still starts it in
  0.8 to 3.6 us, and at ff_cold and -20 C it takes 12.2 us, only 2.2 us past the row
  (``signoff run --only faults`` before the package was added). A second fault, the
  start-up device left conducting, is caught by the project row ``startup_device_off``.
- **The gate settles slowly at the slow corners.** The gate node carries Cin (8 pF) and
  M1 with Cex behind xrgate (21.4 kohm at tt, about 30 kohm at wcs and -20 C), a time
  constant of 190 to 270 ns, and at ss_cold the bias only comes up once vdd passes about
  0.7 V. Block bench, schematic: M1 within 1 % of its final current 1.45 us after the
  start of a 1 us ramp at tt and 1.95 us at ss_cold, with 5.8 pF on the gate. With
  Cin at 8 pF the whole amplifier at ss_cold had M1 at 43 % of its final current at
  1.5 us, 85 % at 2.0 us and 99.3 % at 3.0 us (transient of the sparam deck with a 1 us
  ramp, schematic). Gain over 1.5 to 1.625 us read 12.07 dB at ss_cold against an S21
  of 13.66 dB. The amplify bench now takes its 125 ns window from 2.875 us, after the
  gate has settled, and reads 13.39 dB at ss_cold and 15.21 dB at tt (``signoff sim``
  amplify, schematic). A faster gate would need a power-up bypass of xrgate, because
  both the 21 kohm and Cin are set by noise and by S11.

Amplifying stage and match
--------------------------

- **The undamped decap made the stage potentially unstable.** With only 100 pF of MIM on
  vdd, mu fell to 0.92 at 0.44 GHz, at the resonance of the bench's 1 nH with the decap.
  The decap's damping branch (43 pF of MOS capacitance through 8 ohm of rppd) fixed it.
  Stage bench with the stand-in decap, schematic.
- **The gain would not move with Ld or n.** Moving Ld from 1.2 to 2 nH, or n from 2.5 to
  3, changed the gain by less than 0.5 dB, because the transformer's voltage feedback
  holds the gate-to-drain gain near n/abs(k). Raising Ld to 2 nH also cut the S12 drop
  to 21 dB. Ld stays at 1.5 nH, and xrd (212 ohm of rppd across the tank) brings the
  gain from the port to the drain from 17.5 to 16 dB, to hold the buffer's swing budget,
  with no change of noise figure.
- **Cex has a narrow optimum.** 95 um left the S12 drop at ss_hot at 21 dB and 105 um
  left ff_cold at 19 dB, so Cex is 100 um (307 fF at tt), 5 % above the closed form
  because Cm and the leakage inductance load the source.
- **S11 moved once the real buffer and gate feed were in.** The match tuned on the
  stage bench (-15.6 dB at tt) gave -12.8 dB on the whole amplifier, with the best match
  at 2.41 GHz. Lg and Cp were swept on the whole amplifier at tt, ss_hot, ss_cold and
  ff_cold, and 7.2 nH with 2.25 pF gives the best worst case: -17.1, -15.3, -15.1 and
  -16.6 dB (sparam bench, schematic).
- **ngspice traps in the block decks.** A .noise after ``save v(...)`` saved no data,
  a ``let`` vector does not survive ``reset``, and a top-level .param does not override a
  subcircuit's own .param (``alterparam SUBCKT NAME=VALUE`` does).

Benches
-------

- **signoff refused the two-tone deck.** The tone level sat inside another ``.param``
  expression, and signoff requires each parameter that a run sets to be written out in the
  deck. ``{tone_dbm}`` is now used directly in the source's expression.
- **The two-tone window lay outside the run.** With the save start equal to the window's start,
  ngspice's first saved point fell 5.6 fs after it. Saving now starts 1 ns earlier.
- **The intercept moved with where its window started.** A plain Fourier sum over 100 ns gave
  plus or minus 0.1 dB at -30 dBm and 0.3 dB at -40 dBm, repeating every 50 ns, even after
  200 ns of settling. The tones drift by a few thousandths of a dB over the window as the gate
  feed's filter follows their rectified shift, and the drift leaks 20 MHz over into the products,
  which lie 50 to 70 dB below. A fit with drift terms made it worse, because it also absorbed
  the products. A Hann window over the same 100 ns holds the intercept within 0.1 dB from 20 ns
  of settling on, so the bench settles for 50 ns. A 10 ps step read the intercept 1.6 dB low and
  5 ps 0.1 dB, so the bench keeps 2 ps (``signoff sim`` two_tone at the four corners, design
  before the retune).
- **The extraction's wiring could not all be taken out at once.** signoff refuses an extraction
  that holds under half of Magic's capacitance, and the ground and supply wiring alone are more
  than half, so ``make wiring-groups`` takes out every signal net's wiring as its largest group.

- **make user-figures failed on a row that it does not judge.** It runs the power bench at
  all four corners for the supply current, and ``signoff sim`` exits 1 there, because the
  power row, bounded at tt alone, misses at ff_cold (13.1 mW) once it is forced to every
  corner. The target now ignores that exit and fails only where a corner printed no current
  (``make user-figures`` on 2026-12-23, rerun after the fix: exit 0).
- **The amplify bench stopped at two corners.** With the clock running at full
  amplitude from t = 0 while the supply ramped from zero, ngspice stopped with
  'timestep too small' at 62.5 ns at ss_hot. The clock now starts at 1 us, once the
  supply is up.
- **The aggressor was too weak at ss_hot.** Ten inv_16 loads gave 19.1 mA of peak
  current at ss_hot against the project row's 20 mA. Sixteen inv_16 loads of 1.9 pF
  behind four inv_16 pre-drivers give 31 mA at ss_hot and 54 mA at tt, for the same
  switched capacitance.
- **A configuration without the layout key still asked for the layout.** The schematic view
  (``spirx/views.py``) first dropped only ``layout`` from ``signoff/spirx.toml``, and signoff
  answered that spirx_core has no layout, because ``extracted`` also asks for it. Both keys
  are dropped now.
- **signoff sim exits 1 where a row misses.** With the S12 drop pending, ``make records``,
  ``make datasheet-plots`` and ``make plots`` stopped before drawing anything. A recorded run
  now fails only where a run gave no value or signoff sim did not finish, as ``make
  schematic-view`` did from the start.
- **The ringdown figure looked unitless to the sign-off.** Below 1 uV it was taken for a
  value printed without its prefix, so the compression bench lists ``ringdown_mv`` as
  printed.

Drawn core and extraction
-------------------------

The core is drawn by ``layout/spirx_core.py`` and checked by ``signoff run
signoff/spirx_core.toml`` (KLayout DRC, Magic extraction and netgen LVS). Every row of
``signoff/spirx.toml`` now simulates Magic's capacitance extraction of that drawing.

- **The first extraction missed most rows.** With the circuit unchanged from the schematic,
  the extracted core at tt gave S21 11.23 dB (15.40 dB on the schematic), S11 -4.1 dB
  (-17.1 dB), an S12 drop of 11.1 dB (16.7 dB) and a noise figure of 4.16 dB (3.26 dB).
  At ss_hot S21 fell to 10.20 dB, the S12 drop to 9.71 dB and the noise figure rose to
  4.85 dB; at ss_cold S21 was 9.24 dB (``signoff sim`` sparam and noise at the four
  corners, extracted, against the schematic figures of the README's earlier table). The
  cause is mostly in the kit. Extracted devices carry ``pre_layout=0``, which shortens the
  overlap length ``lov`` of sg13_lv_nmos from 29.4 to 20.4 nm, so M1's overlap Cgd and Cgs
  fall and the neutralising ratio and the gate's resonance move. The extraction adds back
  wiring of its own: 70 fF from the gate to vss (Cin's top plate and the gate collector),
  22 fF from gate to source, 72 fF from drain to source between the finger strips, 30 fF
  from the drain to vss and 130 fF on the buffer's output node. Adding those wiring
  capacitances alone to the schematic reproduced neither S11 nor the S12 drop, which
  showed that the device cards, not the wires, moved the input and the null.
- **We first retuned on Magic's own netlist in three recorded attempts.** Each attempt was a
  sweep at tt on copies of the project, with the drawing rebuilt and extracted for every
  point (``signoff sim`` sparam, extracted finger by finger):

  1. Lg and Cp of the match with Ct at 39.2 um: Lg 6.1 nH with Cp 2.5 pF gave S11
     -15.7 dB and S21 13.37 dB, but the S12 drop stayed at 10.8 dB.
  2. Ct at 37.5 um and Cex from 36 to 44 fingers at L 0.3: the S12 drop rose to 12.9 dB
     at 44 fingers and was still rising. A wider Cex row ran into the drain collector, and
     Magic reported drain shorted to vdd, so the row could not grow.
  3. Cex at L 0.5 to 1.0 in the same width: the deepest null came with 34 fingers at L 0.5.
     With Lg 5.8 nH, Cp 2.5 pF and Rd lengthened from 3 to 4.5 um (212 to 310 ohm), tt gave
     S21 13.82 dB, S11 -16.2 dB and an S12 drop of 17.3 dB, and every sparam, noise and
     supply row held at the four corners (worst S21 12.25 dB at ss_cold).

- **Magic's netlist made the transients fifty times slower, and it miscounts the fringe.**
  The compression bench ran for more than 8 minutes a corner against about 10 s on the
  schematic, because Magic writes each of the 1,373 fingers as a device of its own. The
  kit's cards divide the outer fringe capacitance by ng (``cfrw`` in
  ``sg13g2_moslv_parm.lib``), so a finger written as a device of its own carries the
  fringe of a whole device. For M1 at tt (ngspice, kit models at 3.5 mA): one device of 176
  fingers gives 317 fF of gate capacitance and 135 fF of Cgd with ``pre_layout=0``, and 176
  single-finger devices give 492 fF and 224 fF. The schematic's one device with the
  pre-layout overlap gives 464 fF and 196 fF. The kit's card also says that an extractor
  must make the ng adjustment itself. ``spirx/merge.py`` therefore merges parallel fingers
  of one model and length on the same nets into one device with the summed width, finger
  count and junctions, and keeps every capacitor of Magic's. Both configurations sign off
  on that netlist (their ``extracted`` key), and signoff checks it against the schematic
  and against Magic's capacitance. The compression bench now takes about 20 s a corner.
- **The merged netlist needed its own tune.** The design of attempt 3 gave S11 of -2.2 dB
  at tt on the merged netlist, and the design tuned on the merged netlist gives 7.7 to
  9.9 dB of S21 on Magic's finger-by-finger netlist. Sweeps at tt on the merged netlist
  (``signoff sim`` sparam, extracted and merged) settled on Cex of 36 fingers at L 0.3,
  Ct of 39 um, Rd of 4.5 um, and Lg 8.2 nH with Cp 2.1 pF. That gives S21 17.58 dB,
  S11 -16.4 dB and an S12 drop of 14.6 dB at tt, and it is the design now.
- **make check judged the locked limits as configurations.** It ran ``signoff run`` on every
  file in ``signoff/``, the two ``.limits.toml`` files among them, which have no benches and
  failed (first CI run in a clean clone). It now runs the two configurations that include them.
- **CI time.** ``.ci/run`` in a clean clone with an empty HOME took 11 min 7 s on 2026-12-23
  (8 threads): the drawing, Magic's extraction and the merge, pytest, ``signoff run
  signoff/spirx.toml`` on the extraction (about 9.5 min of benches and 1.5 min of faults)
  and ``signoff run signoff/spirx_core.toml`` (about 1.5 min). With the model bench and the
  fault ``cex_short_of_fingers`` added it took 9 min 25 s later the same day, with a
  recorded run sharing the cores for its first minutes: 6.7 min of benches and 1.2 min of
  faults in ``signoff run signoff/spirx.toml``. The model bench costs about 30 s a corner.
  In the package, with the smaller core devices, it took 3 min 44 s on 2026-12-23 with
  nothing else running: 3.0 min of benches and 0.5 min of faults in ``signoff run
  signoff/spirx.toml``. With the two-tone bench (about 25 s of CPU a corner) and a fifth fault it
  took 8 min 15 s on 2026-12-24 with nothing else running: 5.0 min of benches and 2.0 min of
  faults in ``signoff run signoff/spirx.toml``. With the drawn transformer (PyPEEC installed,
  its solve tests, the kit's DRC decks on the transformer, and the fault
  ``secondary_wound_backwards``) it took 8 min 33 s later that day with nothing else running:
  pytest 1.3 min, 4.8 min of benches and 1.6 min of faults. On the values of the full
  transformer solve it took 7 min 53 s on 2026-12-24 with nothing else running: pytest
  1.4 min, 4.1 min of benches and 1.6 min of faults. With the spread bench, the coupled package, the
  current-reuse buffer and the fault ``buffer_pmos_ratio`` it took 9 min 41 s on 2026-12-24
  (clean clone of 520006b, empty HOME) with nothing else running: pytest 1.6 min, 4.9 min of
  benches and 2.2 min of faults. After the retune of Ct, Rf and Cg it took 7 min 16 s on 2026-12-24 (clean clone of
  4ca3891, empty HOME, 8 cores), with small exploration runs of ngspice sharing the cores:
  3.5 min of benches and 1.5 min of faults in ``signoff run signoff/spirx.toml``, ending
  SIGNOFF OPEN with the two rows of ``signoff/pending``, and SIGNOFF PASS on
  ``signoff/spirx_core.toml``. With the power-down and the low-gain mode (five benches, ten rows and two
  faults more) it took 11 min 52 s on 2026-12-24 (clean clone of 40077cf, empty HOME, 8 cores,
  nothing else running): pytest 1.5 min, 7.2 min of benches and 2.5 min of faults in
  ``signoff run signoff/spirx.toml``, again SIGNOFF OPEN with the two pending rows, and SIGNOFF
  PASS on ``signoff/spirx_core.toml``. The wake-up bench is the longest, at about 2.5 min a
  corner. After the recorded runs were made again and the noise budget mended, a clean clone of
  497ddc7 took 11 min 40 s, with the same verdicts.
- **Large via fields broke V1.b1.** Via1 to Via4 fields larger than three by three need
  0.29 um of space, so ``via_array`` widens its pitch there.
- **Drawings that ran side by side failed.** The kit's PCell library writes its
  preprocessed modules under one fixed name in the temporary folder and removes them after
  loading, so two drawings started together removed each other's files. The layout script
  gives each run a temporary folder of its own.
- **The start-up bench read device currents.** Extraction renumbers the devices, so
  ``@n.xramp.xcore.xbias.xmstart...[ids]`` no longer exists, and it flattens the nets, so
  ``xbias.sense`` becomes ``xbias_sense``. A probe on the old name made a floating node, and
  every start-up run stopped at its operating point. The bench now reads the currents of
  xmstart and xmpref from copies of the same size whose terminals follow the extracted nets
  through voltage followers. At tt the ratio is 1.00 at both temperatures and the start-up
  device's share 4.1e-5 at 85 C (``signoff sim`` startup at tt, extracted). The probes now
  use schematic names below a spirx_core placed in the deck, which serve both views.

Input match bandwidth
---------------------

- **The match is narrower than its comment said.** The sparam bench now prints the
  -10 dB band of S11 and the match's Q seen from the port, (2/3) f0 / BW. On the schematic
  at tt, S11 was under -10 dB from 2.342 to 2.535 GHz, 7.87 % of 2.44 GHz, a Q of 8.47,
  against the plan's 6 (``signoff sim`` sparam at tt, schematic, before the core was drawn).
  The comment in ``lumped/input_match.sp`` now says so.
- **One attempt to lower it did not.** Raising the source coil's share of the real part at
  the gate (Ls 0.24 to 0.30 nH, Ld 1.5 to 1.875 nH at the same n, Ct 40 to 35.5 um to hold
  the tank) gave a Q of 8.44 at tt (S11 -17.1 dB, S21 15.50 dB, S12 drop 19.7 dB),
  so the gate's reactance, not its real part, sets the bandwidth (schematic, tt, in a copy of
  the project). We kept the transformer as specified. The Q stays above the plan's budget
  (8.5 to 9.0 at the four corners on the extraction), and the corners still hold S11 under
  -14.5 dB because Cex is a MOS capacitance that tracks Cgs.

- **A wider match came from the package.** The project row ``s11_bandwidth`` asks for S11
  under -10 dB over 12 % of 2.44 GHz at every corner. With the grounds split (next section),
  a smaller M1 and a larger Cex, the band is 13.4 to 16.5 % wide on the extraction and 20 %
  or more on the schematic (``signoff sim`` sparam at the four corners, 2026-12-23). Two
  things widened it. The bond in the source coil's return adds real part at the gate, and
  Cex, which is no longer sized for the textbook null, lowers the gate's reactance. The price
  is gain, 11.8 dB at ss_cold against 15.9 dB before.
- **The match centred on the extraction missed on the schematic view.** Tuned on the
  extraction alone (Cex 28 fingers, Lg 10.8 nH, Cp 1.03 pF), S11 on the schematic reached
  -7.5 dB at ss_hot, where its -10 dB band closed (``make schematic-view``, 2026-12-23). The
  extraction's wiring on the gate and on rfin (the shields' 87 fF among it) puts its centre
  near 2.33 GHz and the schematic's near 2.56 GHz. A grid over Cex, Lg and Cp on both views at
  the four corners chose Cex of 32 fingers, Lg of 10.45 nH and Cp of 0.7 pF, which holds S11
  under -10.7 dB on the extraction and under -11.1 dB on the schematic.

Package and grounds
-------------------

The chip sits in a package (``lumped/package.sp``). The supply pad's bond is 1 nH and
0.5 ohm, and each ground pad reaches the board's ground through 0.5 nH and 0.1 ohm, with
four ground pads at most. ``netlist/spirx.sp`` assigns them: one to vss_stage (the source
coil's return and the stage's six supply plates), one to vss_buf (the buffer's source) and
two to vss (the substrate, the bias, the gate feed, the main decoupling and the digital
core). The stage's tank returns to vdd_stage, which xrfilt (137 ohm) feeds from vdd.

The exploration below used decks built from the sparam, supply and noise benches with the
package, at tt unless a corner is named, outside signoff. "Schematic" runs used the
netlists of ``netlist/`` with the pads assigned by a script; "old extraction" runs used the
merged extraction of the design drawn before the package.

- **One ground pad broke the amplifier.** With the old extraction on one ground of 0.2 nH and
  50 mohm, S11 was -3.0 dB, the S12 drop against k = 0 was -8.0 dB, mu 0.56 and the supply
  tone ratio -9.7 dB. The buffer's output current and the source coil's return shared the
  bond, which closed a loop from the output to the input.
- **No split of the old circuit over four pads held the neutralisation.** Every assignment of
  the source coil's return, the stage's decoupling, the buffer, the main decoupling and the
  substrate to at most four pads (131 assignments, Cex of 28 and 40 fingers, schematic) left
  the S12 drop at 1.1 dB at best, against 16.7 dB on one ideal ground. Even with the stage's
  supply fed through an ideal choke it stayed under 4.2 dB. A bounce b on the net that the
  stage is referenced to reaches the gate through Cgs + Cex + Cgd, while the path that the
  transformer cancels is Cgd vd alone. The interstage current through Cc returns through that
  bond, and the transformer's voltage feedback holds the drain at about 34 ohm (about
  1/(gm M/L1) with the 48 mS device), so b/vd was near ωLb/34 ohm.
- **The decap's MOS damping coupled a bouncing pad into the substrate.** With the main
  decoupling on a pad of its own, its damping MOS (channel on that pad, bulk on the
  substrate) put about 5 pF of junction between that pad and the substrate's net, and the
  supply tone ratio was -6 dB (schematic). The main decoupling now shares vss with the
  substrate.
- **The supply's tone reached the stage through its supply.** With the tank on vdd, the
  stage's current loop ran through the decap's pad. A local loop (the six plates from
  vdd_stage to vss_stage) needs the tank's supply filtered from vdd, and xrfilt sets the
  supply row: 20, 40 and 80 ohm gave -20.9, -26.9 and -32.8 dB (schematic). At 137 ohm it
  drops 190 mV at tt, and M1 keeps 0.95 V of Vds at ss_cold.
- **A smaller M1 raised the drain's impedance.** A differential-evolution search over M1's
  fingers, Cex, L1, L2, Cc, Rd, Ct, Lg, Cp, xrfilt, the plates, Cin and Rf, at the four
  corners on a schematic with pre_layout=0 and the old extraction's wiring, settled on M1 of
  80 fingers (1.4 mA, 20 mS at tt), L2 of 0.45 nH, Cc of 1.3 pF and Rf of 7.3 kohm, with an
  S12 drop of 10.7 to 11.7 dB and an S11 band of 13.5 to 15.0 % at the four corners in that
  estimate. M1's lower gm loads the drain less through the transformer, so the same bounce
  is a smaller share of the drain voltage. The longer xrf moved the buffer's drain to 0.30 V
  at ff_cold, 64 mV above its saturation, so xrup was lengthened to 23 kohm (drain at 0.44 V).
- **Wiring to the substrate lands on vss.** Magic puts every wire's capacitance to the
  substrate on the net that taps it. With the old extraction's wiring added to the schematic
  on vss, the S12 drop fell from 13.4 to 2.2 dB and the tone ratio to -14.9 dB. The drawing
  therefore has Metal1 shields on vss_stage under Cin, the rfin lead and the gate feed, and on
  vss_buf under Co and the buffer's drain and output. In the extraction rfin's capacitance
  to vss fell from 72.9 to 11.5 fF and rfout's from 34.8 to 6.1 fF, but the gate keeps 41 fF
  to vss (``make extracted`` with and without the shields). Magic's report of the gate's node
  puts its area mostly on TopMetal1 (Cin's top plate) and Metal2, and 6.9 fF of it went with
  the substrate ties between M1's rows (attempt 3 below).
- **The S12 drop first looked out of reach in the package.** Three recorded attempts on the
  drawn core, before the work of "Neutralisation on the drawn core" below met the row:

  1. The split grounds as first drawn, with vss_stage on two pads and vss on one: the S12
     drop was 5.6 to 6.9 dB at the four corners and the supply tone ratio -20.9 to -21.5 dB
     (``signoff run signoff/spirx_core.toml``, row core_s21, and the sparam and supply decks
     on its extraction).
  2. vss on two pads and vss_stage on one, then Cex, Ct, Rd, Lg and Cp retuned by a
     Nelder-Mead search at the four corners on the extraction: the tone ratio is -32.6 dB
     at worst, but the S12 drop is 6.5 to 8.0 dB. With the match then centred for both device
     views (Cex of 32 fingers), the design now, it is 6.3 to 7.6 dB.
  3. The substrate ties between M1's rows taken out, which cut the gate's wiring to vss from
     41 to 35 fF: 6.35 dB against 5.92 dB at tt (redrawn and extracted, vss_stage on two pads).

  The analysis: removing every capacitance from the gate to vss in the extraction and
  retuning Cex, Lg and Cp over a grid gives at best 9.4 dB at the worst corner, with the S11
  band down to 9.6 %. S12 itself stays at -47.5 dB or lower, 22 dB inside its row. That
  analysis took out only the gate's wiring to vss, and missed the path through the buffer.
- **A longer xrup did not fit the buffer.** At 1 um wide and 90 um long xrup ran into
  vss_stage's band above the buffer, and LVS found the short. It is now 0.5 um wide and
  45 um long, for the same 23 kohm.
- **One MIM may not exceed 75 um square (MIM.g).** Cin of 12 pF was two plates of 90 by
  45 um, written as two devices in the schematic, and the model bench takes every plate of Cin.
  Cin is now one plate of 50 by 50 um.
- **Metal1 wider than 30 um needs slits (Slt.c.M1).** Each shield is a comb of 20 um strips
  joined by a 2 um bar, which also closes no loop.
- **The buffer's current first ran in its shield.** With only the shield joining xmn's sources
  to the vss_buf port, the comb's bar would have carried 5 mA. A strap of its own now does.

Neutralisation on the drawn core
--------------------------------

The S12 drop against k = 0 is the specification's row, so the landed design (6.3 to 7.6 dB
on the extraction in the package) was taken apart before anything was redrawn. Unless a
corner is named, the figures below come from the sparam bench at tt on copies of the
merged extraction, run by ``make wiring-groups`` or by exploration decks built from the
sparam bench's own run deck (outside signoff, not committed).

- **The wiring table.** ``make wiring-groups`` (``spirx/wiring_groups.py``, 2026-12-23, on
  the landed design) removes one group of the extraction's wiring at a time and reruns the
  sparam bench. The groups that moved the drop most:

  .. list-table::
     :header-rows: 1

     * - Group removed
       - Capacitance (fF)
       - S12 drop (dB)
       - S11 in band (dB)
     * - nothing (the landed design)
       - 0
       - 6.63
       - -11.76
     * - every wire of a signal net
       - 1026
       - 14.02
       - -4.88
     * - every wire of rfin, gate, source and drain
       - 322
       - 12.08
       - -4.86
     * - signal nets to vss_stage
       - 113
       - 10.35
       - -8.89
     * - signal nets to vss
       - 389
       - 8.75
       - -18.40
     * - signal nets to vdd
       - 133
       - 7.49
       - -11.79
     * - rfin to vss_stage (Cin's bottom plate over its shield)
       - 87
       - 9.51
       - -11.15
     * - gate to vss
       - 44
       - 7.94
       - -19.90
     * - the buffer's drain (xbuf_drain) to vdd
       - 80
       - 7.50
       - -11.79
     * - gate to vss_stage
       - 21
       - 7.16
       - -15.23
     * - xbuf_drain to vss
       - 33
       - 7.00
       - -11.77
     * - xbuf_drain to pbias
       - 24
       - 6.91
       - -11.77
     * - vss to vss_stage (the shields over the substrate)
       - 681
       - 6.84
       - -11.99

  Every other pair moved the drop by 0.07 dB or less, the ground and supply wiring included.
  A group on the input also moves the match, so its figure mixes two effects, and no single
  group reached 10 dB with S11 still under -10 dB.
- **The bounce comes from the output.** In the S12 run the output port drives rf_out, and the
  buffer's drain swings with it. Its capacitance to vdd (the pMOS load's junction, its Cgd
  through pbias, the drain bus) and to vss carries that current into vdd, the main decap and
  the two vss pads. At tt vss then moves by 0.55 of the drain's voltage, vdd by 0.48,
  vss_buf by 0.82 and vss_stage by 0.11. The input sees vss through the gate's wiring, M1's
  bulk and the gate feed, and vss_stage through Cin's bottom plate. With the vss bonds made
  ideal the drop is 11.3 dB, with the supply bond ideal 10.6 dB, and with the pMOS load an ideal
  current source and the buffer drain's wiring to vdd, vss and pbias gone 11.2 dB, all without
  a retune.
- **A quiet ground for the shields would not do it.** The input's wiring to the grounds moved
  onto an ideal ground that carries no current gave 7.2 to 7.7 dB at the four corners, and onto
  a fifth pad of its own 7.8 dB at tt. Most of what removing rfin's 87 fF gains comes from the
  capacitance on rfin itself, not from the bounce behind it. Moving the same wires onto vss made
  the drop worse (5.3 to 5.6 dB).
- **Levers that did not help.** A larger M1 for more Cgd (1.5 times the fingers, with its
  replica, Cex and the match retuned) gave 9.05 dB against 9.71 dB. Taking the junctions of M1
  and Cex out gave 0.1 to 0.3 dB, more pbias decoupling none, and a local supply for the buffer
  on vss_buf made the drop worse (5.8 to 7.1 dB), because vss_buf bounces most. No other split
  of the four pads did better.
- **Three recorded attempts met the row.**

  1. Cin cut from 12 pF in two plates to 3.75 pF in one (17 ohm at 2.44 GHz, taken into Lg),
     with 10 um of its shield round it; the substrate ties between M1's rows removed; and the
     buffer's drain bus no taller than its track. rfin's capacitance to vss_stage fell from 87
     to 31 fF, the gate's to vss from 44 to 32 fF and xbuf_drain's to vdd from 80 to 72 fF.
     With the old Cex and match the drop was 9.5 to 10.7 dB but S11 rose to -8.9 dB. A search
     over Cex, Lg, Cp, L2 and Ct on that extraction (Nelder-Mead on the worst corner, S11 under
     -11 dB in band and the guard band covered) reached 9.71 dB at ff_cold, with L2 down to
     0.25 nH.
  2. L1 in the search as well, held at 1.8 nH or less so that the transformer self-resonates
     above 10 GHz: 10.07 dB at ff_cold on the same extraction, but 9.83 dB once drawn, because
     the wider Cex row brought its own wiring.
  3. A search on the redrawn extraction with S21 held at 12.8 dB or more: Cex of 48 fingers,
     Ct of 0.92 pF, L1 of 1.77 nH, L2 of 0.26 nH, Lg of 9.62 nH and Cp of 1.3 pF, 10.14 to
     11.66 dB once drawn (``signoff run``). The gate feed was then moved into the vss_stage
     shield, the Cex row's gate bar set against its channel and the pMOS row's vdd rails and
     drain track narrowed, which took xbuf_drain's capacitance to vdd to 51 fF and the gate's to
     vss to 32 fF (28 fF with the old Cex row of 32 fingers): 10.38 dB at ff_cold with the same
     values.

  With those values, and the buffer's gate stopper of the next bullet, ``signoff run
  signoff/spirx.toml`` (2026-12-24) met every row at the four corners: the S12 drop is
  10.40 dB at ff_cold, 10.97 at tt, 11.48 at ss_hot and 11.97 at ss_cold, the model's copy
  10.55 dB at worst, S21 13.07 dB or more, S11 under -14.1 dB in band and under -11.2 dB over
  the guard band, and mu 1.017 or more. Against the landed design the gain rose by 1.2 dB at
  every corner and the supply tone ratio to -42 dB or better, while the noise figure rose by
  0.3 to 0.4 dB (3.96 dB at ss_hot) and the two-tone intercept fell to -6.6 to -7.4 dBm.
- **Mu fell under 1 on the schematic view.** With the retuned values the schematic view
  (``make schematic-view``) gave mu of 0.994 at ss_cold, with abs(S22) of 1.006 at 11.2 GHz,
  a resonance of the buffer's output with the stage behind Cc. The extraction's wiring from the
  drain to the source and to vdd_stage damps it there. Cex of 40 fingers lifted mu to 1.002 but
  cost the extraction its S12 drop, and L1, L2, the match, Rd, Ct, Co, Cm and Q2 moved it by
  0.002 or less. A gate stopper at the buffer's nMOS (xrstop, 25 ohm of rppd between the gate
  node and the device) lifts it to 1.09 at ss_cold, at a cost of 0.25 dB of gain and 0.3 dB of
  noise figure at every corner.
- **The model bench lost the buffer's device.** It looked for the nMOS whose gate is the
  buffer's gate node, which the stopper now separates from the device. It finds the device by
  its drain and source, and cuts the stopper into the buffer's block.
- **A TopMetal1 gate feed kept its capacitance on vss.** Moved to TopMetal1 over the Metal1
  shield, the feed's capacitance to vss rose to 32.4 fF, because Magic leaves most of a
  TopMetal1 wire's fringe on the substrate even over a Metal1 shield, as Cin's plate shows. The
  feed stays on Metal2, inside the shield.
- **The wider stage shield broke M1.f.** At 0.3 um from the vss ring it failed DRC, because
  Metal1 lines wider than 5 um with more than 10 um of parallel run need 0.6 um. It stops
  0.6 um short.
- **A narrower vdd rail left no room for the stage's vdd TopVia2.** At 2.2 um the Metal5 rail
  could not hold the 1.9 um via, so it is 2.4 um.
- **A vss_buf shield under the buffer's drain bus was dropped.** It moved 2.6 fF off vss and
  added 9.7 fF from the drain to vss_buf, which loads the output.
- **What stays in the gate's 32 fF to vss.** Most of it sits in the gate bars of M1's and Cex's
  rows, poly and Metal1 over field oxide with no room for a shield (about 18 fF with Cex of 32
  fingers), and about 4 fF in the fringe of Cin's top plate.

- **The wiring table on the final design.** ``make wiring-groups`` again (2026-12-24) gives
  10.97 dB at tt with nothing removed. The single groups that move it most are now rfin's
  31 fF to vss_stage (12.57 dB without it), the gate's 32 fF to vss (12.50 dB), the gate's
  30 fF to vss_stage (12.24 dB) and xbuf_drain's 51 fF to vdd (11.47 dB). Without every wire of
  a signal net it would be 15.7 dB, with S11 at -5.1 dB. The full table is in
  ``build/runs/wiring_groups.rst``.
- **The wiring table on the current-reuse buffer.** ``make wiring-groups`` (2026-12-24, coupled
  package, Cex of 40 fingers) gives 11.16 dB at tt with nothing removed. The single group that
  moves it most is the gate's 30 fF to vss (13.00 dB without it), then the gate's 15 fF to the
  source (12.00 dB) and the drain's 32 fF to the source (11.93 dB). Without every signal wire
  to vss it would be 14.20 dB, and without every wire of a signal net 17.48 dB. The full
  table is in ``build/runs/wiring_groups.rst``.
- **The wiring table after the retune of Ct, Rf and Cg.** ``make wiring-groups`` (2026-12-24)
  gives 13.68 dB at tt with nothing removed. Every signal wire to vss takes 3.9 dB of it (17.53
  dB without them), signal to signal 0.8 dB, and every wire of rfin, the gate, the source and
  the drain 5.8 dB, though without those S11 rises to -4.5 dB, because their capacitance is
  part of the match. The capacitance between the grounds adds 1.0 dB. With the mode switches
  drawn and the match at 10.6 nH and 1.225 pF (``make wiring-groups``, 2026-12-24) the base is
  12.88 dB; signals to vss take 4.1 dB, the stage's nets 5.7 dB (S11 -4.2 dB without them) and
  the grounds' capacitance adds 1.1 dB. The low-gain plates' bottom plate (xstage_lgx) takes
  0.2 dB to vss and 0.2 dB to vss_stage, and the mode nets (enable, enable_b, low_gain, lg_on)
  none that reaches 0.03 dB.
- **The drop still leans on the bonds.** The source coil's return runs through vss_stage's
  bond, which is in series with L2 and not coupled, so Cex and L2 are chosen with it in place.
  With every ground bond at 0.35 nH the drop is 12.9 dB at the worst corner, at 0.65 nH 8.4 dB,
  and with vss_stage's bond alone at 0.35 or 0.65 nH 11.6 or 9.1 dB (exploration decks on the
  final extraction). With ideal bonds it falls to 2.4 dB and mu to 0.98, so the design is for
  this package: ground bonds about 0.03 nH longer than 0.5 nH lose the row at ff_cold.
- **The match sweep could not hold the guard band's edges.** The project row ``s11_guard`` reads
  S11 from 2.36 to 2.52 GHz, and the 361-point sweep from 1.9 to 3.0 GHz has no point on
  either edge, so the band check refused it. The sweep now has 441 points, 2.5 MHz apart.
- **A search script scaled the wrong device.** The merge numbers its devices in the order that
  it meets them, so after a redraw the name that had been Cex belonged to a dummy, and one
  search moved nothing. The exploration scripts now find a device by its nets.

What extraction moves
---------------------

With the mode switches drawn and the match at 10.6 nH and 1.225 pF (``make schematic-view``,
2026-12-24) every row of the specification is met on the schematic: S21 12.07 dB at worst
(ss_cold), the noise figure 3.43 dB, S11 in band -12.95 dB, the S12 drop 16.61 dB (ff_cold), mu
1.077 and the supply tone ratio -24.8 dB. Of the project rows the band is 10.14 % (it misses,
as on the extraction) and every other row is met, the guard band's S11 by 0.06 dB at ss_hot
(-10.06 dB), S22 at -11.58 dB and the model's S12 drop at 15.45 dB. The mode rows hold there too:
off_current 0.216 uA at tt, off_current_corners 6.67 uA, wake_up 1.03 us, gain_step 12.56 dB,
s11_low -11.15 dB, compression_low +0.66 dB and model_s21_low 0.063 dB.

After the retune of Ct, Rf and Cg (``make schematic-view`` and ``signoff run``, 2026-12-24)
every row of the specification is met on both views. On the schematic S21 is 12.18 dB at worst
(ss_cold), the noise figure 3.38 dB, S11 in band -14.30 dB, the S12 drop 16.90 dB (ff_cold),
mu 1.077 and the supply tone ratio -24.5 dB, against 12.30 dB, 3.32 dB, -13.41 dB, 12.94 dB,
1.059 and -23.0 dB on the extraction. Of the project rows, the band is 10.12 % on the schematic
(9.23 % extracted) and misses on both, the guard band's S11 is -11.04 dB (-10.69 dB), S22
-11.08 dB (-10.35 dB) and the model's S12 drop 15.72 dB (11.50 dB), all met. The spread bench is
not in that run.

On the current-reuse buffer before that retune every row of the specification was met on both
views: on the schematic S21 is 13.78 dB at worst
(ss_cold), the noise figure 3.39 dB, S11 in band -12.70 dB, the S12 drop 14.84 dB (ff_cold),
mu 1.082 and the supply tone ratio -25.3 dB, against 13.92 dB, 3.32 dB, -14.10 dB, 10.75 dB,
1.035 and -23.5 dB on the extraction. The extraction's wiring still takes 4 dB off the S12
drop. Of the project rows, S11's band is 9.95 % on the schematic (9.29 % extracted), the guard
band's S11 -9.81 dB at ss_hot (-10.78 dB extracted, so it misses on the schematic only) and S22
-8.32 dB (-8.09 dB). ``signoff sim`` judges ``power_budget`` at every corner, so the schematic
view's log shows 6.25 mW at ff_cold as a miss; ``signoff run`` judges it at tt alone
(5.19 mW). The table below is from the design before this buffer.

The design now drawn, in its package, simulated on the schematic (``make schematic-view``:
every bench but amplify at tt, ss_hot, ss_cold and ff_cold through ``build/schematic.toml``,
no mismatch samples) and on the merged extraction (``signoff run signoff/spirx.toml``), both
on 2026-12-24, on the drawn transformer's values after the full ``make transformer-solve``.
Each row is shown at tt and at the corner where the extracted figure is worst (for S12, tt and
ss_hot, which differ by 0.01 dB). Every row of the specification is met on both views. The
project row ``s11_bandwidth`` is met on the extraction (12.02 % at ss_cold) and missed on the
schematic (11.92 %), and the stretch row ``nf_typical`` is missed on both.

.. list-table::
   :header-rows: 1

   * - Row
     - Corner
     - Schematic
     - Extracted
     - Moved
   * - S21 at 2.44 GHz (dB)
     - tt / ss_cold
     - 13.78 / 11.76
     - 14.41 / 12.38
     - +0.64 / +0.62
   * - S21 in band, least (dB)
     - tt / ss_cold
     - 13.52 / 11.47
     - 14.15 / 12.07
     - +0.62 / +0.61
   * - S11 in band, greatest (dB)
     - tt / ss_hot
     - -17.04 / -13.04
     - -17.75 / -14.20
     - -0.72 / -1.16
   * - S11 under -10 dB, width (%)
     - tt / ss_cold
     - 12.48 / 11.92
     - 12.58 / 12.02
     - +0.10 / +0.10
   * - S11 from 2.36 to 2.52 GHz, greatest (dB)
     - tt / ss_hot
     - -13.01 / -10.32
     - -13.42 / -11.11
     - -0.41 / -0.79
   * - S12 in band, greatest (dB)
     - tt / ss_hot
     - -48.30 / -48.30
     - -49.42 / -49.43
     - -1.13 / -1.13
   * - S12 below S12 at k = 0 (dB)
     - tt / ff_cold
     - 13.50 / 12.82
     - 10.93 / 10.38
     - -2.57 / -2.44
   * - Mu, least
     - tt / ss_cold
     - 1.128 / 1.092
     - 1.020 / 1.017
     - -0.108 / -0.075
   * - Noise figure in band, greatest (dB)
     - tt / ss_hot
     - 3.79 / 4.41
     - 3.56 / 4.15
     - -0.23 / -0.26
   * - Supply tone against RF tone (dB)
     - tt / ss_hot
     - -35.31 / -36.50
     - -51.20 / -42.45
     - -15.89 / -5.95
   * - Gain change at -25 dBm (dB)
     - tt / ss_hot
     - -0.060 / -0.074
     - -0.086 / -0.101
     - -0.03 / -0.03
   * - Ringdown (mV)
     - tt / ss_cold
     - 0.0283 / 0.0553
     - 0.0280 / 0.0553
     - -0.00 / +0.00
   * - Model S21 error (dB)
     - tt / ff_cold
     - 0.0244 / 0.0249
     - 0.0140 / 0.0159
     - -0.01 / -0.01
   * - Start from the zero state, slowest (us)
     - tt / ss_hot
     - 0.52 / 0.71
     - 0.51 / 0.72
     - -0.01 / +0.01

- **The two views now centre the match together.** Before the smaller Cin the extraction
  lowered the match's centre by about 10 %. The S11 band now runs from 2.31 to 2.62 GHz at tt
  on both views, because the input's wiring is a smaller share of the gate's capacitance.
- **The extraction costs the neutralisation about 2.5 dB.** On the schematic the S12 drop is
  12.8 to 14.7 dB, on the extraction 10.4 to 12.0 dB. The wiring that remains (the gate's
  32 fF to vss, Cin's 31 fF to vss_stage and the output's 51 fF to vdd) still lets the bonds'
  bounce into the gate (see "Neutralisation on the drawn core"). Before this work the cost was
  about 7 dB.
- **The start-up rows run on both views.** The bench places spirx_core itself in each copy,
  because signoff maps a schematic name such as ``xcore_ramp.xbias.sense`` onto the
  extraction only below a cell placed in the deck. Extracted names in ``.ic`` are only a
  warning on the schematic and are ignored, and an E-source on one makes a floating node.

Drawn transformer
-----------------

``layout/transformer.py`` draws the transformer at the design's L1 and L2. The primary (drain
coil) is three turns of 10 um TopMetal2 at 2 um spacing, 164 um outside, stepping inward at
the bottom. The secondary (source coil) is one 12 um turn of TopMetal1, 116 um on its
centreline, under the gap between the primary's middle and inner turns. The primary's inner
end returns on a TopMetal1 underpass, which drops to Metal5 and Metal4 where it crosses the
secondary, and comes up to TopMetal2 beside d1. The secondary opens at the lower left, next to
the underpass. All four ports leave the bottom edge, each winding's two leads 2 um apart, so
that a lumped port can bridge them. The drawing is clean under the kit's KLayout DRC decks
(``make transformer-drc``). signoff cannot check it, which ``signoff/pending`` records.

``make transformer-solve`` solves the drawing twice. PyPEEC, on 0.5 um voxels at 2.44 GHz,
gives the windings' impedance matrix with skin and proximity effect (L1, L2, M, k, R1, R2).
Palace, on a gmsh mesh of order 2 with 2 um on the metal, gives Q1 and Q2 with the substrate's
loss and the self-resonance from a driven run with lumped ports, and C1, C2 and Cm from an
electrostatic run. The lumped model takes L1 and L2 from PyPEEC and Q2, C1, C2 and Cm from
Palace, through the generated ``lumped/transformer_drawn.sp``. It keeps the specification's
Q1 of 10 and k of -0.7.

The solves of the drawing (``lumped/transformer_drawn.sp`` records the runs):

.. list-table::
   :header-rows: 1

   * - Solver
     - L1 (nH)
     - L2 (nH)
     - k
     - Q1
     - Q2
     - C1, C2, Cm (fF)
     - Self-resonance
   * - PyPEEC, 0.5 um voxels
     - 1.760
     - 0.257
     - -0.682
     - 8.24
     - 3.88
     - not solved
     - not solved
   * - PyPEEC, 1 um voxels
     - 1.764
     - 0.259
     - -0.668
     - 7.92
     - 3.99
     - not solved
     - not solved
   * - Palace, 2 um mesh, order 2
     - 1.918
     - 0.279
     - -0.702
     - 7.84
     - 3.64
     - 68.0, 39.1, 112.1
     - 24.6 GHz

- **The two solvers differ by 9 % on L1 and 8 % on L2, more than the 5 % aimed at.** Palace
  draws each metal as a sheet of zero thickness, which carries the current in one plane and
  has a higher self-inductance than a 3 um (TopMetal2) or 2 um (TopMetal1) bar, and it has no
  skin effect inside the metal. Its lumped ports also bridge the 2 um gap between the leads,
  which PyPEEC's open terminals do not. The tool notes' trial saw the same order of difference.
  The lumped model takes L1 and L2 from PyPEEC, which keeps the metal's thickness.
- **Palace's adaptive sweep did not converge in time.** On the drawing, its sweep from 1 to 40
  GHz spent over 30 minutes on the second port, and one GMRES solve stopped at a residual of
  2.8e-5 against 1e-6, which the solve treats as a failure. The target uses full solves every
  2 GHz instead, with GMRES allowed 1000 iterations. A first sweep to 18 GHz found Im Z11 still
  rising (29 ohm at 2.44 GHz, 432 ohm at 18 GHz) and stopped before the electrostatic step, so
  the sweep now runs from 4 to 32 GHz. Im Z11 changes sign between 24 and 26 GHz, and the zero
  of f Im(1/Z11), interpolated in f squared, is at 24.6 GHz.
- **The lumped model's capacitances are a share of the electrostatic ones.** Placed at the
  terminals as the model places them, C1 68 fF, C2 39 fF and Cm 112 fF would give Eq. (1) a
  self-resonance near 7.5 GHz with k = -0.7, far below the driven solve's. The capacitance lies
  along the windings, and the secondary sits under the primary's two inner turns, whose
  voltage is a fraction of d1's. The model takes 0.092 of each, the share that puts Eq. (1)'s
  self-resonance with the drawn k at the driven solve's 24.6 GHz. A first solve that stopped
  at 18 GHz gave a share of 0.17 (18 GHz as a lower bound). Against it, the smaller share lowers
  the worst S21 of ``signoff run`` from 12.49 to 12.38 dB (ss_cold) and the worst
  ``s11_bandwidth`` from 12.13 to 12.02 %, raises the worst noise figure from 4.12 to 4.15 dB
  (ss_hot), and leaves the worst S12 drop at 10.38 dB (ff_cold). Placing the whole capacitance at
  the terminals was tried in the exploration decks: the S12 drop at ff_cold fell by about
  0.2 dB with Cm of 100 fF.
- **The datasheet's plots did not follow the transformer.** Their run stamps depended on the
  benches, the configuration and the extraction, but not on ``lumped/``, so after the solve
  wrote new values ``make datasheet-plots`` would have kept the old runs. The stamps now
  depend on ``lumped/*.sp``, and the plots, records and user figures were rerun.
- **The recorded run takes 50 minutes.** ``make transformer-solve`` on 2026-12-24, with nothing
  else running: Palace's driven sweep 2989 s (5.8 GB at its peak, four MPI ranks), the
  electrostatic run 15 s, and beside them PyPEEC's 0.5 um solve on four threads, 53 minutes of
  its own clock, most of it in the factorisation. The 1 um solve for the regression test
  follows in about 30 s. An earlier run of the target, beside a CI run, was stopped after its
  fine PyPEEC solve had not finished its first winding in 27 minutes.

- **Every row holds on Palace's inductances too.** ``make drawn-transformer`` now runs twice,
  on PyPEEC's L1 and L2 and on Palace's (``--at l1=... --at l2=...``), because the two differ by
  9 %. The lumped model's include of ``transformer_drawn.sp`` moved outside the subcircuit for
  this, because a ``.param`` inside the subcircuit hides the run's global one. On 2026-12-24 (extracted, in the package, the drawing's k and Q1) every row
  holds on both but the S11 band (9.44 % and 9.38 %); the S12 drop is 13.25 and 11.36 dB at
  ff_cold, S22 -10.21 and -11.12 dB and the model's S12 drop 11.74 and 10.04 dB. Moving the
  include broke the two patches of ``coupling_sign_flipped``, whose context it changed, and
  signoff reported both faults as errors until the patch was made again from the file.
- **With the mode switches drawn, the model's S12 drop misses on Palace's inductances.**
  ``make drawn-transformer`` again on 2026-12-24, after the switches were drawn and the match
  moved to 10.6 nH and 1.225 pF: every row of the specification holds on both solvers' L1 and
  L2 (S12 drop 12.51 and 10.63 dB at ff_cold, S21 11.54 and 11.41 dB at ss_cold), but the model's
  S12 drop is 9.18 dB on Palace's, against 10 dB, and 10.92 dB on PyPEEC's. The transistors'
  drop on Palace's values, 10.63 dB, is itself 0.7 dB lower than before the switches. This is a
  recorded run outside CI and is not mended here.

Geometries tried
~~~~~~~~~~~~~~~~

The search ran PyPEEC on 1 um voxels at 2.44 GHz, without the substrate, on earlier versions
of the drawing (45 degree steps between turns, and the voxel layers rounded from the bottom,
which left TopMetal1 one voxel thick). The figures rank the geometries and are not the
drawing's. The helical rows were solved later (2026-12-24) with the solve script as it is now. Every row is three turns of TopMetal2 at 2 um spacing over one TopMetal1 turn
(stacked) unless it says otherwise. The overlap is the area of TopMetal1 under TopMetal2,
which sets most of Cm.

.. list-table::
   :header-rows: 1

   * - Geometry (outside, primary track, secondary centreline and track, um)
     - L1 (nH)
     - L2 (nH)
     - k
     - Q1
     - Q2
     - Overlap (um2)
   * - 170, 10; under the middle turn, 136, 10
     - 1.91
     - 0.343
     - -0.705
     - 8.8
     - 3.8
     - 5880
   * - 170, 8; under the middle turn, 140, 8
     - 2.22
     - 0.384
     - -0.702
     - 8.9
     - 3.6
     - 4330
   * - 170, 10; between the outer and middle turns, 148, 6
     - 1.92
     - 0.426
     - -0.666
     - 9.0
     - 2.9
     - 2740
   * - 170, 10; between the outer and middle turns, 148, 4
     - 1.92
     - 0.469
     - -0.638
     - 9.1
     - 2.2
     - 1580
   * - 165, 10; under the inner turn, 107, 10
     - 1.79
     - 0.263
     - -0.595
     - 8.2
     - 3.8
     - 4930
   * - 165, 10; under the inner turn, 107, 8
     - 1.80
     - 0.283
     - -0.578
     - 8.4
     - 3.4
     - 4050
   * - 170, 12; under the inner turn, 102, 10
     - 1.64
     - 0.250
     - -0.566
     - 8.3
     - 3.6
     - 4880
   * - 165, 10; between the middle and inner turns, 119, 10
     - 1.80
     - 0.288
     - -0.664
     - 8.3
     - 3.7
     - 4420
   * - 165, 10; between the middle and inner turns, 119, 12
     - 1.79
     - 0.271
     - -0.681
     - 8.1
     - 4.1
     - 5390
   * - 164, 10; between the middle and inner turns, 116, 12 (drawn)
     - 1.77
     - 0.264
     - -0.670
     - 8.0
     - 4.1
     - 5280
   * - 175, 10 at 6 um spacing; between the middle and inner turns, 117, 10
     - 1.71
     - 0.286
     - -0.613
     - 8.2
     - 3.6
     - 2610
   * - 175, 10 at 6 um spacing; between the middle and inner turns, 117, 14
     - 1.69
     - 0.255
     - -0.646
     - 7.8
     - 4.3
     - 4490
   * - 170, 10 at 4 um spacing; between the middle and inner turns, 116, 10
     - 1.75
     - 0.282
     - -0.630
     - 8.3
     - 3.6
     - 3440
   * - four turns, 150, 8; between the second and third turns, 112, 10
     - 2.44
     - 0.267
     - -0.677
     - 8.5
     - 3.6
     - 4110
   * - four turns, 135, 8; between the second and third turns, 97, 10
     - 1.95
     - 0.223
     - -0.655
     - 7.6
     - 3.4
     - 3630
   * - drawn, with the outer turn doubled on TopMetal1
     - 1.72
     - 0.264
     - -0.681
     - 8.2
     - 4.0
     - (same net)
   * - interleaved: secondary of 8 um on TopMetal2 between the middle and inner turns, 164
     - 1.50
     - 0.260
     - -0.592
     - 8.6
     - 3.2
     - 0
   * - interleaved, the primary's turns doubled on TopMetal1, 164
     - 1.40
     - 0.255
     - -0.600
     - 9.0
     - 3.0
     - 0
   * - interleaved, the primary's turns doubled on TopMetal1, 180
     - 1.69
     - 0.300
     - -0.623
     - 9.9
     - 3.2
     - 0
   * - helical: primary one turn of TopMetal2 over one of TopMetal1 in series, 180, 10; secondary on Metal5, 150, 10
     - 1.51
     - 0.395
     - -0.615
     - 8.3
     - 1.1
     - not computed
   * - helical, 180, 10; secondary on Metal5, 130, 10
     - 1.51
     - 0.342
     - -0.414
     - 8.7
     - 1.0
     - not computed
   * - helical, 200, 10; secondary on Metal5, 150, 10
     - 1.76
     - 0.408
     - -0.434
     - 9.1
     - 1.1
     - not computed
   * - helical, 200, 14; secondary on Metal5, 150, 14
     - 1.55
     - 0.363
     - -0.515
     - 9.4
     - 1.4
     - not computed
   * - helical, 200, 10; secondary on Metal5, 170, 8
     - 1.76
     - 0.493
     - -0.610
     - 9.1
     - 0.9
     - not computed
   * - helical, 200, 10; secondary on Metal5, 180, 10
     - 1.76
     - 0.492
     - -0.755
     - 8.7
     - 1.1
     - not computed
   * - helical, 200, 10; secondary on Metal5, 190, 10
     - 1.76
     - 0.531
     - -0.805
     - 9.3
     - 1.2
     - not computed

What the search showed:

- **k and Cm move together.** The secondary couples best where it lies under the primary's
  current, which is also where it overlaps the primary. Moving it from under the middle turn
  to under a gap, or spacing the turns out, lowers both. The drawn geometry keeps abs(k) near
  0.68 with about 5300 um2 of overlap.
- **L2 pins the secondary's size.** Under the middle turn the secondary is too large
  (0.34 nH or more); under the inner turn L2 is right but abs(k) falls to 0.57 to 0.60. The
  gap between the two inner turns, with a 12 um track, gives both.
- **Q1 of 10 is not reached in a stacked pair at this size.** The primary's 3.3 ohm at
  2.44 GHz is about 1.7 times its DC resistance, from skin and proximity effect in 10 um
  tracks. A wider track raises the outside for the same L1 and moves the secondary with it.
  Doubling the outer turn on TopMetal1 (the only turn with no secondary under it) gave Q1 8.2
  against 8.0. The interleaved form with the primary doubled on TopMetal1 reached Q1 9.9 at
  180 um, but abs(k) of 0.62 and 0.30 nH of L2, and the reference paper's remark that a
  single-turn interleaved secondary couples less held here.
- **A helical primary raises Q1 but leaves no good place for the secondary.** The helical
  rows wind the primary once round on TopMetal2 and once round beneath it on TopMetal1, joined
  by TopVia2, so both turns carry the current the same way and no underpass is needed. At
  200 um outside it reaches the design's L1 with Q1 of 8.7 to 9.4, against 7.9 for the drawn
  spiral in the regression test's 1 um solve. The secondary can then lie only on Metal5, whose sheet resistance
  is eight times TopMetal2's: Q2 is 0.9 to 1.4. Under the primary's track it couples at 0.76
  to 0.81, but its L2 of about 0.5 nH gives a turns ratio near 1.9 against the design's 2.6;
  moved inward to a smaller L2 it couples at 0.41 to 0.62. The helical transformers of "High
  Performance 3-D Helical RF Transformers" stack more levels of thick metal than SG13G2's two.
  Variants with the secondary on Metal5 and Metal4 in parallel failed PyPEEC's insulation
  check on 1 um voxels (the 0.85 um between Metal5 and TopMetal1 vanished in the rounding) and
  were not solved.
- The interleaved and helical rows came from exploration drawings outside the repository,
  solved the same way; they are not kept.

Drawing faults found by the solver:

- **45 degree steps shorted the turns.** The first spiral stepped inward by 45 degree jogs
  stacked one pitch apart. Parallel 45 degree jogs one pitch apart in y are only 0.71 pitch
  apart, so the turns touched, and PyPEEC gave 0.56 nH for three turns. The steps are now
  square, each one pitch left of the one outside it.
- **A secondary's leads outside its ring.** With the secondary moved under the inner turn,
  its leads stayed at a fixed x outside the smaller ring and joined it at a corner, which
  shorted it to the underpass (L2 of 0.025 nH, k near zero). The leads now sit just left of
  the underpass, wherever the ring is.
- **Voxel layers rounded from the bottom thinned TopMetal1.** The thin levels under
  TopMetal1 (Metal4, Via4, Metal5, TopVia1) each took at least one voxel, which pushed
  TopMetal1 up and cut it to one voxel on the 1 um grid. The layers are now rounded from the
  top down, so that TopMetal2, TopVia2 and TopMetal1 keep their heights and the thin levels
  give way (``tests/test_transformer_solve.py``).
- **PyPEEC on 0.5 um voxels takes 20 minutes and 5.9 GB alone, 53 minutes beside Palace.** SuperLU factorises a sparse matrix
  of about 510,000 rows once for each winding. The PARDISO solver that PyPEEC can use did not
  install from PyPI (no wheel for this Python). The solve runs beside Palace's.

Model
-----

The model (``spirx/model.py``) solves the amplifier as a nodal network at each frequency.
Its reference is the board's ground, so vss, vss_stage, vss_buf, vdd and vdd_stage are
nodes, and the supply bond and the four pad bonds are branches with the values of
``lumped/package.sp``. M1 (gm, gmb, gds and its capacitances from the kit's operating
point, bulk on vss) and the coupled coils (drain to vdd_stage, source to vss_stage) are
written from their equations. Every other part enters as the admittance matrix that the
model bench (``spirx/model_bench.py``) measures at its ports, cut from the core's netlist
and held at the whole amplifier's operating point at the same corner. Each block keeps
every core net that it touches as a port, ground nets included, and the bench fails a
block whose port currents do not sum to zero. The nonlinearity of M1 and of the buffer's
device comes from DC sweeps of each device alone at its bias.

The model and the transistors agree as follows on the extraction of the drawn core in its
package, each cell giving the model's figure and then the transistors' at 2.44 GHz
(``signoff sim signoff/spirx.toml model --corner tt,ss_hot,ss_cold,ff_cold --samples 0``,
2026-12-23). On the schematic view the S21 error was 0.025 to 0.027 dB before the retune.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - S21 (dB)
     - 14.43 / 14.41
     - 13.74 / 13.72
     - 12.50 / 12.47
     - 14.62 / 14.60
   * - S21 error (dB)
     - 0.025
     - 0.024
     - 0.024
     - 0.026
   * - S12 (dB)
     - -48.12 / -47.88
     - -48.04 / -47.79
     - -48.64 / -48.37
     - -48.31 / -48.07
   * - Noise figure at 2.44 GHz (dB)
     - 3.06 / 3.06
     - 3.50 / 3.52
     - 3.03 / 3.03
     - 2.76 / 2.75
   * - Supply tone against RF tone (dB)
     - -33.64 / -33.63
     - -33.08 / -33.05
     - -32.63 / -32.58
     - -33.70 / -33.70

- **The first block cuts floated vss.** A block cut from the flat extraction kept the
  core's vss as a net of its own, so the buffer's source and the decap floated, and the
  model gave -1.1 dB of S21 against 17.58 dB in transistors (``signoff sim`` model at tt).
  Each cut then tied vss to the global ground, which held until the grounds were split.
- **pbias held to vdd put the model 0.3 dB high.** The first cut drove the buffer's and
  the gate feed's pbias from vdd, on the grounds that the 2.4 pF of xcdec shorts it at
  2.44 GHz. The model read S21 0.25 to 0.34 dB above the transistors at the four corners
  and S22 0.7 dB off, because the buffer's load couples its output into pbias through
  its own Cgd, and pbias is not a short. The bias is now a block of its own and pbias a
  node of the model, and the error fell to 0.03 dB at every corner.
- **The transistors' supply ratio read 6 dB low.** The bench divided the supply's output
  by twice the RF output, as for S21, and printed -40.6 dB at tt against the supply
  bench's -34.6 dB. It now divides by the RF output itself.
- **The model drops the floating wiring.** Magic's extraction keeps seven floating nets
  (fill and unconnected metal), each with 1e15 ohm to ground. Their capacitors, under
  1 fF on any node of the model, are left out, and the bench counts them in its
  parameter file.
- **The planted fault cex_short_of_fingers no longer showed in S12.** In the package the
  clean design's S12 drop is already under 10 dB, so the fault could not turn the row
  ``model_s12_neutralised`` from met to missed. Cex is also no longer sized for the
  textbook null (the model's (Cgs + Cex)/Cgd is 4.9 to 5.5 against n/abs(k) of 2.6), so a
  Cex of a third of its fingers moves the input's resonance instead: S11 at 2.44 GHz rises to
  -4.0 to -5.9 dB at the four corners (sparam deck on the extraction with Cex edited). The
  fault, now 9 of 28 fingers, is judged by the project row ``model_s11``, the model's S11 at
  2.44 GHz, which the model bench measures from the patched extraction. The fault
  ``coupling_sign_flipped`` moved from the S12 drop to ``mu``, which it drives to -1.1 to
  -1.3 at the four corners (S11 +1.0 to +1.9 dB).
- **Cin's two plates and wiring between blocks stopped the bench.** The partition expected
  one input capacitor, and a few wires of 2 fF or less join the bias's inner nets to the
  buffer's or to a node that is not the block's port, which would cut a block in two. The
  bench now takes every plate of Cin, and leaves such wires out, recording their total in
  the parameter file.
- **The package and the split grounds broke the model.** Once every bench put the
  amplifier in its package, the model bench stopped at the core's nine ports, and the
  model still joined vss to an ideal ground and took the supply's 1 nH and 0.5 ohm from
  constants. The model now stamps the bonds between its ground and supply nodes and the
  board, every cut keeps its ground nets as ports, and the stage's supply filter (xrfilt
  and its six plates) is a block of its own. The package is not a small correction. With
  ideal grounds the model's S21 moves by -0.27 dB, S11 by +1.3 dB, S12 by +2.4 dB and the
  supply ratio by -21 dB at tt. The bonds' resistances add 0.02 dB of noise figure.
- **The model bench could not read the schematic.** On the schematic view signoff hands a
  command bench the hierarchical cells, and the partition expected the flat extraction.
  The bench now expands the project's subcircuits itself and keeps the kit's devices. It
  names an inner net as Magic does (xbias_sense for the net sense of xbias), so the same
  partition serves both views. The flattened core gives the same S21 (14.006 dB), noise
  figure (3.048 dB) and supply ratio (-28.73 dB) at tt as the sparam, noise and supply
  benches on the schematic.
- **What the model leaves out.** The buffer's two short-circuit noise currents are taken
  as uncorrelated and return to the board's ground, the gate feed, bias and decap make the
  thermal noise of their real part (4kT Re Y at the circuit's temperature), and M1's
  induced gate noise is left out. The buffer sets about 1 dB of the noise figure at tt, so
  the return matters. Through vss_buf the model would read 0.09 dB lower, and through vdd
  0.06 dB higher. The model's noise figure reads 0.03 to 0.06 dB under the transistors'
  on the schematic. Compression uses the describing function of each device's DC sweep at
  one tone. M1 keeps its gate and source DC, and the buffer keeps its mean current, which
  its pMOS load fixes.
- **The model's intercept was 5 to 12 dB above the transistors'.** Its Volterra terms held
  each device's gate voltage alone (g2 and g3), with the buffer's absolute gate voltage as its
  control. The two-tone bench on the extraction gave -4.6 to -5.7 dBm where the model gave
  -0.1 to +6.8 dBm. Each of M1, the buffer's nMOS and its pMOS load is now a power series in
  vgs and vds to third order, fitted to a DC grid of plus and minus 60 mV of vgs and 100 mV of
  vds about its bias (the peak swings of two -30 dBm tones), and the buffer's control is its
  gate less vss_buf, which bounces on its bond. The cross terms do most of the work: with the
  vgs terms alone the model read -0.7 dBm at tt against -4.6 dBm with all of them. M1 matters
  too, because its products partly cancel the buffer's. The model now reads 0.8 to 1.2 dB
  above the bench at every corner (``make records``, 2026-12-24).
- **M1's grid did not fit to fifth order.** The model bench stopped on a misfit of 2.9e-8 A
  over a 2.6 mA range, because M1 sits near weak inversion and its higher orders are strong
  over 60 mV. The grids are now fitted to seventh order, and the third-order terms are read
  from that fit.

Margins over the spread
-----------------------

The match's Lg and Cp are off the chip, and a downbond's inductance is known to some tens of
per cent. We judge S11, the S12 drop, S21 and mu over eight spread cases at every corner: Lg
and Cp each 3 % high or low, each combination with every ground bond at 0.4 and at 0.6 nH.
``benches/spread.sp`` runs the eight cases in one deck (alterparam on the global factors
``lg_spread``, ``cp_spread`` and ``lbond``, then reset), and ``spirx/post.py`` keeps the worst
case of each figure and its number. The package now holds six ground pads in a row with each
bond coupled to its neighbours by 0.3, the supply's bond included.

- **One uncoupled bond in the source's return set the neutralisation.** On the landed design
  with its four uncoupled pads, every ground bond at 0.6 nH took the S12 drop to 8.90 dB and
  Lg 3 % high took it to 9.91 dB at ff_cold. Cex was sized for the source coil in series with
  its 0.5 nH bond, so the bond's spread moved the cancellation. Three vss_stage pads side by
  side (coupled by 0.3 to each other) leave about 0.23 nH, so the same spread moves the drop
  by less. With the old match the drop over the spread was 10.48 dB or more at every corner
  (``signoff sim ... sparam spread``, four corners, 2026-12-24, extraction).
- **The new pads moved the match up.** The lower bond in the source's return raised the
  input's resonance. With the old Lg of 9.62 nH the guard band's S11 was -8.86 dB at ss_hot and
  the spread's S11 -8.37 dB. ``make retune`` (``spirx/retune.py``) searched Lg and Cp over the
  eight cases at the four corners, 75 candidates in two runs on 2026-12-24, for the largest
  least margin of the guard band, the band's width, the nominal S12 drop against an aim of
  12 dB, and the spread rows. It chose Lg 9.9 nH and Cp 1.3 pF for the earlier buffer. The S12 drop and the spread's
  S11 pull against each other through Lg, so their margins end up near each other: the drop
  over the spread was 10.06 dB at ff_cold and the spread's S11 -10.15 dB at ss_hot. The new
  buffer needed Lg of 10.8 nH (below).
- **Cex and Ct were held.** signoff takes only an extraction that matches its schematic, so a
  copy of the extraction with another Cex was refused ("is not an extraction of this cell"),
  and each step of such a search needs a redrawn core. The search is on the match alone, and
  the S12 drop's margin over the spread is what Cex could still buy.
- **Coupled bonds took mu under 1 with the earlier buffer.** With the bonds coupled, mu fell
  from 1.017 to 0.970 at ss_cold, with S22 above 0 dB near 8.9 GHz and from 18 to 20 GHz. It
  stayed under 1 with the couplings of vss_buf, of vss_stage or of the supply removed one at a
  time, and with one vss_stage pad in place of three (0.986), so no pad order that keeps vss
  between vss_stage and both vss_buf and the supply restored it. The current-reuse buffer
  holds mu at 1.033 or more.
- **vss_buf beside vss_stage.** ``make pad-order`` runs the sparam, spread and supply benches
  with vss_buf on pad 4 beside vss_stage's pad 3. On the earlier buffer (Lg 9.9 nH) the guard
  band's S11 missed at ss_hot (-9.25 dB) and the band at ss_cold (11.99 %), and the S12 drop
  moved by under 0.4 dB. On the current-reuse buffer after the retune of Ct, Rf and Cg
  (2026-12-24) the S12 drop falls from 12.94 to 8.48 dB at worst, against the specification's
  10 dB, and to 7.33 dB over the spread, the band from 9.23 to 7.72 %, S11 over the spread to
  -8.85 dB, the guard band's S11 to -9.71 dB at ss_cold, S22 to -9.14 dB and the supply tone
  ratio from -23.0 to -20.8 dB, while S21 rises by about 0.7 dB. The output stage's return then shares its bounce
  with the source's, a loop from the output to the input. The stated order keeps a vss pad
  between them.
- **The supply's neighbour matters.** With the supply pad beside vss_buf the supply tone ratio
  was -20.0 dB at tt, and -25.9 dB beside vss. vss_buf carries the output stage's source,
  so the supply's current induces its tone straight into the output.

Noise budget
------------

The noise figure at 2.44 GHz at tt, 2.86 dB, split by contributor from ngspice's noise of
each device (``make noise-budget``, 2026-12-24, extracted, with the mode switches drawn and the
match at 10.6 nH and 1.225 pF; after the retune of Ct, Rf and Cg and before the switches it
was 2.80 dB).
The shares are of the noise that the amplifier and its package make, and the added figure of
each row is the rise in NF when it joins the rows above it.

.. list-table::
   :header-rows: 1

   * - Contributor
     - Share (%)
     - NF added (dB)
   * - Input match's loss (Lg's series resistance)
     - 45.4
     - 1.53
   * - M1
     - 19.4
     - 0.52
   * - Cex's channel
     - 4.2
     - 0.10
   * - Transformer, secondary's loss
     - 1.9
     - 0.05
   * - Transformer, primary's loss
     - 5.7
     - 0.14
   * - Gate feed (rhigh and mirror)
     - 4.0
     - 0.09
   * - Rd
     - 0.6
     - 0.01
   * - Buffer (both devices, Rf, Cc)
     - 17.8
     - 0.39
   * - The rest
     - 1.2
     - 0.03

``spirx/noise_budget.py`` runs a copy of the noise bench that keeps every device's noise,
assigns each device to a contributor by its nets in the run's netlist, and fails unless the
contributions add up to the bench's own figure within 0.05 dB (here exactly). With the earlier
5 mA buffer the figure was 3.58 dB, and that buffer with its gate stopper made 39 % of the
noise (its load pMOS 15.8 %, its stopper 12.7 % and its nMOS 10.3 %), more than M1. The
current-reuse buffer has no stopper and made 14 %; with Rf lowered to 215 ohm it makes 18 %,
Rf alone 9.6 %. The stretch row's 3.5 dB at tt is met, and the aim of 3.0 dB at every corner is
not: the noise bench gives 3.42 dB at ss_hot (``signoff run``, 2026-12-24). The gate feed's
share rose from 3.3 to 4.0 % with the low-gain gate shunt's rhigh, which hangs on the gate
through the off switch; the largest gate-feed device is still xrgate (3.2 %).
Lg's loss is the largest share left, which a larger gate capacitance or a higher real part at
the gate would shrink.

- **The noise budget stopped reading M1 once the modes were drawn.** The new extraction lists
  M1 with its source first, and the budget looked for M1 by its drain, gate and source in that
  order. It now takes either order.

A matched output at less power
------------------------------

The buffer is now the current-reuse stage of "The matched buffer at half the current" above.
In the coupled package, with Ct, Rf, Cg and the match from ``make retune``, it meets S22, the
power rows, mu, the noise figure and the spread rows, but the input's band is 9.2 % against
12 %. Each attempt below ran on 2026-12-24 in the coupled package at the four corners without
mismatch, on its own extraction (``signoff sim``) unless it says copies of the extraction, and
``benches/buffer_block.sp`` characterises each buffer alone.

- **Coupled bonds took mu under 1 with the earlier buffer.** With the landed 5 mA buffer (Rf
  7.3 kohm, 25 ohm gate stopper) and the bonds coupled, mu was 0.970 at ss_cold, with S22 just
  above 0 dB near 8.9 GHz and from 18 to 20 GHz. A 40 ohm gate stopper took it to 0.992, and a
  67 ohm one to 1.007, but then the noise figure was 4.79 dB at ss_hot, against the
  specification's 4.5 dB, and the S12 drop over the spread 9.42 dB. The stopper's noise sits
  ahead of the buffer's gain and already made 12.7 % of the output noise at 25 ohm (``make
  noise-budget`` on that design).
- **The current-reuse buffer, alone.** ``benches/buffer_block.sp`` drives the buffer from the
  tank's impedance with the buffer cut (182 ohm in parallel with 4.74 nH at ss_cold, 162 ohm
  and 4.28 nH at ff_cold), schematic:

  .. list-table::
     :header-rows: 1

     * - Buffer alone (schematic)
       - earlier, ss_cold
       - now, ss_cold
       - earlier, ff_cold
       - now, ff_cold
     * - Current (mA)
       - 3.34
       - 1.56
       - 5.65
       - 2.62
     * - gm of the nMOS and of the pMOS (mS)
       - 33.1 and 26.5 (load)
       - 25.4 and 12.5
       - 46.0 and 36.7 (load)
       - 35.6 and 17.1
     * - Vds - Vdsat of the nMOS and of the pMOS (mV)
       - 392 and 289
       - 443 and 297
       - 213 and 623
       - 346 and 568
     * - Gain from the tank to 50 ohm (dB)
       - 1.13
       - 0.81
       - 2.88
       - 2.88
     * - S22 at 2.44 GHz (dB)
       - -2.42
       - -12.12
       - -3.91
       - -9.49

- **The coupled package took S22 and the S12 drop.** With Cex at 48 fingers and Lg 9.9 nH the
  new buffer gave S22 of -7.8 to -8.4 dB (it was -10.3 to -11.2 dB with the uncoupled pads),
  the S12 drop 8.3 to 9.0 dB against the specification's 10 dB, and the S11 band 9.3 to
  11.4 %. Both devices carry the signal current, so it returns through vss_buf's bond, which
  couples to the vss bonds beside it, and through the supply. The low Rf and the large Cc also
  load the tank, and the gate's real part, which the in-phase part of the mutual term sets,
  falls with the tank's impedance.
- **Cex of 40 fingers restored the drop.** 64 fingers gave 3.0 dB at ss_cold and 40 fingers
  10.75 dB or more at every corner (``signoff run``). 36 fingers, and Ct of 18 um, shorted the
  buffer's drain to vdd in the drawing (LVS), because the stage's width moved the supply plates
  and the ports that the core's wiring meets.
- **The match alone gave neither the band nor the spread back.** ``spirx/retune.py`` searched Lg
  from 10.2 to 11.2 nH and Cp from 1.2 to 1.4 pF over the spread at the four corners (50
  candidates, then 47 about Lg 10.8 nH and Cp 1.3 pF, 2026-12-24). The band stayed near 9.3 % at
  ss_cold, and Lg 10.8 nH with Cp 1.3 pF left S11 over the spread at -9.36 dB and the S12 drop
  over the spread at 9.25 dB. That search scored each candidate by its least margin, so the
  band, which no candidate met, set every score. The score now counts the rows met first, then
  the least margin of those.
- **Ct now has a fixed room in the drawing.** The supply plates' spine sits where a 24.7 um Ct
  puts it (``CT_ROOM`` in ``layout/lna_stage.py``), so a smaller Ct leaves a gap and moves
  nothing else.
- **A smaller Ct, a lower Rf and a larger Cg gave S22 and the spread.** On copies of the
  extraction (2026-12-24, four corners) a smaller Ct lifts the tank above the band and deepens
  the neutralisation (Ct of 14 um gave an S12 drop of 15.2 dB or more), but raises S22. A lower Rf
  and a larger Cg bring S22 back at the cost of some S21. ``make retune`` now searches Lg, Cp,
  Ct, Rf and Cg together on copies of signoff's own decks for the extraction, with the drawn
  values edited in place (485 candidates in two rounds, 2026-12-24, ``build/runs/retune.csv``).
  It chose Lg 10.8 nH, Cp 1.175 pF, Ct of 20.5 um (0.64 pF), Rf of 1.4 um (215 ohm) and Cg of
  24 um (0.85 pF), with every row but the band met and 0.12 dB to spare on S11 over the spread.
  Drawn and extracted, it gives S22 of -10.35 dB, an S12 drop of 12.94 dB, 11.34 dB over the
  spread, S11 over the spread of -10.12 dB and S21 of 12.30 dB at worst (``signoff sim ...
  sparam spread``, four corners). Cg of 0.85 pF did not fit beside Cp, so Cp is now 36 by 44.5 um
  (2.4 pF, about four times the pMOS gate).
- **No value on the chip or the board gave the band back.** Each of these moved the band at
  ss_cold by under 1 % on copies of the extraction (2026-12-24): Ct from 12 to 28 um (9.2 to
  9.6 %), Cex from 40 to 52 fingers (up to 10.0 %, with the S12 drop at 7.8 dB), Rd from 0.5 to
  9 times its length, Rf from 1.2 to 5 um, Cin from 50 to 72 um, M1's current raised by 30 and
  57 % (9.9 %, with the power row lost), and every bond at 0.7 or 1.0 nH (11.1 %). The gate
  behind Cin shows 9.2 - j140 ohm at ss_cold, a Q of 15, and Lg's own loss at Q 15 is 11 ohm. We
  fitted other board matches to that impedance at the four corners (a shunt inductor at the
  port, a pi section, two L-sections in cascade, each inductor at Q 15, exploration script on
  the sparam bench's impedance, not committed). Two L-sections gave the most, 10.8 % at
  ss_cold, at 0.25 dB more loss. A single L-section reaches 12 % only with the gate's real part
  about 1.6 times as large, or with its reactance about 0.6 times as large and its real part
  1.3 times. ``s11_bandwidth`` stays in ``signoff/pending`` after these three attempts, at
  9.23 %.
- **The planted Cex fault could no longer be drawn.** With Cex at 40 fingers its row sets the
  stage's width, so the fault's 16 fingers narrowed the drawing and shorted the buffer's drain
  to vdd; signoff counted the failed build as no catch. The fault now draws Cex with 64
  fingers (``cex_extra_fingers``), which builds and takes the model's S11 at 2.44 GHz to
  -5.8 dB at ff_cold (scratch run, 2026-12-24).

Power-down and the low-gain mode
--------------------------------

Two static pins from the digital core set the mode. ``mode_drivers`` inverts them into
enable_b and lg_on, the only nets that reach the switches.

- **Power-down.** With enable low, xmhold holds pbias at vdd and xmnhold and xmshold hold nbias
  and the start-up's sense node at vss, which is the bias's zero state. xmpull takes its gate
  from enable_b, so it draws nothing while off and restarts the loop when enable rises, as after
  supply-up. xmfhold empties the gate feed's filter, so M1's gate follows to vss through xrgate
  and every wake starts from the same charge. The buffer's pMOS turns off with pbias. The
  damping MOS of the decoupling leaked 1.6 uA at tt through its gate, so a pMOS switch of
  240 um, whose channel is the 8 ohm of damping, now lets it float.
- **Low gain.** lg_on switches in two shunts. A 10 pF MIM and a 100 um nMOS from the drain to
  vss_stage take the drain's impedance down to about 6 - j6.5 ohm, so the gain falls by
  12.6 dB or more and the drain's swing with it. Part of the gate's real part comes back from
  the drain, so the shunt halves it, and a 2.2 kohm rhigh and a 4 um nMOS from the gate to the
  feed's filter put it back. Both ends of that shunt sit at the gate's DC, so the bias does not
  move and no mode change disturbs it.

The figures of ``signoff run signoff/spirx.toml`` (2026-12-24, extracted, in the package):

.. list-table::
   :header-rows: 1

   * - Row
     - Worst figure
     - At
   * - ``off_current``
     - 0.216 uA
     - tt
   * - ``off_current_corners``
     - 6.66 uA
     - ff_cold, 85 C
   * - ``wake_up``
     - 1.04 us
     - ss_cold
   * - ``wake_repeat``
     - 1.0 %
     - ff_cold
   * - ``gain_step``
     - 12.64 dB
     - ss_hot
   * - ``s11_low``
     - -10.52 dB
     - ss_cold
   * - ``mu_low``
     - 1.072
     - ss_cold
   * - ``compression_low``
     - +0.66 dB
     - ss_cold
   * - ``mode_change``
     - 0.0068 us (windows of 12 tone periods)
     - ss_cold
   * - ``model_s21_low``
     - 0.040 dB
     - ss_cold

Of the off current at tt, 0.19 uA (92 %) is the subthreshold current of xmndeg, the bias's
400 um degenerated nMOS, which sees the whole supply with pbias held at vdd. M1 draws 7 nA and
the damping switch 6 nA. At ff_cold and 85 C xmndeg draws 5.5 of 6.6 uA, M1 0.46 uA and the
damping switch 0.47 uA (``.op`` on copies of the schematic deck, 2026-12-24). The bench prints
the damping branch's share from a copy of the switch and the damping MOS of the same size on a
source of its own, whose switch follows the core's enable_b, because extraction renumbers the
core's devices. A fault inside the drawn branch does not show in that share.

- **A pMOS drain shunt lost its drive at -10 dBm.** The first low-gain shunt was a 300 um pMOS
  from the drain to vdd_stage. At -10 dBm M1's rectified current pulled vdd_stage from 1.0 to
  0.58 V, the switch's gate drive fell to 0.58 V and the gain rose 8.5 dB above its small-signal
  value (copies of the extracted compression deck at tt, 2026-12-24). The nMOS behind a MIM to
  vss_stage keeps 1.2 V on its gate whatever vdd_stage does; with it the gain changes by
  -0.5 dB at -10 dBm on the same copies.
- **The drain shunt alone left S11 at -10.6 dB.** It took the real part that the chip's input
  shows at 2.44 GHz from 11.5 to 5.6 ohm while its reactance stayed at -j138 ohm, and the S11
  band fell to 5.7 % at tt. The gate shunt adds 138^2 / 3.2 kohm, about 6 ohm, back; S11 in the
  low-gain mode is then -14.7 dB at tt and -10.5 dB at ss_cold.
- **The drawn switches moved the input match.** Room for the low-gain plates moved the stage up
  32 um, which lengthened the gate feed's run. The gate gained about 7 fF of wiring, 5.4 fF of
  it to vss_stage, and the drain about 34 fF. The guard band's S11 rose to -9.26 dB and S11 over
  the spread to -8.90 dB. With the gate's wiring set back to its earlier values on a copy of the
  extraction the guard band reached -9.99 dB, so the rest came from the switches' own
  capacitance. Searches of Lg and Cp (55 candidates of sparam, and of spread in 49 of them, at the
  four corners, with Ct moved from 18.5 to 21.5 um in 24) put the match at 10.6 nH and 1.225 pF, where S11
  over the spread is -10.07 dB at ss_hot. That margin, 0.07 dB, is the least of the design.
- **The model bench rejected the new core.** It read the core's ports as a fixed list and
  assigned every device to a block by its nets. The mode nets are now held at their operating
  point on the rail that drives them, so their current returns through the block's own port,
  and the drivers and the wiring of the mode nets are left out of the model, with their total
  recorded. The drain shunt is a block of its own. In the low-gain mode the bench measures the
  blocks again at that mode's operating point.
- **Two planted faults did not work as first written.** xmpull's gate left on vss changed the
  schematic alone, and ``make extracted`` stops on LVS before any bench runs. The via of the hold
  pad left out was not caught: off_current stayed at 0.22 uA at tt, because the floating gates of
  xmpull and xmshold rest where the pair stays off. The planted fault is now a strap that shorts
  the damping switch (1.85 uA at tt).
- **The planted Cex fault stopped building.** The feed's switches and the low-gain shunt were
  first placed at fixed coordinates. With the fault's 64 Cex fingers the stage widens, the bias
  and the buffer move right with the core's edge, and the filter's and xmlg's joins missed, so
  LVS stopped the fault's ``make extracted``. Both cells are now placed from the bias's and the
  buffer's left edges. The drawn core with 40 fingers is unchanged (the same polygons and the
  same extraction), and the fault again takes the model's S11 to -5.5 dB at ff_cold.
- **Two fault patches and a block bench lost their context.** ``startup_disabled`` and
  ``startup_left_on`` no longer applied once the bias's drawing and netlist changed, and were made
  again from the new files. The buffer's block bench placed cgm_bias with three pins.
- **The mode-change figure first had a settling loop of its own.** It read the last window
  outside 0.5 dB without interpolation, so every corner read one window, 0.0049 us, and it
  repeated what ``rf.settling_time`` already does for the wake-up and the amplify bench's
  settling. It now takes ``rf.settling_time``, with windows of 12 tone periods, and reads 0.0056
  to 0.0068 us (``signoff run``, 2026-12-24).
- **The wake-up bench costs 2.2 to 2.5 min of CPU a corner.** It judges the gain from a -40 dBm
  tone over two off-on cycles with ngspice's own step control. A maximum step of 10 ps, on
  longer cycles, gave the same wake times within 5 ns and took 7 min at tt.

Recorded runs outside CI
------------------------

These runs are made by ``make crossings`` and ``make aggressor-stopped``. The locked
corners cannot be added to, so ``make crossings`` writes ``build/crossings.toml``, which
includes ``signoff/spirx.toml`` and adds three corners at the crossings of the
specification's ranges (every bench but amplify, no mismatch samples). Slow and cold (ss,
1.08 V, -20 C) is the locked corner ss_cold.

.. list-table::
   :header-rows: 1

   * - Figure
     - fast_hot_low (ff, 1.08 V, 85 C, passives bcs)
     - slow_fast_passives (ss, 1.08 V, 85 C, passives bcs)
     - fast_slow_passives (ff, 1.32 V, -20 C, passives wcs)
   * - S21 at 2.44 GHz (dB)
     - 14.92 / 17.10 / 14.10
     - 14.47 / 16.57 / 13.32
     - 15.54 / 17.86 / 14.20
   * - S11 in band, greatest (dB)
     - -15.95 / -14.48 / -15.78
     - -11.84 / -13.25 / -14.62
     - -12.07 / -12.57 / -11.69
   * - S12 below S12 at k = 0 (dB)
     - 14.94 / 12.71 / 12.84
     - 14.18 / 12.28 / 14.31
     - 16.63 / 14.65 / 11.11
   * - Noise figure in band, greatest (dB)
     - 3.75 / 3.52 / 3.31
     - 3.78 / 3.53 / 3.38
     - 2.92 / 2.68 / 2.63
   * - Supply tone against RF tone (dB)
     - -32.0 / -33.3 / -23.3
     - -31.6 / -33.0 / -24.2
     - -35.1 / -36.2 / -23.2
   * - Gain change at -25 dBm (dB)
     - -0.16 / -0.28 / -0.09
     - -0.15 / -0.26 / -0.10
     - -0.29 / -0.52 / -0.09
   * - Power (mW)
     - 12.56 / 12.56 / 5.97
     - 10.45 / 10.45 / 5.04
     - 10.42 / 10.43 / 5.31
   * - Ramped over held current; start-up share at 85 C
     - not kept / 1.00; 1.3e-4 / 1.00; 1.3e-4
     - 1.00; 6.9e-6 / 1.00; 6.9e-6 / 1.00; 6.9e-6
     - 1.00; 2.0e-4 / 1.00; 2.0e-4 / 1.00; 2.0e-4

Each cell gives three figures: the schematic, from the first ``make crossings`` on
2026-12-23 with the estimated wire loads and before the core was drawn; the extraction of
the design drawn before the package, from ``make crossings`` the same day; and the
extraction of the design now drawn, in its package, from ``make crossings`` after the last
retune, with the mode switches drawn and the match at 10.6 nH and 1.225 pF (``make crossings``,
2026-12-24; the mode benches are not among its benches). The start-up figures of fast_hot_low on the schematic
were not kept. In the package mu stays at 1.064 or more and the start from the zero state under
1.4 us at the crossings.

- **At fast_slow_passives three project rows miss on the retuned design.** ``make crossings``
  (2026-12-24, with the mode switches drawn and the match at 10.6 nH and 1.225 pF) meets every
  row of the specification at the three crossings, with an S12 drop of 11.11 dB at worst
  (fast_slow_passives: ff, 1.32 V, -20 C, passives wcs). There the guard band's S11 is -9.24 dB,
  S11 over the spread -8.86 dB and the S12 drop over the spread 9.21 dB, against -10, -10 and
  10 dB; S11 over the spread is also -9.77 dB at slow_fast_passives. S22 is -11.34 dB or less,
  S21 over the spread 12.86 dB or more, mu over the spread 1.060 or more, the S11 band 10.0 to
  10.4 % (against 12 %, as at the locked corners), power_budget 5.97 mW at most and
  power_corners 7.24 mW at most. Before the switches were drawn (Ct, Rf and Cg as now, the
  match at 10.8 nH and 1.175 pF) the same run gave -9.28, -8.86 and 9.85 dB. The match's band
  is narrow (a Q of about 15 at the gate), and at fast process with the passives slow the band
  moves down past the guard band's edge. Three attempts stand behind the retuned values: the
  search of the match alone, the search of the match with Ct, Rf and Cg over the four corners,
  and a run of that search over the four corners and the three crossings together
  (``python3 -m spirx.retune --config build/crossings.toml`` with the crossings added to
  ``--corners``, one round). The last run was cut off with its machine before it finished, and
  its log was lost; no value was taken from it. The crossings are not corners of the
  specification, so these misses are listed here and in the datasheet and not in
  ``signoff/pending``.
- **Earlier, on the first current-reuse buffer, the S12 drop missed at one crossing.** 8.68 dB at
  fast_slow_passives, and 7.21 dB there over the spread (``make crossings``, 2026-12-24).
  The smaller Ct of the retune raised it to 11.80 dB.
- **On the drawn transformer's first values the S12 drop missed by 0.19 dB at one crossing.**
  9.81 dB at fast_hot_low (``make crossings``, 2026-12-24, after the full ``make
  transformer-solve``). A search of Lg, Cp, L1 and L2 over the four corners and the three
  crossings together (about 60 points, exploration decks, on the first lumped values) found no
  better worst case that kept the guard band and mu on both views.
- **Before that retune every block worked at the crossings in the package, and every row but
  the S12 drop held there.** The tightest figures are S11 at fast_hot_low (-11.2 dB) and S21 at
  slow_fast_passives (12.6 dB). The S12 drop is 5.9 to 6.8 dB, as at the locked corners.
  No case became a project row.
- **Power at fast and hot exceeded 12 mW before the package.** The constant-gm bias holds gm,
  so the current rises as the mobility falls: 12.56 mW at ff, 1.08 V and 85 C with the
  3.5 mA stage. With the smaller M1 it is 9.8 mW there.
- **The aggressor stopped.** amplify at tt on the extraction with the clock held low reads
  17.41 dB with 0.31 mV of ripple on the core's vdd and 0.67 mV of output burst, against
  17.38 dB with 198 mV of ripple and 155 mV of burst when the aggressor runs, so the
  aggressor cost 0.03 dB at tt before the package. In the package (``make
  aggressor-stopped`` on the drawn transformer's values, 2026-12-24) the stopped run reads
  14.45 dB with 0.49 mV of ripple and 0.65 mV of burst, against 14.45 dB with 172 mV of ripple
  and 42 mV of burst in ``signoff run`` the same day. The project rows on the aggressor's switched capacitance
  and peak current both fail in this run, as they must.
