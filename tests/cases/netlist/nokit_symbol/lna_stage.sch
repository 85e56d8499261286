v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -100 0 0 0 {name=p1 lab=IN}
C {devices/iopin.sym} 100 -30 0 0 {name=p2 lab=VCC}
C {devices/iopin.sym} 100 30 0 0 {name=p3 lab=GND}
C {nokit/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
N -100 0 -20 0 {}
N 20 -30 100 -30 {}
N 20 30 100 30 {}
