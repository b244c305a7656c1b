# Mitpix

Mitpix is a SKY130 hard macro for one photon-counting channel of a hybrid X-ray imager with 1 mm pixels. Holes from a bump-bonded silicon pixel (700 fF, with 200 fF of bond and pad, leaking 1 to 60 pA) enter a charge amplifier with a self-adaptive continuous reset. The amplifier is a wide-swing telescopic cascode, whose cascode gate follows a replica of the cascode so that the input device keeps about 0.33 V at every corner, and the gate lines of its load and cascode are filtered below 300 Hz by long MOS resistors in weak inversion. An N = 20 copy of the feedback MOSFET and of Cf drives the first shaper stage with 20 times the input current, which gives current gain and pole-zero cancellation with no tuning. A second stage completes a CR-RC2 shaper of 1 us peaking, and a continuous-time comparator with a 6-bit trim DAC turns each pulse above the global threshold into a HIT pulse for the pixel counter. The channel runs from 1.7 to 1.9 V over -40 to 70 C and sleeps between frames.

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

Every figure below is from the sign-off runs `signoff run signoff/core.toml` and `signoff run signoff/mitpix.toml` (`make signoff`) at commit cfd9ea8. In both runs the drawn core (`csa` and `shaper1`) is simulated from its extracted layout, and the other blocks (`shaper2`, `comparator`, `trim_dac`, `bias`) from their schematics. The ENC row is judged on the extracted core by `signoff/core.toml` and again in the channel by `signoff/mitpix.toml`, with the same figures. Rows that the specification gives at tt alone say so and why. The table of every corner and point is in `doc/results.md`, and a row marked open is listed, with its reason, in `signoff/pending`. The whole of `make signoff` took 23 minutes on 8 cores.

| Row | Limit | tt | ss_cold | ff_hot | Run and netlist | Status |
|---|---|---|---|---|---|---|
| ENC at 1 us, 5 pA (core configuration) | at most 150 e- | 66 e- | 54 e- | 77 e- | `core.toml`, extracted core | met (stretch row of 100 e- met too) |
| Peaking time (tt only, the ENC row is defined at nominal peaking) | 0.9 to 1.1 us | 1.065 us |  |  | `mitpix.toml`, extracted core, other blocks schematic | met |
| Threshold, trim at mid-code (tt only, VTHR is set there and held) | 0.48 to 0.52 fC | 0.501 fC |  |  | `mitpix.toml`, extracted core, other blocks schematic | met |
| Hits from twenty 1 fC pulses | exactly 20 | 20 | 20 | 20 | `mitpix.toml`, extracted core, other blocks schematic | met |
| Hits from twenty 0.25 fC pulses | none | 0 | 0 | 0 | `mitpix.toml`, extracted core, other blocks schematic | met |
| Baseline shift, 1 to 60 pA | at most 5 mV | 2.56 mV | 2.93 mV | 2.23 mV | `mitpix.toml`, extracted core, other blocks schematic | met |
| Baseline 20 us after PD falls (worse of 1 and 60 pA) | at most 5 mV | 0.50 mV | 0.43 mV | 1.18 mV | `mitpix.toml`, extracted core, other blocks schematic | met |
| Active power (tt only, as specified) | at most 0.6 mW | 0.369 mW |  |  | `mitpix.toml`, extracted core, other blocks schematic | met |
| Power-down current (tt only, as specified) | at most 2 uA | 0.90 uA |  |  | `mitpix.toml`, extracted core, other blocks schematic | met |
| Charge amplifier phase margin (worse of RST low and high) | at least 60 deg | 73.4 | 89.7 | 90.7 | `mitpix.toml`, extracted core, other blocks schematic | met |
| First shaper stage phase margin | at least 60 deg | 69.9 | 77.8 | 63.7 | `mitpix.toml`, extracted core, other blocks schematic | met |
| Second shaper stage phase margin | at least 60 deg | 81.9 | 109.5 | 64.0 | `mitpix.toml`, extracted core, other blocks schematic | met |
| Bias start-up | at most 5 us | 1.26 us | 1.81 us | 0.87 us | `mitpix.toml`, extracted core, other blocks schematic | met |
| Input minus amplifier output at 1 pA | at least 150 mV | 516 mV | 256 mV | 712 mV | `mitpix.toml`, extracted core, other blocks schematic | met |
| VBL minus amplifier output at 1 pA | at least 100 mV | 216 mV | 246 mV | 168 mV | `mitpix.toml`, extracted core, other blocks schematic | met |
| Amplifier open-loop gain, worst of 1 pA, 160 pA and reset level | at least 60 dB | 54.9 dB | 58.1 dB | 35.0 dB | `mitpix.toml`, extracted core, other blocks schematic | open at every corner |
| HIT edges during the wake (worse of 1 and 60 pA) | none | 0 | 0 | 0 | `mitpix.toml`, extracted core, other blocks schematic | met |
| Hits from twenty 1 fC pulses after the wake (worse of 1 and 60 pA) | exactly 20 | 20 | 20 | 20 | `mitpix.toml`, extracted core, other blocks schematic | met |
| Power-on settling, PD high | at most 4000 us | 150 us | 530 us | 53 us | `mitpix.toml`, extracted core, other blocks schematic | met |
| Hits under mismatch, 12 samples at tt (1 fC / 0.25 fC) | exactly 20 / none | 20 to 20 / 0 to 0 | | | `mitpix.toml`, extracted core, other blocks schematic | met |

The model, the trim bench and its dispersion rows, the trim logic and its flow and the datasheet are not built yet, and their rows are open.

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

The benches set VTHR to 0.91359 V, which gives the 0.5 fC threshold at tt, and hold it at every corner. Each charge bench reads the test capacitance of the channel itself, as the ratio at 100 kHz of the response at the comparator input to TP and to a current into IN. On the extracted core it is 7 % larger than the kit's MIM unit alone (see the design notes), and the same holds for Cf and its copies.

## Wake sequence

Hold PD and RST high while the channel sleeps. The reset switch then shorts Cf, the input is held by the input device at the hold current (0.3 to 0.4 V above its active level), and the replica of the feedback MOSFET stays biased from the always-on reference. Drive PD low at t0 and RST low at t0 + 5 us. The bias starts within 2 us, the filtered bias lines of the amplifier settle while RST is high, a reset gate holds the first shaper stage at its baseline while PD or RST is high, and the output of the charge amplifier then walks down to its working level as the leakage charges Cf. The copy delivers 20 times the input current throughout, so the shaper baseline is settled well before t0 + 20 us. Note that at the fast hot corner and 1 pA the output stays near the input level for milliseconds, where the amplifier gain is low, so the first pulses after a wake are about half their settled height (see the open rows). After the supply first comes up with PD high, allow the power-on settling time of the table before the first wake.

## Using the project

The project needs `signoff`, the project's sign-off command, together with ngspice, xschem and the sky130A PDK under `$PDK_ROOT`. The last line of a `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

CI (`.ci/run`) installs its packages, netlists the cells, runs the unit tests, prints `signoff/pending` and runs `make signoff`. On a clean clone with an empty HOME it took 21 minutes on 8 cores and ended SIGNOFF PASS for `signoff/core.toml` and SIGNOFF OPEN for `signoff/mitpix.toml`.

Two commands set up and exercise a fresh checkout:

```
make typical    # netlist the xschem cells and run the whole channel at tt (threshold and counts)
make check      # make a private Python environment and run the unit tests
```

Other targets:

| Target | What it does |
|---|---|
| `make netlist` | netlists every xschem cell of `design/` into `build/netlist/` |
| `make corners` | every bench at every corner of the specification |
| `make signoff` | `signoff run` on each configuration in `signoff/` |
| `make results` | writes `doc/results.md` from the last sign-off run |
| `make layout` | draws the core in Magic into `build/layout/` and runs its sign-off (DRC, LVS, extraction, the ENC row and the layout fault) |
| `make mc SEED=1` | runs the threshold and count benches of the whole channel at tt with the mismatch of one seed, and prints the offset of shaper1, shaper2 and the comparator at the comparator input (see `doc/mismatch.md`) |
| `make crossings` | runs the shortest bench of each block at the crossing corners, outside CI (see `doc/crossings.md`) |
| `make noise-breakdown` | runs the noise bench on the schematics at tt, ss_cold and ff_hot and prints the ENC of each device group (input device, amplifier load, filtered bias lines, bias, Rs, leakage and the rest) |

## Mismatch

`signoff` draws the mismatch samples of a run from the fixed seeds 1 to N and runs no fewer than two, so it cannot run one chosen seed alone. `make mc SEED=k` therefore runs seeds 1 to k (1 and 2 for `SEED=1`) and reports seed k. It first runs the offsets bench without mismatch, whose levels it subtracts. Each block's offset is its DC level at 1 pA less the same level without mismatch: shaper1 against VBL, shaper2 against shaper1, and the comparator trip point against shaper2. A positive sum means that the channel fires at a higher VTHR than the nominal one, so its threshold at the held VTHR is lower. The figures of seed 1 and a spread over ten seeds are in `doc/mismatch.md`.

The rows `hits_1fc_mismatch` and `hits_quarter_fc_mismatch` run the count bench at tt in 12 mismatch samples, and every sample must give exactly 20 and exactly 0 hits. One count run takes about 2.2 minutes of one core (58 CPU-minutes for the 26 runs of the 12 samples and the two runs without mismatch), so the 24 runs with mismatch add about 54 core-minutes, or about 7 minutes of wall time on 8 cores. With the 10 to 12 minutes of the rest of CI this comes to about 19 minutes, which leaves room below the 30 minutes for the trim bench.

## Drawn core

The core (`csa` and `shaper1`) is drawn by one Magic Tcl script, `layout/core.tcl`. The PDK's device generators draw every device into a cell of its own, and the script places and wires these cells with plain paint, contacts and vias. `make layout` runs the script, which writes `build/layout/core.gds` with every block as a subcell and counts the DRC errors of each block with Magic's full rules, and then runs the core's own sign-off, `signoff run signoff/core.toml`. It fails if either finds a fault. `make layout-gds` runs the script alone and fails only when no GDS is written. The whole of `make layout` takes about 40 s, of which the script takes 3 s and the ENC runs most of the rest.

![Drawn core](doc/layout.png)

| Cell | Lower left in core (um) | Size (um) | Contents |
|---|---|---|---|
| `shaper1` | 0, 0 | 242.7 x 36.8 | the whole first shaper stage: OTA, Rz and Cc, Cs, and Rs as ten series res_high_po_0p35 segments along the bottom edge |
| `input_device` | 5.1, 201.4 | 33.8 x 8.4 | input device XM1, pfet_01v8_lvt W = 150 um, L = 0.7 um, 30 interdigitated fingers, source and bulk on VDD |
| `cf_array` | 40.4, 187.1 | 90.5 x 27.1 | Cf, the test capacitor and the 20 copies as 3.4 um cap_mim_m3_1 units |
| `mf_array` | 134.7, 194.3 | 75.4 x 12.7 | Mf, its replica and the 20 copies as nfet_01v8 units of W = 0.42 um, L = 4 um |
| amplifier rows | 2.0, 42.0 | 222 x 132 | every other device of `csa`, in eight rows (below) |
| `xccf` | 14.6, 219.5 | 46.9 x 45.4 | CCF, 45 x 45 um, VCG to VDD |
| `xclf` | 64.0, 219.5 | 71.9 x 70.4 | CLF, 70 x 70 um, VLG to VSS |
| `xcvg`, `xcnf` | 200.1 and 214.3, 219.5 | 11.9 x 10.4 | CVG (VG) and CNF (VNC), 10 x 10 um, to VSS |

The core is 245.0 x 289.9 um. The capacitors sit above the VDD rail, in a band that was added to the outline for them.

Each array has two active rows of eleven units, framed by a row and a column of dummies on every side. Mf is placed in the centre column of the upper row of its array with its replica just below it, Cf and the test capacitor take the same places in theirs, and the twenty copies fill the other places, so they are point-symmetric about the array centre. Every dummy is tied to VSS: the gate, source and drain of a transistor, and both plates of a capacitor. The tracks in the channel between the two rows line up from one array to the other. IN runs between grounded tracks, and TP has a grounded track between it and SUM. The input pair and the mirror of `shaper1` are interdigitated ABBAABBA and ABBA. You set the input device's width, length and finger count at the top of the script. The picture is made with `$PYTHON_EXE tools/layout_png.py build/layout/core.gds $PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp doc/layout.png`.

The rest of the charge amplifier is placed in rows, each with its own routing channel above it. Every device keeps the finger width of the schematic and has its own guard ring, tied to VSS (nfet) or VDD (pfet). Each device terminal is brought up on metal2 to a metal3 track of its net in the channel, and a net that appears in more than one channel, or comes from the blocks above, runs on a vertical metal4 spine. The analog spines sit in a bundle at x = 216.4 to 226.4 um, and the control lines (RSTN, RSTA, PDN) at 233.4 to 235.4 um, 7 um away from them. VSS runs on a spine along the left edge and VDD on one at x = 237.6 um, joined to the rails of `shaper1` and of the core top. In each channel the control lines take the bottom tracks and VSS, VDD or both lie between them and the analog nets, OUT has VDD beside it where the channel holds VDD, and SH1 is kept far from SUM, because the switching of the control lines at RST falling reaches the amplifier through these couplings.

| Row | y (um) | Devices |
|---|---|---|
| logic | 42.0 to 45.5 | XMPD, XMN1 to XMN4, XMP1 to XMP4, XMNB, XMND, XMRS, XMA0, XMLB, XMKA, and at the right end XMLF, XMSH, XMSHP |
| lines | 61.3 to 69.7 | XMLS, XMLSP, XMLR, XMCS, XMCSN, XMCR, XM5, XMLP, XMRO, XMHD, XMLM, XM4 |
| leak | 84.7 to 106.1 | XMLRR, XMCRR, XMLRP, XMCRP, XMRP, XRCS1 and XRCS2 |
| cascode | 113.9 to 120.4 | XRNB1 and XRNB2, XM3C |
| reset | 125.8 to 136.6 | XRSW1 and XRSW2 |
| load | 140.4 to 155.0 | XM3 as two parallel devices of 25 and 26 fingers, one row each |
| input | 158.8 to 165.3 | XMSW, XMDM, XMPH, XM2 (96 fingers) |

Each pair of series resistors is one serpentine of res_high_po_0p35 strips of the same total length: XRSW1 and XRSW2 are 12 strips of 200 um (2 x 1200 um), XRCS1 and XRCS2 are 4 of 80 um (2 x 160 um), and XRNB1 and XRNB2 are 4 of 150 um (2 x 300 um). The middle nodes (SWR, VCS1, NB1) have no other connection, so LVS merges each pair.

| Port | Place | Layer |
|---|---|---|
| VDD | top rail, left end | met2 |
| VSS | bottom rail, left end | met2 |
| IN, TP | left | met2, met3 |
| PD, RST, ICSA, ICAS, IAON | left, on the tracks of the logic row | met3 |
| SH1, VBL, ISH1 | right, beside `shaper1` | met3, met2, met2 |
| CSAOUT, SUM | right | met2 |
| VG, VLG, VCG, VNC | on their spines at y = 188 um | met4 |

The netlist for LVS and extraction is `build/netlist/core.spice`, which `make netlist` writes from `design/core.spice` and the netlists of `csa` and `shaper1` without their estimated wire loads (every `Cw_` instance). The last `signoff run signoff/core.toml` gave no DRC error in Magic's full rules and in the KLayout deck, a unique LVS match, and an ENC of 65.4 e- at tt, 53.5 e- at ss_cold and 76.5 e- at ff_hot on the extracted core (limit 150 e-), against 65.3 e- at tt on the schematic. The planted fault `tests/faults/reset_dummy_on_swm.patch` moves the second contact of the reset switch dummy from IN to SWM, and LVS catches it.

In `signoff/mitpix.toml` the core is listed with its layout in place of `csa` and `shaper1`, so every bench there simulates the extracted core. Note that Magic extracts a capacitance between the two plates of a MIM capacitor beside the device itself (9.85 fF for a lone 10.2 um cap_mim_m3_1). In `shaper1` this puts 12.7 fF between SH1 and SUM, most of it across Cs, which slows the first shaper stage, and the twenty copy capacitors give 43 fF between CSAOUT and SUM. On the extracted core the peaking time at tt is 1.107 us and the threshold at mid-code 0.521 fC, both just past their rows (1.1 us and 0.52 fC), against 1.081 us and 0.498 fC on the schematic (see the design notes). Per-device noise shares, which group devices by their schematic names, need a `--schematic` run (`make noise-breakdown`).

## Layout of the repository

| Path | Contents |
|---|---|
| `design/` | xschem leaf cells (`csa`, `shaper1`, `shaper2`, `comparator`, `trim_dac`, `bias`) and the SPICE levels above them (`core.spice`, `channel.spice`) |
| `benches/` | ngspice decks, their shared environment `common.inc`, the waveform measurements `measure.py`, the noise grouping `noise_shares.py` and the crossing-corner configuration `crossings.toml` |
| `signoff/` | the locked limits, the project configuration and the pending list |
| `tests/` | unit tests, their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `layout/` | the Magic Tcl script of the drawn core |
| `tools/` | the netlister, the results table, the layout picture and the mismatch report `mismatch.py` |
| `doc/` | design notes, the design review table, the results by corner, the mismatch and crossing-corner runs and the layout picture |
