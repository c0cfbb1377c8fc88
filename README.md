# spirx

spirx is a 2.4 GHz low-noise amplifier for the Bluetooth Low Energy receiver of a
wearable chip, on IHP SG13G2 at 1.2 V (1.08 to 1.32 V, -20 to 85 C). A single
common-source nMOS carries the signal. A transformer couples its drain coil to its source
coil with negative coupling (k = -0.7), so the source follows the gate and the current
that Cgd injects into the gate is cancelled through Cgs. That neutralisation, n/k =
-Cgs/Cgd with n = sqrt(Ld/Ls), isolates the output without a cascode. A constant-gm bias
sets the device's current through a replica and an rhigh and cap_cmim filter, and a
resistive shunt-feedback buffer drives 50 ohm. The transformer and the input match are
lumped models outside the core, which is to be drawn.

```
              input_match (lumped)               spirx_core
 rf_in --+-- Lg, Q 15 -- rfin --||-- gate --[lna_stage: M1, Cex, Ct, Rd]-- drain --||--[out_buffer]--||-- rf_out
         |                    Cin    |                  | source           |     Cc                 Co    (50 ohm)
        Cp                           +--- rhigh ---+    |                  |
         |                                         |    +-- transformer (lumped): d1 = drain, d2 = vdd,
        vss                              [gate_feed]       s1 = source, s2 = vss, k = -0.7, Cm d1-s1
                                   replica, cap_cmim    [cgm_bias] -- pbias --> gate_feed, out_buffer
 supply --1 nH--0.5 ohm-- vdd --[decap]    digital aggressor (testbench) on the same vdd
```

## Results

Schematic simulations in ngspice 45 with the SG13G2 models, from the CI run of
`signoff run signoff/spirx.toml` in a clean clone on 2026-12-23 (every bench at tt,
ss_hot, ss_cold and ff_cold, and 30 fixed-seed mismatch samples at tt). Nothing here is
extracted from a layout yet, and the model's rows are not built.

| Row | Limit | tt | Worst corner | Bench |
|---|---|---|---|---|
| Gain from power-up, aggressor on | >= 11 dB | 15.2 dB | 13.4 dB (ss_cold) | amplify |
| S21 at 2.44 GHz | >= 11 dB | 15.4 dB | 13.7 dB (ss_cold) | sparam |
| S21 in 30 mismatch samples | >= 11 dB | 15.17 dB (least) | | sparam |
| S21 from 2.40 to 2.48 GHz | >= 11 dB | 15.2 dB | 13.3 dB (ss_cold) | sparam |
| Noise figure in band | <= 4.5 dB | 3.26 dB | 3.77 dB (ss_hot) | noise |
| S11 in band | <= -10 dB | -17.1 dB | -15.1 dB (ss_cold) | sparam |
| S12 in band | <= -25 dB | -64.8 dB | -62.5 dB (ff_cold) | sparam |
| S12 below S12 at k = 0 | >= 10 dB | 16.7 dB | 13.5 dB (ff_cold) | sparam |
| Mu, 0.1 to 20 GHz | > 1 | 1.044 | 1.029 (ff_cold) | sparam |
| Supply tone against RF tone | <= -20 dB | -33.4 dB | -32.1 dB (ff_cold) | supply |
| Gain change at -25 dBm | within 1 dB | -0.21 dB | -0.28 dB (ss_cold) | compression |
| Ringdown after the tone | <= 1 mV | under 1 uV | under 1 uV | compression |
| Power | <= 12 mW | 10.7 mW | (tt only) | power |
| Ramped over held supply current, -20 and 85 C | 0.98 to 1.02 | 1.00 | 1.00 | startup |
| Start-up device's share of the reference | <= 0.01 | 4e-5 | 1.5e-4 (ff_cold, 85 C) | startup |
| Noise figure at tt (stretch) | <= 3.5 dB | 3.26 dB | | noise |

The digital aggressor of the amplify bench stands for a digital core of 1 mA at 1.2 V and
32 MHz (26 pF switched each period, drawn within about 1 ns). In the same run it switched
29 to 35 pF with 31 to 91 mA of peak current, and moved the core's vdd by 198 mV peak to
peak at tt. The gain is measured over 2.875 to 3.0 us, once the gate's bias has settled
after the 1 us supply ramp.

![S-parameters at tt](doc/sparam_tt.png)

The plot is made by `make plots` from a sparam run at tt on the schematic.

Open items are listed in `signoff/pending`, which CI prints.

## Tools

- `signoff`, the project's sign-off, which judges every bench against the locked limits.
  Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that all
  that failed is on the pending list.
- ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`).
- Python 3.11 with the packages in `requirements.txt` (NumPy, scikit-rf, pytest,
  matplotlib), and GNU make and patch.

## Use

```
python3 -m pip install -r requirements.txt
make characterise    # every bench at tt, then the table of results
make check           # pytest, then signoff run on signoff/spirx.toml, then the pending list
```

`make crossings` runs sparam and compression at ss_cold and ff_cold, and
`make aggressor-stopped` runs the amplify bench with the clock held. Both are kept out of
CI, and their logs go to `build/runs/`.

## Contents

| Folder | Content |
|---|---|
| `netlist/` | the drawn core's blocks (lna_stage, cgm_bias, gate_feed, out_buffer, decap), spirx_core and the top level spirx |
| `lumped/` | transformer and input match |
| `benches/` | ngspice testbenches, one for each bench of the sign-off, and the digital aggressor |
| `spirx/` | gm/ID tables (`python3 -m spirx.gmid`), RF measurements and the benches' post scripts, the transformer's input impedance and self-resonance |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | pytest tests, their decks in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | design review and design notes |
