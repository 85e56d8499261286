v {xschem version=3.4.7 file_version=1.2
* Supply: a label of the net named by lab (default VCC), drawn as a bar with the name above it. Not global.
}
G {}
K {type=label
format="*.alias @lab"
template="name=l1 lab=VCC"
}
V {}
S {}
E {}
L 4 0 0 0 -10 {}
L 4 -10 -10 10 -10 {}
B 5 -2.5 -2.5 2.5 2.5 {name=p dir=inout}
T {@lab} 0 -26 0 0 0.2 0.2 {hcenter=true}
