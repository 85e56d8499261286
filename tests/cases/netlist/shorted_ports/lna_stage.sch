v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -100 0 0 0 {name=p1 lab=IN}
C {devices/opin.sym} 100 0 0 0 {name=p2 lab=OUT}
C {sg13g2_pr/cap_cmim.sym} 0 50 0 0 {name=C1 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
N -100 0 100 0 {}
N 0 0 0 20 {}
N 0 80 0 100 {}
C {devices/iopin.sym} 0 100 1 0 {name=p3 lab=GND}
