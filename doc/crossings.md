# Crossing corners

The corners of the specification pair the slow process with low supply and cold, and the fast process with high supply and hot, with the passives moving with the transistors. The ranges of the specification also allow the crossings below, and the shortest bench of each block is run there once, outside CI, by `make crossings`. The configuration is `benches/crossings.toml`. It lies outside `signoff/` so that CI leaves it out, and it holds the figures to the rows that apply at every corner, with the limits of the specification and of `signoff/mitpix.toml`. Rows held at tt alone (peaking time, threshold at mid-code) are printed as figures only.

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| `ff_low_hot_rc_low` | ff | 1.7 V | 70 C | low |
| `ff_low_hot_rc_high` | ff | 1.7 V | 70 C | high |
| `ss_low_cold_rc_low` | ss | 1.7 V | -40 C | low |

| Block | Bench |
|---|---|
| csa and shaper1 | `noise` (ENC, gain, charge collected) |
| csa, shaper1 and shaper2 | `stability` (phase margins, csa open-loop gain) |
| bias | `startup` |
| csa and shaper1 at DC | `baseline` |
| comparator and trim DAC | `threshold` (codes 32, 0 and 63) |

## Results

The run used commit c5814aa, with the redesigned charge amplifier netlist in `build/netlist/csa.spice` in place of the one netlisted from `design/csa.sch`:

```
make netlist
cp <redesigned csa netlist> build/netlist/csa.spice
make -o netlist crossings
```

It took 2 minutes 40 s with two simulations in parallel. For comparison the same benches ran at the corners of the specification with `signoff sim -j 2 signoff/mitpix.toml noise stability startup baseline threshold --corner tt,ss_cold,ff_hot` on the same netlists. Every figure is from the schematic netlists. No run fell back to a transient operating point, every threshold search ended inside its range, and every charge bench measured the test capacitance of its own corner.

| Figure | Limit | ff, 1.7 V, 70 C, RC low | ff, 1.7 V, 70 C, RC high | ss, 1.7 V, -40 C, RC low | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| test capacitance (fF) |  | 21.2 | 29.6 | 21.2 | 25.2 | 29.6 | 21.2 |
| ENC (e-) | at most 150 | 89.6 | 82.1 | 56.5 | 65.3 | 53 | 77.4 |
| gain for 1 fC (mV) |  | 25.5 | 21.5 | 27 | 24.2 | 22.1 | 26.3 |
| peaking time (us) | 0.9 to 1.1 at tt | 0.899 | 1.47 | 0.775 | 1.07 | 1.26 | 0.886 |
| charge collected on Cf (%) |  | 85.6 | 89.9 | 94.8 | 93 | 96.5 | 89.4 |
| baseline shift, 1 to 60 pA (mV) | at most 5 | 2.31 | 3.07 | 2.21 | 2.56 | 2.93 | 2.23 |
| IN minus csa output at 1 pA (mV) | at least 150 | 515 | 509 | 240 | 516 | 258 | 708 |
| VBL minus csa output at 1 pA (mV) | at least 100 | 170 | 135 | 251 | 216 | 247 | 165 |
| csa gain at 1 pA (dB) |  | 55.9 | 58 | 60.5 | 60 | 61.9 | 58.2 |
| csa gain at 160 pA (dB) |  | 52.4 | 55.5 | 58.5 | 56.8 | 60.2 | 52.8 |
| csa gain at the reset level (dB) |  | 36 | 34.1 | 64.9 | 56.1 | 65.8 | 35.3 |
| csa gain, worst of the three (dB) | at least 60 | 36 | 34.1 | 58.5 | 56.1 | 60.2 | 35.3 |
| csa phase margin (deg) | at least 60 | 82 | 89.4 | 62.8 | 66.5 | 83.4 | 83.7 |
| shaper1 phase margin (deg) | at least 60 | 64.6 | 76.1 | 67 | 70.8 | 79.3 | 63.9 |
| shaper2 phase margin (deg) | at least 60 | 62.2 | 81.8 | 85.2 | 81.8 | 110 | 63.7 |
| bias start-up (us) | at most 5 | 0.89 | 1.71 | 0.942 | 1.25 | 1.82 | 0.865 |
| threshold, code 32 (fC) | 0.48 to 0.52 at tt | 0.498 | 0.532 | 0.486 | 0.513 | 0.552 | 0.49 |
| threshold, code 0 (fC) |  | 0.0877 | 0.0683 | 0.285 | 0.177 | 0.312 | 0.0606 |
| threshold, code 63 (fC) |  | 0.9 | 0.981 | 0.683 | 0.834 | 0.784 | 0.908 |

## Rows missed

| Row | Limit | Crossings missed | Figure |
|---|---|---|---|
| `csa_open_loop_gain` | at least 60 dB | all three | 36.0 dB and 34.1 dB at the reset level at ff, 1.7 V, 70 C (passives low and high), 58.5 dB at 160 pA at ss, 1.7 V, -40 C |

Every other row is met at every crossing: ENC, baseline shift, the three phase margins, bias start-up and the two headroom rows. The csa gain row is missed at tt (56.1 dB) and ff_hot (35.3 dB) as well, so the crossings add no new failing block. At the fast crossings the gain at the reset level is as low as at ff_hot (34 to 36 dB against 35.3 dB), and at 1 pA and 160 pA it is 2 to 3 dB lower than at ff_hot with the passives low. The charge amplifier has not been changed for it, and the case is listed under `crossings` in `signoff/pending`.

Some figures move at the crossings without a row to hold them. With the passives high at the fast corner the peaking time is 1.47 us and the gain 21.5 mV/fC, against 0.78 us and 27 mV/fC at the slow cold corner with the passives low. The threshold at mid-code stays within 0.486 to 0.532 fC. At ss, 1.7 V, -40 C with the passives low, the trim codes 0 to 63 span 0.285 to 0.683 fC (0.177 to 0.834 fC at tt). The shaper2 phase margin is 62.2 degrees at ff, 1.7 V, 70 C with the passives low, close to its limit. The count and wake benches of the whole channel were not run at the crossings.
