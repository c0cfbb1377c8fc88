Design notes
============

Each note is a design failure met while building spirx: what failed, its cause and its
fix. Figures come from schematic simulations in ngspice with the SG13G2 models; the run
that made each figure is named beside it.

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

Bias and gate feed
------------------

- **The first constant-gm loop was unstable.** It put the resistor on the side of the
  nMOS diode. A second topology moved its nMOS mirror by 15 % for 10 % of supply. The
  classic loop (resistor under the wide nMOS, pMOS mirror on top, both nMOS in weak
  inversion at a ratio of 4) fixed both, and moves about 7 % for 10 % of supply.
- **The bias starts without its start-up device.** With xmstart's gate tied to vss, the
  bias still leaves the zero state on the 100 us ramp at tt, ss_hot, ss_cold and
  ff_cold at -20 and 85 C, because xmndeg (400 um at L 1) conducts about 0.2 nA/um at
  zero gate voltage and the loop's gain of 4 runs up from there. The start-up device
  stays in, because nothing else guarantees the running state. The planted fault that
  disables it is not caught and is listed in ``signoff/pending``. We added no bleed
  path to hold the zero state, because that would make the bias depend on xmstart only
  so that the fault is caught. A second fault, the start-up device left conducting, is
  caught by the project row ``startup_device_off``.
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

- **The amplify bench stopped at two corners.** With the clock running at full
  amplitude from t = 0 while the supply ramped from zero, ngspice stopped with
  'timestep too small' at 62.5 ns at ss_hot. The clock now starts at 1 us, once the
  supply is up.
- **The aggressor was too weak at ss_hot.** Ten inv_16 loads gave 19.1 mA of peak
  current at ss_hot against the project row's 20 mA. Sixteen inv_16 loads of 1.9 pF
  behind four inv_16 pre-drivers give 31 mA at ss_hot and 54 mA at tt, for the same
  switched capacitance.
- **The ringdown figure looked unitless to the sign-off.** Below 1 uV it was taken for a
  value printed without its prefix, so the compression bench lists ``ringdown_mv`` as
  printed.

Recorded runs outside CI
------------------------

These runs are made by ``make crossings`` and ``make aggressor-stopped`` on the
schematic, and were run once on 2026-12-23 after the match was tuned at tt.

- **S11 at the cold corners.** sparam at ss_cold: S11 -15.1 dB at worst in band (30
  mismatch samples from -17.0 to -13.6 dB), S21 13.7 dB, S12 drop 16.2 dB. At ff_cold:
  S11 -16.6 dB (samples from -17.3 to -15.1 dB), S21 15.5 dB, S12 drop 13.5 dB (samples
  down to 12.8 dB). Both meet their rows.
- **Compression at the cold corners.** Gain change at -25 dBm is -0.28 dB at ss_cold and
  -0.21 dB at ff_cold, and the ringdown stays under 1 uV at both.
- **The aggressor stopped.** amplify at tt with the clock held low reads 15.24 dB with
  0.24 mV of ripple on the core's vdd, against 15.21 dB with 198 mV of ripple when the
  aggressor runs, so the aggressor costs 0.03 dB at tt. The project rows on the
  aggressor's switched capacitance and peak current both fail in this run, as they must.
