Design review
=============

The plan was reviewed before design work by reading the specification, the locked
limits and the plan, and by working concrete cases through it by hand and with small
nodal solutions. A second reading of the plan added case A1, and a review of the built
design added cases P1 to P5, a review of the amplifier in its package cases P6 to P8, and a
review of the signed-off design cases P9 to P15.
Case P5 (the output match) belongs to a part not built yet and is not listed. Each finding
below names
the test or run that now covers it; rows of the specification are named as in
``signoff/spirx.limits.toml`` and project rows as in ``signoff/spirx.toml``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With the drain coil in a tuned tank the mutual term cancels Cgd's current and adds
       no resistance, so the gate shows only 5 to 10 ohm and Lg alone gives S11 of -4 to
       -7 dB.
     - serious
     - L-section match (shunt Cp at the port, series Lg of Q 15). Ls is set by
       theta = w Ls (1 - k^2) gm of 0.2 or less. Gate feed rhigh of 21 kohm or more.
     - rows ``s11`` and ``nf`` at every corner; ``make crossings`` (sparam at ss_cold and
       ff_cold); row ``model_s21`` (the model solves the coupled coils)
   * - R2
     - ngspice puts the dot on each inductor's first node, so a primary written from vdd
       to drain turns k = -0.7 into the unstable sign (S11 above 0 dB, mu of -3.4).
     - serious
     - Ports d1 = drain, d2 = vdd, s1 = source, s2 = vss, ``K L1 L2 -0.7``, Cm from d1
       to s1.
     - ``tests/test_benches.py::test_transformer_coupling_from_z`` (k from the
       Z-parameters of the lumped transformer alone); fault ``coupling_sign_flipped``
   * - R3
     - The source resistor's noise follows the circuit temperature, so at 85 C a true NF
       of 3.0 dB reads 2.6 or 3.5 dB.
     - serious
     - Noiseless port resistors, and F = 1 + inoise^2 / (4 k 290 K 50 ohm) in
       ``spirx/rf.py``.
     - ``tests/test_benches.py::test_pad_noise_figure`` (3 dB pad at 16.85 C and 85 C)
   * - R4
     - At a 10 ps maximum step gear integration damps a growing 15 GHz mode, so an
       oscillating circuit reads under 1 mV of ringdown.
     - serious
     - Both compression runs use a 2 ps maximum step.
     - ``tests/test_benches.py::test_ringdown_sees_unstable_tank`` and
       ``test_coarse_step_hides_unstable_tank``
   * - R5
     - The digital aggressor drew from the ideal bench node, so the core's vdd never
       moved; a window of whole tone cycles alone passed the clock's 76th harmonic.
     - serious
     - Kit inverters draw from the core's vdd behind 1 nH and 0.5 ohm. The gain window is
       125 ns (4 clock periods, 305 tone periods).
     - ``amplify.vdd_ripple_mv`` in every run; ``make aggressor-stopped`` for the run
       without the clock
   * - R6
     - A reference from an operating point can fall into the zero state, and a start-up
       device left on shows in both runs and cancels.
     - serious
     - The reference copy starts at full supply with .ic in the running state, and a
       project row bounds the start-up device's share.
     - row ``startup``; project row ``startup_device_off``; fault ``startup_left_on``
       (caught by ``startup_device_off``); fault ``startup_disabled``, caught by project row
       ``startup_zero_state`` at -20 C (case P3)
   * - R7
     - The constant-gm current falls about 25 % at -20 C while gain stays, so the
       buffer's signal current reached 85 % of its bias at ff_cold.
     - serious
     - Buffer biased at 5 mA at tt, with gm_b vb at 70 % of bias or less at the cold
       corners; S21 target 15 dB.
     - row ``compression`` at every corner; ``make crossings`` (compression at ss_cold
       and ff_cold)
   * - R8
     - With a loaded input Q near 17, an 8 % shift of gate capacitance moves S11 from
       -41 dB to -10 dB.
     - serious
     - Loaded Q of about 6 or less, and gate capacitance that tracks tox (M1's own Cgs,
       MOS Cex) where it can.
     - row ``s11`` at every corner; ``make crossings``
   * - R9
     - The drain sees the core's ripple at +2 to +5 dB, not -5 dB; damping the 503 MHz
       supply resonance by ESR alone costs 2 dB at 2.44 GHz.
     - minor
     - A separate damping branch of 40 pF or more of MOS capacitance through about 8 ohm
       of rppd.
     - row ``supply_tone``
   * - R10
     - The buffer's signal current is gm_b vb, not vout/RL, and a replica at 0.5 V of Vds
       makes M1 draw 1.35 times its scaled current.
     - minor
     - Replica ratio read from the tables at Vds = vdd; budget 9 mA, 10.8 mW.
     - row ``power``
   * - R11
     - The bare device gives n of only 1.2 to 1.7, and mu near 0.1 GHz is bounded by
       about 1/abs(S22).
     - minor
     - Gate-source capacitor Cex; mu of 1.2 is a target in band only.
     - row ``mu``
   * - R12
     - 0.4 pF needs Lg of 10.2 nH, not 9 nH, and the tank's MIM corner moves it about 5 %.
     - minor
     - Budgets carry both.
     - row ``s21_band`` at ss_hot
   * - R13
     - A supply ramp of 100 us with the tone on takes about 10 million points.
     - minor
     - The amplify bench ramps in 1 us with the tone from 1.3 us; the slow ramp is in the
       startup bench only.
     - the run time of each bench in the sign-off log
   * - R14
     - Kind models has no LVS check, so a layout fault there would error.
     - minor
     - The layout fault belongs to the analog configuration of the drawn core.
     - fault ``gate_via_missing`` in ``signoff/spirx_core.toml``, caught by ``lvs``
   * - R0
     - The transformer paper's printed Eq. (2) writes (1 -/+ n^2) Cm, while the limits of
       its Eq. (1) are (1 -/+ n)^2 Cm (8.25 GHz against 9.04 GHz in one example).
     - noted
     - ``spirx/transformer.py`` uses the limits of Eq. (1) and says why.
     - ``tests/test_transformer.py``
   * - A1
     - The aggressor had no stated strength, so the function rows could pass with almost
       no switching. A digital core of 1 mA at 32 MHz moves 31 pC a period, which within
       1 ns is about 31 mA into 3 to 8 ohm of supply impedance.
     - serious
     - The aggressor is stated as a digital core of 1 mA at 1.2 V and 32 MHz: 26 pF
       switched from the core's vdd each period, drawn within about 1 ns. The amplify
       bench measures what it delivers.
     - project rows ``aggressor_charge`` (26 pF or more) and ``aggressor_edge`` (20 mA
       or more of peak current) on the amplify bench at every corner
   * - B1
     - Every fF of wiring between M1's gate and drain adds to Cgd (about 158 fF), which sets
       n/k = -Cgs/Cgd, and the S12 drop at ff_cold had 3.5 dB of margin on the schematic.
     - serious
     - The gate is collected on the left of the array and the drain on the right, and the
       two never cross (6.8 fF of gate-drain wiring in Magic's extraction, ``make
       extracted``). Cex was resized on the extracted core.
     - rows ``s12`` and ``s12_neutralised`` on the extracted core at every corner
   * - B2
     - The input match's -10 dB band is 7.9 % wide at tt on the schematic (``signoff sim``
       sparam, before the core was drawn), a Q of 8.5 seen from the port against
       the budget's 6, so a shift of the gate's capacitance moves S11 further than the plan
       assumed, and extraction shifts it.
     - serious
     - The sparam bench prints the band and the Q. One recorded attempt with a larger
       source coil left the Q unchanged, and the match was retuned on the extracted core.
     - row ``s11`` at every corner on the extracted core; ``make crossings``;
       ``tests/test_rf.py::test_match_bandwidth_of_series_resonance``
   * - B3
     - Each aggressor edge rings the core's vdd near 400 MHz and reaches rf_out as a burst
       of about 150 mV peak to peak (``signoff sim`` amplify at tt, schematic; 155 mV on the
       extraction), several times the output tone, and no row bounds it.
     - minor
     - The amplify bench prints ``burst_mv`` (rf_out less its 2.44 GHz tone, peak to peak)
       for the datasheet.
     - ``amplify.burst_mv`` in every run;
       ``tests/test_rf.py::test_residual_takes_out_the_tone_alone``
   * - B4
     - The locked corners do not hold the crossings of the ranges (fast and hot at low
       supply, passives against transistors), where a block can stop working unseen.
     - serious
     - ``make crossings`` runs the benches there from a configuration under build/.
     - the recorded crossings in ``doc/design_notes.rst``
   * - B5
     - Magic writes every finger of a transistor as a device of its own. The kit's cards
       divide the outer fringe by ng, so finger-by-finger devices give M1 175 fF more
       gate capacitance (89 fF of it Cgd) than the multi-finger device that the cards
       describe (ngspice at tt and 3.5 mA, kit models alone), and a transient of that
       netlist is about fifty times slower.
     - serious
     - The benches simulate Magic's extraction with its parallel fingers merged by
       ``spirx/merge.py``; signoff checks that netlist against the schematic and its
       capacitance against Magic's.
     - check ``pex`` of both configurations; ``tests/test_merge.py``
   * - C1
     - A model whose parameters were typed in, or taken at tt, would agree with the
       transistors at one corner only. M1's gm falls from 46.8 mS at tt to 35.5 mS at
       ss_cold, and S21 from 17.58 to 15.90 dB, far more than the 0.5 dB of the row.
     - serious
     - The model bench simulates every block at the corner it runs at, through
       ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, cut from the extraction and held at the
       whole amplifier's operating point, and reads only the transformer and the match
       from ``lumped/``. The model's S21 is within 0.035 dB of the transistors' at every
       corner (``signoff sim`` model, four corners).
     - row ``model_s21`` at every corner;
       ``tests/test_model.py::test_incomplete_parameter_file_fails``
   * - C2
     - A model that took the magnitude of k, or the wrong dot, would show neutralisation where the
       transistors have none, and the reverse.
     - serious
     - The model writes the coils as a coupled pair with the signed k of
       ``lumped/transformer.sp`` and the dot on the drain and the source. Its S12 agrees
       with the transistors' (-65.14 dB against -65.12 dB at tt), and a stage alone with
       k of either sign shows the null only on the negative side.
     - project row ``model_s12_neutralised`` and fault ``cex_extra_fingers`` (``cex_short_of_fingers`` before the current-reuse buffer);
       ``tests/test_model.py::test_neutralisation_null_at_n_over_k`` and
       ``test_positive_coupling_does_not_neutralise``
   * - P1
     - Every bench put the whole chip on one ideal ground. With 0.2 nH and 50 mohm between the
       chip's vss and the board (sparam at tt, extraction of the design drawn before the
       package), S11 is -3.0 dB, the S12 drop -8 dB and mu 0.56, because the buffer's return
       and the source coil's return share the bond.
     - serious
     - A package in every bench (``lumped/package.sp``: 1 nH and 0.5 ohm to the supply, four
       ground pads of 0.5 nH and 0.1 ohm). Three grounds: vss_stage (one pad) for the source
       coil and the stage's own supply plates, so M1's current circulates on chip; vss_buf (one
       pad) for the buffer; vss (two pads) for the substrate, bias, main decoupling and digital
       core. The tank's supply is filtered from vdd by 137 ohm, M1 is 80 fingers, and Metal1
       shields keep the input's and the output's wiring off the substrate. The S12 drop was
       then 6.5 to 8.0 dB in the package, and case P7 took it past 10 dB.
     - every row, on the extraction in the package; ``tests/test_model.py`` (bonds read from
       the netlist, a source returned through a bond against its closed form); row ``mu``
       and fault ``coupling_sign_flipped``; rows ``s12_neutralised`` and
       ``model_s12_neutralised``
   * - P2
     - The match was centred on the extraction, where the kit's cards drop the pre-layout
       overlap. On the schematic view S11 at tt was -8.7 dB, with a loaded Q of 8.5 to 9.
     - serious
     - A loaded Q of 5.5 or less: S11 under -10 dB over 12 % or more of 2.44 GHz at every
       corner, from the bond in the source's return and a larger Cex. The band is 13.1 to
       14.7 % on the extraction in the package.
     - project row ``s11_bandwidth``; ``make schematic-view`` (every bench but amplify on the
       schematic view, recorded in ``doc/design_notes.rst``)
   * - P3
     - The slow ramp starts the bias through the off current of xmndeg, so a dead start-up
       device passed row ``startup``.
     - serious
     - A third copy in the start-up bench starts from the zero state (pbias at vdd, nbias at
       vss, supply up) and must reach its running current within 10 us at -20 and 85 C.
     - project row ``startup_zero_state``; fault ``startup_disabled``, caught at -20 C
   * - P4
     - The transformer's stated geometry could not give its values. Three 3 um turns of
       TopMetal2 over one 2 um turn of TopMetal1, as the lumped model's comment described,
       solve to Q1 of about 5, Q2 of about 1.4 and abs(k) of about 0.54 against 10, 7 and 0.7.
     - serious
     - The transformer is drawn (``layout/transformer.py``) and solved with PyPEEC and
       Palace (``make transformer-solve``). The lumped model takes L1, L2, Q2, C1, C2 and Cm
       from the generated ``lumped/transformer_drawn.sp`` and keeps the specification's Q1
       and k. The drawing reaches k of -0.68 (PyPEEC) to -0.70 (Palace), Q1 of 7.8 to 8.2
       and Q2 of 3.6 to 3.9, with a self-resonance of 24.6 GHz; Q1 of 10 is not reached.
     - every row on the generated values; ``make drawn-transformer`` (every bench but
       amplify with the drawing's own k and Q1); ``tests/test_transformer_solve.py`` (Grover's
       square loop, the coarse re-solve of the drawing, bad drawings); fault
       ``secondary_wound_backwards``; ``make transformer-drc`` in ``make check``
   * - P6
     - The model's intercept lay far above the transistors'. A two-tone transient on the
       extraction (2.43 and 2.45 GHz, -30 dBm a tone) gave -5.0 dBm at tt and -5.4 dBm at
       ss_cold, and the model +6.8 and -0.1 dBm, with an OIP3 23.8 dB above its own output
       P1dB. Its Volterra terms held only each device's gate voltage, while the buffer's
       drain swings at a Vds of about 0.5 V.
     - serious
     - A two-tone bench on the transistors (``benches/two_tone.sp``: 50 ns from the operating
       point, then 100 ns of whole periods of both tones and both products, Hann window), and
       a model whose devices are power series in vgs and vds to third order, fitted to a grid
       of DC sweeps at each device's bias. The model now lies 0.8 to 1.2 dB above the bench
       at every corner.
     - project row ``iip3_transistors``; ``make two-tone-check`` (-30 and -40 dBm a tone,
       IM3 rising 3:1); ``make records`` (model beside transistors);
       ``tests/test_two_tone.py``, ``tests/test_model.py``
   * - P7
     - The drawing let the grounds' bounce into the input. The S12 drop was 13.9 dB on the
       schematic view and 6.6 dB on the extraction in the same package, set by the wiring:
       Cin's 87 fF to the vss_stage shield, the gate's 44 fF to vss, and the buffer drain's
       80 fF to vdd, through which the output's swing bounces vss and vdd.
     - serious
     - Cin of 3.75 pF in one plate inside a wider shield, the gate feed inside the vss_stage
       shield, no substrate ties between M1's rows, a narrower drain track and vdd rail in
       the load's row, then Cex, Ct, L1, L2 and the match searched on the extraction for the
       worst corner. The drop is 10.4 to 11.9 dB. It falls to 8.4 dB with every bond 30 % longer.
     - row ``s12_neutralised`` and project row ``model_s12_neutralised`` at every corner;
       fault ``coupling_sign_flipped_drop``; ``make wiring-groups``; the table and the bond
       spread in ``doc/design_notes.rst``
   * - P8
     - The match was centred below the band, between the two device views: S11 under -10 dB
       from 2.158 to 2.529 GHz at tt on the extraction, 49 MHz above the band's top edge.
     - moderate
     - The match is centred on the extraction, the signed-off view, with S11 under -10 dB
       from 2.36 to 2.52 GHz at every corner.
     - project rows ``s11_guard`` and ``s11_bandwidth``; ``make schematic-view``
   * - P9
     - The margins did not cover the spread of the match's parts and the bonds. With Lg 3 %
       high the S12 drop was 9.91 dB at ff_cold, with Lg 3 % low the guard band's S11 was
       -8.9 dB at ss_hot, and with every ground bond at 0.6 nH the S12 drop was 8.90 dB.
     - serious
     - The package holds six ground pads in a stated order with adjacent bonds coupled by
       0.3, and vss_stage takes three of them, so the uncoupled share of the source coil's
       return falls from 0.5 to about 0.23 nH. The match, Ct, Rf and Cg are searched over
       the eight spread cases at every corner (``make retune``). Over the eight cases the
       greatest S11 in band is -10.12 dB, the S12 drop 11.34 dB, S21 11.66 dB and mu 1.057
       (``signoff run``, 2026-12-24). At the crossing fast_slow_passives S11 over the spread
       and the S12 drop over it still miss (``make crossings``).
     - project rows ``s11_spread``, ``s12_drop_spread``, ``s21_spread`` and ``mu_spread``
       at every corner; ``make retune``; ``make crossings``; ``make pad-order``
   * - P10
     - The buffer draws 5 of the 7.05 mA at tt and leaves S22 at -2.6 dB at ss_cold.
     - moderate
     - A current-reuse buffer: an nMOS and a pMOS share the drain and both amplify, the pMOS's
       gate coupled from the nMOS's and biased from pbias, with Rf of 215 ohm and Cg of
       0.85 pF. 5.18 mW at tt, 8.64 mW at ff_cold and 85 C, and S22 -10.35 dB at worst
       (ss_cold), from ``signoff run`` on 2026-12-24. The buffer's load on the tank narrows
       the input's band, which stays in ``signoff/pending``.
     - project rows ``power_budget``, ``power_corners`` and ``s22``; fault
       ``buffer_pmos_ratio``
   * - P11
     - The noise figure has 0.35 dB of margin at ss_hot and misses the stretch row at tt.
     - moderate
     - A noise budget by contributor from ngspice's noise of each device. The earlier buffer
       with its gate stopper made 39 % of the noise; the current-reuse buffer makes 18 %, and
       the noise figure is 2.87 dB at tt and 3.32 dB at ss_hot (``signoff run``, 2026-12-24).
     - stretch row ``nf_typical``; ``make noise-budget``
   * - P12
     - The amplifier cannot be switched off and has one gain.
     - moderate
     - enable turns off the bias, the gate feed, the stage and the buffer, and lets the
       decoupling's damping capacitance float: 0.216 uA at tt and 6.66 uA at ff_cold and 85 C,
       and a wake within 1.04 us after up to 4 us off. low_gain switches in a drain shunt and a
       gate shunt: the gain falls by 12.64 dB or more with S11 at -10.52 dB or less, and
       -10 dBm changes the gain by 0.66 dB at most (``signoff run``, 2026-12-24).
     - project rows ``off_current``, ``off_current_corners``, ``wake_up``, ``wake_repeat``,
       ``gain_step``, ``s11_low``, ``mu_low``, ``compression_low``, ``mode_change`` and
       ``model_s21_low``; faults ``damping_switch_shorted`` and ``shunt_gate_open``
   * - P13
     - The two field-solve modules imported each other, and the search that set the match was
       a script outside the project.
     - minor
     - The drawing's reader, the stack reader and the shared constants sit in
       ``spirx/transformer_drawing.py``, which both import. The match's search is
       ``spirx/retune.py`` behind ``make retune``.
     - the import structure; ``make retune``
   * - P14
     - The two field solvers differ by 9 % on the windings' inductance (PyPEEC 1.76 and
       0.257 nH, Palace 1.92 and 0.279 nH), and the lumped model takes PyPEEC's.
     - moderate
     - ``make drawn-transformer`` runs every bench but amplify and spread at the four corners
       on each solver's L1 and L2. Before the mode switches were drawn every row held on both
       but the S11 band. With them (2026-12-24) every row of the specification holds on both;
       the S11 band misses as on the lumped values (9.38 and 9.30 %), and on Palace's values
       the model's S12 drop misses too (9.18 dB against 10 dB), which stays open.
     - ``make drawn-transformer``; row ``s11_bandwidth`` in ``signoff/pending``
   * - P15
     - README and datasheet gave the wake time and low-gain -10 dBm figure unconditioned; a long
       rest at ss_cold, or tt at 1.08 V and -20 C, misses them.
     - minor
     - Both narrowed to the benches' rests and corners.
     - no bench
