v {xschem version=3.4.7 file_version=1.2
* Connection of a transistor's terminal: subcircuit conn_NAME of the cell's lines file in simulation, a short (lvs_ignore=short) in LVS.
* Pin a is the device's side. Its capacitance returns to the net named by gnd (default GND). Metals are in escaped quotes, so that ngspice reads them as names.
}
G {}
K {type=primitive
format="@spiceprefix@name @pinlist @gnd conn_@name bottom=@bottom top=@top columns=@columns rows=@rows pitch=@pitch metal=@metal w=@w length=@length"
template="name=K1
spiceprefix=X
bottom=\\\\\\"Metal1\\\\\\"
top=\\\\\\"TopMetal2\\\\\\"
columns=2
rows=2
pitch=1.96e-6
metal=\\\\\\"TopMetal2\\\\\\"
w=3.86e-6
length=2e-6
gnd=GND
lvs_ignore=short"
}
V {}
S {}
E {}
L 4 0 -30 0 -10 {}
L 4 0 10 0 30 {}
B 4 -5 -10 5 10 {}
L 4 -5 -10 5 10 {}
B 5 -2.5 -32.5 2.5 -27.5 {name=a dir=inout sim_pinnumber=1}
B 5 -2.5 27.5 2.5 32.5 {name=b dir=inout sim_pinnumber=2}
T {a} 5 -30 0 0 0.15 0.15 {layer=7}
T {b} 5 18.75 0 0 0.15 0.15 {layer=7}
T {@name} 15 -28.75 0 0 0.2 0.2 {}
T {@bottom to @top} 15 -16.25 0 0 0.2 0.2 {}
T {@columns x @rows} 15 -3.75 0 0 0.2 0.2 {layer=13}
T {@metal w=@w length=@length} 15 8.75 0 0 0.2 0.2 {layer=13}
