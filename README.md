# spirx

spirx is a 2.4 GHz low-noise amplifier for the Bluetooth Low Energy receiver of a
wearable chip, on IHP SG13G2 at 1.2 V (1.08 to 1.32 V, -20 to 85 C). It takes the antenna's
signal at 50 ohm and gives 12.0 dB or more of gain into 50 ohm at every corner, with a noise
figure of 3.42 dB at most and S22 under -10 dB in band, while a digital core switches on the
same supply pad. It draws
5.2 mW at the typical corner. With enable low it draws 0.22 uA at tt. After up to 4 us off it
wakes in 1.04 us at most; after a longer rest it wakes more slowly, and misses 1.04 us at
ss_cold. A low-gain mode, 12.6 dB or more below the high-gain mode, keeps S11 under
-10 dB and, at the corners tt, ss_hot, ss_cold and ff_cold, takes BLE's largest input of -10 dBm
within 0.7 dB of its small-signal gain; at 1.08 V and -20 C with typical or fast transistors its
gain at -10 dBm rises more than 0.7 dB above its small-signal gain. These figures are
from the extracted core in its package (`signoff run signoff/spirx.toml`, 2026-12-24).

A single common-source nMOS (M1) carries the signal. A transformer couples its drain coil to
its source coil with negative coupling (k = -0.7), so the source follows the gate and the
current that Cgd injects into the gate is cancelled through Cgs. That neutralisation, n/k =
-Cgs/Cgd with n = sqrt(Ld/Ls), stands in for a cascode. A constant-gm bias sets M1's current
through a replica and an rhigh and cap_cmim filter, and a resistive shunt-feedback buffer
drives 50 ohm. In the buffer an nMOS and a pMOS share the drain and both amplify; the pMOS's
gate is coupled from the nMOS's and biased from the constant-gm bias, which sets its current. The core is drawn and extracted. The transformer is drawn on its own
(`layout/transformer.py`) and simulated as a lumped model whose inductances, secondary Q and
capacitances come from field solves of that drawing; the input match is a lumped model. The chip sits in a package: the supply pad's bond is 1 nH and
0.5 ohm, and each of the six ground pads reaches the board through 0.5 nH and 0.1 ohm. The pads
sit in a row, and each bond couples to its neighbours by 0.3 whatever it carries.

```
                 input_match (lumped)   +=================== spirx_core (drawn, extracted) ===================+
 rf_in --+-- Lg, Q 15 ---------------- rfin --||-- gate --[lna_stage: M1, Cex, Ct, Rd]-- drain --||--[out_buffer]--||-- rfout -- rf_out
         |                              |   Cin     |                  | source          |    Cc        |     Co      |    (50 ohm)
        Cp                              |      rhigh filter            |                 |              |             |
         |                              |      [gate_feed] <-- pbias -- [cgm_bias]       |              |             |
   board ground                         |   vdd --[decap]    vdd --xrfilt-- vdd_stage --[six plates]-- vss_stage     |
                                        +=== vdd ==== vss ================= vdd_stage, vss_stage ======== vss_buf ====+
                                              |        |                      |              |               |
 supply --[1 nH, 0.5 ohm]--------------------+   [pads 4, 6] transformer (lumped): d1 = drain, [pads 1-3]  [pad 5]
 digital core (testbench): vdd, returns on vss          |      d2 = vdd_stage, s1 = source,         |          |
                                                  board ground s2 = vss_stage, k = -0.7        board ground  board ground

 enable --[mode_drivers]-- enable_b: holds in cgm_bias and gate_feed, decap's damping switch
 low_gain --[mode_drivers]-- lg_on: drain shunt in lna_stage (10 pF and an nMOS to vss_stage),
                                     gate shunt in gate_feed (2.2 kohm and an nMOS to the filter)
```

| Pin | Level | Function |
|---|---|---|
| enable | 1.2 V CMOS from the digital core | high runs the amplifier; low turns off the bias, the gate feed, the stage and the buffer |
| low_gain | 1.2 V CMOS from the digital core | high selects the low-gain mode, for inputs up to -10 dBm |

| Ground | Pads | Returns |
|---|---|---|
| vss_stage | 1, 2, 3 | the source coil (s2) and the stage's six supply plates, so M1's current circulates on chip |
| vss | 4, 6 | the substrate, the bias, the gate feed, the main decoupling and the digital core |
| vss_buf | 5 | the buffer's nMOS source, which carries the output current |

The supply pad follows pad 6. A vss pad stands between vss_stage and both vss_buf and the
supply, because a bond of vss_buf or of the supply beside vss_stage would put the output's or
the supply's current into the source coil's return, where the transformer does not cancel it.
Three vss_stage pads in parallel leave about 0.23 nH of uncoupled inductance in that return,
against 0.5 nH with one, so the neutralisation depends less on the bonds' spread.

The core is drawn by short gdstk scripts under `layout/`, one for each block, placed by
`layout/spirx_core.py`: M1 in two rows of 40 fingers with its replica in a row of its own
below them (same finger width, length and orientation, dummies at the ends), the stage's six
supply plates beside its drain so that M1's loop closes next to the transformer's ports, the
bias's nMOS pair interdigitated 1:4 with a common centroid, and the pMOS mirror devices in one
row. vss_stage and vss_buf touch no substrate tie. Metal1 shields on them lie under Cin, 10 um
beyond its edges, and round the gate feed (vss_stage), and under Co and the buffer's drain and
output (vss_buf). The substrate ties ring M1 but do not run between its rows, and the load's
drain track in the pMOS row is kept narrow, because the gate's wiring to vss and the output's
wiring to vdd let the grounds' bounce into the input. The mode drivers and the bias's holds sit
at the left edge beside the bias's row, the low-gain plates and their switch under the stage's
plates, left of the buffer's coupling capacitor, and the damping switch in the decoupling
array's upper left corner. The eleven ports are labelled on TopMetal2 at the core's edge, enable and
low_gain on the left.

![The drawn core](doc/spirx_core_layout.png)

## Results

Each row of the specification and each project row, with its worst figure over the corners tt,
ss_hot, ss_cold and ff_cold (and the 30 fixed-seed mismatch samples), on Magic's extraction of
the drawn core in its package. "Extracted" figures come from ngspice on that netlist, "model"
figures from `spirx/model.py`. In every bench the pins are driven through the kit's inverters,
which stay schematic, as does the digital aggressor. Every row of the specification is met, and
the stretch rows too. One project row is not: the S11 band (9.2 % against 12 %). The gate behind the input's
coupling capacitor shows a Q of about 15, and no value of the tank, the buffer or the board's
match that was tried widened the band past 11 %. That row stands in `signoff/pending`, beside the
drawn transformer, which signoff cannot check, so `signoff run signoff/spirx.toml` ends in
SIGNOFF OPEN, not signed off. The datasheet, [`doc/datasheet.rst`](doc/datasheet.rst), gives
every corner, the modes, the spread, the noise budget, the linearity of the transistors and of
the model, and the plots.

<!-- results: generated by make datasheet-table (python3 -m spirx.datasheet) -->
From the values of signoff run on signoff/spirx.toml and signoff/spirx_core.toml of 2026-12-24.

| Row | Limit | Worst figure | At | From |
|---|---|---|---|---|
| `function_typical` | >= 11 dB | 13.83 dB | tt | extracted core, schematic aggressor |
| `function` | >= 11 dB | 11.80 dB | ss_cold | extracted core, schematic aggressor |
| `s21` | >= 11 dB | 12.01 dB | ss_cold | extracted core, schematic pin drivers |
| `s21_mismatch` | >= 11 dB | 13.70 dB | tt sample 16 | extracted core, schematic pin drivers |
| `s21_band` | >= 11 dB | 11.69 dB | ss_cold | extracted core, schematic pin drivers |
| `nf` | <= 4.5 dB | 3.42 dB | ss_hot | extracted core, schematic pin drivers |
| `s11` | <= -10 dB | -13.59 dB | ss_cold | extracted core, schematic pin drivers |
| `s12` | <= -25 dB | -43.46 dB | ff_cold | extracted core, schematic pin drivers |
| `s12_neutralised` | >= 10 dB | 12.21 dB | ff_cold | extracted core, schematic pin drivers |
| `mu` | >= 1 | 1.06 | ss_cold | extracted core, schematic pin drivers |
| `supply_tone` | <= -20 dB | -23.05 dB | ff_cold | extracted core, schematic pin drivers |
| `compression` | -1 to 1 dB | -0.132 dB | ss_hot | extracted core, schematic pin drivers |
| `power` | <= 12 mW | 5.18 mW | tt | extracted core, schematic pin drivers |
| `ringdown` | <= 1 mV | 0.013 mV | ss_cold | extracted core, schematic pin drivers |
| `startup` | 0.98 to 1.02 | 1 | tt temp=85 | extracted core, schematic pin drivers |
| `model_s21` | <= 0.5 dB | 0.0829 dB | ss_cold | model against extracted |
| `nf_typical (stretch)` | <= 3.5 dB | 2.93 dB | tt | extracted core, schematic pin drivers |
| `iip3 (stretch)` | >= -10 dBm | -6.95 dBm | ss_hot | model |
| `s11_bandwidth` | >= 12 % | 9.18 % (not met) | ss_cold | extracted core, schematic pin drivers |
| `s11_guard` | <= -10 dB | -10.74 dB | ss_cold | extracted core, schematic pin drivers |
| `startup_device_off` | <= 0.01 | 0.00015 | ff_cold temp=85 | extracted core, schematic pin drivers |
| `startup_zero_state` | <= 10 us | 1.5 us | ss_hot temp=-20 | extracted core, schematic pin drivers |
| `aggressor_charge` | >= 26 pF | 29.26 pF | ff_cold | extracted core, schematic aggressor |
| `aggressor_edge` | >= 20 mA | 31.31 mA | ss_hot | extracted core, schematic aggressor |
| `model_s11` | <= -10 dB | -16.20 dB | ss_cold | model |
| `model_s12_neutralised` | >= 10 dB | 10.69 dB | ff_cold | model |
| `iip3_transistors` | >= -10 dBm | -7.34 dBm | ss_cold | extracted core, schematic pin drivers |
| `s11_spread` | <= -10 dB | -10.07 dB | ss_hot | extracted core, schematic pin drivers |
| `s12_drop_spread` | >= 10 dB | 10.64 dB | ff_cold | extracted core, schematic pin drivers |
| `s21_spread` | >= 11 dB | 11.31 dB | ss_cold | extracted core, schematic pin drivers |
| `mu_spread` | >= 1 | 1.06 | ss_cold | extracted core, schematic pin drivers |
| `s22` | <= -10 dB | -11.26 dB | ss_cold | extracted core, schematic pin drivers |
| `power_budget` | <= 6 mW | 5.18 mW | tt | extracted core, schematic pin drivers |
| `power_corners` | <= 9 mW | 8.64 mW | ff_cold temp=85 | extracted core, schematic pin drivers |
| `off_current` | <= 1 uA | 0.216 uA | tt | extracted core, schematic pin drivers |
| `off_current_corners` | <= 10 uA | 6.66 uA | ff_cold temp=85 | extracted core, schematic pin drivers |
| `wake_up` | <= 2 us | 1.04 us | ss_cold | extracted core, schematic pin drivers |
| `wake_repeat` | <= 10 % | 1.01 % | ff_cold | extracted core, schematic pin drivers |
| `gain_step` | >= 12 dB | 12.64 dB | ss_hot | extracted core, schematic pin drivers |
| `s11_low` | <= -10 dB | -10.52 dB | ss_cold | extracted core, schematic pin drivers |
| `mu_low` | >= 1 | 1.07 | ss_cold | extracted core, schematic pin drivers |
| `compression_low` | -1 to 1 dB | 0.661 dB | ss_cold | extracted core, schematic pin drivers |
| `model_s21_low` | <= 0.5 dB | 0.0404 dB | ss_cold | model against extracted |
| `mode_change` | <= 1 us | 0.0068 us | ss_cold | extracted core, schematic pin drivers |
| `core_s21` | >= 11 dB | 12.01 dB | ss_cold | extracted |
<!-- end of results -->

![S-parameters at every corner](doc/sparam_corners.png)

## Tools

- `signoff`, the project's sign-off, which judges every bench against the locked limits.
  Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that all
  that failed is on the pending list.
- ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`).
- Magic, netgen and KLayout, which signoff runs for extraction, LVS and DRC.
- Python 3.11 with the packages in `requirements.txt` (NumPy, scikit-rf, pytest,
  matplotlib with Pillow, gdstk, KLayout's Python module for the kit's PCells, and PyPEEC for
  the transformer's windings), and GNU make and patch.
- Palace and gmsh, for `make transformer-solve` only. The target installs them from PyPI into a
  venv of its own under `build/fields/`.

## Use

On a fresh machine, two commands do all of the set-up. Each installs the Python packages of
`requirements.txt` on its first run.

```
make characterise    # main job: every bench at tt on the extracted core, side by side, then the tables
make check           # tests: pytest, then signoff run on every configuration in signoff/, then the pending list
```

Recorded runs are kept out of CI, and their logs go to `build/runs/`:

| Target | Run |
|---|---|
| `make records` | the model's compression curve and two-tone products at every corner, beside the transient compression bench at -25 dBm and the two-tone bench's intercept at -30 dBm a tone; writes `doc/compression.png` and `doc/two_tone.png` |
| `make two-tone-check` | the two-tone bench at -30 and -40 dBm a tone at every corner, with both intercepts and the slope of the larger product |
| `make user-figures` | settling from supply-up (amplify with the tone on from t = 0) at tt and ss_cold, and the supply current at every corner |
| `make datasheet-plots` | the S-parameter, noise, supply-ratio and start-up plots of the datasheet, at every corner |
| `make touchstone` | a Touchstone file of each corner from the extracted core, under `build/touchstone/` (not committed) |
| `make datasheet-table` | `doc/datasheet_results.rst` and the README's results table from the last `signoff run` of each configuration |
| `make crossings` | the benches at the crossings of the supply, temperature and process ranges that the locked corners do not hold (through `build/crossings.toml`, which `spirx/crossings.py` writes) |
| `make schematic-view` | every bench but amplify at every corner on the schematic netlists in place of the extraction, in the package (through `build/schematic.toml`, which `spirx/views.py` writes) |
| `make aggressor-stopped` | the amplify bench with the clock held |
| `make wiring-groups` | the sparam bench at tt on copies of the extraction, each without one group of its wiring capacitance (a pair of nets, or an aggregate such as every signal wire to vss), with the S12 drop of each in `build/runs/wiring_groups.rst` and `.csv` |
| `make noise-budget` | the noise bench at tt beside a copy that keeps the noise of every device, with each contributor's share of the output noise and the NF it adds at 2.44 GHz in `build/runs/noise_budget.rst`, which fails unless the contributions add up to the bench's own NF within 0.05 dB |
| `make retune` | the search of Lg and Cp over the eight spread cases at the four corners, about the committed values, with every candidate's margins in `build/runs/retune.csv` |
| `make pad-order` | the sparam, spread and supply benches with vss_buf's pad beside vss_stage's |
| `make plots`, `make layout-plot` | the S-parameters at tt with S12 at k = 0, and the drawn core |
| `make transformer-solve` | PyPEEC and Palace on the drawn transformer; rewrites the generated `lumped/transformer_drawn.sp` (about an hour, 14 GB) |
| `make drawn-transformer` | every bench but amplify at every corner with the drawn transformer's own k and Q1 in place of the specification's, once on PyPEEC's L1 and L2 and once on Palace's |
| `make transformer-layout-plot` | `doc/transformer_layout.png` |
| `make transformer-drc` | the kit's KLayout DRC decks on the drawn transformer, which `make check` also runs |

## Contents

| Folder | Content |
|---|---|
| `netlist/` | the drawn core's blocks (lna_stage, cgm_bias, gate_feed, out_buffer, decap), spirx_core and the top level spirx |
| `layout/` | the gdstk scripts that draw spirx_core into `build/gds/spirx_core.gds`: the kit's layers and helpers (`kit.py`), one file for each block, and `spirx_core.py`, which places them; `transformer.py`, which draws the transformer into `build/gds/transformer.gds` |
| `lumped/` | transformer (with its solved values in `transformer_drawn.sp`, generated by `make transformer-solve`), input match and the package's bonds |
| `benches/` | ngspice testbenches, one for each bench of the sign-off, the digital aggressor, and the model bench's decks in `benches/model/` |
| `spirx/` | gm/ID tables (`python3 -m spirx.gmid`), RF measurements and the benches' post scripts, the transformer's input impedance and self-resonance, the transformer's field solves (`transformer_solve.py` with PyPEEC, `transformer_palace.py` with Palace, both reading the drawing and the kit's stack through `transformer_drawing.py`), its DRC and picture, the model (`model.py`) and its bench (`model_bench.py`), the long records and the two-tone levels (`intercept.py`), the datasheet's and README's tables and the plots, Touchstone export, the crossings and schematic-view configurations, the layout picture |
| `signoff/` | the configurations of the whole amplifier and of the drawn core, the locked limits and the pending list |
| `tests/` | pytest tests, their decks in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | datasheet, design review, design notes and their PNG plots |
