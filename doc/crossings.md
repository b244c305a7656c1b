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
| whole channel | `wake_single` (single 1 fC pulses after a wake, 1 pA) |

## Results

The run used the circuit of the commit that added the single-pulse wake bench, before its cascode bias current was doubled (which moves no figure below by more than its last digit), and took 2 minutes 43 s with two simulations in parallel:

```
make -o netlist crossings
```

Every figure is from the schematic netlists. No run fell back to a transient operating point. The threshold bench ran too, and its figures are printed only, since the threshold is held at tt alone.

| Figure | Limit | ff, 1.7 V, 70 C, RC low | ff, 1.7 V, 70 C, RC high | ss, 1.7 V, -40 C, RC low |
|---|---|---|---|---|
| ENC (e-) | at most 150 | 75.8 | 69.1 | 52.9 |
| baseline shift, 1 to 60 pA (mV) | at most 5 | 2.31 | 3.06 | 2.21 |
| IN minus csa output at 1 pA (mV) | at least 150 | 461 | 478 | 180 |
| VBL minus csa output at 1 pA (mV) | at least 100 | 116 | 104 | 193 |
| csa gain, worst of 1 pA, 160 pA and the reset level (dB) | at least 60 | 60.2 | 61.0 | 64.3 |
| csa phase margin (deg) | at least 60 | 81.9 | 90.6 | 87.6 |
| shaper1 phase margin (deg) | at least 60 | 63.0 | 74.7 | 65.5 |
| shaper2 phase margin (deg) | at least 60 | 62.5 | 81.8 | 85.2 |
| bias start-up (us) | at most 5 | 0.89 | 1.73 | 0.95 |
| lowest single pulse after a wake, 1 pA (%) | at least 90 | 99.1 | 99.4 | 100.1 |
| hits from the four single pulses | exactly 4 | 4 | 4 | 4 |

Every row is met at the three crossings. The margins are smallest for the csa gain at ff, 1.7 V, 70 C with the passives low (0.2 dB) and for the copy headroom with the passives high (4 mV). The first run of this circuit, with the level-shift diode MLM at 16 um, missed the copy headroom there by 0.2 mV (99.8 mV), which set MLM at 18 um (see the design notes).
