# Lines that tests/test_layout.py draws, in um; each case writes its own GDS under pytest's tmp_path.

[straight]
width = 10.0
length = 100.0
margin = 10.0
strip = 20.0

# Meanders a little above the least pitch of parallel runs, where the outer ground strips of neighbouring runs
# merge into one strip of at most 30 um
[meander]
width = 10.0
length = 300.0
runs = 3
lead = 25.0
pitch = 67.0
margin = 10.0
strip = 20.0

# A meander that leaves the run length off the 5 nm grid, so the lead takes the remainder
[meander_odd]
width = 6.0
length = 257.123
runs = 3
lead = 20.0
pitch = 66.5
margin = 12.0
strip = 15.0

[twice]
labels = ["TL1", "TL1"]
asked = ["TL1"]

[missing]
labels = ["TL1"]
asked = ["TL1", "TL2"]
