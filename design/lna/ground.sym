v {xschem version=3.4.7 file_version=1.2
* Ground: a label of the net named by lab (default GND), drawn as the usual three bars. Not global.
}
G {}
K {type=label
format="*.alias @lab"
template="name=l1 lab=GND"
}
V {}
S {}
E {}
L 4 0 0 0 10 {}
L 4 -10 10 10 10 {}
L 4 -6 14 6 14 {}
L 4 -2 18 2 18 {}
B 5 -2.5 -2.5 2.5 2.5 {name=p dir=inout}
