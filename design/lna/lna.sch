v {xschem version=3.4.7 file_version=1.2 written by erinf size --f 60e9 --zs 50 --stages 2}
G {}
K {}
V {}
S {}
E {}
T {lna: written by erinf size --f 60e9 --zs 50 --stages 2 from lna.toml} 0 -200 0 0 0.5 0.5 {}
T {Two cascode stages between 50 ohm GSG pads. Lines are TopMetal2 (w, length); the LVS view shorts each line, and the labels of the nets it merges are dropped there.} 0 -160 0 0 0.3 0.3 {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=RFIN}
C {devices/opin.sym} -300 60 0 0 {name=p2 lab=RFOUT}
C {devices/iopin.sym} -300 120 0 0 {name=p3 lab=VCC}
C {devices/iopin.sym} -300 180 0 0 {name=p4 lab=GND}
C {sg13g2_pr/npn13G2.sym} 0 200 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=8}
C {devices/lab_pin.sym} 20 170 0 1 {name=l1 lab=C1}
C {devices/lab_pin.sym} -20 200 0 0 {name=l2 lab=B1}
C {devices/lab_pin.sym} 20 200 0 1 {name=l3 lab=GND}
C {sg13g2_pr/npn13G2.sym} 240 200 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=8}
C {devices/lab_pin.sym} 220 200 0 0 {name=l4 lab=VB2}
C {devices/lab_pin.sym} 260 230 0 1 {name=l5 lab=C1}
C {devices/lab_pin.sym} 260 200 0 1 {name=l6 lab=GND}
C {sg13g2_pr/npn13G2.sym} 480 200 0 0 {name=QR1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 500 170 0 1 {name=l7 lab=M1}
C {devices/lab_pin.sym} 460 200 0 0 {name=l8 lab=BR1}
C {devices/lab_pin.sym} 500 230 0 1 {name=l9 lab=GND}
C {devices/lab_pin.sym} 500 200 0 1 {name=l10 lab=GND}
C {sg13g2_pr/npn13G2.sym} 720 200 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=4}
C {devices/lab_pin.sym} 740 170 0 1 {name=l11 lab=C3}
C {devices/lab_pin.sym} 700 200 0 0 {name=l12 lab=B3}
C {devices/lab_pin.sym} 740 200 0 1 {name=l13 lab=GND}
C {sg13g2_pr/npn13G2.sym} 960 200 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=4}
C {devices/lab_pin.sym} 940 200 0 0 {name=l14 lab=VB4}
C {devices/lab_pin.sym} 980 230 0 1 {name=l15 lab=C3}
C {devices/lab_pin.sym} 980 200 0 1 {name=l16 lab=GND}
C {sg13g2_pr/npn13G2.sym} 1200 200 0 0 {name=QR2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l17 lab=M2}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l18 lab=BR2}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l19 lab=GND}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l20 lab=GND}
C {sg13g2_pr/rppd.sym} 1440 200 0 0 {name=RREF1 w=0.5e-6 l=3.28e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1440 170 0 0 {name=l21 lab=VCC}
C {devices/lab_pin.sym} 1440 230 0 0 {name=l22 lab=M1}
C {sg13g2_pr/rppd.sym} 1680 200 0 0 {name=RB1 w=0.5e-6 l=3.6e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1680 170 0 0 {name=l23 lab=M1}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=RBR1 w=0.5e-6 l=30.73e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 370 0 0 {name=l24 lab=M1}
C {devices/lab_pin.sym} 0 430 0 0 {name=l25 lab=BR1}
C {sg13g2_pr/rppd.sym} 240 400 0 0 {name=RCB1 w=0.5e-6 l=2e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 240 370 0 0 {name=l26 lab=VCC}
C {devices/lab_pin.sym} 240 430 0 0 {name=l27 lab=VB2}
C {sg13g2_pr/rppd.sym} 480 400 0 0 {name=RD1 w=20e-6 l=0.5e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 480 370 0 0 {name=l28 lab=VB2}
C {devices/lab_pin.sym} 480 430 0 0 {name=l29 lab=VB2D}
C {sg13g2_pr/rppd.sym} 720 400 0 0 {name=RREF2 w=0.5e-6 l=2.51e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 720 370 0 0 {name=l30 lab=VCC}
C {devices/lab_pin.sym} 720 430 0 0 {name=l31 lab=M2}
C {sg13g2_pr/rppd.sym} 960 400 0 0 {name=RB2 w=0.5e-6 l=3.6e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 960 370 0 0 {name=l32 lab=M2}
C {devices/lab_pin.sym} 960 430 0 0 {name=l33 lab=B3}
C {sg13g2_pr/rppd.sym} 1200 400 0 0 {name=RBR2 w=0.5e-6 l=15.23e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 370 0 0 {name=l34 lab=M2}
C {devices/lab_pin.sym} 1200 430 0 0 {name=l35 lab=BR2}
C {sg13g2_pr/rppd.sym} 1440 400 0 0 {name=RCB2 w=0.5e-6 l=2e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1440 370 0 0 {name=l36 lab=VCC}
C {devices/lab_pin.sym} 1440 430 0 0 {name=l37 lab=VB4}
C {sg13g2_pr/rppd.sym} 1680 400 0 0 {name=RD2 w=20e-6 l=0.5e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1680 370 0 0 {name=l38 lab=VB4}
C {devices/lab_pin.sym} 1680 430 0 0 {name=l39 lab=VB4D}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=CM1 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 570 0 0 {name=l40 lab=M1}
C {devices/lab_pin.sym} 0 630 0 0 {name=l41 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 240 600 0 0 {name=CB1 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 240 570 0 0 {name=l42 lab=VB2D}
C {devices/lab_pin.sym} 240 630 0 0 {name=l43 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 480 600 0 0 {name=CM2 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 480 570 0 0 {name=l44 lab=M2}
C {devices/lab_pin.sym} 480 630 0 0 {name=l45 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 720 600 0 0 {name=CB2 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 570 0 0 {name=l46 lab=VB4D}
C {devices/lab_pin.sym} 720 630 0 0 {name=l47 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 960 600 0 0 {name=CIN model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 960 630 0 0 {name=l48 lab=RFIN}
C {sg13g2_pr/cap_cmim.sym} 1200 600 0 0 {name=CS1 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 630 0 0 {name=l49 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 1440 600 0 0 {name=CDEC1 model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1440 570 0 0 {name=l50 lab=VCC}
C {devices/lab_pin.sym} 1440 630 0 0 {name=l51 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 1680 600 0 0 {name=CIS model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1680 630 0 0 {name=l52 lab=B3}
C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 {name=CDEC2 model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 770 0 0 {name=l53 lab=VCC}
C {devices/lab_pin.sym} 0 830 0 0 {name=l54 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 240 800 0 0 {name=COUT model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 240 830 0 0 {name=l55 lab=RFOUT}
C {tline.sym} 480 800 0 0 {name=TLE1 w=10e-6 length=152.5e-6 meander=1 gnd=GND model=tline spiceprefix=X lvs_ignore=short}
C {devices/lab_pin.sym} 480 830 0 0 {name=l56 lab=GND}
C {tline.sym} 720 800 0 0 {name=TLE2 w=10e-6 length=124.3e-6 meander=0 gnd=GND model=tline spiceprefix=X lvs_ignore=short}
C {devices/lab_pin.sym} 720 830 0 0 {name=l57 lab=GND}
C {tline.sym} 960 800 0 0 {name=TLS1 w=10e-6 length=243.7e-6 meander=1 gnd=GND model=tline spiceprefix=X lvs_ignore=short}
C {tline.sym} 1200 800 0 0 {name=TLB1 w=10e-6 length=113.3e-6 meander=0 gnd=GND model=tline spiceprefix=X lvs_ignore=short}
C {devices/lab_pin.sym} 1200 830 0 0 {name=l58 lab=B1}
C {tline.sym} 1440 800 0 0 {name=TLD1 w=10e-6 length=125e-6 meander=0 gnd=GND model=tline spiceprefix=X lvs_ignore=short}
C {tline.sym} 1680 800 0 0 {name=TLC1 w=10e-6 length=273.8e-6 meander=1 gnd=GND model=tline spiceprefix=X lvs_ignore=short}
C {devices/lab_pin.sym} 1680 830 0 0 {name=l59 lab=VCC}
C {tline.sym} 0 1000 0 0 {name=TLD2 w=10e-6 length=125.7e-6 meander=0 gnd=GND model=tline spiceprefix=X lvs_ignore=short}
C {tline.sym} 240 1000 0 0 {name=TLC2 w=10e-6 length=307.7e-6 meander=1 gnd=GND model=tline spiceprefix=X lvs_ignore=short}
C {devices/lab_pin.sym} 240 1030 0 0 {name=l60 lab=VCC}
C {devices/lab_pin.sym} -260 1200 0 0 {name=l61 lab=C2 lvs_ignore=open}
C {devices/lab_pin.sym} -260 1210 0 0 {name=l62 lab=C4 lvs_ignore=open}
C {devices/lab_pin.sym} -260 1220 0 0 {name=l63 lab=E1 lvs_ignore=open}
C {devices/lab_pin.sym} -260 1230 0 0 {name=l64 lab=E3 lvs_ignore=open}
C {devices/lab_pin.sym} -260 1240 0 0 {name=l65 lab=N1 lvs_ignore=open}
C {devices/lab_pin.sym} -260 1250 0 0 {name=l66 lab=N2 lvs_ignore=open}
C {devices/lab_pin.sym} -260 1260 0 0 {name=l67 lab=N3 lvs_ignore=open}
C {devices/lab_pin.sym} -260 1270 0 0 {name=l68 lab=NS1 lvs_ignore=open}
N 0 970 50 970 {}
N 0 1030 100 1030 {}
N 20 230 60 230 {}
N 50 970 50 1210 {}
N 50 1210 -260 1210 {}
N 60 230 60 1220 {}
N 60 1220 -260 1220 {}
N 100 1030 100 1260 {}
N 100 1260 -260 1260 {}
N 240 770 340 770 {}
N 240 970 340 970 {}
N 260 170 280 170 {}
N 280 170 280 1200 {}
N 280 1200 -260 1200 {}
N 340 770 340 1260 {}
N 340 970 340 1260 {}
N 340 1260 -260 1260 {}
N 480 770 540 770 {}
N 540 770 540 1220 {}
N 540 1220 -260 1220 {}
N 720 770 790 770 {}
N 740 230 790 230 {}
N 790 230 790 1230 {}
N 790 770 790 1230 {}
N 790 1230 -260 1230 {}
N 960 570 1040 570 {}
N 960 770 1040 770 {}
N 960 830 1070 830 {}
N 980 170 1010 170 {}
N 1010 170 1010 1210 {}
N 1010 1210 -260 1210 {}
N 1040 570 1040 1240 {}
N 1040 770 1040 1240 {}
N 1040 1240 -260 1240 {}
N 1070 830 1070 1270 {}
N 1070 1270 -260 1270 {}
N 1200 570 1310 570 {}
N 1200 770 1280 770 {}
N 1280 770 1280 1240 {}
N 1280 1240 -260 1240 {}
N 1310 570 1310 1270 {}
N 1310 1270 -260 1270 {}
N 1440 770 1480 770 {}
N 1440 830 1530 830 {}
N 1480 770 1480 1200 {}
N 1480 1200 -260 1200 {}
N 1530 830 1530 1250 {}
N 1530 1250 -260 1250 {}
N 1680 230 1790 230 {}
N 1680 570 1770 570 {}
N 1680 770 1770 770 {}
N 1770 570 1770 1250 {}
N 1770 770 1770 1250 {}
N 1770 1250 -260 1250 {}
N 1790 230 1790 1270 {}
N 1790 1270 -260 1270 {}
