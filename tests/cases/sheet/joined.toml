# Two lines merge nets: N1 into B1 (an inner name) and C1 into the port OUT; each carries three device pins
cell = "joined"
ports = ["IN", "OUT", "VCC", "GND"]

[hbt.Q1]
nx = 2
nodes = { c = "C1", b = "B1", e = "GND", bn = "GND" }

[resistor.RB]
w = 0.5
l = 3.0
nodes = { p = "VCC", n = "N1", bn = "GND" }

[resistor.RC]
w = 0.5
l = 2.0
nodes = { p = "VCC", n = "C1", bn = "GND" }

[capacitor.CIN]
w = 14.0
l = 14.0
nodes = { plus = "N1", minus = "IN" }

[line.TLB]
w = 10.0
length = 100.0
meander = false
nodes = { a = "N1", b = "B1" }

[line.TLC]
w = 10.0
length = 200.0
meander = true
nodes = { a = "C1", b = "OUT" }
