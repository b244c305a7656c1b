* core, extracted by Magic
* hand-written test input for tests/test_datasheet.py
.subckt core IN OUT
.ends
