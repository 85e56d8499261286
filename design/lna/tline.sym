v {xschem version=3.4.7 file_version=1.2
* TopMetal2 line: subcircuit tline_NAME of the cell's lines file in simulation, a short (lvs_ignore=short) in LVS.
* Its return is the net named by gnd (default GND), and meander=1 marks a meandered line.
}
G {}
K {type=transmission_line
format="@spiceprefix@name @pinlist @gnd tline_@name w=@w length=@length meander=@meander"
template="name=TL1
model=tline
spiceprefix=X
w=10u
length=100u
meander=0
gnd=GND
lvs_ignore=short"
}
V {}
S {}
E {}
L 4 0 -30 0 -20 {}
L 4 0 20 0 30 {}
L 4 -12.5 -20 -12.5 20 {}
L 4 -15 20 -10 20 {}
B 4 -5 -20 5 20 {}
B 5 -2.5 -32.5 2.5 -27.5 {name=a dir=inout sim_pinnumber=1}
B 5 -2.5 27.5 2.5 32.5 {name=b dir=inout sim_pinnumber=2}
T {a} 5 -30 0 0 0.15 0.15 {layer=7}
T {b} 5 18.75 0 0 0.15 0.15 {layer=7}
T {@name} 15 -28.75 0 0 0.2 0.2 {}
T {@model} 15 -16.25 0 0 0.2 0.2 {}
T {w=@w} 15 -3.75 0 0 0.2 0.2 {layer=13}
T {length=@length} 15 8.75 0 0 0.2 0.2 {layer=13}
