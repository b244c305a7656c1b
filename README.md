# Mitpix

Mitpix is one photon-counting channel of a hybrid X-ray imager with 1 mm pixels, on SKY130, meant to become a hard macro. So far only its core (the charge amplifier and the first shaper stage) is drawn, checked and extracted. The second shaper stage, the comparator, the trim DAC and the bias are schematics, and the channel has no layout of its own yet. Holes from a bump-bonded silicon pixel (700 fF, with 200 fF of bond and pad, leaking 1 to 60 pA) enter a charge amplifier with a self-adaptive continuous reset. The amplifier is a wide-swing telescopic cascode, whose cascode gate follows a replica of the cascode so that the input device keeps about 0.37 V at every corner, and the gate lines of its load and cascode are filtered below 300 Hz by long MOS resistors in weak inversion. While RST is high a small current into the reset resistor sets the amplifier output about 0.25 V below its input, so that the amplifier keeps its gain from the moment RST falls. An N = 20 copy of the feedback MOSFET and of Cf drives the first shaper stage with 20 times the input current, which gives current gain and pole-zero cancellation with no tuning. A second stage completes a CR-RC2 shaper of 1 us peaking, and a continuous-time comparator with a 6-bit trim DAC turns each pulse above the global threshold into a HIT pulse for the pixel counter. The channel runs from 1.7 to 1.9 V over -40 to 70 C and sleeps between frames.

```
            VDD  PD RST                     VBL        VTHR   TRIM[5:0]
             |    |  |                       |           |       |
 TP --||Cinj |  +-+--+--------------------+  |           |   +---+-----+
      |      |  | csa                     |  |           |   | trim_dac|
 IN --+------+->| PMOS cascode, Cf, Mf    |  |           |   +---+-----+
                | replica, reset, hold    |  v           v       | (code-32)*ILSB
                | copy N*Mf, N*Cf ------->| shaper1 -> shaper2 -> comparator -> HIT
                +-------------------------+ (Rs||Cs)   (RC, RC)  (hysteresis)
                '---------------- core -------------------'
   bias: beta multiplier, start-up, PD; always-on reference for the replica and hold
```

## Results

Every figure below is from the sign-off runs `signoff run signoff/core.toml` and `signoff run signoff/mitpix.toml` (`make signoff`) at commit 61d5b73, run by `.ci/run` in a clean clone with an empty HOME. In both runs the drawn core (`csa` and `shaper1`) is simulated from its extracted layout, and the other blocks (`shaper2`, `comparator`, `trim_dac`, `bias`) from their schematics. Every charge bench reads the test capacitance of the channel itself, so a 1 fC pulse is 1 fC into IN. The datasheet (`doc/datasheet.md`, written by `make datasheet` from the same run) gives every figure with its plots and its tag (model, schematic or extracted), and `doc/results.md` every corner and point. Rows that the specification gives at tt alone say so and why. The only open row, in `signoff/pending`, is the trim step over temperature, which has no row of its own yet. The whole of that CI run took 16.8 minutes on 8 cores and 109.0 CPU-minutes (see below).

| Row | Limit | tt | ss_cold | ff_hot | Run and netlist | Status |
|---|---|---|---|---|---|---|
| ENC at 1 us, 5 pA (core configuration) | at most 150 e- | 66 e- | 52 e- | 78 e- | `core.toml`, extracted core | met (stretch row of 100 e- met too) |
| Peaking time (tt only, the ENC row is defined at nominal peaking) | 0.9 to 1.1 us | 1.079 us |  |  | `mitpix.toml`, extracted core, other blocks schematic | met |
| Threshold, trim at mid-code (tt only, VTHR is set there and held) | 0.48 to 0.52 fC | 0.501 fC |  |  | `mitpix.toml`, extracted core, other blocks schematic | met |
| Hits from twenty 1 fC pulses | exactly 20 | 20 | 20 | 20 | `mitpix.toml`, extracted core, other blocks schematic | met |
| Hits from twenty 0.25 fC pulses | none | 0 | 0 | 0 | `mitpix.toml`, extracted core, other blocks schematic | met |
| Baseline shift, 1 to 60 pA | at most 5 mV | 2.55 mV | 2.93 mV | 2.23 mV | `mitpix.toml`, extracted core, other blocks schematic | met |
| Baseline 20 us after PD falls (worse of 1 and 60 pA) | at most 5 mV | 0.11 mV | 0.25 mV | 0.09 mV | `mitpix.toml`, extracted core, other blocks schematic | met |
| Active power (tt only, as specified) | at most 0.6 mW | 0.381 mW |  |  | `mitpix.toml`, extracted core, other blocks schematic | met |
| Power-down current (tt only, as specified) | at most 2 uA | 1.37 uA |  |  | `mitpix.toml`, extracted core, other blocks schematic | met |
| Charge amplifier phase margin (worse of RST low and high) | at least 60 deg | 89.7 | 105.4 | 83.6 | `mitpix.toml`, extracted core, other blocks schematic | met |
| First shaper stage phase margin | at least 60 deg | 68.4 | 76.2 | 62.2 | `mitpix.toml`, extracted core, other blocks schematic | met |
| Second shaper stage phase margin | at least 60 deg | 81.9 | 109.5 | 64.0 | `mitpix.toml`, extracted core, other blocks schematic | met |
| Bias start-up | at most 5 us | 1.26 us | 1.81 us | 0.86 us | `mitpix.toml`, extracted core, other blocks schematic | met |
| Model peak for 1 fC against the transistors (the specification's row at tt, a project row at every corner) | at most 5 % | 0.73 % | 0.60 % | 0.28 % | `mitpix.toml`, model from block runs against the extracted core | met |
| Threshold dispersion after trim, 200 mismatch samples (tt only, mismatch is drawn where the threshold is set) | at most 100 e- | 31.8 e- |  |  | `mitpix.toml`, model search on the transfer from the extracted channel and the comparator block | met (stretch row of 60 e- met too) |
| Trim searches ending at code 0 or 63 | none | 0 of 200 |  |  | `mitpix.toml`, as above | met (final codes 18 to 57) |
| Smallest trim step, single bits and major carries, no mismatch | at least 0.5 LSB | 0.96 LSB |  |  | `mitpix.toml`, comparator block run (schematic) | met |
| Model threshold against the transistor pulse search, three mismatch samples | at most 0.5 LSB | 0.03 to 0.26 LSB |  |  | `mitpix.toml`, model and extracted core | met |
| Trim logic bench and reset test (Icarus, no corner) | no failure, no X or Z | 0 and 0 |  |  | `mitpix.toml`, RTL against the model | met |
| Trim logic routed, slow and fast corners, 5 % derate | no violation, slack at least 0 | 0 violations, setup 36.7 ns, hold 0.105 ns |  |  | `mitpix.toml`, ORFS on sky130hd | met |
| Input minus amplifier output at 1 pA | at least 150 mV | 454 mV | 197 mV | 658 mV | `mitpix.toml`, extracted core, other blocks schematic | met |
| VBL minus amplifier output at 1 pA | at least 100 mV | 154 mV | 188 mV | 113 mV | `mitpix.toml`, extracted core, other blocks schematic | met |
| Amplifier open-loop gain at 1 kHz, worst of 1 pA, 160 pA and the reset level | at least 60 dB | 62.5 dB | 64.1 dB | 60.5 dB | `mitpix.toml`, extracted core, other blocks schematic | met |
| HIT edges during the wake (worse of 1 and 60 pA) | none | 0 | 0 | 0 | `mitpix.toml`, extracted core, other blocks schematic | met |
| Hits from twenty 1 fC pulses after the wake (worse of 1 and 60 pA) | exactly 20 | 20 | 20 | 20 | `mitpix.toml`, extracted core, other blocks schematic | met |
| Lowest single 1 fC pulse 0.04 to 1 ms after a wake, 1 pA, against awake | at least 90 % | 100.2 % | 100.2 % | 99.4 % | `mitpix.toml`, extracted core, other blocks schematic | met |
| Hits from those four single pulses | exactly 4 | 4 | 4 | 4 | `mitpix.toml`, extracted core, other blocks schematic | met |
| IN in power-down minus IN awake | within 100 mV | -26 mV | 0.6 mV | -37 mV | `mitpix.toml`, extracted core, other blocks schematic | met |
| Worst bias line error as RST falls | at most 5 mV | 0.83 mV | 2.49 mV | 0.65 mV | `mitpix.toml`, extracted core, other blocks schematic | met |
| Power-on settling, PD high | at most 4000 us | 30 us | 78 us | 13 us | `mitpix.toml`, extracted core, other blocks schematic | met |
| Hits under mismatch, 12 samples at tt, both trains in one run (1 fC / 0.25 fC) | exactly 20 / none | 20 to 20 / 0 to 0 | | | `mitpix.toml`, extracted core, other blocks schematic | met |

## Ports

| Port | Kind | Function |
|---|---|---|
| IN | analog in | pixel bump; holes give a positive current into the amplifier |
| TP | analog in | far plate of the test capacitor (one 3.4 um MIM unit, 27.0 fF at tt, 31.4 fF at ss_cold and 23.0 fF at ff_hot on the extracted core); a positive step of Q/Cinj injects Q |
| HIT | digital out | high while the shaped pulse is above threshold; low while PD or RST is high |
| VTHR | analog in | global threshold, common to all channels (a gate input) |
| VBL | analog in | global baseline reference, 0.9 V (a gate input) |
| TRIM[5:0] | digital in | trim code held on pins; 32 is mid-code and a higher code raises the threshold |
| PD | digital in | power-down, active high; closes the reset switch and holds IN |
| RST | digital in | keeps the reset switch closed after PD falls |
| VDD, VSS | supply | 1.7 to 1.9 V |

The benches set VTHR to 0.91410 V, which gives the 0.5 fC threshold at tt and 60 pA, and hold it at every corner. The baseline falls with the leakage (see Baseline against leakage in the datasheet), so at lower leakage the same VTHR gives a higher threshold. Each charge bench reads the test capacitance of the channel itself, as the ratio at 100 kHz of the response at the comparator input to TP and to a current into IN. On the extracted core it is 7 % larger than the kit's MIM unit alone (see the design notes), and the same holds for Cf and its copies.

## Wake sequence

Hold PD and RST high while the channel sleeps. The reset switch then shorts Cf, the input device is cut off at its source, and a small replica of it holds IN near its active level. The cascode bias and the replica of the feedback MOSFET stay biased from the always-on reference. To wake the channel, drive PD low at t0 and RST low at t0 + 10 us (at most t0 + 15 us, since the baseline is judged at t0 + 20 us).

| Time | Event |
|---|---|
| t0 | PD falls; the input device turns on, and the bias starts within 2 us |
| t0 to t0 + 10 us | RST high: the load gate line returns, the filtered bias lines settle within 5 mV, a reset gate holds the first shaper stage at its baseline, and a current of about 0.1 uA into the reset resistor sets the amplifier output about 0.25 V below IN |
| t0 + 10 us | RST falls; Cf keeps the drop, and the output walks down to its working level as the leakage charges Cf (milliseconds at 1 pA) while the amplifier keeps at least 60 dB |
| t0 + 20 us | the shaper baseline is within 5 mV of its settled value, and every pulse reaches its awake height |

HIT stays low while PD or RST is high. Note that Cf holds the reset-level drop (about 6 fC) when RST falls, which the output then works off at the leakage current; the copy delivers 20 times the input current throughout, so the shaper baseline is not moved by it. Hold PD high while the supply comes up, and allow the power-on settling time of the table before the first wake. If the supply comes up with PD low, the charge amplifier does not start and HIT stays high until PD has been raised and the channel woken as above.

## Using the project

The project needs `signoff`, the project's sign-off command, together with ngspice, xschem and the sky130A PDK under `$PDK_ROOT`. The last line of a `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

CI (`.ci/run`) installs its packages, runs `make typical` as a new user would, runs the unit tests, prints `signoff/pending` and runs `make signoff`. It ends with its own CPU time and a table of CPU time by step and bench, which `tools/cpu_usage.py` takes by sampling the processes below it every 0.1 s (a process that ends between two samples loses at most 0.1 s, and the table prints the rest as not attributed). On a clean clone with an empty HOME, the whole of `.ci/run` at commit 61d5b73 passed in 16.8 minutes on this machine (8 cores) and used 109.0 CPU-minutes, with 293 unit tests passed and core.toml and mitpix.toml both SIGNOFF PASS. Earlier runs of the benches on this machine took 98.7 to 113.0 CPU-minutes, so the figure varies by about 10 % from run to run. The largest shares were the trim bench (34.1 CPU-minutes), the `count_pair` bench (32.9), the count bench at the three corners (8.8), the wake bench (5.5) and `make typical` (4.5). On a machine with 2 cores the same run would need about 55 minutes of wall time (estimated from the CPU time, not run).

Two commands set up and exercise a fresh checkout:

```
make typical    # draw the core, then find the threshold and count both pulse trains at tt
make check      # make a private Python environment and run the unit tests
```

In a fresh clone with an empty HOME at commit 5937a54, `make typical` took 117 s on this machine (8 cores) and 4.8 CPU-minutes. It netlists the cells, draws the core in Magic, runs the threshold bench and the count bench at 1 fC and 0.25 fC at tt without mismatch on every core the machine has, with the core extracted by signoff, and ends with the threshold and the two hit counts. `make check` took 22 s there, most of it to make the environment.

Other targets, with their run times on this machine (8 cores):

| Target | What it does | Run time |
|---|---|---|
| `make netlist` | netlists every xschem cell of `design/` into `build/netlist/` | under 1 s |
| `make corners` | every bench at every corner of the specification | about 10 minutes (estimated from the bench times of `make signoff`, not timed as a whole) |
| `make signoff` | draws the core and runs `signoff run` on each configuration in `signoff/` | about 15 minutes and 104 CPU-minutes in the CI run at 61d5b73 |
| `make results` | writes `doc/results.md` from the last sign-off run | under 1 s |
| `make datasheet` | writes `doc/datasheet.md` and its plots in `doc/datasheet/` from the last sign-off run, every figure tagged model, schematic or extracted | about 2 s |
| `make trim` | the trim search logic against the model in Icarus under its cocotb testbench | about 7 s (14 s in a fresh clone, with the Python environment) |
| `make flow` | the trim search logic through the stock ORFS flow on sky130hd; prints `route_violations`, `setup_slack_ns` and `hold_slack_ns` | about 2 minutes on 2 cores |
| `make layout` | draws the core in Magic into `build/layout/` and runs its sign-off (DRC, LVS, extraction, the ENC row and the layout fault) | about 40 s |
| `make mc SEED=1` | runs the threshold and `count_pair` benches of the whole channel at tt with the mismatch of one seed, and prints the offset of shaper1, shaper2 and the comparator at the comparator input (see `doc/mismatch.md`) | 6 minutes 53 s with two simulations in parallel (11 CPU-minutes) |
| `make crossings` | runs the shortest bench of each block at the crossing corners, outside CI (see `doc/crossings.md`) | about 3 minutes with two simulations in parallel |
| `make noise-breakdown` | runs the noise bench on the schematics at tt, ss_cold and ff_hot and prints the ENC of each device group (input device, amplifier load, filtered bias lines, bias, Rs, leakage and the rest) | about 1 minute (estimated from the noise bench time, not timed as a whole) |

## Mismatch

`signoff` draws the mismatch samples of a run from the fixed seeds 1 to N and runs no fewer than two, so it cannot run one chosen seed alone. `make mc SEED=k` therefore runs seeds 1 to k (1 and 2 for `SEED=1`) and reports seed k. It first runs the offsets bench without mismatch, whose levels it subtracts. Each block's offset is its DC level at 1 pA less the same level without mismatch: shaper1 against VBL, shaper2 against shaper1, and the comparator trip point against shaper2. A positive sum means that the channel fires at a higher VTHR than the nominal one, so its threshold at the held VTHR is lower. The figures of seed 1 and a spread over ten seeds are in `doc/mismatch.md`.

The rows `hits_1fc_mismatch` and `hits_quarter_fc_mismatch` run the bench `count_pair` at tt in 12 mismatch samples. It sends twenty 0.25 fC pulses and then twenty 1 fC pulses at 100 kHz in one transient, with the same seeded input noise as the count bench, and every sample must give exactly 0 and exactly 20 hits. The small charge comes first, so that its train meets the operating point of the leakage alone.

## Model

The Python model in `model/` describes the channel by its equations, and every parameter comes from block runs that the model bench (`benches/fit_model.py`, command bench `model`) makes at the same corner through the netlists of the sign-off:

| Part | File | Equation or rule | Block run |
|---|---|---|---|
| charge amplifier, copy and first shaper stage | `shaping.py` | transimpedance from IN to SH1 as gain / (1 + d1 s + d2 s^2 + ...), whose gain carries the collected fraction N Rs A Cf / (A Cf + Cin) | AC current into IN of the channel, response at SH1 |
| second shaper stage | `shaping.py` | voltage gain of the same form | second stage alone, driven at its input and loaded by the comparator |
| pulse at the comparator input | `shaping.py` | charge times the inverse Laplace transform of the product, from the poles and residues | (from the two fits) |
| output noise | `shaping.py` | square root of the integral of S1 abs(H2)^2 + S2 over 100 Hz to 100 MHz | `.noise` of each stage |
| baseline against leakage | `shaping.py` | change of the SH1 level between 1 and 60 pA times the DC gain of the second stage | operating points of the channel |
| threshold at each code | `channel.py`, `dac.py` | VTHR minus the baseline minus the comparator trip offset; any code from the single bits by superposition | trim bench, per mismatch sample |
| hit probability | `channel.py` | Gaussian: the test pulse height less the threshold and the dynamic offset, over the noise | (from the above) |
| HIT width against overdrive | `hit.py` | rise where the shaped pulse passes the threshold, fall where it drops below the threshold less the hysteresis, each plus the comparator delay | comparator and DAC alone: slow ramps up and down, 10 mV steps, and a bisection of shaped pulse heights |
| trim search | `search.py` | MSB first, a bit kept when more than half of the test pulses hit | (the logic's rule) |

Each stage is fitted by Sanathanan and Koerner's iteration at orders 2 to 5 over 10 kHz to 10 MHz, keeping the stable fit of least relative residual. The bench compares the predicted peak for 1 fC with a whole-channel transient at the same corner, whose charge is the TP step times the channel's own test capacitance, and prints `peak_error_pct` (the row `model_agreement`, within 5 % at tt). It runs at every corner and prints its prediction there too. `tools/model_data.py` writes the model's parameters and the channel transfers at tt into `model/data/` for the logic testbench.

## Trim bench

The trim bench (`benches/trim.py`, command bench `trim`) runs at tt with 200 mismatch samples, in three ngspice runs a sample. The first simulates the whole channel at 60 pA: its operating point gives the baseline at the comparator input, a triangle of exactly 1 fC into IN gives the pulse gain, and `.noise` gives the output noise. The other two simulate the bias, the comparator and the trim DAC alone, with the comparator input driven from a source. Because the channel body lists these three blocks first, the block run draws the same mismatch as the channel, and the bench checks this by comparing four of their node voltages (ICMP, IDAC, TA and TB) with those of the channel at the same input level.

The block runs measure the comparator trip level at trim codes 32, 31, 16, 15, 8, 4, 2, 1 and 0, that is every single bit, code 0 and the carries 15 to 16 and 31 to 32. For each code VTHR is first lifted 40 mV above the comparator input so that HIT is low, the code changes there, and VTHR then falls through a window around the expected trip. The trip level is VTHR less the comparator input where HIT first rises, so the comparator meets the ramp from its low state as it meets a pulse. A fast pass (2 mV/us) at codes 32 and 0 places windows of plus or minus 0.75 mV for a slow pass (0.25 mV/us, 100 ns time step) over the nine codes. A sample whose transfer is far from a line places every code by a fast ramp of its own, and a trip at the edge of its last window fails the sample. A `.dc` sweep is not used, because with the sign-off's simulator settings every point of it needs gmin stepping and forgets the comparator state (see the design notes).

The model then runs the search of the logic on the measured transfer, with 32 test pulses of 0.5 fC per bit, each a Bernoulli draw at the hit probability of the pulse gain and noise of the sample, from the sample's seed. It prints the threshold in electrons at mid-code (`before_e`) and at the final code (`after_e`), whose spread over the samples the rows `dispersion_after_trim` (100 e-) and its stretch row (60 e-) judge, and `at_code_limit`, which the project row `trim_code_limit` holds at 0 in every sample. The project row `dac_steps` holds the smallest rise per LSB over the single bits and the two carries at 0.5 LSB or more in the run without mismatch, and the planted fault `tests/faults/msb_steered_to_tb.patch` (the MSB switch wired to the wrong side of the comparator) makes that figure negative. The search of the 200 samples leaves out the comparator's dynamic offset, which moves every channel alike.

The bench `trimcheck` runs the same measurement in three samples, adds the comparator's dynamic offset from a block run, and finds the mid-code threshold of the same sample with the threshold bench's pulse search on transistors (12 bisection steps, 0.0005 fC). The project row `trim_model_gap` holds the difference within half an LSB, which is the trim's own resolution.

## Trim search logic

The trim search logic (`rtl/trim_search.sv`) runs the six-bit binary search of the trim code on a 20 MHz clock. It sends 32 test pulses at each trial code and keeps a bit when more than half of them give a HIT. HIT sets a flag asynchronously, and the logic reads the flag through a two-flop synchronizer, so the 0.2 to 0.6 us pulses near the 50 % point are all counted. Each step starts with one period without a test pulse, so that the DAC settles at the new code, and a whole search takes 1.98 ms. `make trim` runs its cocotb testbench in Icarus against the Python model, which emits HIT with its modelled delay and width at a random clock phase for the channels of `model/data/channels_tt.csv`. It checks the logic's hit count after every test pulse and its final code against the model's own search on the same counts, HIT pulses of exactly 0.2 and 0.6 us, the code limits 0 and 63, back-to-back searches, and that no output is X or Z in reset. The same testbench is the `logic` command bench (rows `logic_bench` and `logic_reset`), and the planted fault `tests/faults/trim_keeps_wrong_half.patch` makes it fail. See `doc/logic.md`.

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

Run the search at the temperature and supply where the channel will count. The step of the trim DAC grows with temperature (0.325 mV or 0.0140 fC per LSB at tt, less at ss_cold and more at ff_hot), so a code found at one corner does not hold at another (see the design notes).

The logic is placed and routed on sky130hd by the stock OpenROAD flow scripts with `make flow`, which prints the detailed-route violations and the worst setup and hold slack over the slow and fast corners with a 5 % derate. The flow bench in `signoff/mitpix.toml` runs the same script, and `doc/flow.md` gives the configuration, corners and figures.

## Datasheet

`make datasheet` writes `doc/datasheet.md` and its plots in `doc/datasheet/` from the last sign-off run (`build/signoff/mitpix/` and `build/signoff/core/`), with `tools/datasheet.py` in the private Python environment of `make check`. `make signoff` records the commit of each run in `build/signoff/NAME.commit`, and the generator stops unless every project file that the run read matches that commit. It also stops when a file that a section needs is missing or garbled. Every figure is tagged extracted (the drawn core from its extraction, the other blocks from their schematics), schematic or model, and names its configuration, corners and commit. For it, the noise bench writes the 1 fC pulse (`pulse.data`), the baseline bench the shaper output at 1, 3, 10, 30 and 60 pA (`baseline.data`), and the wake bench PD, RST, the shaper output and HIT from 90 us at 0.1 us steps (`wake.data`).

## Drawn core

The core (`csa` and `shaper1`) is drawn by one Magic Tcl script, `layout/core.tcl`. The PDK's device generators draw every device into a cell of its own, and the script places and wires these cells with plain paint, contacts and vias. `make layout` runs the script, which writes `build/layout/core.gds` with every block as a subcell and counts the DRC errors of each block with Magic's full rules, and then runs the core's own sign-off, `signoff run signoff/core.toml`. It fails if either finds a fault. `make layout-gds` runs the script alone and fails only when no GDS is written. The whole of `make layout` takes about 40 s, of which the script takes 3 s and the ENC runs most of the rest.

![Drawn core](doc/layout.png)

| Cell | Lower left in core (um) | Size (um) | Contents |
|---|---|---|---|
| `shaper1` | 0, 0 | 242.7 x 36.8 | the whole first shaper stage: OTA, Rz and Cc, Cs, and Rs as ten series res_high_po_0p35 segments along the bottom edge |
| `input_device` | 5.1, 203.4 | 33.8 x 16.9 | input device XM1, pfet_01v8_lvt W = 150 um, L = 0.7 um, 30 interdigitated fingers with their sources on S1 and bulk on VDD, and above it the source switch XMSS, pfet_01v8 W = 200 um, L = 0.15 um, 40 fingers, in the same n-well, its S1 strap joined to the input device's by a metal3 plate |
| `cf_array` | 40.4, 189.1 | 90.5 x 27.1 | Cf, the test capacitor and the 20 copies as 3.4 um cap_mim_m3_1 units |
| `mf_array` | 134.7, 196.3 | 75.4 x 12.7 | Mf and the 20 copies as nfet_01v8 units of W = 0.42 um, L = 4 um |
| amplifier rows | 2.0, 42.0 | 222 x 146 | every other device of `csa`, in eight rows (below) |
| `xccf` | 1.6, 221.8 | 91.9 x 120.4 | CCF, 90 x 120 um, VCG to VDD |
| `xclf` | 95.6, 221.8 | 101.9 x 130.4 | CLF, 100 x 130 um, VLG to VSS |
| `xcvg`, `xcnf` | 200.1 and 214.3, 221.8 | 11.9 x 10.4 | CVG (VG) and CNF (VNC), 10 x 10 um, to VSS |

The core is 245.0 x 352.2 um. The capacitors sit above the VDD rail, in a band that was added to the outline for them.

Each array has two active rows of eleven units, framed by a row and a column of dummies on every side. Mf is placed in the centre column of the upper row of its array, Cf and the test capacitor take the centre places of the Cf array, and the twenty copies fill the other places, so they are point-symmetric about the array centre. The replica of Mf is ten units wide (4.2 um) and is drawn in the lines row, so the place below Mf in the array is a dummy. Every dummy is tied to VSS or, for the one below Mf, to VG: the gate, source and drain of a transistor, and both plates of a capacitor. The tracks in the channel between the two rows line up from one array to the other. IN runs between grounded tracks, and TP has a grounded track between it and SUM. The input pair and the mirror of `shaper1` are interdigitated ABBAABBA and ABBA. You set the input device's width, length and finger count at the top of the script. The picture is made with `$PYTHON_EXE tools/layout_png.py build/layout/core.gds $PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp doc/layout.png`.

The rest of the charge amplifier is placed in rows, each with its own routing channel above it. Every device has its own guard ring, tied to VSS (nfet) or VDD (pfet). Each device terminal is brought up on metal2 to a metal3 track of its net in the channel, and a net that appears in more than one channel, or comes from the blocks above, runs on a vertical metal4 spine. The analog spines sit in a bundle at x = 209.6 to 226.4 um, and the control lines (RSTN, RSTA, PD) at 233.4 to 235.4 um. PD reaches the source switch on metal4 up the left edge and on metal3 above the device. VSS runs on a spine along the left edge and VDD on one at x = 237.6 um, joined to the rails of `shaper1` and of the core top. In each channel the control lines take the bottom tracks with a VSS track beside them along their whole length, OUT has VDD beside it where the channel holds VDD, and SH1 is kept far from SUM, because the switching of the control lines at RST falling reaches the amplifier through these couplings. In the last extraction no control line couples more than 1.2 fF into IN, SWM or OUT.

| Row | y (um) | Devices |
|---|---|---|
| logic | 42.0 to 49.4 | XMPD, XMN1 to XMN3, XMP1 to XMP3, XMNB, XMND, XMRS, XMA0, XMLB, XMKA, XMLF, XMSH, XMSHP |
| lines | 64.4 to 75.9 | XMLS, XMLSP, XMLR, XMCS, XMCSN, XMCR, XM5, XMLP, XMRO, XMR, XMLM, XM4, XMHD, XMRD, XMDS, XCRS |
| leak | 93.3 to 114.7 | XMLRR, XMCRR, XMLRP, XMCRP, XMRP, XRCS1 and XRCS2, XRCSB, XMCSB |
| cascode | 124.1 to 135.5 | XRNB1 and XRNB2, XM3C (24 fingers of 10 um) |
| reset | 140.9 to 151.7 | XRSW1 and XRSW2 |
| load | 155.5 to 170.2 | XM3 as two parallel devices of 25 and 26 fingers, one row each |
| input | 174.0 to 180.4 | XMSW, XMDM, XMH, XM2 (96 fingers) |

Each pair of series resistors is one serpentine of res_high_po_0p35 strips of the same total length: XRSW1 and XRSW2 are 12 strips of 200 um (2 x 1200 um), XRCS1 and XRCS2 are 4 of 28 um (2 x 56 um), and XRNB1 and XRNB2 are 8 of 75 um (2 x 300 um). XRCSB is 20 strips of 75 um. The middle nodes (SWR, VCS1, NB1) have no other connection, so LVS merges each pair. LVS compares the total width of a transistor, so XM3C may use fewer, wider fingers than the schematic.

| Port | Place | Layer |
|---|---|---|
| VDD | top rail, left end | met2 |
| VSS | bottom rail, left end | met2 |
| IN, TP | left | met2, met3 |
| PD, RST, ICSA, ICAS, IAON | left, on the tracks of the logic row | met3 |
| SH1, VBL, ISH1 | right, beside `shaper1` | met3, met2, met2 |
| CSAOUT, SUM | right | met2 |
| VG, VLG, VCG, VNC | on their spines | met4 |

The netlist for LVS and extraction is `build/netlist/core.spice`, which `make netlist` writes from `design/core.spice` and the netlists of `csa` and `shaper1` without their estimated wire loads (every `Cw_` instance). The last `signoff run signoff/core.toml` gave no DRC error in Magic's full rules and in the KLayout deck, a unique LVS match, and an ENC of 65.8 e- at tt, 52.4 e- at ss_cold and 78.4 e- at ff_hot on the extracted core (limit 150 e-), with the test charge read from the extracted test capacitor. The planted fault `tests/faults/reset_dummy_on_swm.patch` moves the second contact of the reset switch dummy from IN to SWM, and LVS catches it.

In `signoff/mitpix.toml` the core is listed with its layout in place of `csa` and `shaper1`, so every bench there simulates the extracted core. Note that Magic extracts a capacitance between the two plates of a MIM capacitor beside the device itself (9.85 fF for a lone 10.2 um cap_mim_m3_1). In `shaper1` this puts 12.7 fF between SH1 and SUM, most of it across Cs, which slows the first shaper stage, and the twenty copy capacitors give 43 fF between CSAOUT and SUM. The shaper was retuned on the extracted core (see the design notes), and the figures of the results table are from it. Per-device noise shares, which group devices by their schematic names, need a `--schematic` run (`make noise-breakdown`).

## Layout of the repository

| Path | Contents |
|---|---|
| `design/` | xschem leaf cells (`csa`, `shaper1`, `shaper2`, `comparator`, `trim_dac`, `bias`) and the SPICE levels above them (`core.spice`, `channel.spice`) |
| `benches/` | ngspice decks, their shared environment `common.inc`, `channel_env.inc` and the noise sizing of the two count decks `count_noise.inc` and the test-capacitance run of the two wake decks `wake_cinj.inc`, the waveform measurements `measure.py` and `transfer.py`, the command benches `fit_model.py` (model) and `trim.py` (trim), the noise grouping `noise_shares.py` and the crossing-corner configuration `crossings.toml` |
| `signoff/` | the locked limits, the project configuration and the pending list |
| `tests/` | unit tests, their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `layout/` | the Magic Tcl script of the drawn core |
| `tools/` | the netlister, the results table, the datasheet, the model data, the layout picture, the schematic pictures (`schematic_png.py`, which needs the Debian packages librsvg2-bin and pngquant), the mismatch report `mismatch.py` and the CPU table of CI (`cpu_usage.py`) |
| `model/` | the Python model of the channel and its generated data at tt (`model/data/`) |
| `rtl/` | the trim search logic, its cocotb testbench and runner |
| `flow/` | the ORFS configuration of the trim search logic and its script |
| `doc/` | the datasheet, design notes, the design review table, the results by corner, the mismatch and crossing-corner runs, the logic and flow notes and the layout picture |
