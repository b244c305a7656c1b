# Mismatch

Shaper1 and shaper2 pass their input offsets to the comparator at unity DC gain, so the offsets of the two shaper amplifiers and of the comparator add at the threshold. `make mc SEED=k` runs the whole channel at tt with the mismatch of seed k: the threshold bench (trim codes 32, 0 and 63), the count bench at 1 fC and 0.25 fC, and the offsets bench, which gives the share of each block.

## Offsets by block

The offsets bench (`benches/offsets.sp`) holds the channel at 1 pA with the trim at mid-code and reads three DC levels. The copy current is then about 20 pA, so its drop across Rs is about 0.1 mV and nearly the same in every sample. The offset of a block is its level in the sample less the same level in the run without mismatch.

| Figure | Level | Level without mismatch |
|---|---|---|
| `offset_shaper1_mv` | shaper1 output minus VBL | 0.087 mV |
| `offset_shaper2_mv` | shaper2 output minus shaper1 output | 0.098 mV |
| `offset_comparator_mv` | VTHR at which HIT rises, minus shaper2 output | 0.030 mV |
| `offset_total_mv` | sum of the three, the shift of the trip level against VBL | 0.214 mV |

The comparator trip point is found from the state with HIT low. VTHR starts 20 mV above the shaper2 output and falls at 0.05 mV/us in a transient, so the comparator input rises against VTHR as it does under a pulse, and the trip is the VTHR at the first HIT rise. A `.dc` sweep cannot be used, because every point of it restarts from a fresh operating point and the comparator forgets its state (see the design notes). The comparator delay on the ramp adds about 0.015 mV to every trip level, which nearly cancels in the offsets.

A positive offset means that the channel fires at a higher VTHR than the channel without mismatch, so at the held VTHR its threshold is lower. Every figure is from the schematic netlists.

## Running a seed

`signoff` draws the samples of a run from the fixed seeds 1 to N and takes no fewer than two samples. A single seed cannot be chosen, so `make mc SEED=k` runs seeds 1 to k (1 and 2 for `SEED=1`) and reports seed k. It first runs the offsets bench without mismatch into `build/signoff/mitpix.mc.nominal`, then the three benches with mismatch into `build/signoff/mitpix.mc`, and `tools/mismatch.py` reads both. The benches share one channel environment, and a seed was seen to draw the same mismatch in each of them: the HIT low level, which depends on the comparator's output devices, is the same to seven digits in the offsets and threshold runs of seeds 1 and 2.

## Seed 1

The run below used commit c5814aa, with the redesigned charge amplifier netlist in `build/netlist/csa.spice` in place of the one netlisted from `design/csa.sch`:

```
make netlist
cp <redesigned csa netlist> build/netlist/csa.spice
make -o netlist mc SEED=1
```

It took 8 minutes 14 s with two simulations in parallel and ended with this report:

```
mismatch: levels without mismatch, shaper1_level_mv 0.0870, shaper2_step_mv 0.0976, comparator_trip_mv 0.0295, trip_level_mv 0.2141
mismatch: seed 1 at tt
threshold_fc = 0.3545
threshold_code0_fc = 0.04514
threshold_code63_fc = 0.6523
hits_1fc = 20
hits_quarter_fc = 0
offset_shaper1_mv = 0.1417
offset_shaper2_mv = 1.937
offset_comparator_mv = 1.265
offset_total_mv = 3.344
```

| Figure | Seed 1 | Without mismatch |
|---|---|---|
| threshold, code 32 | 0.355 fC | 0.513 fC |
| threshold, code 0 | 0.045 fC | 0.177 fC |
| threshold, code 63 | 0.652 fC | 0.834 fC |
| hits from twenty 1 fC pulses | 20 | 20 |
| hits from twenty 0.25 fC pulses | 0 | 0 |
| `offset_shaper1_mv` | 0.142 mV | |
| `offset_shaper2_mv` | 1.937 mV | |
| `offset_comparator_mv` | 1.265 mV | |
| `offset_total_mv` | 3.344 mV | |

The trip level rose by 3.34 mV and the threshold fell by 0.158 fC, which is 21 mV/fC. In seed 2 the trip level rose by 0.61 mV and the threshold fell by 0.046 fC (13 mV/fC), so there the DC offsets explain only part of the threshold shift. The pulse gain and the dynamic behaviour of the comparator also vary from sample to sample, and this run does not separate them.

## Spread over ten seeds

```
signoff sim -j 2 signoff/mitpix.toml offsets --corner tt --samples 10 --out build/signoff/mitpix.mc.spread
python3 tools/mismatch.py build/signoff/mitpix.mc.nominal build/signoff/mitpix.mc.spread --offsets-only --seed 1 ... --seed 10
```

This ran at the same commit in 68 s.

| Seed | shaper1 (mV) | shaper2 (mV) | comparator (mV) | sum (mV) |
|---|---|---|---|---|
| 1 | 0.142 | 1.937 | 1.265 | 3.344 |
| 2 | 0.262 | -0.430 | 0.781 | 0.612 |
| 3 | -0.972 | 0.026 | -1.062 | -2.008 |
| 4 | 0.231 | 0.389 | -1.219 | -0.599 |
| 5 | -0.342 | -0.481 | -1.859 | -2.682 |
| 6 | -0.371 | 0.674 | 2.575 | 2.878 |
| 7 | -0.871 | -1.487 | 1.412 | -0.946 |
| 8 | 0.651 | 0.462 | -0.779 | 0.334 |
| 9 | -1.705 | -2.288 | -1.991 | -5.984 |
| 10 | 0.867 | 1.126 | 0.050 | 2.043 |
| mean | -0.211 | -0.007 | -0.083 | -0.301 |
| sigma | 0.798 | 1.234 | 1.542 | 2.819 |

Each block is budgeted at 1 mV rms and the sum at 1.8 mV rms. Shaper2 and the comparator are above their budgets in these ten samples, and the sum of 2.8 mV rms puts the trim range of plus or minus 8 mV at 2.8 sigma instead of 4.4. Note that a sigma from ten samples is uncertain by about 25 %. The trim bench, with its 200 samples, gives the figure that counts.

## Counts under mismatch

The rows `hits_1fc_mismatch` and `hits_quarter_fc_mismatch` in `signoff/mitpix.toml` hold the count bench at tt in 12 mismatch samples, and every sample must give exactly 20 and exactly 0 hits. They ran once at commit 8469ab0:

```
signoff sim -j 4 signoff/mitpix.toml count --corner tt --samples 12
```

| Seed | 1 fC | 0.25 fC |
|---|---|---|
| none | 20 | 0 |
| 1 | 20 | 0 |
| 2 | 20 | 0 |
| 3 | 20 | 0 |
| 4 | 20 | 0 |
| 5 | 20 | 0 |
| 6 | 20 | 0 |
| 7 | 20 | 0 |
| 8 | 20 | 0 |
| 9 | 20 | 0 |
| 10 | 20 | 0 |
| 11 | 20 | 0 |
| 12 | 20 | 0 |

Both rows are met. In seed 7 the HIT edges of the 1 fC run come 0.6 us after each pulse and last 2.0 to 2.2 us, and HIT stays below 1 uV in the 0.25 fC run. The measured test capacitance of the spare unit spreads from 25.15 fF to 25.24 fF over the samples. The test capacitor inside the charge amplifier has its own draw, so the injected charge differs from the stated one by about the mismatch of two units (about 0.2 %).

The 26 runs took 16 minutes with four in parallel, 58 CPU-minutes in all, or 2.2 minutes of one core a run. In CI the 24 runs with mismatch add about 54 core-minutes, about 7 minutes of wall time on 8 cores. With the 10 to 12 minutes of the rest of CI this comes to about 19 minutes against the aim of 30, which leaves room for the trim bench.
