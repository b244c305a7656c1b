# Mitpix

Mitpix is a SKY130 hard macro for one photon-counting channel of a hybrid X-ray imager with 1 mm pixels. Holes from a bump-bonded silicon pixel (700 fF, with 200 fF of bond and pad, leaking 1 to 60 pA) enter a charge amplifier with a self-adaptive continuous reset. An N = 20 copy of the feedback MOSFET and of Cf drives the first shaper stage with 20 times the input current, which gives current gain and pole-zero cancellation with no tuning. A second stage completes a CR-RC2 shaper of 1 us peaking, and a continuous-time comparator with a 6-bit trim DAC turns each pulse above the global threshold into a HIT pulse for the pixel counter. The channel runs from 1.7 to 1.9 V over -40 to 70 C and sleeps between frames.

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

Every figure below is from the schematic netlists (no layout is drawn yet), made by the sign-off run `signoff run signoff/mitpix.toml` (`make signoff`). The table of every corner and point of that run is in `doc/results.md`. A row marked open is listed, with its reason, in `signoff/pending`.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| ENC at 1 us, 5 pA | at most 150 e- | 116 e- | 80 e- | 159 e- | open at ff_hot |
| Peaking time | 0.9 to 1.1 us | 1.05 us | | | met |
| Threshold, trim at mid-code | 0.48 to 0.52 fC | 0.498 fC | | | met |
| Hits from twenty 1 fC pulses | exactly 20 | 20 | 20 | 20 | met |
| Hits from twenty 0.25 fC pulses | none | 0 | 0 | 0 | met |
| Baseline shift, 1 to 60 pA | at most 5 mV | 2.55 mV | 2.94 mV | 2.23 mV | met |
| Baseline 20 us after PD falls (worse of 1 and 60 pA) | at most 5 mV | 0.43 mV | 15.8 mV | 1.59 mV | open at ss_cold |
| Active power | at most 0.6 mW | 0.380 mW | | | met |
| Power-down current | at most 2 uA | 0.97 uA | | | met |
| Charge amplifier phase margin (worse of RST low and high) | at least 60 deg | 68.9 | 77.0 | 83.3 | met |
| First shaper stage phase margin | at least 60 deg | 73.3 | 80.0 | 66.9 | met |
| Second shaper stage phase margin | at least 60 deg | 81.8 | 109.6 | 63.7 | met |
| Bias start-up | at most 5 us | 0.73 us | 0.71 us | 0.74 us | met |
| Charge amplifier open-loop gain | at least 60 dB | 63.8 dB | 61.7 dB | 63.9 dB | met |
| Input minus amplifier output at 1 pA | at least 150 mV | 434 mV | 303 mV | 548 mV | met |
| HIT edges during the wake | none | 0 | 1 | 0 | open at ss_cold |
| Hits from twenty 1 fC pulses after the wake (worse of 1 and 60 pA) | exactly 20 | 20 | 10 | 9 | open at both extremes |
| Power-on settling, PD high | (stated) | 135 us | 413 us | 52 us | met |

The model, the trim bench and its dispersion rows, the trim logic and its flow, the drawn core and the datasheet are not built yet, and their rows are open.

## Ports

| Port | Kind | Function |
|---|---|---|
| IN | analog in | pixel bump; holes give a positive current into the amplifier |
| TP | analog in | far plate of the 25.2 fF test capacitor; a positive step of Q/Cinj injects Q |
| HIT | digital out | high while the shaped pulse is above threshold; low while PD or RST is high |
| VTHR | analog in | global threshold, common to all channels (a gate input) |
| VBL | analog in | global baseline reference, 0.9 V (a gate input) |
| TRIM[5:0] | digital in | trim code held on pins; 32 is mid-code and a higher code raises the threshold |
| PD | digital in | power-down, active high; closes the reset switch and holds IN |
| RST | digital in | keeps the reset switch closed after PD falls |
| VDD, VSS | supply | 1.7 to 1.9 V |

The benches set VTHR to 0.9141 V, which gives the 0.5 fC threshold at tt, and hold it at every corner.

## Wake sequence

Hold PD and RST high while the channel sleeps. The reset switch then shorts Cf, the input is held near its active level, and the replica of the feedback MOSFET stays biased from the always-on reference. Drive PD low at t0 and RST low at t0 + 5 us. The bias starts within 1 us, the filtered bias lines of the amplifier settle while RST is high, and the output of the charge amplifier then walks down to its working level as the leakage charges Cf. The copy delivers 20 times the input current throughout, so the shaper baseline is settled well before t0 + 20 us. After the supply first comes up with PD high, allow the power-on settling time of the table before the first wake.

## Using the project

The project needs `signoff`, the project's sign-off command, together with ngspice, xschem and the sky130A PDK under `$PDK_ROOT`. The last line of a `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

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
| `make noise-breakdown` | runs the noise bench on the schematics at tt, ss_cold and ff_hot and prints the ENC of each device group (input device, amplifier load, filtered bias lines, bias, Rs, leakage and the rest) |

`make mc`, `make layout`, `make trim` and `make datasheet` are not built yet and stop with an error.

## Layout of the repository

| Path | Contents |
|---|---|
| `design/` | xschem leaf cells (`csa`, `shaper1`, `shaper2`, `comparator`, `trim_dac`, `bias`) and the SPICE levels above them (`core.spice`, `channel.spice`) |
| `benches/` | ngspice decks, their shared environment `common.inc`, the waveform measurements `measure.py` and the noise grouping `noise_shares.py` |
| `signoff/` | the locked limits, the project configuration and the pending list |
| `tests/` | unit tests, their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | design notes, the design review table and the results by corner |
