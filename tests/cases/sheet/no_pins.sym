v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=transmission_line
format="@spiceprefix@name @pinlist @gnd tline_@name"
template="name=TL1"
}
V {}
S {}
E {}
L 4 0 -30 0 30 {}
