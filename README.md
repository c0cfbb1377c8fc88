# spirx

spirx is a 2.4 GHz low-noise amplifier for the Bluetooth Low Energy receiver of a
wearable chip, on IHP SG13G2 at 1.2 V (1.08 to 1.32 V, -20 to 85 C). A single
common-source nMOS carries the signal. A transformer couples its drain coil to its source
coil with negative coupling (k = -0.7), so the source follows the gate and the current
that Cgd injects into the gate is cancelled through Cgs. That neutralisation, n/k =
-Cgs/Cgd with n = sqrt(Ld/Ls), isolates the output without a cascode. A constant-gm bias
sets the device's current through a replica and an rhigh and cap_cmim filter, and a
resistive shunt-feedback buffer drives 50 ohm. The transformer and the input match are
lumped models outside the core, which is drawn and extracted.

```
              input_match (lumped)      +============ spirx_core (drawn, extracted) ============+
 rf_in --+-- Lg, Q 15 --------------- rfin --||-- gate --[lna_stage: M1, Cex, Ct, Rd]-- drain --||--[out_buffer]--||-- rfout -- rf_out
         |                            |   Cin     |                  | source          |    Cc                Co   |    (50 ohm)
        Cp                            |           +--- rhigh ---+    |                 |                          |
         |                            |                         |    |                 |                          |
        vss                           |             [gate_feed] replica, cap_cmim  [cgm_bias] -- pbias --> gate_feed, buffer
                                      |   vdd --[decap]                                                          |
                                      +======== vdd, vss ports at the bottom edge ===============================+
 supply --1 nH--0.5 ohm-- vdd           drain and source ports at the top edge: transformer (lumped), d1 = drain, d2 = vdd,
 digital aggressor (testbench) on vdd   s1 = source, s2 = vss, k = -0.7, Cm d1-s1
```

The core is drawn by one gdstk script, `layout/spirx_core.py`, from the kit's PCells:
M1 in four rows of 44 fingers with its replica in a row of its own below them (same
finger width, length and orientation, dummies at the ends), the bias's nMOS pair
interdigitated 1:4 with a common centroid, and the pMOS mirror devices (xmpref, xmpmir,
the gate feed's mirror and the buffer's load) in one row. The ports are labelled on
TopMetal2 at the core's edge. `make layout-plot` draws the picture below.

![The drawn core](doc/spirx_core_layout.png)

## Results

Simulations in ngspice 45 with the SG13G2 models of Magic's extraction of the drawn core,
with its parallel fingers merged (`make extracted`), from `signoff run
signoff/spirx.toml` on 2026-12-23: every bench at tt, ss_hot, ss_cold and ff_cold, and
30 fixed-seed mismatch samples at tt. The transformer and the input match are lumped
models. The amplify bench's digital aggressor is built from the kit's standard cells,
which are simulated from their SPICE netlists, so signoff marks its rows as met on the
schematic; the core in that bench is the extraction. The model's rows are not built.

| Row | Limit | tt | Worst corner | Bench |
|---|---|---|---|---|
| Gain from power-up, aggressor on | >= 11 dB | 17.38 dB | 15.63 dB (ss_cold) | amplify |
| S21 at 2.44 GHz | >= 11 dB | 17.58 dB | 15.90 dB (ss_cold) | sparam |
| S21 in 30 mismatch samples | >= 11 dB | 17.36 dB (least) | | sparam |
| S21 from 2.40 to 2.48 GHz | >= 11 dB | 17.40 dB | 15.59 dB (ss_cold) | sparam |
| Noise figure in band | <= 4.5 dB | 3.03 dB | 3.49 dB (ss_hot) | noise |
| S11 in band | <= -10 dB | -16.44 dB | -14.78 dB (ss_hot) | sparam |
| S12 in band | <= -25 dB | -64.87 dB | -63.31 dB (ff_cold) | sparam |
| S12 below S12 at k = 0 | >= 10 dB | 14.58 dB | 12.04 dB (ff_cold) | sparam |
| Mu, 0.1 to 20 GHz | > 1 | 1.043 | 1.029 (ff_cold) | sparam |
| Supply tone against RF tone | <= -20 dB | -34.60 dB | -33.38 dB (ff_cold) | supply |
| Gain change at -25 dBm | within 1 dB | -0.37 dB | -0.51 dB (ss_cold) | compression |
| Ringdown after the tone | <= 1 mV | 0.22 uV | 0.32 uV (ss_cold) | compression |
| Power | <= 12 mW | 10.74 mW | (tt only) | power |
| Ramped over held supply current, -20 and 85 C | 0.98 to 1.02 | 1.00 | 1.00 | startup |
| Start-up device's share of the reference | <= 0.01 | 4.1e-5 (85 C) | 1.5e-4 (ff_cold, 85 C) | startup |
| Noise figure at tt (stretch) | <= 3.5 dB | 3.03 dB | | noise |
| S21 with the core drawn, DRC and LVS clean (core_s21) | >= 11 dB | 17.58 dB | 15.90 dB (ss_cold) | sparam, `signoff/spirx_core.toml` |

S11 stays under -10 dB from 2.343 to 2.528 GHz at tt, a match Q seen from the port of
8.8 (8.5 to 9.0 over the four corners), above the plan's budget of 6; see
`doc/design_notes.rst`. `signoff run signoff/spirx_core.toml` passes the drawn core's
KLayout DRC (no errors), netgen LVS and extraction on the same day, with an area of
1.94e5 um2. The digital aggressor of the amplify bench stands for a digital
core of 1 mA at 1.2 V and 32 MHz (26 pF switched each period, drawn within about 1 ns).
In the same run it switched 29 to 35 pF with 31 to 91 mA of peak current and moved the
core's vdd by 198 mV peak to peak at tt (279 mV at ff_cold). Each of its edges reaches
rf_out as a burst near 400 MHz: rf_out less its 2.44 GHz tone is 155 mV peak to peak at
tt and 216 mV at ff_cold (`amplify.burst_mv`), against 0.67 mV with the clock held. The
gain is measured over 2.875 to 3.0 us, once the gate's bias has settled after the 1 us
supply ramp. `doc/design_notes.rst` compares every row with the schematic of the same
design, corner by corner, and records the crossings.

![S-parameters at tt](doc/sparam_tt.png)

The plot is made by `make plots` from a sparam run at tt on the extracted core.

Open items are listed in `signoff/pending`, which CI prints.

## Tools

- `signoff`, the project's sign-off, which judges every bench against the locked limits.
  Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that all
  that failed is on the pending list.
- ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`).
- Magic, netgen and KLayout, which signoff runs for extraction, LVS and DRC.
- Python 3.11 with the packages in `requirements.txt` (NumPy, scikit-rf, pytest,
  matplotlib, gdstk, and KLayout's Python module for the kit's PCells), and GNU make and
  patch.

## Use

On a fresh machine, two commands do all of the set-up. Each installs the Python packages of
`requirements.txt` on its first run.

```
make characterise    # main job: every bench at tt on the extracted core, side by side, then the tables
make check           # tests: pytest, then signoff run on every configuration in signoff/, then the pending list
```

`make crossings` runs the benches at the crossings of the supply, temperature and process
ranges that the locked corners do not hold (through `build/crossings.toml`, which
`spirx/crossings.py` writes), and `make aggressor-stopped` runs the amplify bench with the
clock held. Both are kept out of CI, and their logs go to `build/runs/`.

## Contents

| Folder | Content |
|---|---|
| `netlist/` | the drawn core's blocks (lna_stage, cgm_bias, gate_feed, out_buffer, decap), spirx_core and the top level spirx |
| `layout/` | the gdstk script that draws spirx_core into `build/gds/spirx_core.gds` |
| `lumped/` | transformer and input match |
| `benches/` | ngspice testbenches, one for each bench of the sign-off, and the digital aggressor |
| `spirx/` | gm/ID tables (`python3 -m spirx.gmid`), RF measurements and the benches' post scripts, the transformer's input impedance and self-resonance, the crossings configuration, the layout picture |
| `signoff/` | the configurations of the whole amplifier and of the drawn core, the locked limits and the pending list |
| `tests/` | pytest tests, their decks in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | design review and design notes |
