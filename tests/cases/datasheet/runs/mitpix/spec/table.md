Hand-written test input for tests/test_datasheet.py.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| ENC at 1 us, 5 pA | at most 150 | | e- | | | | met on the schematic |
| baseline change from 1 to 60 pA | at most 5 | | mV | | | | met on the schematic |
| baseline 20 us after PD falls | at most 5 | | mV | | | | met on the schematic |
| HIT edges during the wake | at most 0 | |  | | | | met on the schematic |
| hits after the wake | at least 20, at most 20 | |  | | | | met on the schematic |
| active power | at most 0.6 | | mW | | | | met on the schematic |
| power-down current | at most 2 | | uA | | | | met on the schematic |
| charge amplifier loop | at least 60 | | deg | | | | met on the schematic |
| first shaper stage loop | at least 60 | | deg | | | | met on the schematic |
| second shaper stage loop | at least 60 | | deg | | | | met on the schematic |
| charge amplifier open-loop gain | at least 60 | | dB | | | | missed on the schematic |
| bias start-up | at most 5 | | us | | | | met on the schematic |
| power-on settling | at most 4000 | | us | | | | met on the schematic |
| twenty 1 fC pulses in every mismatch sample | at least 20, at most 20 | |  | | | | missed on the schematic |
| model peak against the transistors | at most 5 | | % | | | | not measured |
| threshold spread after trim | at most 100 | | e- | | | | not measured |
| threshold spread after trim, stretch goal | at most 60 | | e- | | | | not measured (stretch) |
