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
     - ``baseline`` bench, project row ``csa_headroom`` at every corner. Met at every corner: 434 mV at tt, 303 mV at ss_cold, 548 mV at ff_hot.
   * - 2
     - Wake after a long power-down at 60 pA with the replica bias off: the Mf gate line needs milliseconds, the amplifier integrates to its floor and pulses are lost.
     - high
     - The replica, its pA reference and the level shift run from the always-on current in power-down.
     - ``wake`` bench, project row ``wake_hits`` (exactly 20) at 1 and 60 pA. Met at tt (20 and 20). Missed at ss_cold (10 at 1 pA, 15 at 60 pA) and ff_hot (9, 15), listed in ``signoff/pending``. The cause is not the replica, which stays alive, but the amplifier headroom while the output sits at the input level (see the design notes).
   * - 3
     - RST falls at ff_hot: the channel charge of a minimum reset switch lands on Cf and is counted.
     - high
     - Half-size dummy on IN driven in antiphase; HIT held low while PD or RST is high.
     - ``wake`` bench, project row ``false_hits`` (0) at 1 and 60 pA. Met at tt and ff_hot (0). Missed at ss_cold (1 at 1 and 60 pA), listed in ``signoff/pending``.
   * - 4
     - Bias noise mirrored 34 to 1 into the amplifier load reaches the output and the ENC exceeds 150 e-.
     - high
     - Load gate line filtered below 10 kHz and shorted in reset. The cascode lines proved to need the same filter (see the design notes).
     - ``noise`` bench with the bias as transistors. 116 e- at tt, 80 e- at ss_cold, 159 e- at ff_hot (missed, listed in ``signoff/pending``). The bias share of the output noise is read from a ``.noise`` breakdown outside CI.
   * - 5
     - Both shaper stages pass their offsets at unity gain; 7 % of channels end at a code limit and the dispersion after trim misses 100 e-.
     - medium
     - Each of the three amplifiers is sized for about 1 mV rms offset (input pairs and loads of about 20 um2 or more).
     - Not run yet: ``make mc`` and the trim bench are not built (listed in ``signoff/pending``).
   * - 6
     - Trim search with 0.2 to 0.6 us HIT pulses and a slow synchronizer misses hits and biases every decision.
     - medium
     - HIT sets a flag asynchronously, read through a two-flop synchronizer on a clock of 10 MHz or more.
     - Not run yet: the trim logic is not built (listed in ``signoff/pending``).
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
     - Not built yet: listed as ``dac_transfer`` in ``signoff/pending``. The comparator and DAC were checked at codes 0, 31, 32, 33 and 63 outside CI (a higher code raises the threshold, about 0.25 mV per LSB at tt).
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
   * - 27
     - In a kind analog configuration a row whose bench holds an undrawn cell cannot pass, LVS refuses the estimated wire capacitors, a probe into the extracted core by schematic path breaks, and per-device noise shares break on renumbered devices.
     - high
     - ``signoff/core.toml`` lists the core alone and its noise deck includes the other blocks' netlists. ``make netlist`` writes a load-free core for LVS and extraction. Every net that a bench reads is a port of the core, and the noise shares come from a ``--schematic`` run.
     - ``signoff run signoff/core.toml``: DRC clean, LVS match, ENC 65.4 e- at tt, 53.5 e- at ss_cold and 76.5 e- at ff_hot on the extracted core. ``signoff run signoff/mitpix.toml`` on the extracted core: ``poweron_settling`` 150 us at tt, 531 us at ss_cold, 53 us at ff_hot.
