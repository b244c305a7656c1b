Design review
=============

The plan of the channel was reviewed before any circuit was drawn, by reading it against the specification and the locked limits and by hand calculation from the kit's model files. A second review of the plan added cases 10 to 13. The table keeps each finding with the fix that was built and the run that covers it. Results name the configuration run (``signoff run signoff/mitpix.toml``, schematic netlists) and the corner. "Not run yet" means that no run of this project covers the case so far.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - 1
     - ss_cold at 1 pA with a standard-threshold input PMOS: the input sits below the amplifier output, Mf conducts backwards, the copy pushes tens of nA into the shaper and HIT sticks high.
     - high
     - Input device and reset switch are ``pfet_01v8_lvt``. IN minus the amplifier output must stay at least 150 mV at 1 pA.
     - ``baseline`` bench, project row ``csa_headroom`` at every corner. Met at every corner on the extracted core: 516 mV at tt, 256 mV at ss_cold, 712 mV at ff_hot. A standard-threshold input, tried again on the schematic for the reset-level gain, left 9 mV at tt (design notes).
   * - 2
     - Wake after a long power-down at 60 pA with the replica bias off: the Mf gate line needs milliseconds, the amplifier integrates to its floor and pulses are lost.
     - high
     - The replica, its pA reference and the level shift run from the always-on current in power-down.
     - ``wake`` bench, project row ``wake_hits`` (exactly 20) at 1 and 60 pA. Met at tt (20 and 20). Missed at ss_cold (10 at 1 pA, 15 at 60 pA) and ff_hot (9, 15), listed in ``signoff/pending``. The cause is not the replica, which stays alive, but the amplifier headroom while the output sits at the input level (see the design notes). These figures are of the first cut; with the changed amplifier the row is met at every corner (cases 16 and 29).
   * - 3
     - RST falls at ff_hot: the channel charge of a minimum reset switch lands on Cf and is counted.
     - high
     - Half-size dummy on IN driven in antiphase; HIT held low while PD or RST is high.
     - ``wake`` bench, project row ``false_hits`` (0) at 1 and 60 pA. Met at tt and ff_hot (0). Missed at ss_cold (1 at 1 and 60 pA), listed in ``signoff/pending``. These figures are of the first cut; with the changed amplifier the row is met at every corner (case 17).
   * - 4
     - Bias noise mirrored 34 to 1 into the amplifier load reaches the output and the ENC exceeds 150 e-.
     - high
     - Load gate line filtered below 10 kHz and shorted in reset. The cascode lines proved to need the same filter (see the design notes).
     - ``noise`` bench with the bias as transistors. 116 e- at tt, 80 e- at ss_cold, 159 e- at ff_hot (missed, listed in ``signoff/pending``). The bias share of the output noise is read from a ``.noise`` breakdown outside CI. These figures are of the first cut; see case 15 for the changed amplifier (66, 54 and 77 e- on the extracted core).
   * - 5
     - Both shaper stages pass their offsets at unity gain; 7 % of channels end at a code limit and the dispersion after trim misses 100 e-.
     - medium
     - Each of the three amplifiers is sized for about 1 mV rms offset (input pairs and loads of about 20 um2 or more).
     - ``make mc`` prints the offset of each block at the comparator input (``doc/mismatch.md``). Ten seeds at tt gave 0.80 mV rms for shaper1, 1.23 mV for shaper2, 1.54 mV for the comparator and 2.82 mV for the sum, above the budget of 1 mV a block. The ``trim`` bench (200 samples at tt, ``signoff run signoff/mitpix.toml``) gave a spread of 522 e- before trim and 26 e- after it, with final codes from 12 to 52 and no sample at a code limit (project row ``trim_code_limit``).
   * - 6
     - Trim search with 0.2 to 0.6 us HIT pulses and a slow synchronizer misses hits and biases every decision.
     - medium
     - HIT sets a flag asynchronously, read through a two-flop synchronizer on a clock of 10 MHz or more.
     - ``logic`` bench (cocotb in Icarus around the model, ``make trim``): HIT pulses of 0.2 to 0.6 us at random phase, every hit counted and every final code equal to the model's search, rows ``logic_bench`` and ``logic_reset`` met. The planted fault ``trim_keeps_wrong_half.patch`` fails ``logic_bench``.
   * - 7
     - An amplifier gain of 150 to 900 leaves 5 to 25 % of the charge on the 1.2 pF input and moves the threshold with the corner.
     - medium
     - Open-loop gain of at least 60 dB at every corner; VTHR set once at tt for 0.5 fC and held.
     - ``stability`` bench, project row ``csa_open_loop_gain``; ``threshold`` bench. 63.8 dB at tt, 61.7 dB at ss_cold, 63.9 dB at ff_hot; threshold 0.498 fC at tt.
   * - 8
     - Rs drawn as one device hides its distributed capacitance, which raises the gain about 8 %.
     - medium
     - Rs is ten series ``res_high_po`` segments, Cs resized for the peak.
     - ``noise`` bench (peak and peaking time). Peaking time 1.05 us and 24 mV per fC at tt.
   * - 9
     - ngspice defaults (gmin 1e-12, abstol 1 pA, chgtol 10 fC) are as large as the signal and falsify the 1 pA point.
     - medium
     - Every run sets gmin and abstol to 1e-15 and chgtol to 1e-18 in the ``[spice]`` options.
     - ``baseline`` bench at 1 pA; every bench runs with these options.
   * - 10
     - No transistor run moves the trim code, so a DAC on the wrong side or a heavy MSB passes every row.
     - medium
     - The dispersion search will run on the comparator trip point measured against TRIM in each mismatch sample (every bit and the major carries, with sign).
     - ``trim`` bench: the trip level at codes 0, 1, 2, 4, 8, 15, 16, 31 and 32 in each of the 200 samples, with sign. Project row ``dac_steps`` (smallest rise per LSB over the single bits and both carries, run without mismatch): 0.98 LSB at tt. The planted fault ``msb_steered_to_tb.patch`` makes it negative. In 24 of the 200 samples a major carry steps down by up to 0.9 LSB.
   * - 11
     - A self-biased reference can stay at zero after the supply ramps with PD high, and Mf's gate line is then never set.
     - high
     - The always-on reference is fed by a resistor and needs no start-up. A supply-ramp run with PD high gives the power-on settling time.
     - ``poweron`` bench, project row ``poweron_settling``. 135 us at tt, 413 us at ss_cold, 52 us at ff_hot.
   * - 12
     - Test pulses that return between pulses inject no net charge, so the reset never carries the pulse-rate current.
     - medium
     - ``count``, ``wake`` and ``power`` drive TP with a staircase of rising steps and no return edge.
     - ``count`` and ``wake`` benches. ``hits_1fc`` 20 and ``hits_quarter_fc`` 0 at every corner.
   * - 13
     - With RST high the minimum reset switch makes a poorly damped loop (about 27 degrees).
     - high
     - 0.6 Mohm of ``res_high_po`` in series with the switch; ``csa_pm_deg`` is the worse of RST low and RST high.
     - ``stability`` bench, ``csa_phase_margin``. Worse of the two states: 68.9 degrees at tt (RST high), 77.0 at ss_cold, 83.3 at ff_hot. A test copy with the series resistor shorted, run once at tt outside CI, gave 23.7 degrees with RST high, so the case held for the plan.

Review of the first cut
-----------------------

The first transistor cut was reviewed after it landed, by reading every netlist and bench and by simulating it at the three corners. The cases below were fixed in this order, each with its test. Figures are from ``signoff sim`` runs of the schematic netlists at the corner named, unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - 14
     - The benches stepped TP by 1 fC over 25.2 fF at every corner, but the test capacitor is 29.6 fF at ss_cold and 21.2 fF at ff_hot, so "1 fC" was 1.18 fC and 0.84 fC there.
     - high
     - Every bench that injects charge measures one test-capacitor unit in the deck (a ramp on a spare 3.4 um MIM unit, its charge read from the source) and steps TP by Q over that value.
     - ``noise``, ``threshold``, ``count``, ``wake`` and ``power`` print ``cinj_ff``: 25.21, 29.63 and 21.25 fF at tt, ss_cold and ff_hot.
   * - 15
     - ENC 116 e- at tt. The load-gate filter pole (18 kHz) lay in the shaper band, its resistor gave 85 e-, the load 52 e- and the bias through the load mirror 37 e-.
     - high
     - Load gate filter with a pole of 50 to 140 Hz on 10 pF, load at L = 8 um, cascode gate filter below 300 Hz, the load cascode fed by a resistor instead of a mirror of the bias. ``make noise-breakdown`` prints the shares.
     - ``noise``: 65, 53 and 77 e- at tt, ss_cold and ff_hot (the stretch row of 100 e- is met). Breakdown at tt: load 40 e-, input device 30 e-, bias lines and their filters 29 e-, Rs 22 e-, bias block 4 e-.
   * - 16
     - Wake at ff_hot, 1 pA: with the output at the input level the telescopic cascode had 26 dB and 11 of 20 pulses were lost.
     - high
     - Wide-swing telescopic cascode (see the review of the changed amplifier below). ``csa_gain_db`` is the worst of 1 pA, 160 pA and the reset level.
     - ``wake``: 20 of 20 pulses at 1 and 60 pA at tt and ss_cold and at 60 pA at ff_hot, 19 of 20 at ff_hot and 1 pA once the benches inject exactly 1 fC, so ``wake_hits`` is open there. ``stability``: the reset-level gain is 56 dB at tt, 66 dB at ss_cold and 35 dB at ff_hot, so ``csa_open_loop_gain`` stays open in ``signoff/pending`` with four recorded attempts in the design notes.
   * - 17
     - The PMOS bypass of the cascode filter could not pass 0.5 to 0.6 V at -40 C, so the line came back with a 25 us time constant and HIT fired as RST fell.
     - high
     - Every bypass is a transmission gate. A reset gate across the first shaper stage keeps the wake step on the copy capacitors out of the shaper.
     - ``wake``: ``false_hits`` 0 and ``wake_baseline`` at most 1.1 mV at every corner and both leakages.
   * - 18
     - At ff_hot the output sat 5 mV below VBL at 1 pA, so the copies had 5 mV across them.
     - medium
     - New level shift for the replica (standard-VT follower and lvt diode), which tracks the Mf offset over temperature.
     - ``baseline`` prints ``copy_headroom_mv``, project row ``copy_headroom`` (at least 100 mV): 216, 247 and 165 mV.
   * - 19
     - At ss_cold the amplifier collected only 82 to 88 % of the test charge.
     - medium
     - Output centred in its range, and the collected fraction is printed.
     - ``noise`` prints ``collected_pct``: 93.6, 96.7 and 89.6 %.
   * - 20
     - The threshold bisection ran from 0.25 to 1 fC and clipped without warning.
     - medium
     - Bisection from 0.02 to 2 fC, and the run fails when its result sits within one step of a limit. The bench also finds the threshold at codes 0 and 63.
     - ``threshold`` at tt: 0.498 fC at code 32, 0.138 fC at code 0, 0.846 fC at code 63, with the test charge read from the channel's own test capacitor. At ff_hot code 0 leaves HIT high at rest, so the run fails there (listed as ``trim_range_ff_hot`` in ``signoff/pending``).
   * - 21
     - A HIT trace cut short counted 0 with exit 0, and a halved level passed every unit test.
     - medium
     - The edge counter refuses a window past the last sample. The test trace has a runt pulse.
     - ``make check``: tests of ``benches/measure.py``.
   * - 22
     - The start-up clock started at the end of the supply ramp, and the bias was loaded by stand-in diodes.
     - medium
     - The clock starts when VDD crosses 95 %, and the bias drives the real blocks through 0 V sources.
     - ``startup``: 1.26, 1.83 and 0.86 us. The planted start-up fault gives 10.4 us and is caught.
   * - 23
     - Every leaf schematic was a grid of devices joined only by net labels.
     - medium
     - Every leaf is drawn as a circuit, with the copy units as vector instances (``XCC[1:20]``, ``XMC[1:20]``, the DAC weights and the bias mirrors).
     - Netlists compared device by device before and after, bench figures unchanged. Pictures in ``doc/schematics/``.

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - 24
     - A load gm of 0.4 of the input's needs a saturation voltage near 0.45 V, which does not fit under the output at 160 pA.
     - high
     - Load at W/L 25.5 (204/8 um), gm 0.85 of the input's, saturation voltage 0.20 V at tt. Its noise is held down by L = 8 um instead.
     - ``stability``: gain at 160 pA 56.8, 60.2 and 52.8 dB at tt, ss_cold and ff_hot (open, see ``csa_open_loop_gain`` in ``signoff/pending``). ``make noise-breakdown``: load 40 e- of 65 e- at tt.
   * - 25
     - At ff_hot the input device and the cascode share 0.45 V at the reset level.
     - high
     - Wide-swing cascode: the cascode gate follows a 1/117 replica of the cascode whose source sits on 320 um of ``res_high_po`` below VDD. Cascode W/L 320.
     - ``stability``: reset-level gain 56.1, 65.8 and 35.3 dB. Still missed at tt and ff_hot after four attempts (design notes), which show that neither the lvt nor the standard-threshold PMOS fits the VSG window, so the row stays open.
   * - 26
     - A 300 Hz pole with fast settling in reset needs 70 to 300 Mohm a line, and the bypass charge on a small line reaches the input.
     - high
     - Each filter resistor is a long NMOS in weak inversion biased by a replica diode (0.17 to 0.34 Gohm), with 10 pF on the load line and 4 pF on the cascode line, and a transmission-gate bypass.
     - Poles from the operating point (filter resistance 0.17 to 0.34 Gohm): load line 48, 64 and 97 Hz, cascode line 134, 152 and 211 Hz at ss_cold, tt and ff_hot. ``wake``: ``false_hits`` 0 at every corner.
   * - 27
     - A kind analog configuration cannot pass a row whose bench holds an undrawn cell, LVS refuses the wire loads, and probes by schematic path break on the flat extraction.
     - high
     - ``signoff/core.toml`` lists ``core`` alone and its noise deck includes the other leaves itself. The wire loads carry ``lvs_ignore=open``. Every net a bench reads inside the core is a port of ``core``.
     - ``signoff run signoff/core.toml``: DRC clean, LVS match, ENC 65.4 e- at tt, 53.5 e- at ss_cold and 76.5 e- at ff_hot on the extracted core. ``signoff run signoff/mitpix.toml`` on the extracted core: ``poweron_settling`` 151 us at tt, 531 us at ss_cold, 52 us at ff_hot.
   * - 28
     - The comparator's hysteresis makes a bisection of operating points land on either side, and the CPU budget left out the core configuration, the faults and the flow.
     - high
     - For the trim bench: one monotonic sweep of VTHR per code from a state with HIT low. With the sign-off's simulator settings every ``.dc`` point needs gmin stepping and loses the state, so each sweep is a falling ramp at 0.25 mV/us in one transient per sample (see the design notes). The CI time was set after one sample had been timed.
     - ``trim`` bench: 22 s a sample on average (73 CPU-minutes for 200 samples). ``trimcheck``: the model's mid-code threshold against the transistor pulse search in three samples, within 0.07 to 0.29 LSB (project row ``trim_model_gap``, at most 0.5 LSB).

Review of the changed charge amplifier
--------------------------------------

The wide-swing amplifier was reviewed after it was built, by a reviewer who had no part in it and got only the specification, the plan and the proposed netlist with its figures. The review worked the corners and the wake by hand and with short ngspice runs of the amplifier alone, with ideal stand-ins for the shaper and the bias. The table keeps its findings.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - 29
     - Wake, every corner: in power-down the cascode diode runs at 100 nA, so its gate line starts 0.43 V above its level, and the 4 pF line behind the 320 kohm source resistor has not settled when RST falls (113 mV high at tt). It then drifts for milliseconds and pushes the output up.
     - high
     - Not fixed. Two attempts are recorded in the design notes: a diode in place of the source resistor tracked the threshold the wrong way over the corners and cost 6 dB at ff_hot.
     - ``wake`` (full channel): the cascode line is 99 mV high at RST falling at tt (118 mV at ss_cold, 72 mV at ff_hot). Every wake row is still met (no false hit, 20 of 20 pulses, baseline within 1.1 mV). Listed as ``wake_margin`` in ``signoff/pending``.
   * - 30
     - ff_hot, 1 pA: the wake pulses arrive with the output still at the reset level, where the gain is 35 dB. The first pulse reaches 55 % of its settled height.
     - high
     - Not fixed (same cause as case 25). A source drop of 0.28 V instead of 0.35 V raised the reset-level gain only to 38 dB and cost 3 dB at 1 pA.
     - ``wake`` at ff_hot, 1 pA: the first pulse peaks at 13.2 mV against 26.0 mV settled, with the threshold about 14 mV above the baseline, and all twenty pulses are counted. The margin is listed as ``wake_margin`` in ``signoff/pending``.
   * - 31
     - ss_cold: the bypass gate of the load line (NMOS 0.42 um) passes 0.79 V poorly at -40 C, so the line is 48 mV low when RST falls and the baseline creeps for milliseconds.
     - medium
     - NMOS of both bypass gates widened to 2 um.
     - ``wake`` at ss_cold: the load line is within 3 mV of its level at RST falling, and the baseline error 20 us after PD falls is 0.03 mV (was 0.89 mV).
   * - 32
     - In power-down IN sits at the input device's VSG at the 0.4 uA hold current, 0.28 to 0.39 V above its active level, so every wake moves about 0.5 pC through the reset path.
     - low
     - Not fixed. The charge settles before RST falls at every corner.
     - ``wake``: every wake row met. Listed as ``pd_hold`` in ``signoff/pending``.

Review of the drawn channel
---------------------------

The channel as landed with its drawn core, model, trim and logic was reviewed by one designer who had no part in it, by reading the netlists, benches and notes and by simulating with ``signoff sim``, and a second reader compared the documents with the runs. A later review of the plan changed for the wake recomputed the CPU budget. The cases below are those of the wake and the hold of IN, of the CI time and of the documents that do not depend on the trim over temperature and the count rate. The cases of the trim over temperature and the count rate (36, 37, 41 and 44) are not entered yet, because the parts that answer them are not built, and their rows stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - 33
     - Wake at ff_hot, 1 pA. Single 1 fC pulses 0.04 to 4 ms after PD falls reach a third to a half of their awake height at the comparator input and none counts, because the output resets to the input level, where the gain is 35 dB, and the cascode gate line drifts for milliseconds. The wake bench hid it, since its train of twenty pulses drags the output down.
     - high
     - A reset level below IN: about 0.1 uA into the node between the reset switch and the 2.6 Mohm reset resistor puts the output 0.14 to 0.34 V below IN while RST is high, and Cf keeps the drop when RST falls (attempt 5 of the design notes). Project rows ``wake_pulse_height`` (at least 90 %) and ``wake_single_hits`` (exactly 4) on a new bench of single pulses at 0.04, 0.25, 0.5 and 1 ms after PD falls, 1 pA. ``csa_gain_db`` is the worst of 1 pA, 160 pA and the reset level that Cf keeps as RST falls.
     - ``wake_single`` on the landed design (``signoff sim``, extracted core): lowest pulse 91.7 % at tt and 97.4 % at ss_cold with 4 hits each, 49.2 % at ff_hot with no hit. With the fix: lowest pulse 100.2 % at tt, 100.2 % at ss_cold and 99.4 % at ff_hot, four hits at each corner; ``csa_gain_db`` 62.5, 64.1 and 60.5 dB (CI run at commit 61d5b73, extracted core).
   * - 34
     - Wake, every corner. The cascode gate line is far from its level when RST falls (in power-down its diode runs at 0.1 uA) and needs milliseconds to settle behind its 320 kohm source resistor.
     - high
     - The cascode bias runs at 6.3 uA while awake, with 1500 um of source resistor added in power-down, where it runs at the always-on 0.3 uA, so the line stays near its level and settles in about 1.5 us. RST falls 10 us after PD. Project row ``bias_lines_at_release`` (worst of the load, cascode, load cascode and Mf gate lines at RST falling, at most 5 mV).
     - ``wake`` on the landed design (extracted core): 117.8 mV at tt, 136.3 mV at ss_cold and 87.8 mV at ff_hot, all on the cascode line. With the fix: 0.83 mV at tt, 2.49 mV at ss_cold and 0.65 mV at ff_hot (CI run at commit 61d5b73, extracted core), with RST falling 10 us after PD.
   * - 35
     - Power-down, every corner. IN sits 0.28 to 0.39 V above its active level, because the input device itself holds it at 0.4 uA.
     - high
     - The input device is cut at its source by a 200/0.15 um switch, and a replica of it (1.5/2.1 um, drain on the input drain node, about 0.6 uA from the always-on sink) holds IN. Project row ``input_hold`` (IN asleep minus IN awake, within 100 mV).
     - ``wake`` on the landed design (extracted core): 357.6 mV at tt, 324.9 mV at ss_cold and 370.6 mV at ff_hot. With the fix: -26 mV at tt, 0.6 mV at ss_cold and -37 mV at ff_hot (CI run at commit 61d5b73, extracted core); power-down current 1.37 uA at tt.
   * - 38
     - CI time. The whole of ``.ci/run`` needed more than 200 CPU-minutes (29 minutes alone on 8 cores, 37 minutes with other simulations beside it), mostly in the 200 trim samples (73 CPU-minutes, one whole-channel transient a sample) and the 24 count runs under mismatch. On a machine with 2 cores it would pass the 2-hour limit.
     - high
     - The trim bench takes the baseline from the channel's operating point and the trip levels from block runs of the bias, the comparator and the trim DAC that carry the channel's own mismatch draws. The mismatch count rows send both charges in one run. The count noise is held for 50 ns instead of 10 ns, with the time step held to the same 50 ns. ``.ci/run`` prints its CPU time and a table by bench.
     - ``.ci/run`` in a clean clone with an empty HOME at commit 5937a54: 103.5 CPU-minutes, 16.7 minutes on 8 cores, every locked row unchanged (trim 32.6, ``count_pair`` 33.1, count 8.5 CPU-minutes). The block trip levels lie within 0.044 mV of the whole-channel transient in five runs (design notes).
   * - 39
     - Documents. The README calls the channel a hard macro while only the core is drawn; ``doc/results.md`` labels extracted runs "schematic"; the seed-1 figures of ``doc/mismatch.md`` came from a netlist that is not in the repository; two comparator labels contradict the measured offset (0.8 mV against 1.5 mV rms) and leakage (0.6 uA/um against 0.27 uA/um); the docstring of the model bench says the pulse charge comes from the spare unit; the datasheet says the charge benches use a spare unit. The README also says that the channel runs over the whole range while the wake fails at ff_hot, and the notes say that the wake rows pass at every corner.
     - medium
     - Each corrected, but for the two statements on the wake, which wait for the wake to be mended. The view column of ``doc/results.md`` follows the configuration. ``make mc SEED=1`` and the ten-seed spread ran again from netlists made by ``make netlist``. The schematic pictures are rendered by ``tools/schematic_png.py``.
     - Read against the CI run at commit 5937a54 and the runs named in ``doc/mismatch.md``. The leakage label was checked with one operating point of a ``pfet_01v8_lvt`` at ff, 1.9 V, 70 C: 0.268 uA/um at L = 0.35 um and 7.2 nA/um at L = 0.75 um. The wake statements are not corrected yet.
   * - 42
     - CPU time. With the trim from block DC runs (at least 5.6 s of model loading a sample), a single-pulse wake bench, new rate runs and the rest of CI, the whole comes to at least 161 CPU-minutes before any new fault.
     - high
     - Both charges of the mismatch count rows in one transient a sample and the CPU table printed by ``.ci/run``. The trip levels come from ramps on the block, not ``.dc`` points, which fail on the block as on the channel. The single-pulse wake bench and the rate runs are not built yet.
     - ``.ci/run`` at commit 5937a54: 103.5 CPU-minutes, which leaves 46.5 for the wake and rate benches. A trim sample took 10.3 s on average (the kit's models load in about 1 s a run at these circuit sizes, not 5.6 s).

Review of the plan changed for the wake
---------------------------------------

The plan as changed for cases 33 to 39 was reviewed by one reviewer who had no part in it, by reading, hand calculation, operating points of small decks and sums of ideal CR-RC2 pulse trains. The cases that the wake answers are entered here, and those of the trim and the count rate wait with their parts.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - 40
     - A replica of the input device 0.44/0.7 um at 0.5 uA holds IN 28 to 80 mV high over the corners, mostly from its narrow width, with about 11 mV of mismatch; a full finger at the same density draws 5.7 uA.
     - high
     - Replica 1.5/2.1 um (the W/L of a 0.5/0.7 um device at three times the width) at about 0.6 uA, its drain on the input drain node below the cascode.
     - ``wake``, project row ``input_hold``: see case 35.
   * - 43
     - A fixed wake charge of 15 fC drives the output 0.22 V below its working level at ss_cold and moves the baseline about 4 mV 10 us later.
     - medium
     - No wake charge. The reset level below IN is set by a current into the reset resistor, off in power-down and never switched at release, so the drop follows the corner (0.14 V at ss_cold, 0.24 V at tt, 0.34 V at ff_hot, schematic) and the output starts above its working level at ss_cold.
     - ``wake`` and ``wake_single`` at every corner: every wake row met at every corner and both leakages, baseline 20 us after PD within 0.25 mV (CI run at commit 61d5b73, extracted core).

Review of the proposed wake amplifier
-------------------------------------

Before it was built, the reset level below IN, the source switch, the replica hold and the power-down bias of the cascode were reviewed by one reviewer who had no part in them and got only the specification, the plan and the proposal with its sizes and operating points. The reviewer worked the corners and the wake by hand and with small ngspice decks of the kit's devices with ideal bias sources, and reported the cases below. The release charge, the power-down current (about 1.7 uA at tt in the proposal), the noise of the new devices and the drop at ss_cold gave no fault.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - 45
     - Cascode gate line at RST falling, ff_hot. The source switch turns the input device on while the load gate line is still at ground, the output and the input drain rise to VDD and kick the line by 0.19 V, and behind the 1.2 Mohm source resistor of the proposed 0.3 uA bias it is 91 mV off 5 us after PD and needs about 27 us to settle.
     - high
     - The simulation of the channel showed the same, 140 mV at tt. The cascode bias runs at 6.3 uA with 56 kohm while awake and at 0.3 uA with 1.56 Mohm in power-down (MCSB shorts the extra resistor while PD is low), so the line settles in about 1.5 us. A turn-on ordered by a delayed PD was not built, since a mismatch of a few percent between the input and load currents rails the output anyway while the reset loop runs through 2.6 Mohm.
     - ``wake``, ``bias_lines_at_release``: see case 34.
   * - 46
     - Output swing during the wake. With the load off the output goes to VDD, then falls near ground when the load returns, and the swing couples into the picoampere Mf gate line.
     - high
     - The Mf replica and its feed are ten units at 1 nA each, so the Mf gate line settles in a few microseconds, and RST falls 10 us after PD. The swing itself remains while RST is high, with the first shaper stage held by its reset gate.
     - ``wake``: ``bias_lines_at_release``, ``false_hits`` and ``wake_baseline``: ``false_hits`` 0, baseline 20 us after PD within 0.25 mV, worst line error 2.49 mV (CI run at commit 61d5b73, extracted core).
   * - 47
     - Load gate line at RST falling. The load's own gate (204/8 um) doubles the 10 pF line, so with RST 5 us after PD the line is 18 mV low at tt.
     - medium
     - RST falls 10 us after PD in every bench, the README and the datasheet. The line capacitor grew to 20 pF for the open-loop gain, which the 10 us allow.
     - ``wake``: see case 34.
   * - 48
     - Hold of IN at ff_hot. A 1/0.7 um replica holds IN 98 mV high at ff_hot from its narrow width.
     - high
     - Replica 1.5/2.1 um, as the reviewer proposed within the same current.
     - ``wake``, ``input_hold``: see case 40.
   * - 49
     - Open-loop gain at the reset level, ff_hot. With the input device at 0.42 to 0.53 V the cascode has 0.11 to 0.21 V at the reset level, and the PMOS side alone gives at most 59.4 dB.
     - high
     - The input device keeps 0.37 V at every corner (the bias current follows the bias's own resistor), and the drop grows with VDD minus the reference's VSG, so the cascode has 0.41 V at ff_hot. The working points then limited the gain, which the larger line capacitors, the 240/3 um load cascode and a 35 mV higher working level brought back (design notes).
     - ``stability``, ``csa_open_loop_gain``: at least 60.5 dB at every corner and point on the extracted core (CI run at commit 61d5b73), 60.2 dB at the crossings (``make crossings``, schematic).
   * - 50
     - The reset levels of the proposal's table did not follow its own drop, which tracks VDD minus the reference's VSG.
     - low
     - The notes and the README give the drop from the run: 0.14, 0.24 and 0.34 V at ss_cold, tt and ff_hot (schematic).
     - ``stability`` prints IN and the output at the reset level at every corner.
   * - 51
     - PD low during the supply ramp leaves the amplifier off and HIT high, and VTHR was stated without its leakage.
     - medium
     - README and datasheet require PD high during the ramp and name 60 pA for the threshold.
     - Not run yet.

