# Six lines merge M1 to M6 into A1 to A6, each held by a cap; M6, the last merged net in sorted order, is the base of the first HBT
cell = "hub"
ports = ["C", "GND"]

[hbt.Q1]
nx = 1
nodes = { c = "C", b = "M6", e = "GND", bn = "GND" }

[line.TL1]
w = 10.0
length = 100.0
meander = false
nodes = { a = "A1", b = "M1" }

[line.TL2]
w = 10.0
length = 100.0
meander = false
nodes = { a = "A2", b = "M2" }

[line.TL3]
w = 10.0
length = 100.0
meander = false
nodes = { a = "A3", b = "M3" }

[line.TL4]
w = 10.0
length = 100.0
meander = false
nodes = { a = "A4", b = "M4" }

[line.TL5]
w = 10.0
length = 100.0
meander = false
nodes = { a = "A5", b = "M5" }

[line.TL6]
w = 10.0
length = 100.0
meander = false
nodes = { a = "A6", b = "M6" }

[capacitor.C1]
w = 10.0
l = 10.0
nodes = { plus = "A1", minus = "GND" }

[capacitor.C2]
w = 10.0
l = 10.0
nodes = { plus = "A2", minus = "GND" }

[capacitor.C3]
w = 10.0
l = 10.0
nodes = { plus = "A3", minus = "GND" }

[capacitor.C4]
w = 10.0
l = 10.0
nodes = { plus = "A4", minus = "GND" }

[capacitor.C5]
w = 10.0
l = 10.0
nodes = { plus = "A5", minus = "GND" }

[capacitor.C6]
w = 10.0
l = 10.0
nodes = { plus = "A6", minus = "GND" }
