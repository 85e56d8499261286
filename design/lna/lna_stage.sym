v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 -80 0 -60 0 {}
L 4 60 0 80 0 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
L 4 -20 -20 -20 20 {}
L 4 -20 -20 20 0 {}
L 4 -20 20 20 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=IN dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=OUT dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=VCC dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=GND dir=inout}
T {IN} -55 -5 0 0 0.2 0.2 {}
T {OUT} 55 -5 0 1 0.2 0.2 {}
T {VCC} 5 -37.5 0 0 0.2 0.2 {}
T {GND} 5 25 0 0 0.2 0.2 {}
T {@symname} -60 -57.5 0 0 0.25 0.25 {}
T {@name} -60 45 0 0 0.25 0.25 {}
