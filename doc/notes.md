# Design notes

Each entry is a failure met while the channel was built, with its cause and the fix.

## Charge amplifier gain below 60 dB

The first input stage (input and cascode at L = 0.5 um, single NMOS load) gave 40 dB of open-loop gain at 60 pA. The input device had only 0.3 V across it, so its output conductance was 155 uS, and the load sat at the edge of saturation. The fix is a cascoded NMOS load biased from its own wide-swing diode, a 2 um cascode and a 0.7 um input device with about 0.3 V to 0.45 V across it. The gain is now 62 to 66 dB at 1 to 160 pA (tt, stand-in shaper).

## Gain lost while the output walks down after reset

With RST high the output sits at the input level (about 1.18 V), and after RST falls it walks down at the leakage rate (14 ms at 1 pA). The first cut left the cascode with 0.2 V there, so the gain fell to 40 dB and a 1 fC pulse in the walk-down gave only 14 mV at the comparator. The wake bench counted 18 of 20 pulses at 1 pA. The cascode bias diode was shortened (L = 10 um to 6 um), which puts the input device drain near 1.5 V. The gain at the input level is now 47 dB and all 20 pulses count.

## Filtered bias lines too slow after power-down

The cascode and load-cascode gate lines carry 3 pF and 1.8 pF of filter capacitance and are fed from 1 uA. In power-down the first floated to VDD and the second to ground, so after PD fell they took more than 5 us to come back. The load was off when RST fell, the output hit the rail, the shaper saturated and the comparator fired. Two changes fixed it: a PMOS (not NMOS) switch shorts the load-cascode filter in reset, since that line sits near 1.1 V, and a 100 nA always-on current keeps the cascode diode biased in power-down, so both lines start near their levels. The baseline is now within 0.5 mV 20 us after PD falls (tt).

## Bias noise through the cascode gates

The first noise run gave 176 e- at tt, dominated by the bias reference. The load gate line was filtered, but the two cascode gate lines were not (or only at 80 kHz), and the short input device (output resistance about 17 kohm) lets the PMOS cascode gate noise through. Both cascode lines now have 5 Mohm filters (about 10 to 15 kHz), and the ENC fell to 110 e-. The remaining share of the bias is still a third of the total.

## Loop gain polluted by the environment channel

The stability bench first gave an open-loop csa crossover at 55 MHz one way and 4.6 MHz another. The shared bench environment drives its own channel with a 1 A AC leakage source, and that channel couples into the loop under test through the shared VBL, TP, PD and RST nets. A `.param` placed before the include was overridden by the include. The stability bench now sets the environment's AC source to zero after the include, and the two methods agree.

## Bias current drifting over the corners

A plain beta multiplier (equal-threshold devices, current set by the resistor) drifted from -24 % to +29 % over ss_cold and ff_hot. The core now sets an lvt device against two standard-threshold diode units with 56 kohm, so the current is set by the threshold offset and the PTAT term together. The outputs hold within -3 % to +7 % (bias alone, diode loads). The constant-gm property is given up.

## Amplifier noise of a Sallen-Key second stage

A unity-gain Sallen-Key second stage passed the noise of its amplifier output stage and nulling resistor straight to the comparator (about 400 uV rms to 100 MHz). The stage is now RC, unity-gain buffer, RC, so the second RC filters the buffer noise. Its output is a 122 kohm source with 4.1 pF, so comparator kickback must stay small (10 fF V of kickback would move it by about 2.5 mV).

## Logic leakage in power-down

The first comparator leaked about 1 uA in power-down at ff, 70 C, because a `pfet_01v8_lvt` at L = 0.35 um leaks about 0.26 uA per um of width with its gate at its source. Every logic PMOS of the comparator and the trim DAC is now at L = 0.75 um (7.6 nA per um). The charge amplifier still uses L = 0.35 um for its reset switch, its filter switches and its own small logic gates. The switches on signal nodes sit at least 0.6 V beyond cut-off when open, but the logic gates and the power-down bypass of the cascode do not, and their leakage at ff_hot has not been measured (the power-down row is held at tt only).

## Comparator offset above its budget

The comparator input pair and loads are 20 um2 each, but 12 mismatch samples at tt gave 1.26 mV rms against the budget of 1 mV (spread -1.75 to +1.86 mV, well inside the trim range). This was run outside CI on the comparator alone. The mismatch run of the whole channel (`make mc`) is recorded in `doc/mismatch.md`.

## Loop-gain method

The feedback loops of the charge amplifier and of the first shaper stage close inside their cells, so no series source can be placed in them. Each loop gain is the forward gain, taken in the closed loop with a current driven into IN, times the feedback ratio, taken with the amplifier output held by a source through 1 F (which keeps the operating point of the closed loop). The first shaper stage gives 73 degrees this way at tt, against 70 degrees from a series probe at its input gate in a test copy of the cell.

## Wake at the slow cold and fast hot corners

The wake rows pass at tt and miss at both extremes (`signoff run`, schematic). The runs were read node by node:

- At ff_hot (1.9 V, 70 C) the input sits at VDD - 0.46 V, and in reset the output equals the input. The input device and the cascode then share 0.48 V with saturation voltages of 0.21 V and 0.32 V, so the gain falls to 29 dB and a 1 fC pulse in the walk-down gives 5 mV at the comparator. At 1 pA the output walks down only with the pulses, and 9 of 20 count.
- At ss_cold (1.7 V, -40 C) the cascode bias puts the input device drain at 1.55 V, 0.15 V below the supply, so the input device is in triode after the wake. The loop then recovers slowly, the shaper baseline is 16 mV off 20 us after PD falls and one HIT fires.

Attempt 1 (recorded here, not kept): the cascode bias diode was given the current density of the cascode and its source was lowered by a 115 kohm resistor carrying 2.2 uA, to hold the input device at 0.25 V at every corner. The reset-state gain rose to 55 dB at ss_cold but stayed at 29 dB at ff_hot (the cascode saturation voltage of 0.32 V is the limit), and the normal gain at tt fell to 57.8 dB against the 60 dB row. The change was reverted. The telescopic cascode cannot hold both devices in saturation with the output at the input level at ff_hot, so the next attempt has to change the reset level of the output or the amplifier topology.

Attempt 2 (kept): a wide-swing telescopic cascode. The cascode is 480/1.5 um (W/L 320, saturation voltage about 0.13 V at tt), and its gate comes from a replica of the cascode at 1/117 of the current whose source sits 0.35 V below VDD on 2 x 160 um of `res_high_po`. The input device then has 0.33 V at every corner. The wake bench of that time then passed at every corner (false_hits 0, wake_hits 20 at 1 and 60 pA), but its train of twenty pulses drags the output down from the reset level, and single pulses after a wake later showed that the channel stays blind for milliseconds at ff_hot (design review, case 33). The gain at the reset level stays at 56 dB at tt and 35 dB at ff_hot, because at ff_hot the input device and the cascode share only VDD minus IN (0.46 V) with saturation voltages of 0.20 V and 0.16 V.

Attempt 3 (not kept): a wider input device (300/1.0 um) to bring it into weak inversion, and separately the input current cut to 112 uA. The reset-level gain at ff_hot rose only to 36 dB and 40 dB, because the lower saturation voltage of the input device comes with a lower VSG, so the room left for the cascode does not grow. The wider device also raised the ENC at tt from 62 e- to 74 e- through its gate capacitance. The reset-level gain at ff_hot is therefore left open in `signoff/pending` with its best figure.

Attempt 4 (not kept): the input device as a standard-VT `pfet_01v8` of the same size (the device that case 1 of the design review had ruled out), to give the stack more room at the reset level (stability bench on the schematics, commit e90bcf6, outside CI). The reset-level gain rose to 73.6 dB at tt and 73.5 dB at ff_hot, but the input level fell with the larger VSG to 0.67 V at tt and 0.46 V at ss_cold. The output of the amplifier works at 0.65 to 0.74 V over the corners, so it then sat at the input level even at 1 pA (csa_headroom 9 mV at tt against 150 mV), the gain at 160 pA fell to 56.7 dB at ss_cold and the phase margin at ff_hot to 58 degrees.

The four attempts bound the problem. With the output at its working level and 150 mV across Mf, IN must stay above about 0.9 V, so the VSG of the input device must stay below about 0.8 V at ss_cold (1.7 V). At the reset level the input device and the cascode share exactly that VSG, and they need about 0.5 V at ff_hot. A `.dc` run of single devices at 170 uA gave a VSG of 0.78 V at ss_cold and 0.43 V at ff_hot for the lvt input device (150/0.7 um), 1.25 and 1.06 V for a standard device of the same size and 1.17 and 0.95 V for one four times wider. The lvt device moves by 0.35 V between the corners, more than the 0.3 V window, and the standard device sits above it. With a PMOS input whose output resets to the input level, the reset-level gain at ff_hot is out of reach.

Attempt 5 (kept): the output no longer resets to the input level. A current of about 0.1 uA (MRD, a mirror of the always-on reference line VRP, switched off in power-down by MDS) flows into the node SWM between the reset switch and the 2.6 Mohm reset resistor, so that with RST high the output sits I times R below IN: 0.24 V at tt, 0.14 V at ss_cold and 0.34 V at ff_hot (schematic). The drop follows VDD minus the VSG of the reference diode, so it grows where IN is high. Cf holds the drop when RST falls, and the output then walks down to its working level at the leakage current. The current is never switched at release: while the channel is awake it keeps flowing through the resistor into the output, where it shifts IN by about 60 uV. With the reset level below IN the cascode keeps 0.41 V at ff_hot and the reset-level gain is 62 dB there (schematic). The choice was reviewed before it was built (design review, cases 45 to 50).

## Filtered bias lines that load the output

The first filters after the review used MOS pseudo-resistors (two pfet_01v8 with gate on source, back to back). Their resistance (10^12 to 10^14 ohm) is so high that junction leakage and gmin set the line voltage: the load gate sat 29 mV below its diode at tt and 85 mV at ff_hot, and the load current fell by 25 %. The filter resistor is now one long NMOS (0.42/12 um) in weak inversion whose gate is set by a replica diode with 1100 times its W/L on the same source, fed with 21 nA from the always-on reference. Its resistance is about Vt over the replica current times the width ratio (0.17 to 0.34 Gohm over the corners), so the offset is below 60 uV and the poles lie at 48 to 211 Hz.

With those poles every gate line floats above about 100 Hz, and its gate-drain capacitance to the output then moves it with the output. The open-loop gain at 1 kHz fell to 52 dB at tt, against 62 dB at 100 Hz. Three changes brought it back to 60 dB: the load gate line got 10 pF (70 x 70 um MIM), the cascode gate line 4 pF, and the gate line of the load cascode is no longer filtered. That line mattered least for noise (it reaches the input through the output resistance of the load) and most for the coupling. It is now fed by 1 uA through 600 kohm of `res_high_po` from VDD, switched off in power-down, instead of a mirror of the bias, so that the bias noise no longer reaches it (that path gave 280 uV of the 390 uV output noise in the trial).

## False HIT as RST falls

With the larger filter capacitors the lines take about 4 us to recover after PD falls, and the charge amplifier output moves from its power-down level (1.56 V at tt) to the reset level (1.20 V) in that time. Through the twenty copy capacitors this put 180 fC into the first shaper stage, which saturated. The second shaper stage was still 38 mV above its baseline when RST fell, so HIT fired for 0.6 us (false_hits 1 at tt and ss_cold). A transmission gate now shorts SUM to the shaper1 output while PD or RST is high, so the copies dump their charge into the shaper1 amplifier output and the shaper stays at its baseline. The channel output at RST falling is within 1.5 mV of the baseline at tt.

## Reset switch dummy with a large series resistor

Once the series resistor of the reset switch grew, the switch's channel charge no longer split evenly: the far side sits behind the resistor, so most of the charge lands on IN. The half-size dummy then left an output step of 11 mV (0.28 fC) at tt. The dummy is now 0.75 of the switch (0.63 um), which leaves no visible step at tt.

## Reset-loop phase margin with the shaper reset

The shaper1 reset gate holds SUM at the shaper1 output in reset, which moves the second pole of the reset loop and cut its phase margin from 65 to 52 degrees at tt. The series resistance of the reset switch was doubled to 2.6 Mohm (2 x 1200 um of `res_high_po`), which lowers the crossover from 5.2 to 3.5 MHz and gives 66.5 degrees at tt. The reset time constant (2.6 Mohm on about 1.5 pF) is 4 us, inside the 5 us between PD and RST falling.

## Output level of the amplifier against the corner

The first level shift (an lvt follower from VBL) moved with the threshold of the follower and with the subthreshold slope of Mf, so the output at 1 pA sat at 0.60 V at ss_cold and 0.895 V at ff_hot (copy headroom 5 mV). The level shift is now a standard-VT follower (0.42/8 um, high current density) followed by an lvt diode (56/1 um, low density). The threshold difference of the two device types and the density ratio hold VLS 0.42 to 0.50 V below VBL, falling with temperature, which cancels most of the rise of the Mf gate-source offset with temperature. The output at 1 pA is now 0.65 to 0.74 V over the corners (copy headroom 165 to 248 mV).

## Cascode gate line after power-down

In power-down the cascode bias diode runs at the 100 nA always-on current, so its source resistor drops only 35 mV and the cascode gate line sits about 0.43 V above its active level. After PD falls the 4 pF line has to come back through the diode and the 320 kohm source resistor, and it is still 99 mV high at tt when RST falls (118 mV at ss_cold, 72 mV at ff_hot). It then drifts back over milliseconds through the filter resistor and moves the output up by a few millivolts. Every wake row is still met. Two attempts were made and not kept:

- A 0.28 V source drop (2 x 140 um) in place of 0.35 V, to give the cascode more room at the reset level: the reset-level gain at ff_hot rose from 35 to 38 dB, the first wake pulse at ff_hot fell from 13.2 to 12.7 mV, and the gain at 1 pA fell 3 dB at tt.
- A diode-connected pfet_01v8_lvt in place of the source resistor, whose drop changes only logarithmically with the current: its drop follows the threshold of the lvt device, which is the wrong shape over the corners. At 32 um it left 0.67 V across the input device at ss_cold and too little at ff_hot, where the gain at 1 pA fell to 52 dB.

Fix (kept): the cascode bias now runs at 6.3 uA while the channel is awake (twelve 0.5 uA units from the bias and 0.3 uA from the always-on reference) through 2 x 28 um of source resistor, and in power-down at the always-on 0.3 uA through 1500 um more, which MCSB shorts while PD is low. The line then sits within 30 to 120 mV of its level in power-down, and after PD falls it settles with a time constant of about 1.5 us instead of milliseconds. At 3.3 uA through 2 x 56 um the extracted line, with the 22 pF filter capacitor, settled with 3.2 us and was still 8.8 mV off at ff_hot when RST fell, so the current was doubled. The source drop is 0.37 V at every corner, since the bias current follows its own res_high_po resistor.

## DC sweeps of the channel lose the comparator state

A `.dc` sweep of VTHR on the whole channel at 1 pA needs ngspice's gmin stepping at every point, because Newton's method does not converge from the previous point (not with itl2 = 1000 either, nor with KLU, other pivot settings or looser tolerances). The fallback starts each point from the junction initial values, so the comparator forgets its state. A sweep down and a sweep up in 0.5 mV steps both tripped between 2.0 and 2.5 mV above the shaper2 output, with no hysteresis, and each point took about 0.7 s. The trouble is numerical and sits in the Rs segments of shaper1: with ten ideal resistors in their place (bias and shaper1 alone), or with the same kit resistors placed one subcircuit level deeper (whole channel), Newton converges at every point. The offsets bench therefore takes the trip point from a slow falling ramp of VTHR in a transient (0.05 mV/us, 13 s a run), which keeps the state. A ramp down and back up in one transient (tt, no mismatch) tripped 0.03 mV above the shaper2 output and released 2.48 mV above it, so the `.dc` sweeps had landed near the release point in both directions, about 2.4 mV away from the trip that a pulse sees. Halving the rate moved the trip by 0.014 mV. Any bench that sweeps the comparator against TRIM must do the same or show that its sweep keeps the state.

## Control lines coupling into the drawn core

The first wiring of the drawn core ran the RSTN spine beside the SWM spine and put the RSTA and PDN tracks next to ICSA, NBS and the amplifier output. The extraction gave 23 fF from RSTN to SWM, 21 fF from RSTA to ICSA, 22 fF from PDN to NBS and 19 fF from PDN to CSAOUT. As RST fell, the amplifier output then stepped down by 25 mV at tt where the schematic steps up by 5 mV, and the twenty copy capacitors turned the step into a HIT (false_hits 1 at tt, at 1 and 60 pA). The control lines now take the bottom tracks of every channel, with a supply track between them and the analog nets, OUT has VDD beside it, and their spines lie 7 um from the analog ones. RSTN to SWM is now below 0.8 fF, the largest coupling of a control line into an analog net is 3.3 fF (RSTN to ICSA, a diode-held bias line), and the wake bench gives no false HIT at any corner. When the core was redrawn for the wake (source switch, hold replica, reset-level current), PD replaced PDN among the control lines and a VSS track was run along the whole length of the control tracks in every channel, because PD coupled about 3 fF into the pseudo-resistor gate line LRG and the load diode line ICSA before. In that extraction no control line couples more than 1.2 fF into IN, SWM or OUT (RSTA to SWM), and PD at most 0.5 fF into an analog net.

## Replica of Mf outside the Mf array

The replica of Mf grew to ten units (4.2 um) so that its gate line settles within microseconds after a wake, and it no longer fits the place below Mf in the common-centroid array. It is drawn in the lines row, and that place holds a dummy on VG. The replica now matches Mf only as two devices of the same type and length some 100 um apart, which moves the output's working level by a few millivolts at most and leaves the copies, which set the gain, in the array.

## MIM capacitors in the extraction

Magic extracts a capacitance between the two plates of a cap_mim_m3_1 beside the device itself: 9.85 fF for a lone 10.2 x 10.2 um unit, about 5 % of its value. In `shaper1` this puts 12.7 fF between SH1 and SUM, most of it across Cs, and the twenty copy units put 43 fF between CSAOUT and SUM. On the extracted core the gain for 1 fC at tt falls from 24.2 to 23.1 mV and the peaking time rises from 1.081 to 1.107 us. Moving the output column of `shaper1` 2.5 um away from its SUM column took 0.9 fF off SH1 to SUM. The threshold at mid-code rises from 0.498 to 0.521 fC at the VTHR set on the schematic. In an earlier version of the wiring, removing the SH1 to SUM capacitance alone from the extracted netlist moved the peaking time from 1.108 to 1.078 us.

## Operating point of one mismatch draw in the count bench

In mismatch sample 5 at tt the operating point of the whole channel does not converge by Newton's method, gmin stepping or source stepping, and ngspice falls back to a transient operating point. The `.noise` run of the count bench then gives 124 uV rms at the comparator input instead of about 270 uV, so that sample's seeded input noise current is about half its proper size. Its hit counts (20 and 0) are still taken. Three attempts were made and not kept: a `.nodeset` on IN, the amplifier output and the Mf gate line; running the small-signal analyses before any reset of the deck (the first operating point fails the same way); and `itl1=1000` with 100 gmin and source steps, which switched ngspice to its older gmin stepping and made every sample fall back. The case was listed as `count_operating_point` in `signoff/pending`. It no longer occurs since the charge benches begin with two runs at 100 kHz that read the test capacitance: in the CI run at commit 38c6785 the operating point of sample 5 converges by true gmin stepping, as do those of samples 2, 3, 8 and 9, no run falls back to a transient, and every sample gives 270 to 274 uV at the comparator input. Which part of the change made the difference was not traced, and the row was removed.

## Test charge on the extracted core

The charge benches took the test capacitance from a spare unit of the kit's MIM device in the bench (25.20 fF at tt). On the extracted core the test capacitor carries, besides the device, the plate-to-plate capacitance that Magic extracts, so TP put 26.99 fF times its step into IN at tt (31.42 fF at ss_cold and 23.03 fF at ff_hot against 29.63 and 21.25 fF). This was found when the model fell 7 % short of the whole-channel pulse. Every "1 fC" pulse was then 1.071 fC, the ENC was 7 % low and the threshold at mid-code was 0.536 fC where 0.501 fC was printed. Each charge bench now reads the test capacitance of the channel itself, as the ratio at 100 kHz of the response at the comparator input to TP and to a current into IN, and the global threshold VTHR moved from 0.9144 V to 0.91359 V, which gives 0.498 fC at tt. Cf and its copies are the same units and carry the same extra capacitance, so the gain per fC of the extracted channel is 7 % lower than on the schematic.

## Trim transfer from ramps, not from `.dc`

With the simulator settings of the sign-off (`ngbehavior=hsa`), every point of a `.dc` sweep of the whole channel needs gmin stepping, about 2 s a point, where without them only the first three points do. One sweep per trim code with 0.1 mV points would cost about an hour a sample. The trim bench therefore takes each trip level from a falling ramp of VTHR in one transient per sample, which keeps the comparator state as a `.dc` sweep would. Two effects were found:

- The ramp rate moves the trip by the comparator delay: 0.32 mV at 2 mV/us, 0.14 mV at 1 mV/us and about 0.03 mV at 0.25 mV/us, the same for every code within 0.02 mV once the time step is small enough. With a 300 ns step at 1 mV/us (0.3 mV a step) the shift varied by 0.07 mV from code to code, so the bench uses 0.25 mV/us with a 400 ns step (0.1 mV a step).
- Each step of VTHR couples about 0.3 mV into the shaper output for a microsecond. The baseline is read before the first step.

VTHR rides on the shaper output, so the window of each code covers only the comparator offset and the DAC (plus or minus 5 mV around the level that a nominal LSB of 0.253 mV predicts). A trip outside it is measured again over plus or minus 24 mV, which 14 % of the samples needed with plus or minus 3.5 mV. One sample takes 19 to 40 s.

This whole-channel transient cost 22 s a sample on average and 73 CPU-minutes for the 200 samples, and it has been replaced by block runs (next note).

## Model fit

A second-order fit of each stage left the model 12 % above the transistors, and fits of order three over 30 kHz to 20 MHz gave poles in the right half-plane at some corners. Each stage is now fitted by Sanathanan and Koerner's iteration at orders 2 to 5 over 10 kHz to 10 MHz, and the stable fit of least relative residual is kept (order 4 at tt, residual 1.8 % and 2.7 %). The model then fell 7 % short, which was the test charge of the previous note.

## Pulse threshold against the DC trip level

The transistor threshold at mid-code came out 19 to 42 e- (0.2 to 0.6 LSB) above the model's threshold from the DC trip level, in three mismatch samples. A 1 us shaped pulse needs about 0.14 mV of overdrive beyond the slow-ramp trip level of the comparator (its dynamic offset, from a bisection of pulse heights on the comparator block). With it added, the model and the transistors agree within 0.07 to 0.28 LSB. The search of the 200 samples leaves it out, since it moves every channel alike.

## Code-limit case of the logic testbench

With the channels of the trim bench the case "below the range" of the logic testbench failed 193 of its checks: the transfer was shifted until code 63 lay five noise sigmas below the test pulse, and since the trim range of a channel (19 mV in mismatch sample 1) exceeds the test pulse (11 mV), codes near mid-scale then sat within the hysteresis of the baseline, where the model can never release HIT. The case now also compresses the transfer toward code 63 until code 0 clears the hysteresis by five noise sigmas, so it still ends at code 63 and every HIT pulse releases. Note that the same range means a channel trimmed near code 0 can sit close to its own baseline (see `trim_range_ff_hot` in `signoff/pending`).

## Wake with the input device cut in power-down

The specification holds IN at its DC level in power-down, so the input device is now cut at its source by MSS (pfet_01v8, 200/0.15 um, 3 mV drop at 157 uA), and IN is held by a replica of the input device (MH, 1.5/2.1 um) whose drain shares the cascode and whose current the always-on sink MHD sets. The first run with this change missed the bias-line row at every corner. When PD falls, MSS turns the input device on at once, while the load gate line is still coming back from ground with the bias (3 to 4 us). The output rose to VDD, then fell to 0.2 V when the load returned, and the swing kicked the cascode gate line by 140 mV through the gate of the cascode in triode and the Mf gate line by up to 144 mV. Behind the 1.2 Mohm source resistor of its power-down bias the cascode line then needed about 16 us to settle, and the Mf replica at 1 nA about 12 us. A current mismatch of a few percent between the input device and the load rails the output as long as the reset loop runs through 2.6 Mohm, so no ordering of the two turn-ons removes the swing. The fix (kept) makes the lines settle fast instead: the cascode bias runs at 6.3 uA while awake (previous section), the Mf replica and its feed are ten units at 1 nA each instead of one, and RST falls 10 us after PD instead of 5 us. The worst line error at RST falling is then 2.5 mV (extracted core, ss_cold), and the baseline 20 us after PD falls is within 0.25 mV.

## Hold of IN in power-down

A replica 0.5/0.7 um at 0.6 uA held IN 47, 41 and 62 mV above its active level at tt, ss_cold and ff_hot, mostly from its narrow width. At 1.5/2.1 um (same W/L as a 0.5/0.7 device, three times the width) and 0.6 uA it holds IN 27 mV below, 0.2 mV above and 37 mV below its active level (schematic). The power-down current at tt is 1.37 uA. On the extracted core IN is held 26 mV below, 0.6 mV above and 37 mV below its active level.

## Open-loop gain at 1 kHz with the filtered lines

With the reset level below IN the gain at the working points became the limit: 61.8, 58.0 and 65.8 dB at tt for 1 pA, 160 pA and the reset level, and 54.6 dB at ff_hot and 160 pA. The gain at 1 Hz was 66 dB, and it fell between 10 and 100 Hz where the filtered load and cascode gate lines stop following their diodes. Holding either line with an ideal 1 F capacitor gave back about 2 dB at 1 kHz. Four changes bring every point to at least 60.5 dB on the extracted core: the load line capacitor grew from 10 to 26 pF (100 x 130 um) and the cascode line capacitor from 4 to 22 pF (90 x 120 um), the load cascode from 120/2 to 240/3 um, and the output's working level rose by about 40 mV (level-shift diode MLM from 56 to 18 um), which leaves 113 mV of copy headroom at ff_hot and 104 mV at the crossing ff, 1.7 V, 70 C with the passives high. With MLM at 16 um that crossing missed the copy headroom row by 0.2 mV. Lowering the load cascode gate instead (a wider diode) cost 4.5 dB at 1 pA, because the load then leaves saturation.

## Reset-loop phase margin at full gain

Once the amplifier kept its gain at the reset level, the phase margin of the reset loop fell from 84 to 56 degrees at ff_hot. Between the pole of the reset resistor with the input capacitance and the zero of the resistor with Cf, the loop gain falls as an integrator with an extra pole, and the crossover moved up with the gain. One MIM unit (CRS, 25 fF) across the reset resistor lowers the zero, and the reset-loop margin is now 81 to 105 degrees.

## Trim range after the cascode bias grew

The first CI run after the cascode bias grew to twelve units failed `trim_code_limit`: sample 93 ended at code 63 with its threshold still 175 e- short of the test pulse. The six new bias units come first in the channel, so every later device drew a different mismatch value, and sample 93 became a channel with 8.7 mV of shaper offset (4 sigma of the 1.5 mV spread) and 3 mV of comparator offset, 8.6 mV at the comparator input in all, beyond the reach of 31 steps of 0.248 mV. The divider of the trim DAC (MDIV) went from 1 to 1.25 um, which raises the step to 0.325 mV at tt (range 10 mV). All 200 searches then end inside the range (codes 18 to 57, sample 93 at 57), and the dispersion after trim is 31.8 e- (was 27.2 e- with the smaller step).

## First wake pulse at ff_hot after the test charge was corrected

Once every charge bench read the channel's own test capacitance, the wake bench at ff_hot and 1 pA counted 19 of its 20 pulses: the first one, 40 us after PD falls, is lost. The amplifier output then still sits at its reset level, where the open-loop gain is 35 dB, so that pulse reaches about half of its settled height (the case of `wake_margin`). Before the correction the pulses carried 1.07 fC, which was just enough. The gain at the reset level is the open row `csa_open_loop_gain`, and its three attempts are recorded above, so `wake_hits` at ff_hot is listed in `signoff/pending` with it.

## Trim step against the corner

The trim DAC steers units of a current from the bias into one load of the comparator's input pair, so its step at the comparator input is the unit current over the transconductance of the pair. Both currents come from the same bias, so the step follows the ratio of the pair's current to its transconductance, which rises with temperature. A copy of the threshold bench with the codes 4, 16, 32 and 63 (extracted core, commit e90bcf6, outside CI) gave these thresholds in fC:

| Corner | code 4 | code 16 | code 32 | code 63 | step per LSB |
|---|---|---|---|---|---|
| ss_cold | 0.304 | 0.401 | 0.529 | 0.772 | 0.0079 fC (49 e-) |
| tt | 0.184 | 0.320 | 0.498 | 0.846 | 0.0112 fC (70 e-) |
| ff_hot | 0.076 | 0.254 | 0.490 | 0.946 | 0.0147 fC (92 e-) |

At ff_hot code 0 lies at about 0.02 fC (the threshold bench stops there at its search limit), under two noise sigmas, so a channel at code 0 would count noise. Codes found at tt therefore do not hold at the other corners. Since the offsets that the trim corrects are mostly fixed in millivolts and the gain per fC at VTHR is nearly the same at every corner, a code found at tt leaves about 30 % of the channel's offset at ss_cold and at ff_hot, which is about 160 e- rms for the 522 e- spread before trim (an estimate, not a run). Run at the operating corner, the search still finds every channel: the range around mid-code covers 3.0 sigma of the tt spread below and 2.9 sigma above at ss_cold, and more at tt and ff_hot. A DAC whose unit current follows the transconductance of the pair would hold the codes over temperature, and is not built. The case is listed as `trim_range_ff_hot` in `signoff/pending`.

## Trim transfer from a block run of the comparator

The trim bench now takes each sample in three ngspice runs. The whole channel gives its operating point (the baseline at the comparator input), the peak at SH2 for a triangle of exactly 1 fC into IN, and its output noise. A block run of the bias, the comparator and the trim DAC, with the comparator input driven through 1 kohm from a source, gives the trip levels against TRIM, in a fast pass at codes 32 and 0 (2 mV/us) that places windows of plus or minus 0.75 mV for a slow pass over the nine codes (0.25 mV/us). Mismatch is drawn instance by instance in netlist order, so the channel body lists the bias, comparator and DAC first, and the block deck places the same spare test unit ahead of them, as the bench environment does. The block run then carries the channel's own draws: the bench compares the bias lines ICMP and IDAC and the comparator nodes TA and TB of the block's operating point with those of the channel, at the channel's own input level, and fails on a difference above 1 uV. In seed 5 they agree to ten digits.

Three effects were found while it was built:

- A `.dc` sweep of the block alone fails as that of the channel did. Every point needed gmin stepping, 3000 points took 111 s, and the hysteresis came out inverted (the rise at 2.27 mV below VTHR and the fall at 0.05 mV below it).
- With a 400 ns time step, the slow ramp put up to 0.03 mV of scatter on the trip levels, and the step from code 31 to 32 read 0.86 LSB without mismatch. The whole channel had held the step small by itself. At 100 ns the steps read 0.98 to 1.03 LSB.
- The planted fault that steers the MSB to the wrong side moves code 32 far from the line through codes 32 and 0, so the narrow windows missed it. A sample whose slow pass misses a window now places every code by a fast ramp of its own over plus or minus 24 mV and repeats the slow pass there. With the fault the smallest step reads -63 LSB.

On five runs at tt (without mismatch and seeds 1 to 4, at commit d81b42a), the block trip levels lie within 0.044 mV of the whole-channel transient of the previous bench (0.18 LSB), the baselines agree exactly, the gain is 0.2 to 0.7 % higher (the exact charge against the test charge read through the ratio at 100 kHz), and the final codes agree or differ by one. One sample takes about 10 s, 35 CPU-minutes for the 200 samples in the CI run at that commit. A block run of the bias, comparator and DAC has about 1050 circuit equations, and the switching of HIT takes about 50 time points at each trip and each reset of a ramp, which dominate its cost.

## Operating point of the count bench after the trim reordering

Moving the spare test unit of the bench environment from before the channel to after it, so that it would take none of the channel's draws, made the operating point of the count bench's `.noise` run fall back to a transient one at tt without mismatch and in mismatch sample 8, while the two AC runs before it converged by dynamic gmin stepping. The noise run then read 115 uV instead of 270 uV at the comparator input, and the seeded input noise was half its size. The noise run failed the same way when it ran first. With the unit back in its place and the channel body reordered, every count run converges (tt and eight mismatch samples). The count decks also set the test capacitance and the noise current together and reset the channel once, after all of their small-signal runs.

## Noise run of the count bench after the wake change

After the wake change the `.noise` run of the count bench fell back to ngspice's transient operating point at tt, and in mismatch sample 12 of `count_pair` even after an `op` of its own had converged. That transient operating point runs for 10 us by default, far shorter than the millisecond filters of the bias lines, and the noise it gave was 0.115 mV rms against 0.266 mV for every converged run, so the count noise was sized at half its value. The deck now runs an `op` before `.noise` (enough at tt) and sets the transient operating point to 20 ms in 10 us steps (`optran`), which gives 0.2669 mV in sample 12 against 0.263 to 0.270 mV in the other eleven. More gmin or source steps and a higher iteration limit did not help. Sign-off still notes the fallback in that sample.

## Hold time of the count bench noise

The seeded input noise of the count bench was held for 10 ns, which made the transient take a step of about 2 ns on average (93,000 points for 205 us, 4.5 CPU-minutes a run). A 50 ns hold with the 20 ns largest step of the transient gave SH2 a noise of 2.3 mV rms instead of 0.26 mV: each breakpoint of the test pulse staircase took a random kick of a few millivolts, and the noise between them was missing. With the largest step equal to the hold, holds of 10, 20 and 50 ns gave 0.253, 0.256 and 0.254 mV rms over 90 us at SH2 (0.271 mV from `.noise`), and a 100 ns hold gave 0.216 mV. The count decks hold the noise for 50 ns with a largest step of 50 ns, and one count run takes about 1.5 CPU-minutes.

