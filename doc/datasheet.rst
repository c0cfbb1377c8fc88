spirx datasheet
===============

spirx is a 2.4 GHz low-noise amplifier for the Bluetooth Low Energy receiver of a
wearable chip, on IHP SG13G2 at 1.2 V. In its package it gives 12.0 dB or more of gain at
2.44 GHz at every corner of process, 1.08 to 1.32 V and -20 to 85 C, with a noise figure of
4.21 dB at its worst corner and S11 under -10 dB from 2.36 to 2.52 GHz, and it keeps that gain
while a digital core switches on the same supply pad. It draws 8.5 mW at the typical corner.
In the package with coupled bonds its mu falls to 0.970, under the specification's 1, until
the output buffer is rebuilt (see "Limits and open items").

A single common-source nMOS (M1) carries the signal. A transformer couples its drain coil
to its source coil with negative coupling (k = -0.7), so the source moves with the gate
and the current that Cgd injects into the gate is cancelled through Cgs. A constant-gm bias
sets M1's current through a replica and an rhigh and cap_cmim filter, and a resistive
shunt-feedback buffer drives 50 ohm. The core is drawn and extracted. The transformer is
drawn on its own and simulated as a lumped model whose free values come from field solves
of that drawing. The input match is a lumped model of off-chip parts. S12 is -51.7 dB or
lower, and the transformer takes 12.1 to 13.3 dB of it off against the same amplifier with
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
     - RF output into 50 ohm, AC coupled through Co (5.4 pF)
   * - vdd
     - spirx
     - supply, 1.08 to 1.32 V, reached through the supply pad's 1 nH and 0.5 ohm
   * - vss
     - spirx, spirx_core
     - substrate, bias, gate feed and main decoupling; two ground pads
   * - vss_stage
     - spirx, spirx_core
     - the source coil's return (s2) and the stage's supply plates; one ground pad
   * - vss_buf
     - spirx, spirx_core
     - the buffer's nMOS source; one ground pad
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

The transformer is L1 = 1.77 nH (Q 10) and L2 = 0.26 nH (Q 7) with k = -0.7, C1 = 45 fF,
C2 = 37 fF and Cm = 51 fF, and self-resonates at 10.4 GHz. The match is Cp = 1.3 pF at rf_in
and Lg = 9.62 nH of Q 15 in series to rfin. The package is ``lumped/package.sp``.

Results
-------

Every row of the specification and every project row at every corner. Figures marked
extracted come from ngspice with the SG13G2 models on Magic's extraction of the drawn core,
with its parallel fingers merged (``make extracted``), in its package. The amplify rows
(function, function_typical and the aggressor rows) simulate the extracted core with a
digital aggressor built from the kit's standard cells, which stay schematic. Figures marked
model come from the model of ``spirx/model.py``, whose parameters the model bench measures
on the extracted core at the same corner. The mismatch row gives the least of 30 fixed-seed
samples at tt, and the start-up rows the worse of -20 and 85 C. The margin is the distance
to the nearer limit, positive when met. The table is generated by ``make datasheet-table``
from ``signoff run`` on ``signoff/spirx.toml`` (SIGNOFF OPEN) and ``signoff/spirx_core.toml``
(SIGNOFF PASS) of 2026-12-24.

.. include:: datasheet_results.rst

The corners are tt (1.2 V, 27 C), ss_hot (1.08 V, 85 C), ss_cold (1.08 V, -20 C) and
ff_cold (1.32 V, -20 C), with the resistors and capacitors at their worst case for ss and
their best for ff. Every row of the specification is met but ``mu`` (0.970 at ss_cold), and
every project row but ``mu_spread``, ``s22``, ``power_budget`` and ``power_corners``. These
stand in ``signoff/pending`` with the planted fault aimed at mu, beside the drawn transformer,
which signoff cannot check (see "Drawn transformer"). Of the two stretch rows, ``iip3`` is met
and ``nf_typical`` is missed (3.61 dB at tt). The least margins of the rows met are those of
the S12 drop over the spread, 0.06 dB at ff_cold, and of S11 over the spread, 0.15 dB at
ss_hot.

The schematic view, the crossings and the wiring groups were last run on the design with
uncoupled bonds and Lg of 9.62 nH (``make schematic-view``, ``make crossings`` and ``make
wiring-groups`` before this package). Their figures in the design notes are labelled so.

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
     - -11.96
     - -10.15
     - -12.78
     - -14.15
     - Lg 3 % low, Cp 3 % high, 0.4 nH
   * - S12 below S12 at k = 0 (dB)
     - 10.32
     - 10.73
     - 11.33
     - 10.06
     - Lg 3 % high, Cp 3 % low, 0.6 nH
   * - S21 at 2.44 GHz (dB)
     - 13.90
     - 13.11
     - 11.87
     - 14.11
     - Lg 3 % high, Cp 3 % low, 0.6 nH (ss_cold)
   * - mu, least
     - 0.983
     - 0.970
     - 0.975
     - 0.988
     - not met at any corner

The package holds six ground pads and the supply pad in a row, and each bond couples to its
neighbours by 0.3. vss_stage takes three pads side by side, so the source coil's return keeps
about 0.23 nH of uncoupled inductance, and a vss pad stands between vss_stage and both vss_buf
and the supply. With vss_buf beside vss_stage (``make pad-order``) the guard band's S11 misses
at ss_hot (-9.25 dB) and the band at ss_cold (11.99 %). Lg and Cp come from ``make retune``,
which searches them over the eight cases at every corner (Lg 9.9 nH, Cp 1.3 pF, 2026-12-24).
Cex and Ct were held at the drawing's values.

Noise budget
------------

The noise figure at 2.44 GHz at tt is 3.58 dB (``make noise-budget``, 2026-12-24, extracted).
Of the noise that the amplifier and its package make, the buffer with its gate stopper makes
39 %, the match's loss 33 % and M1 15 %, and the transformer's two windings 6 %. The design
notes give the whole table. The current-reuse buffer tried there brought the figure to 3.33 dB
at ss_hot, and Lg's loss is the other lever.

Limits and open items
---------------------

- mu is under 1 at every corner (0.970 at ss_cold) since the package's adjacent bonds are
  coupled, with S22 just above 0 dB near 8.9 GHz and from 18 to 20 GHz. The buffer's output
  resonance is what the coupled bonds excite. A larger gate stopper raises mu but costs noise
  (4.79 dB at ss_hot with 67 ohm), so the buffer is to be rebuilt. The planted fault aimed at
  mu cannot be caught while mu misses; its twin on the S12 drop is caught.
- The output is poorly matched (S22 of -2.85 dB at ss_cold) and the buffer draws 5 of the
  7.06 mA, so the project rows ``s22``, ``power_budget`` (8.47 mW at tt against 6 mW) and
  ``power_corners`` (14.1 mW at ff, 1.32 V and 85 C against 9 mW) are open. A current-reuse
  buffer at half the current met the power rows and S22 on the uncoupled package, but with the
  coupled bonds it took the S12 drop and the S11 band out of their rows (design notes).
- The S12 drop over the spread has 0.06 dB of margin at ff_cold, and S11 over the spread
  0.15 dB at ss_hot. Lg pulls the two against each other; Cex, which the match search held at
  the drawing's value, is the lever left. At the crossings (``make crossings``, 2026-12-24) the
  nominal rows hold but for mu (0.978 at fast_slow_passives), and over the spread the S12 drop
  is 9.48 dB at fast_hot_low and S11 -9.59 dB at slow_fast_passives.
- The stretch row ``nf_typical`` misses: 3.61 dB at tt against 3.5 dB. The noise figure is
  4.21 dB at ss_hot, 0.29 dB inside the specification's row.
- The planted fault ``startup_disabled`` is caught only at -20 C. At 85 C the off current of
  the bias's degenerated nMOS starts the loop from its zero state in 0.8 to 3.6 us without
  the start-up device.
- Each aggressor edge reaches rf_out as a burst of up to 42 mV (see above). No row bounds it,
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
- The drawn transformer's Q1 is 7.8 (Palace) to 8.2 (PyPEEC), against the specification's
  10, which the lumped model keeps. Its k is -0.68 to -0.70. The two solvers differ by 9 % on
  L1 (see the design notes).
- ngspice has no periodic noise analysis. The noise figure is from .noise at the operating
  point, and the aggressor's effect on noise is not estimated.
