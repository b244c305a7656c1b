Hand-written test input for tests/test_datasheet.py.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| ENC at 1 us, 5 pA | at most 150 | | e- | | | | met on the schematic |
