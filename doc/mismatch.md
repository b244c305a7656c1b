# Mismatch

Shaper1 and shaper2 pass their input offsets to the comparator at unity DC gain, so the offsets of the two shaper amplifiers and of the comparator add at the threshold. `make mc SEED=k` runs the whole channel at tt with the mismatch of seed k: the threshold bench (trim codes 32, 0 and 63), the `count_pair` bench (twenty 0.25 fC and then twenty 1 fC pulses in one run), and the offsets bench, which gives the share of each block.

## Offsets by block

The offsets bench (`benches/offsets.sp`) holds the channel at 1 pA with the trim at mid-code and reads three DC levels. The copy current is then about 20 pA, so its drop across Rs is about 0.1 mV and nearly the same in every sample. The offset of a block is its level in the sample less the same level in the run without mismatch.

| Figure | Level | Level without mismatch |
|---|---|---|
| `offset_shaper1_mv` | shaper1 output minus VBL | 0.031 mV |
| `offset_shaper2_mv` | shaper2 output minus shaper1 output | 0.098 mV |
| `offset_comparator_mv` | VTHR at which HIT rises, minus shaper2 output | 0.031 mV |
| `offset_total_mv` | sum of the three, the shift of the trip level against VBL | 0.159 mV |

The comparator trip point is found from the state with HIT low. VTHR starts 20 mV above the shaper2 output and falls at 0.05 mV/us in a transient, so the comparator input rises against VTHR as it does under a pulse, and the trip is the VTHR at the first HIT rise. A `.dc` sweep cannot be used, because every point of it restarts from a fresh operating point and the comparator forgets its state (see the design notes). The comparator delay on the ramp adds about 0.015 mV to every trip level, which nearly cancels in the offsets.

A positive offset means that the channel fires at a higher VTHR than the channel without mismatch, so at the held VTHR its threshold is lower. The levels without mismatch are from the run at commit 5937a54, with the drawn core from its extraction and the other blocks from their schematics.

## Running a seed

`signoff` draws the samples of a run from the fixed seeds 1 to N and takes no fewer than two samples. A single seed cannot be chosen, so `make mc SEED=k` runs seeds 1 to k (1 and 2 for `SEED=1`) and reports seed k. It first runs the offsets bench without mismatch into `build/signoff/mitpix.mc.nominal`, then the three benches with mismatch into `build/signoff/mitpix.mc`, and `tools/mismatch.py` reads both. The benches share one channel environment, and a seed was seen to draw the same mismatch in each of them: the HIT low level, which depends on the comparator's output devices, is the same to seven digits in the offsets and threshold runs of seeds 1 and 2.

## Seed 1

The run below used commit 5937a54, with every netlist made from the repository by `make netlist` and the drawn core extracted by signoff:

```
make mc SEED=1
```

It took 6 minutes 53 s (11 CPU-minutes) with two simulations in parallel. It reported seed 1 and then exited 1, because the threshold run of seed 2 failed (below):

```
mismatch: levels without mismatch, shaper1_level_mv 0.0311, shaper2_step_mv 0.0976, comparator_trip_mv 0.0307, trip_level_mv 0.1594
mismatch: seed 1 at tt
threshold_fc = 0.5324
threshold_code0_fc = 0.1263
threshold_code63_fc = 0.9462
hits_1fc = 20
hits_quarter_fc = 0
offset_shaper1_mv = -0.3577
offset_shaper2_mv = 0.9537
offset_comparator_mv = -0.98
offset_total_mv = -0.384
```

| Figure | Seed 1 | Without mismatch |
|---|---|---|
| threshold, code 32 | 0.532 fC | 0.498 fC |
| threshold, code 0 | 0.126 fC | 0.138 fC |
| threshold, code 63 | 0.946 fC | 0.846 fC |
| hits from twenty 1 fC pulses | 20 | 20 |
| hits from twenty 0.25 fC pulses | 0 | 0 |
| `offset_shaper1_mv` | -0.358 mV | |
| `offset_shaper2_mv` | 0.954 mV | |
| `offset_comparator_mv` | -0.980 mV | |
| `offset_total_mv` | -0.384 mV | |

The trip level fell by 0.38 mV and the threshold at code 32 rose by 0.035 fC, which is 11 mV/fC, about half the pulse gain, so the DC offsets explain only part of the shift. The pulse gain and the dynamic behaviour of the comparator also vary from sample to sample, and this run does not separate them.

Seed 2 has the largest positive offset of the ten seeds below (2.9 mV). Its threshold at code 32 lies near 0.32 fC, and at code 0 the trip level falls below the baseline, so HIT is high before the test pulse and the threshold bench stops with "HIT is high before the pulse at code 0, so it has no threshold". Such a channel fires on its own baseline at code 0. The trim search of the trim bench never ends there in the 200 samples of the CI run, but the range below mid-code reaches past the baseline for a channel like seed 2.

## Spread over ten seeds

```
signoff sim -j 4 signoff/mitpix.toml offsets --corner tt --samples 10 --out build/signoff/mitpix.mc.spread
python3 tools/mismatch.py build/signoff/mitpix.mc.nominal build/signoff/mitpix.mc.spread --offsets-only --seed 1 ... --seed 10
```

This ran at the same commit in 1 minute 50 s (6 CPU-minutes) with four simulations in parallel.

| Seed | shaper1 (mV) | shaper2 (mV) | comparator (mV) | sum (mV) |
|---|---|---|---|---|
| 1 | -0.358 | 0.954 | -0.980 | -0.384 |
| 2 | 0.196 | 1.019 | 1.730 | 2.945 |
| 3 | -0.317 | 1.278 | -1.471 | -0.510 |
| 4 | -0.492 | -1.142 | -1.445 | -3.079 |
| 5 | 0.021 | -0.144 | 1.575 | 1.452 |
| 6 | 1.635 | -1.321 | 0.405 | 0.719 |
| 7 | -1.111 | -0.857 | 1.249 | -0.719 |
| 8 | -1.923 | -1.441 | 2.064 | -1.300 |
| 9 | -0.214 | 0.510 | -1.246 | -0.950 |
| 10 | 0.671 | 0.975 | -0.387 | 1.259 |
| mean | -0.189 | -0.017 | 0.149 | -0.057 |
| sigma | 0.958 | 1.089 | 1.420 | 1.695 |

Each block is budgeted at 1 mV rms and the sum at 1.8 mV rms. The comparator is above its budget in these ten samples and shaper2 at it. Note that a sigma from ten samples is uncertain by about 25 %. The trim bench, with its 200 samples, gives the figure that counts (601 e- rms before trim in the CI run at commit 5937a54, about 2.1 mV at the comparator input).

## Counts under mismatch

The rows `hits_1fc_mismatch` and `hits_quarter_fc_mismatch` in `signoff/mitpix.toml` hold the `count_pair` bench at tt in 12 mismatch samples. Each run sends twenty 0.25 fC pulses and then twenty 1 fC pulses at 100 kHz, with the seeded input noise of the count bench, and every sample must give exactly 0 and exactly 20 hits. In the CI run at commit 5937a54 every sample did, and the 13 runs (12 samples and the run without mismatch) took 33 CPU-minutes, about 2.5 minutes of one core a run. Before the two trains shared a run, the count bench ran each charge alone in every sample, 24 runs of about 2.2 CPU-minutes with a noise hold of 10 ns.
