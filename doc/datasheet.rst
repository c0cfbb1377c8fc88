spirx datasheet
===============

spirx is a 2.4 GHz low-noise amplifier for the Bluetooth Low Energy receiver of a
wearable chip, on IHP SG13G2 at 1.2 V. In its package it gives 12.0 dB or more of gain at
2.44 GHz at every corner of process, 1.08 to 1.32 V and -20 to 85 C, with a noise figure of
3.42 dB at its worst corner, S11 under -10 dB from 2.36 to 2.52 GHz and S22 under -10 dB in band, and it keeps that gain
while a digital core switches on the same supply pad. It draws 5.2 mW at the typical corner
and 8.6 mW at most (fast, 1.32 V, 85 C). With enable low it draws 0.22 uA at tt and 6.7 uA at
most. After up to 4 us off it wakes within 1.04 us; after a longer rest it wakes more slowly,
and misses 1.04 us at ss_cold. Its low-gain mode, 12.6 dB or more below the high-gain mode,
passes BLE's largest input of -10 dBm within 0.7 dB of its small-signal gain at the corners tt,
ss_hot, ss_cold and ff_cold; at 1.08 V and -20 C with typical or fast transistors its gain at
-10 dBm rises more than 0.7 dB above its small-signal gain. These figures are from the
extracted core in its package (``signoff run signoff/spirx.toml``, 2026-12-24).

A single common-source nMOS (M1) carries the signal. A transformer couples its drain coil
to its source coil with negative coupling (k = -0.7), so the source moves with the gate
and the current that Cgd injects into the gate is cancelled through Cgs. A constant-gm bias
sets M1's current through a replica and an rhigh and cap_cmim filter, and a resistive
shunt-feedback buffer drives 50 ohm, with an nMOS and a pMOS that share its drain and both
amplify. The core is drawn and extracted. The transformer is
drawn on its own and simulated as a lumped model whose free values come from field solves
of that drawing. The input match is a lumped model of off-chip parts. S12 is -43.5 dB or
lower, and the transformer takes 12.2 to 14.1 dB of it off against the same amplifier with
the coupling set to zero.

Block diagram
-------------

::

                    input_match (lumped)   +=================== spirx_core (drawn, extracted) ===================+
    rf_in --+-- Lg, Q 15 ---------------- rfin --||-- gate --[lna_stage: M1, Cex, Ct, Rd]-- drain --||--[out_buffer]--||-- rfout -- rf_out
            |                              |   Cin     |                  | source          |    Cc        |     Co      |    (50 ohm)
           Cp                              |      rhigh filter            |                 |              |             |
            |                              |      [gate_feed] <-- pbias -- [cgm_bias]       |              |             |
      board ground                         |   vdd --[decap]    vdd --xrfilt-- vdd_stage --[six plates]-- vss_stage     |
                                           +=== vdd ==== vss ================= vdd_stage, vss_stage ======== vss_buf ====+
                                                 |        |                      |              |               |
    supply --[1 nH, 0.5 ohm]--------------------+     [2 pads]    transformer (lumped): d1 = drain,   [1 pad]   [1 pad]
    digital core (testbench): vdd, returns on vss          |      d2 = vdd_stage, s1 = source,         |          |
                                                     board ground s2 = vss_stage, k = -0.7        board ground  board ground

    enable --[mode_drivers]-- enable_b: holds in cgm_bias and gate_feed, decap's damping switch
    low_gain --[mode_drivers]-- lg_on: drain shunt in lna_stage (10 pF and an nMOS to vss_stage),
                                        gate shunt in gate_feed (2.2 kohm and an nMOS to the filter)

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Block
     - Function
   * - rf_in
     - spirx
     - RF input, 50 ohm, AC coupled through the match and Cin (3.75 pF)
   * - rf_out
     - spirx
     - RF output into 50 ohm, AC coupled through Co (10 pF)
   * - vdd
     - spirx
     - supply, 1.08 to 1.32 V, reached through the supply pad's 1 nH and 0.5 ohm
   * - vss
     - spirx, spirx_core
     - substrate, bias, gate feed and main decoupling; pads 4 and 6
   * - vss_stage
     - spirx, spirx_core
     - the source coil's return (s2) and the stage's supply plates; pads 1 to 3
   * - vss_buf
     - spirx, spirx_core
     - the buffer's nMOS source; pad 5, between the two vss pads
   * - rfin
     - spirx_core
     - input of the core, from the match's series coil
   * - drain
     - spirx_core
     - M1's drain, to the transformer's primary (the dotted end, d1)
   * - vdd_stage
     - spirx_core
     - the stage's supply, filtered from vdd by 137 ohm and held by 50 pF to vss_stage; the
       primary's other end (d2)
   * - source
     - spirx_core
     - M1's source, to the transformer's secondary (the dotted end, s1), whose other end (s2)
       is vss_stage
   * - rfout
     - spirx_core
     - buffer output
   * - enable
     - spirx, spirx_core
     - 1.2 V CMOS from the digital core, high runs the amplifier; low turns off the bias, the
       gate feed, the stage and the buffer
   * - low_gain
     - spirx, spirx_core
     - 1.2 V CMOS from the digital core, high selects the low-gain mode for large inputs

The transformer is L1 = 1.76 nH (Q 10) and L2 = 0.257 nH (Q 3.6) with k = -0.7, and its
drawing self-resonates at 24.6 GHz. The match is Cp = 1.225 pF at rf_in and Lg = 10.6 nH of
Q 15 in series to rfin. The package is ``lumped/package.sp``: the supply
pad follows pad 6, and each bond couples to its neighbours by 0.3.

Results
-------

Every row of the specification and every project row at every corner. Figures marked
extracted come from ngspice with the SG13G2 models on Magic's extraction of the drawn core,
with its parallel fingers merged (``make extracted``), in its package. The amplify rows
(function, function_typical and the aggressor rows) simulate the extracted core with a
digital aggressor built from the kit's standard cells, which stay schematic. In every bench
enable and low_gain are driven through the kit's inverters, which stay schematic too. Figures marked
model come from the model of ``spirx/model.py``, whose parameters the model bench measures
on the extracted core at the same corner. The mismatch row gives the least of 30 fixed-seed
samples at tt, and the start-up rows the worse of -20 and 85 C. The margin is the distance
to the nearer limit, positive when met. The table is generated by ``make datasheet-table``
from ``signoff run`` on ``signoff/spirx.toml`` (SIGNOFF OPEN) and ``signoff/spirx_core.toml``
(SIGNOFF PASS) of 2026-12-24.

.. include:: datasheet_results.rst

The corners are tt (1.2 V, 27 C), ss_hot (1.08 V, 85 C), ss_cold (1.08 V, -20 C) and
ff_cold (1.32 V, -20 C), with the resistors and capacitors at their worst case for ss and
their best for ff. Every row of the specification is met, and both stretch rows
(``nf_typical`` 2.93 dB at tt, ``iip3`` -6.95 dBm at ss_hot). One project row is not:
``s11_bandwidth`` (9.18 % at ss_cold, against 12 %). It stands in ``signoff/pending``, beside
the drawn transformer, which signoff cannot check (see "Drawn transformer"). The least margins
of the rows met are those of S11 over the spread, 0.07 dB at ss_hot, S11 in the low-gain
mode, 0.52 dB at ss_cold, and the low-gain mode's compression, 0.34 dB at ss_cold.

The schematic view, the crossings and the wiring groups are recorded in the design notes
(``make schematic-view``, ``make crossings`` and ``make wiring-groups``). Every recorded run
named in this datasheet was made again on 2026-12-24 with the mode switches drawn and the match
at 10.6 nH and 1.225 pF, except ``make pad-order`` and ``make retune``, whose figures are of the
design before the switches.

Spread of the match and the bonds
---------------------------------

The match's Lg and Cp are off the chip and each may lie 3 % high or low, and every ground bond
may lie between 0.4 and 0.6 nH. The spread bench (``benches/spread.sp``) runs the eight
combinations at each corner and keeps the worst. From ``signoff run`` on
``signoff/spirx.toml`` of 2026-12-24 (extracted):

.. list-table::
   :header-rows: 1

   * - Figure, worst of the eight cases
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Worst case
   * - S11 from 2.40 to 2.48 GHz, greatest (dB)
     - -11.22
     - -10.07
     - -10.40
     - -10.10
     - Lg 3 % low, Cp 3 % low, 0.4 nH (ss_hot)
   * - S12 below S12 at k = 0 (dB)
     - 11.40
     - 11.96
     - 11.54
     - 10.64
     - Lg 3 % high, Cp 3 % high, 0.4 nH
   * - S21 at 2.44 GHz (dB)
     - 13.35
     - 12.52
     - 11.32
     - 13.82
     - Lg 3 % high, Cp 3 % low, 0.6 nH (ss_cold)
   * - mu, least
     - 1.063
     - 1.058
     - 1.056
     - 1.067
     - Lg 3 % low, Cp 3 % low, 0.4 nH (ss_cold)

The package holds six ground pads and the supply pad in a row, and each bond couples to its
neighbours by 0.3. vss_stage takes three pads side by side, so the source coil's return keeps
about 0.23 nH of uncoupled inductance, and a vss pad stands between vss_stage and both vss_buf
and the supply. With vss_buf beside vss_stage (``make pad-order``) the guard band's S11 misses
at ss_hot (-9.25 dB) and the band at ss_cold (11.99 %), on the design with the earlier buffer.
Ct (0.64 pF) and the buffer's Rf (215 ohm) and Cg (0.85 pF) are the best of ``make retune``,
which searches them together with the match over the eight cases at every corner on copies of
the extraction (485 candidates, 2026-12-24). Drawing the mode switches moved the input's
resonance, and a search of Lg and Cp alone on the new extraction then set them to 10.6 nH and
1.225 pF (design notes, "Power-down and the low-gain mode"). Cex was set to 40 fingers on the
drawing. Every spread row is met, S11 with 0.07 dB to spare.

Noise budget
------------

The noise figure at 2.44 GHz at tt is 2.86 dB (``make noise-budget``, 2026-12-24, extracted,
with the mode switches drawn). Of the noise that the amplifier and its package make, the match's
loss makes 45 %, M1 19 % and the buffer 18 %. The design notes give the whole table.
Lg's loss is the lever left.

Linearity
---------

The intercept comes from the transistors: the two-tone bench (``benches/two_tone.sp``) drives
2.43 and 2.45 GHz at -30 dBm each into the extracted core in its package, from the operating
point. It lets 50 ns pass, because the tones' rectified shift of the gate feed's filter has
settled within 20 ns on this design and a Hann window takes out what drift is left, then reads
100 ns, whole periods of both tones and of both products at 2.41 and 2.47 GHz, at a 2 ps
step. IIP3 is taken from the larger product. The same bench at -40 dBm a tone gives the same
intercept within 0.3 dB (0.11 to 0.25 dB higher at -40 dBm), and the larger product rises
3.02 to 3.04 dB a dB (``make two-tone-check``, 2026-12-24, with the mode switches drawn). The bench takes about 25 s of CPU a corner.

The compression curve is a record too long for CI, so the model gives it, and the model gives
the intercept beside the transistors'. Its devices are power series in vgs and vds to third
order, fitted to grids of DC sweeps of each device at its bias, and its second-order products
at the tone difference and at twice the tone are solved through the whole network. It reads
within 0.5 dB of the transistors at every corner, and within 0.1 dB of the transient
compression bench at -25 dBm.

.. list-table::
   :header-rows: 1

   * - Corner
     - Small-signal gain (dB)
     - IIP3, transistors (dBm)
     - IIP3, model (dBm)
     - Output P1dB, model (dBm)
     - Gain at -25 dBm, model / transient (dB)
   * - tt
     - 14.08
     - -6.2
     - -6.4
     - -5.1
     - 13.94 / 13.90
   * - ss_hot
     - 13.22
     - -6.8
     - -7.0
     - -5.8
     - 13.08 / 13.00
   * - ss_cold
     - 12.09
     - -7.3
     - -6.8
     - -8.4
     - 11.90 / 11.88
   * - ff_cold
     - 14.58
     - -6.0
     - -6.3
     - -4.4
     - 14.45 / 14.42

Run: ``make records`` on 2026-12-24, with the mode switches drawn (``signoff sim`` model,
compression and two_tone at the four corners on the extracted core in its package, then
``python3 -m spirx.records``). The model's tones are 1 MHz apart at 2.44 GHz. The buffer and
M1 both set the intercept. In the design before the last retune, the model's intercept at tt
fell by 2.6 dB with M1 made linear, because M1's products partly cancel the buffer's.

.. image:: compression.png
.. image:: two_tone.png

The model agrees with the transistors on the figures that it shares with them, at every
corner (model bench of ``make records``, model figure first):

.. list-table::
   :header-rows: 1

   * - Corner
     - S21 (dB)
     - S12 (dB)
     - NF at 2.44 GHz (dB)
     - Supply ratio (dB)
   * - tt
     - 14.08 / 14.00
     - -42.76 / -44.33
     - 2.77 / 2.86
     - -23.48 / -23.81
   * - ss_hot
     - 13.22 / 13.14
     - -43.49 / -45.23
     - 3.23 / 3.34
     - -24.03 / -24.70
   * - ss_cold
     - 12.09 / 12.01
     - -43.24 / -45.05
     - 2.70 / 2.80
     - -23.16 / -23.79
   * - ff_cold
     - 14.58 / 14.50
     - -42.20 / -43.63
     - 2.42 / 2.49
     - -22.91 / -23.05

Modes
-----

enable and low_gain are static 1.2 V CMOS levels from the digital core. With enable low the
bias rests in its zero state, the gate feed's filter is emptied, and the stage, the buffer and
the decoupling's damping capacitor draw no current. When enable rises the constant-gm bias
restarts through its start-up circuit, as after supply-up. After up to 4 us off the gain
settles within 0.5 dB in 1.04 us at most. A longer rest makes the wake slower: with
enable low the buffer's nMOS slowly discharges the buffer's gate and drain, which Rf ties
together, by its subthreshold current, and when enable rises the buffer recharges them from
wherever the rest left them. With low_gain high a 10 pF shunt from M1's drain to vss_stage
takes the gain down by 12.6 dB or more, and a 2.2 kohm shunt at the gate keeps the input
matched. The bias does not move between the modes, so the supply current is the same in both.

.. list-table::
   :header-rows: 1

   * - Figure
     - enable high, low_gain low
     - enable high, low_gain high
     - enable low
   * - Supply current at tt
     - 4.31 mA
     - 4.31 mA
     - 0.216 uA (6.66 uA at ff_cold, 85 C)
   * - S21 at 2.44 GHz
     - 12.01 to 14.50 dB
     - -1.36 to 1.60 dB (12.64 dB or more under high gain)
     -
   * - Noise figure, in band
     - 2.56 to 3.42 dB
     - 7.36 to 8.77 dB
     -
   * - S11, 2.40 to 2.48 GHz
     - -13.59 dB or less
     - -10.52 dB or less
     -
   * - mu, 0.1 to 20 GHz
     - 1.057 or more
     - 1.072 or more
     -
   * - IIP3, transistors
     - -7.34 to -5.95 dBm
     - -10.14 to -5.02 dBm
     -
   * - Gain change at the largest input
     - -0.13 dB or less at -25 dBm
     - +0.66 dB or less at -10 dBm
     -
   * - Time to settle
     - 
     - 0.007 us after a low_gain edge, either way
     - wake-up 1.04 us at most after up to 4 us off, two cycles within 1.0 %

The figures are the range over the corners tt, ss_hot, ss_cold and ff_cold, on the extracted
core in its package. The rows of both modes come from ``signoff run signoff/spirx.toml``
(2026-12-24); the low-gain mode's noise figure and intercept from ``signoff sim`` noise and
two_tone with ``--at low_gain_on=1`` at the four corners, and its supply current from
``signoff sim`` power with ``--at low_gain_on=1`` at tt, the same day. The mode change is
timed in windows of 12 tone periods (4.9 ns), interpolated between the last window outside
0.5 dB and the next, so 0.006 to 0.007 us means that only the window that holds the edge
lies outside it. The low-gain mode's input intercept is no higher than the
high-gain mode's (-10.14 dBm at ss_cold, from tones of -30 dBm), although a single tone of
-10 dBm changes its gain by +0.66 dB at most. Which devices set the low-gain mode's products has
not been split out.

.. image:: wake_up.png

The wake-up plot gives the gain of a -40 dBm tone in windows of 60 tone periods against the time
from enable's rising edge, for both cycles at each corner (``make datasheet-plots``, from
``signoff sim`` wake_up on the extracted core).

Figures for the user
--------------------

No row bounds the figures below. Each comes from the extracted core in its package, in the
runs named under the table (2026-12-24, with the mode switches drawn). At ff_cold and 85 C the
power is 8.64 mW (same run).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Supply-up to gain within 0.5 dB (us)
     - 1.09
     -
     - 1.37
     -
   * - Output burst after a rising aggressor edge (mV peak to peak)
     - 2.6
     -
     - 1.9
     -
   * - Output burst after a falling aggressor edge (mV peak to peak)
     - 48.7
     -
     - 30.4
     -
   * - S11 under -10 dB (GHz)
     - 2.302 to 2.548
     - 2.330 to 2.566
     - 2.308 to 2.532
     - 2.273 to 2.533
   * - Supply current (mA)
     - 4.31
     - 3.89
     - 2.68
     - 4.73
   * - Power (mW)
     - 5.18
     - 4.21
     - 2.89
     - 6.24

- Settling is timed from the start of the 1 us supply ramp, with the -40 dBm tone on from
  t = 0 and the aggressor running from 1 us, over 125 ns windows that hold whole periods
  of the tone and the clock (``make user-figures``: ``signoff sim`` amplify at tt and
  ss_cold with ``--at tone_start=0``). Most of it is the ramp itself. The gate's feed
  (21 kohm of rhigh into the gate's capacitance, smaller now that Cin is 3.75 pF) and the
  bias's start-up add the rest, and both are slowest at ss_cold.
- The bursts are rf_out less its 2.44 GHz tone, in the half clock period after each edge,
  the largest over the edges of the gain window (same runs). The falling clock edge, on
  which the kit inverters' outputs charge their loads from vdd, leaves the larger burst.
  The digital core returns through vss, whose two pads the amplifier's stage and buffer do
  not share, so the burst is about a quarter of what it was on one ideal ground.
- The S11 band's edges are those that the sparam bench prints (``s11_band_low_ghz`` and
  ``s11_band_high_ghz``) in ``signoff run signoff/spirx.toml`` of 2026-12-24.
- The current and power are the bench supply's, idle, at each corner's own supply
  (``make user-figures``: ``signoff sim`` power at the four corners). The constant-gm bias
  holds gm, so its current falls at cold and rises at hot and fast. The specification
  bounds power at tt only.
- The core is 393 um by 568 um, 2.23e5 um2 (``signoff run signoff/spirx_core.toml``, with the
  mode switches drawn).

Plots
-----

The plots below were made on this design on 2026-12-24. S-parameters and mu from 0.1 to
20 GHz at every corner (``make datasheet-plots``, from ``signoff sim`` sparam on the extracted
core):

.. image:: sparam_corners.png

S-parameters at tt in detail, with S12 beside S12 at k = 0, which shows the neutralisation
(``make plots``, from ``signoff sim`` sparam at tt):

.. image:: sparam_tt.png

The noise figure across the band at every corner, from ``signoff sim`` noise:

.. image:: nf_corners.png

The supply ratio, the output from a tone on the bench supply over the output from the same EMF at
rf_in, from ``signoff sim`` supply with the package. Below about 0.6 GHz the match blocks the RF path, so
the ratio rises above 0 dB there, where a receiver's filters take over:

.. image:: supply_ratio.png

The supply current of the start-up bench's ramped copy over the 100 us ramp and hold, at
-20 and 85 C, with the current of the copy started in the running state as a reference
(``signoff sim`` startup). ss_cold runs the same temperatures as ss_hot and is not drawn:

.. image:: startup_ramp.png

The drawn core, 393 um by 568 um (``make layout-plot``):

.. image:: spirx_core_layout.png

Drawn transformer
-----------------

The transformer is drawn by ``layout/transformer.py`` (``make transformer-layout-plot``).
The primary (drain coil, d1 to d2) is three 10 um turns of TopMetal2, 164 um outside. The
secondary (source coil, s1 to s2) is one 12 um turn of TopMetal1 under the gap between the
primary's two inner turns. It is 164 um by 188 um with its leads, and clean under the kit's
KLayout DRC decks.

.. image:: transformer_layout.png

The drawing was solved at 2.44 GHz with PyPEEC (0.5 um voxels, skin and proximity effect, no
substrate) and Palace (sheets of the kit's sheet resistance on a 2 um mesh of order 2, over
250 um of 20 ohm cm silicon), as recorded in ``lumped/transformer_drawn.sp``:

.. list-table::
   :header-rows: 1

   * - Figure
     - PyPEEC
     - Palace
     - Specification or aim
   * - L1 (nH)
     - 1.761
     - 1.918
     - 1.77, the design's
   * - L2 (nH)
     - 0.257
     - 0.279
     - 0.26, the design's
   * - k
     - -0.682
     - -0.702
     - -0.7
   * - Q1
     - 8.24 (no substrate)
     - 7.84
     - 10
   * - Q2
     - 3.88 (no substrate)
     - 3.64
     - left to the design (7 before)
   * - C1, C2, Cm (fF)
     - not solved
     - 68.0, 39.1, 112.1
     - left to the design
   * - Self-resonance (GHz)
     - not solved
     - 24.6
     - 10 or more

The coupling reaches the specification's 0.7 in Palace and falls 0.02 short in PyPEEC. Q1
reaches 7.8 to 8.2, not 10: the primary's resistance at 2.44 GHz is about 1.7 times its DC
resistance, and a wider track would move the secondary out to a larger L2. Interleaved and
helical forms reached Q1 of up to 9.9 and 9.4 on a coarser grid, but none coupled at 0.7
with the design's turns ratio of 2.6: the interleaved forms reached abs(k) of 0.62 at most,
the helical form 0.76 to 0.81 only with L2 near 0.5 nH, and its Metal5 secondary has a Q2
near 1 (design notes, "Geometries tried"). The self-resonance is 24.6 GHz. The lumped model
keeps the specification's Q1 of 10 and k of -0.7 and takes L1, L2 and Q2 from the solves. Its
C1, C2 and Cm are the electrostatic values times 0.092, the share that puts Eq. (1)'s
self-resonance at the driven solve's 24.6 GHz, because the windings' capacitance lies along
them while the model places it at the terminals.

``make drawn-transformer`` (2026-12-24, extracted, in the package, with the mode switches
drawn) runs every bench of the high-gain mode but amplify and spread at the four corners with
the drawing's own k of -0.702 and Q1 of 7.84 in place of the specification's, first on PyPEEC's
L1 and L2 (1.760 and 0.257 nH, which the lumped model holds), then on Palace's (1.918 and
0.279 nH).

.. list-table::
   :header-rows: 1

   * - Row
     - PyPEEC's L1 and L2
     - Palace's L1 and L2
     - At
   * - ``s21``, ``s21_band``
     - 11.54 dB, 11.24 dB
     - 11.41 dB, 11.07 dB
     - ss_cold
   * - ``nf``; at tt
     - 3.50 dB; 3.00 dB
     - 3.53 dB; 3.00 dB
     - ss_hot
   * - ``s11``, ``s11_guard``
     - -13.84 dB, -10.89 dB
     - -14.21 dB, -11.17 dB
     - ss_cold
   * - ``s12_neutralised``
     - 12.51 dB
     - 10.63 dB
     - ff_cold
   * - ``mu``
     - 1.057
     - 1.058
     - ss_cold
   * - ``s11_bandwidth``
     - 9.38 % (misses, as in ``signoff/pending``)
     - 9.30 % (misses)
     - ss_cold
   * - ``s22``
     - -10.94 dB
     - -11.54 dB
     - ss_cold
   * - ``iip3_transistors``
     - -7.33 dBm
     - -7.28 dBm
     - ss_cold
   * - ``model_s21``, ``model_s12_neutralised``
     - 0.080 dB, 10.92 dB
     - 0.079 dB, 9.18 dB (misses)
     - ff_cold
   * - ``power`` at tt; ``power_corners``
     - 5.17 mW; 8.64 mW
     - 5.17 mW; 8.63 mW
     - tt; ff_cold at 85 C

Every row of the specification holds on both solvers' inductances. The S11 band misses as it
does with the specification's values, and on Palace's inductances the model's S12 drop misses
by 0.82 dB at ff_cold while the transistors' is 10.63 dB. Before the mode switches were drawn
the model's drop was 10.04 dB there; the switches and the moved match cost the model about
0.9 dB of it. The lower Q1 costs about 0.5 dB of gain at ss_cold against the signed-off run.
``signoff sim`` judges ``power_budget`` and ``nf_typical`` at every corner where ``signoff run``
judges them at tt alone, so its log marks ``power_budget`` missed at ff_cold (6.24 mW); at tt
both are met. The amplify bench (the digital aggressor) was not run.

What changed from the 20 GHz transformer
----------------------------------------

The technique is that of "Monolithic Transformers for High Frequency Bulk CMOS Circuits",
Section II.A, where a stacked transformer of turns ratio 1.5 and coupling 0.7 (410 pH and
210 pH, Q of 10 and 9) feeds a 20 GHz LNA in 65 nm bulk CMOS back from drain to source,
with the negative coupling that the isolation condition n/k = -Cgs/Cgd asks for. We
changed the following, and why:

- **Band.** 2.44 GHz is eight times lower, so the coils are larger (1.77 nH and 0.26 nH).
  The drain coil alone no longer resonates with the drain's capacitance, so the tank takes
  a MIM Ct of 0.64 pF. Negative coupling still lowers the self-resonance (Section II,
  Eq. 1). The drawn pair's lies at 24.6 GHz in a driven field solve.
- **A drawn, stacked pair.** As in the reference's Section II.A, the secondary lies under the
  primary, here one TopMetal1 turn under three TopMetal2 turns. Field solves of the drawing
  give the lumped model's L1, L2, Q2 and capacitances. The drawing reaches k of -0.68 to -0.70
  but Q1 of 7.8 to 8.2, not the reference's 10.
- **Turns ratio.** An SG13G2 sg13_lv_nmos at L 0.13 um and gm/ID near 14 has Cgs/Cgd of
  only 1.2 to 1.7, so n = abs(k) Cgs/Cgd would be about 1.2. We chose n = sqrt(L1/L2) = 2.6,
  with L1 as large as a self-resonance above 10 GHz allows and a source coil small enough that
  w Ls (1 - k^2) gm stays near 0.04, and raised Cgs with Cex.
- **Cex.** A MOS capacitor from gate to source (40 fingers at L 0.3 um) is a channel biased
  at M1's own Vgs, so it follows tox and Vth with Cgs and keeps the input centred over
  corners. (Cgs + Cex)/Cgd is about 7 against an n/abs(k) of 3.7, because the source coil
  returns through an uncoupled bond and the grounds' bounce reaches the gate beside Cgd. Cex,
  the coils and the match were searched together on the extraction for the S12 drop at the
  worst corner.
- **A small, guarded input.** The 20 GHz design needed no input capacitor of note. Here Cin
  is 3.75 pF, no more than DC blocking needs, with its reactance taken into Lg, because its
  bottom plate couples the stage's ground into the input. The gate feed runs inside a shield on
  vss_stage, and no substrate tie sits between M1's rows.
- **A smaller M1.** M1 is 80 fingers at 1.4 mA (20 mS at tt). The transformer's voltage
  feedback loads the drain by about gm M/L1, and with a 48 mS device that load made the
  bonds' bounce a larger share of the drain voltage.
- **L-section match.** With the drain coil in a tuned tank, the mutual term cancels Cgd's
  current and adds no resistance at the gate, so the neutralised gate shows only about
  10 ohm in series with its reactance. A shunt Cp at rf_in and a series Lg step 50 ohm down
  to it.
- **The tank's own supply.** Ct and the drain coil return to vdd_stage, which 137 ohm feeds
  from vdd and 50 pF holds to vss_stage, the source coil's return. M1's current circulates on
  chip, and the supply's tone and the digital core's current stay on vss.
- **Shunt-feedback buffer.** The 20 GHz LNA drove its load from the tank. Here a resistive
  shunt-feedback stage (215 ohm of rppd) drives 50 ohm single-ended, with its nMOS's source
  on a ground pad of its own. Its nMOS and pMOS share the drain and both amplify, so it has
  its gm at half the current, and the constant-gm bias sets the pMOS's current through an
  AC-coupled gate.
- **Package and shared supply.** The amplifier shares its supply pad with a digital core and
  uses six ground pads whose adjacent bonds couple. A decap of 101 pF of MIM with a damping
  branch of 43 pF of MOS capacitance through 8 ohm, on vss, keeps a 2.44 GHz tone on the supply
  23 dB or more below the same tone at rf_in, and damps the supply bond's resonance. pbias is decoupled to vdd,
  so supply ripple does not move the mirrored currents.

Limits and open items
---------------------

- The S11 band is 9.23 % wide at ss_cold against the project row's 12 %. The gate behind Cin
  shows 9.2 - j140 ohm at ss_cold, a Q of 15, and no value of the tank, the buffer, the bias
  or the board's match that we tried widened the band past 11 % (design notes, "A matched
  output at less power").
- S11 over the spread holds -10 dB with 0.12 dB to spare at ff_cold, and S22 with 0.35 dB at
  ss_cold. Both depend on the drawn Ct, Rf and Cg that ``make retune`` chose.
- S12 is -43.8 dB, about 6 dB higher than with the earlier buffer, because the low Rf passes
  more of the output back to the drain. The specification's row is -25 dB.
- The planted fault ``startup_disabled`` is caught only at -20 C. At 85 C the off current of
  the bias's degenerated nMOS starts the loop from its zero state in 0.8 to 3.6 us without
  the start-up device.
- Each aggressor edge reaches rf_out as a burst of up to 49 mV at tt (see above). No row bounds it,
  and a receiver's channel filter must reject it.
- The benches simulate Magic's extraction with its parallel fingers merged. The kit's cards
  divide the outer fringe by the finger count, so Magic's own finger-by-finger netlist
  overstates the gate capacitance. signoff checks the merged netlist against the schematic
  and its capacitance against Magic's.
- Extraction is capacitance only, and Magic puts every wire's capacitance to the substrate on
  vss, with no substrate resistance between the grounds. Each bond couples to its two
  neighbours only, by 0.3. The transformer and the match are lumped models. The transformer's drawing is solved on its
  own, so its coupling to the core's wiring and to the bonds is not modelled.
- The drawn transformer is not under signoff, which cannot check a transformer (its LVS
  refuses ideal elements and Magic's extraction shorts each winding). Its DRC is the kit's
  KLayout decks run by ``make check``, and its connectivity and coupling sign are checked by
  the field-solve tests.
- At the crossing fast_slow_passives (ff, 1.32 V, -20 C, passives wcs), which no locked corner
  holds, the guard band's S11 is -9.24 dB, S11 over the spread -8.86 dB and the S12 drop over
  the spread 9.21 dB, against -10, -10 and 10 dB (``make crossings``, 2026-12-24, with the mode
  switches drawn). Every row of
  the specification holds at the three crossings. See the design notes, "Recorded runs
  outside CI".
- The drawn transformer's Q1 is 7.8 (Palace) to 8.2 (PyPEEC), against the specification's
  10, which the lumped model keeps. Its k is -0.68 to -0.70. The two solvers differ by 9 % on
  L1 (see the design notes).
- ngspice has no periodic noise analysis. The noise figure is from .noise at the operating
  point, and the aggressor's effect on noise is not estimated.
