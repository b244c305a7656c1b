# Trim search logic

`rtl/trim_search.sv` finds the trim code of one channel by a binary search on test pulses. At each of the six bits, MSB first, the trial code is the result so far with that bit set. The logic sends `PULSES` test pulses at the trial code and counts the pulses that gave a HIT. The bit is kept when more than half of the pulses hit (2 * hits > `PULSES`), because the threshold at the trial code then still lies below the test charge and a higher code raises it. Otherwise the bit is cleared. After the sixth bit, `trim` holds the final code and `done` is asserted.

Near the 50 % point HIT lasts only 0.2 to 0.6 us, and it is asynchronous to the clock. A rising edge of HIT therefore sets a flag flip-flop (clocked by HIT, D = 1, asynchronous clear), and the logic reads the flag through a two-flop synchronizer. At most one hit is counted for each test pulse. The flag is held clear from the moment it is read until just after the next test pulse, so a late HIT never counts for the following pulse.

The logic runs from a clock of 10 MHz or more. The testbench and the timing below use 20 MHz.

## Ports

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | in | 1 | logic clock, 10 MHz or more |
| rst_n | in | 1 | reset, active low, asserted asynchronously and released on the second clock edge |
| start | in | 1 | high for one clock to start a search, ignored while `busy` is high |
| hit | in | 1 | comparator HIT, asynchronous to `clk` |
| test_pulse | out | 1 | drives the test-pulse step generator, whose rising edge injects the test charge |
| trim | out | 6 | trim code for TRIM[5:0], 32 after reset and at the start of a search |
| busy | out | 1 | high while a search runs |
| done | out | 1 | high from the end of a search until the next start |

| Parameter | Default | Meaning |
|---|---|---|
| PULSES | 32 | test pulses at each trial code |
| PERIOD | 200 | clock cycles from one test pulse to the next (10 us at 20 MHz) |

## Registers

| Register | Width | Clock | Reset | Function |
|---|---|---|---|---|
| reset_sync | 2 | clk | 0 | reset synchronizer, whose second stage is the internal reset |
| hit_flag | 1 | hit | cleared by flag_clear | set by a rising edge of HIT |
| flag_clear | 1 | clk | 1 | holds the flag clear outside the hit window |
| flag_sync | 2 | clk | 0 | two-flop synchronizer of the flag |
| phase | 8 | clk | 0 | clock cycle within the test pulse period |
| slot | 6 | clk | 0 | period within the step (slot 0 carries no test pulse) |
| hits | 6 | clk | 0 | hits counted at the trial code |
| bit_index | 3 | clk | 5 | bit under trial |
| trim | 6 | clk | 32 | trial code during the search, final code after it |
| test_pulse, busy, done | 1 each | clk | 0 | registered outputs |

Yosys (`read_slang`, `synth -top trim_search`) maps the design to 38 flip-flops and no latch. The only flip-flop not clocked by `clk` is `hit_flag`.

## Timing of one step

A step lasts `PULSES` + 1 periods, 6600 clock cycles or 330 us at 20 MHz, and a whole search 1.98 ms. The step begins when `trim` changes to the trial code. The first period carries no test pulse, so the DAC and the comparator settle at the new code before any charge is injected. In each of the following periods:

| Phase (clock cycles) | At 20 MHz | Event |
|---|---|---|
| 0 | 0 | `test_pulse` rises and injects the charge, with the flag still held clear |
| 1 | 0.05 us | the flag is released and the hit window opens |
| `PERIOD` / 2 | 5 us | `test_pulse` falls |
| `PERIOD` - 5 | 9.75 us | last phase in which a HIT rising edge is sure to be counted |
| `PERIOD` - 4 | 9.8 us | the synchronized flag is read and the count updated |
| `PERIOD` - 3 to 0 | 9.85 to 10.05 us | the flag is held clear |

At the end of the last period of the step the bit is decided, and the next trial code is placed on `trim`. The shaped pulse peaks about 1 us after the charge and HIT ends within a few microseconds, well inside the window.

## Testbench

The cocotb testbench (`rtl/test_trim_search.py`) runs the logic in Icarus through the top `rtl/trim_search_bench.sv`, which generates the 20 MHz clock. At every rising edge of `test_pulse` the testbench asks the Python model (`model/hit.py`) whether the pulse gives a hit at the present trim code and, if it does, drives HIT with the model's rise delay and width, plus a random delay of up to one clock period for the phase. The model takes the threshold of each code from the channel's levels (`model/dac.py`) and draws the noise of each pulse from a fixed seed. After the search the testbench runs the model's own search (`model/search.py`) on the hits it emitted at each trial code, and the logic must have tried the same codes and end at the same final code.

| Test | What it checks |
|---|---|
| reset_outputs | every output is 0 or 1 (never X or Z) and at its reset value, before the first clock edge, after three clock edges in reset, after release, and right after a reset asserted between clock edges in the middle of a search |
| search_every_channel | one search for each channel of the data file, with the model's HIT widths |
| search_fixed_widths | six channels with HIT pulses of exactly 0.2 us, and six with 0.6 us |
| search_code_limits | two channels shifted beyond either end of the trim range, which must end at codes 0 and 63 |
| search_back_to_back | four searches, each started on the clock after `done` rises, two of them with a `start` pulse in the middle of the search that must be ignored |

In every search the testbench also checks, after each test pulse, that the internal hit count equals the number of hits it emitted at that code, that `trim` stays at the trial code for the whole step, that `test_pulse` lasts half a period, and that `busy` and `done` follow the search. A failed check is logged and counted, and the remaining checks still run.

The model's parameters and the levels of each channel come from the files named by `MODEL_PARAMS` and `MODEL_CHANNELS`. Until the trim bench writes `model/data/params_tt.json` and `model/data/channels_tt.csv`, both the make target and the sign-off bench use the hand-written inputs in `tests/cases/` (30 channels).

## Running

Run the testbench with:

```
make trim
```

The target makes the private Python environment (`build/venv`, with cocotb from `requirements.txt`) when it is missing, and takes about 7 s on this machine once the environment exists (about 14 s in a fresh clone). It prints the progress of each search and ends with the two figures:

```
failures = 0
unknown_outputs = 0
```

It exits non-zero when a check fails. You can point it at other inputs with `make trim TRIM_PARAMS=... TRIM_CHANNELS=...`.

The same testbench is the `logic` command bench of `signoff/mitpix.toml`, which judges `failures` (rows `logic_bench`) and `unknown_outputs` (row `logic_reset`):

```
signoff sim -j 2 signoff/mitpix.toml logic --corner tt
```

It runs once, since no process corner bears on it, and took 8 to 12 s on this machine. The bench exits non-zero, so both rows fail, when cocotb or Icarus cannot run, the model's inputs are missing or garbled, or the reset test does not finish. It needs the environment that `make check` or `make trim` makes.

The planted fault `tests/faults/trim_keeps_wrong_half.patch` inverts the decision, so that the search clears the bit when most pulses hit. With it applied the bench reports 498 failures and `logic_bench` fails.
