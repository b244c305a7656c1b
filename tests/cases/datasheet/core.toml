# hand-written test input for tests/test_datasheet.py

[[spec]]
name = "enc"
figure = "noise.enc_e"
about = "ENC at 1 us, 5 pA"
