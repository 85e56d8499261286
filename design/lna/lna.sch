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
C {sg13g2_pr/npn13G2.sym} 320 200 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=8}
C {devices/lab_pin.sym} 340 170 0 1 {name=l4 lab=C2}
C {devices/lab_pin.sym} 300 200 0 0 {name=l5 lab=VB2}
C {devices/lab_pin.sym} 340 230 0 1 {name=l6 lab=C1}
C {devices/lab_pin.sym} 340 200 0 1 {name=l7 lab=GND}
C {sg13g2_pr/npn13G2.sym} 640 200 0 0 {name=QR1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 660 170 0 1 {name=l8 lab=M1}
C {devices/lab_pin.sym} 620 200 0 0 {name=l9 lab=BR1}
C {devices/lab_pin.sym} 660 230 0 1 {name=l10 lab=GND}
C {devices/lab_pin.sym} 660 200 0 1 {name=l11 lab=GND}
C {sg13g2_pr/npn13G2.sym} 960 200 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=4}
C {devices/lab_pin.sym} 980 170 0 1 {name=l12 lab=C3}
C {devices/lab_pin.sym} 940 200 0 0 {name=l13 lab=B3}
C {devices/lab_pin.sym} 980 200 0 1 {name=l14 lab=GND}
C {sg13g2_pr/npn13G2.sym} 1280 200 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=4}
C {devices/lab_pin.sym} 1300 170 0 1 {name=l15 lab=C4}
C {devices/lab_pin.sym} 1260 200 0 0 {name=l16 lab=VB4}
C {devices/lab_pin.sym} 1300 230 0 1 {name=l17 lab=C3}
C {devices/lab_pin.sym} 1300 200 0 1 {name=l18 lab=GND}
C {sg13g2_pr/npn13G2.sym} 1600 200 0 0 {name=QR2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1620 170 0 1 {name=l19 lab=M2}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l20 lab=BR2}
C {devices/lab_pin.sym} 1620 230 0 1 {name=l21 lab=GND}
C {devices/lab_pin.sym} 1620 200 0 1 {name=l22 lab=GND}
C {sg13g2_pr/rppd.sym} 1920 200 0 0 {name=RREF1 w=0.5e-6 l=3.25e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1920 170 0 0 {name=l23 lab=VCC}
C {devices/lab_pin.sym} 1920 230 0 0 {name=l24 lab=M1}
C {sg13g2_pr/rppd.sym} 2240 200 0 0 {name=RB1 w=0.5e-6 l=3.6e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2240 170 0 0 {name=l25 lab=M1}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=RBR1 w=0.5e-6 l=30.73e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 370 0 0 {name=l26 lab=M1}
C {devices/lab_pin.sym} 0 430 0 0 {name=l27 lab=BR1}
C {sg13g2_pr/rppd.sym} 320 400 0 0 {name=RCB1 w=0.5e-6 l=2e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 320 370 0 0 {name=l28 lab=VCC}
C {devices/lab_pin.sym} 320 430 0 0 {name=l29 lab=VB2}
C {sg13g2_pr/rppd.sym} 640 400 0 0 {name=RD1 w=80e-6 l=0.5e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 640 370 0 0 {name=l30 lab=VB2}
C {devices/lab_pin.sym} 640 430 0 0 {name=l31 lab=VB2D}
C {sg13g2_pr/rppd.sym} 960 400 0 0 {name=RREF2 w=0.5e-6 l=2.51e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 960 370 0 0 {name=l32 lab=VCC}
C {devices/lab_pin.sym} 960 430 0 0 {name=l33 lab=M2}
C {sg13g2_pr/rppd.sym} 1280 400 0 0 {name=RB2 w=0.5e-6 l=3.6e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1280 370 0 0 {name=l34 lab=M2}
C {devices/lab_pin.sym} 1280 430 0 0 {name=l35 lab=B3}
C {sg13g2_pr/rppd.sym} 1600 400 0 0 {name=RBR2 w=0.5e-6 l=15.23e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1600 370 0 0 {name=l36 lab=M2}
C {devices/lab_pin.sym} 1600 430 0 0 {name=l37 lab=BR2}
C {sg13g2_pr/rppd.sym} 1920 400 0 0 {name=RCB2 w=0.5e-6 l=2e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1920 370 0 0 {name=l38 lab=VCC}
C {devices/lab_pin.sym} 1920 430 0 0 {name=l39 lab=VB4}
C {sg13g2_pr/rppd.sym} 2240 400 0 0 {name=RD2 w=20e-6 l=0.5e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2240 370 0 0 {name=l40 lab=VB4}
C {devices/lab_pin.sym} 2240 430 0 0 {name=l41 lab=VB4D}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=RF1 w=20e-6 l=0.5e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 570 0 0 {name=l42 lab=VCC}
C {sg13g2_pr/rppd.sym} 320 600 0 0 {name=RF2 w=20e-6 l=0.5e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 320 570 0 0 {name=l43 lab=VCC}
C {sg13g2_pr/rppd.sym} 640 600 0 0 {name=RDAMP w=20e-6 l=0.78e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 640 570 0 0 {name=l44 lab=VCC}
C {devices/lab_pin.sym} 640 630 0 0 {name=l45 lab=VDAMP}
C {sg13g2_pr/cap_cmim.sym} 960 600 0 0 {name=CM1 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 960 570 0 0 {name=l46 lab=M1}
C {devices/lab_pin.sym} 960 630 0 0 {name=l47 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 1280 600 0 0 {name=CM2 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1280 570 0 0 {name=l48 lab=M2}
C {devices/lab_pin.sym} 1280 630 0 0 {name=l49 lab=GND}
C {sg13g2_pr/cap_rfcmim.sym} 1600 600 0 0 {name=CB1 model=cap_rfcmim w=16.7e-6 l=16.7e-6 wfeed=2e-6 spiceprefix=X}
C {devices/lab_pin.sym} 1600 570 0 0 {name=l50 lab=VB2D}
C {devices/lab_pin.sym} 1570 600 0 0 {name=l51 lab=GND}
C {sg13g2_pr/cap_rfcmim.sym} 1920 600 0 0 {name=CB2 model=cap_rfcmim w=16.7e-6 l=16.7e-6 wfeed=2e-6 spiceprefix=X}
C {devices/lab_pin.sym} 1920 570 0 0 {name=l52 lab=VB4D}
C {devices/lab_pin.sym} 1890 600 0 0 {name=l53 lab=GND}
C {sg13g2_pr/cap_rfcmim.sym} 2240 600 0 0 {name=CIN model=cap_rfcmim w=11.3e-6 l=11.3e-6 wfeed=2e-6 spiceprefix=X}
C {devices/lab_pin.sym} 2240 630 0 0 {name=l54 lab=RFIN}
C {devices/lab_pin.sym} 2210 600 0 0 {name=l55 lab=GND}
C {sg13g2_pr/cap_rfcmim.sym} 0 800 0 0 {name=CS1 model=cap_rfcmim w=16.7e-6 l=16.7e-6 wfeed=2e-6 spiceprefix=X}
C {devices/lab_pin.sym} -30 800 0 0 {name=l56 lab=GND}
C {sg13g2_pr/cap_rfcmim.sym} 320 800 0 0 {name=CDEC1 model=cap_rfcmim w=16.7e-6 l=16.7e-6 wfeed=2e-6 spiceprefix=X}
C {devices/lab_pin.sym} 290 800 0 0 {name=l57 lab=GND}
C {sg13g2_pr/cap_rfcmim.sym} 640 800 0 0 {name=CIS model=cap_rfcmim w=14e-6 l=14e-6 wfeed=2e-6 spiceprefix=X}
C {devices/lab_pin.sym} 640 830 0 0 {name=l58 lab=B3}
C {devices/lab_pin.sym} 610 800 0 0 {name=l59 lab=GND}
C {sg13g2_pr/cap_rfcmim.sym} 960 800 0 0 {name=CDEC2 model=cap_rfcmim w=16.7e-6 l=16.7e-6 wfeed=2e-6 spiceprefix=X}
C {devices/lab_pin.sym} 930 800 0 0 {name=l60 lab=GND}
C {sg13g2_pr/cap_rfcmim.sym} 1280 800 0 0 {name=COUT model=cap_rfcmim w=7.3e-6 l=7.3e-6 wfeed=2e-6 spiceprefix=X}
C {devices/lab_pin.sym} 1280 830 0 0 {name=l61 lab=RFOUT}
C {devices/lab_pin.sym} 1250 800 0 0 {name=l62 lab=GND}
C {sg13g2_pr/cap_rfcmim.sym} 1600 800 0 0 {name=CVCC model=cap_rfcmim w=36.5e-6 l=36.5e-6 wfeed=2e-6 spiceprefix=X}
C {devices/lab_pin.sym} 1600 770 0 0 {name=l63 lab=VCC}
C {devices/lab_pin.sym} 1570 800 0 0 {name=l64 lab=GND}
C {sg13g2_pr/cap_rfcmim.sym} 1920 800 0 0 {name=CDAMP model=cap_rfcmim w=73e-6 l=73e-6 wfeed=2e-6 spiceprefix=X}
C {devices/lab_pin.sym} 1920 770 0 0 {name=l65 lab=VDAMP}
C {devices/lab_pin.sym} 1890 800 0 0 {name=l66 lab=GND}
C {tline.sym} 2240 800 0 0 {name=TLE1 w=10e-6 length=172.7e-6 meander=1 gnd=GND model=tline spiceprefix=X lvs_ignore=short}
C {tline.sym} 0 1000 0 0 {name=TLE2 w=10e-6 length=59.2e-6 meander=0 gnd=GND model=tline spiceprefix=X lvs_ignore=short}
C {tline.sym} 320 1000 0 0 {name=TLS1 w=10e-6 length=299.3e-6 meander=1 gnd=GND model=tline spiceprefix=X lvs_ignore=short}
C {tline.sym} 640 1000 0 0 {name=TLB1 w=10e-6 length=100.5e-6 meander=0 gnd=GND model=tline spiceprefix=X lvs_ignore=short}
C {devices/lab_pin.sym} 640 1030 0 0 {name=l67 lab=B1}
C {tline.sym} 960 1000 0 0 {name=TLD1 w=10e-6 length=229.2e-6 meander=1 gnd=GND model=tline spiceprefix=X lvs_ignore=short}
C {devices/lab_pin.sym} 960 970 0 0 {name=l68 lab=C2}
C {tline.sym} 1280 1000 0 0 {name=TLC1 w=10e-6 length=190.1e-6 meander=1 gnd=GND model=tline spiceprefix=X lvs_ignore=short}
C {tline.sym} 1600 1000 0 0 {name=TLD2 w=10e-6 length=187.6e-6 meander=1 gnd=GND model=tline spiceprefix=X lvs_ignore=short}
C {devices/lab_pin.sym} 1600 970 0 0 {name=l69 lab=C4}
C {tline.sym} 1920 1000 0 0 {name=TLC2 w=10e-6 length=219.8e-6 meander=1 gnd=GND model=tline spiceprefix=X lvs_ignore=short}
C {gvia.sym} 2240 1000 0 0 {name=VCB1 top=\\"Metal5\\" columns=17 rows=17 pitch=0.48e-6 spiceprefix=X lvs_ignore=short}
C {devices/lab_pin.sym} 2240 1030 0 0 {name=l70 lab=GND}
C {gvia.sym} 0 1200 0 0 {name=VE1 top=\\"TopMetal2\\" columns=5 rows=5 pitch=1.96e-6 spiceprefix=X lvs_ignore=short}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l71 lab=GND}
C {gvia.sym} 320 1200 0 0 {name=VCB2 top=\\"Metal5\\" columns=17 rows=17 pitch=0.48e-6 spiceprefix=X lvs_ignore=short}
C {devices/lab_pin.sym} 320 1230 0 0 {name=l72 lab=GND}
C {gvia.sym} 640 1200 0 0 {name=VE3 top=\\"TopMetal2\\" columns=5 rows=5 pitch=1.96e-6 spiceprefix=X lvs_ignore=short}
C {devices/lab_pin.sym} 640 1230 0 0 {name=l73 lab=GND}
C {gvia.sym} 960 1200 0 0 {name=VCS1 top=\\"Metal5\\" columns=17 rows=17 pitch=0.48e-6 spiceprefix=X lvs_ignore=short}
C {devices/lab_pin.sym} 960 1230 0 0 {name=l74 lab=GND}
C {gvia.sym} 1280 1200 0 0 {name=VCDEC1 top=\\"Metal5\\" columns=17 rows=17 pitch=0.48e-6 spiceprefix=X lvs_ignore=short}
C {devices/lab_pin.sym} 1280 1230 0 0 {name=l75 lab=GND}
C {gvia.sym} 1600 1200 0 0 {name=VCDEC2 top=\\"Metal5\\" columns=17 rows=17 pitch=0.48e-6 spiceprefix=X lvs_ignore=short}
C {devices/lab_pin.sym} 1600 1230 0 0 {name=l76 lab=GND}
C {gvia.sym} 1920 1200 0 0 {name=VCVCC top=\\"Metal5\\" columns=17 rows=17 pitch=0.48e-6 spiceprefix=X lvs_ignore=short}
C {devices/lab_pin.sym} 1920 1230 0 0 {name=l77 lab=GND}
C {gvia.sym} 2240 1200 0 0 {name=VCDAMP top=\\"Metal5\\" columns=17 rows=17 pitch=0.48e-6 spiceprefix=X lvs_ignore=short}
C {devices/lab_pin.sym} 2240 1230 0 0 {name=l78 lab=GND}
C {devices/lab_pin.sym} -340 1400 0 0 {name=l79 lab=CB1G lvs_ignore=open}
C {devices/lab_pin.sym} -340 1410 0 0 {name=l80 lab=CB2G lvs_ignore=open}
C {devices/lab_pin.sym} -340 1420 0 0 {name=l81 lab=CDAMPG lvs_ignore=open}
C {devices/lab_pin.sym} -340 1430 0 0 {name=l82 lab=CDEC1G lvs_ignore=open}
C {devices/lab_pin.sym} -340 1440 0 0 {name=l83 lab=CDEC2G lvs_ignore=open}
C {devices/lab_pin.sym} -340 1450 0 0 {name=l84 lab=CS1G lvs_ignore=open}
C {devices/lab_pin.sym} -340 1460 0 0 {name=l85 lab=CVCCG lvs_ignore=open}
C {devices/lab_pin.sym} -340 1470 0 0 {name=l86 lab=E1 lvs_ignore=open}
C {devices/lab_pin.sym} -340 1480 0 0 {name=l87 lab=E1V lvs_ignore=open}
C {devices/lab_pin.sym} -340 1490 0 0 {name=l88 lab=E3 lvs_ignore=open}
C {devices/lab_pin.sym} -340 1500 0 0 {name=l89 lab=E3V lvs_ignore=open}
C {devices/lab_pin.sym} -340 1510 0 0 {name=l90 lab=N1 lvs_ignore=open}
C {devices/lab_pin.sym} -340 1520 0 0 {name=l91 lab=N2 lvs_ignore=open}
C {devices/lab_pin.sym} -340 1530 0 0 {name=l92 lab=N3 lvs_ignore=open}
C {devices/lab_pin.sym} -340 1540 0 0 {name=l93 lab=NS1 lvs_ignore=open}
C {devices/lab_pin.sym} -340 1550 0 0 {name=l94 lab=VD1 lvs_ignore=open}
C {devices/lab_pin.sym} -340 1560 0 0 {name=l95 lab=VD2 lvs_ignore=open}
N 0 630 190 630 {}
N 0 770 180 770 {}
N 0 830 90 830 {}
N 0 970 130 970 {}
N 0 1030 140 1030 {}
N 0 1170 120 1170 {}
N 20 230 110 230 {}
N 90 830 90 1450 {}
N 90 1450 -340 1450 {}
N 110 230 110 1470 {}
N 110 1470 -340 1470 {}
N 120 1170 120 1480 {}
N 120 1480 -340 1480 {}
N 130 970 130 1490 {}
N 130 1490 -340 1490 {}
N 140 1030 140 1500 {}
N 140 1500 -340 1500 {}
N 180 770 180 1540 {}
N 180 1540 -340 1540 {}
N 190 630 190 1550 {}
N 190 1550 -340 1550 {}
N 320 630 520 630 {}
N 320 770 510 770 {}
N 320 830 390 830 {}
N 320 970 470 970 {}
N 320 1030 500 1030 {}
N 320 1170 370 1170 {}
N 370 1170 370 1410 {}
N 370 1410 -340 1410 {}
N 390 830 390 1430 {}
N 390 1430 -340 1430 {}
N 470 970 470 1510 {}
N 470 1510 -340 1510 {}
N 500 1030 500 1540 {}
N 500 1540 -340 1540 {}
N 510 770 510 1550 {}
N 510 1550 -340 1550 {}
N 520 630 520 1560 {}
N 520 1560 -340 1560 {}
N 640 770 800 770 {}
N 640 970 790 970 {}
N 640 1170 780 1170 {}
N 780 1170 780 1500 {}
N 780 1500 -340 1500 {}
N 790 970 790 1510 {}
N 790 1510 -340 1510 {}
N 800 770 800 1520 {}
N 800 1520 -340 1520 {}
N 960 770 1160 770 {}
N 960 830 1040 830 {}
N 960 1030 1120 1030 {}
N 960 1170 1050 1170 {}
N 980 230 1090 230 {}
N 1040 830 1040 1440 {}
N 1040 1440 -340 1440 {}
N 1050 1170 1050 1450 {}
N 1050 1450 -340 1450 {}
N 1090 230 1090 1490 {}
N 1090 1490 -340 1490 {}
N 1120 1030 1120 1520 {}
N 1120 1520 -340 1520 {}
N 1160 770 1160 1560 {}
N 1160 1560 -340 1560 {}
N 1280 770 1450 770 {}
N 1280 970 1440 970 {}
N 1280 1030 1470 1030 {}
N 1280 1170 1350 1170 {}
N 1350 1170 1350 1430 {}
N 1350 1430 -340 1430 {}
N 1440 970 1440 1520 {}
N 1440 1520 -340 1520 {}
N 1450 770 1450 1530 {}
N 1450 1530 -340 1530 {}
N 1470 1030 1470 1550 {}
N 1470 1550 -340 1550 {}
N 1600 630 1640 630 {}
N 1600 830 1700 830 {}
N 1600 1030 1770 1030 {}
N 1600 1170 1680 1170 {}
N 1640 630 1640 1400 {}
N 1640 1400 -340 1400 {}
N 1680 1170 1680 1440 {}
N 1680 1440 -340 1440 {}
N 1700 830 1700 1460 {}
N 1700 1460 -340 1460 {}
N 1770 1030 1770 1530 {}
N 1770 1530 -340 1530 {}
N 1920 630 1970 630 {}
N 1920 830 1980 830 {}
N 1920 970 2090 970 {}
N 1920 1030 2120 1030 {}
N 1920 1170 2020 1170 {}
N 1970 630 1970 1410 {}
N 1970 1410 -340 1410 {}
N 1980 830 1980 1420 {}
N 1980 1420 -340 1420 {}
N 2020 1170 2020 1460 {}
N 2020 1460 -340 1460 {}
N 2090 970 2090 1530 {}
N 2090 1530 -340 1530 {}
N 2120 1030 2120 1560 {}
N 2120 1560 -340 1560 {}
N 2240 230 2420 230 {}
N 2240 570 2390 570 {}
N 2240 770 2350 770 {}
N 2240 830 2360 830 {}
N 2240 970 2280 970 {}
N 2240 1170 2300 1170 {}
N 2280 970 2280 1400 {}
N 2280 1400 -340 1400 {}
N 2300 1170 2300 1420 {}
N 2300 1420 -340 1420 {}
N 2350 770 2350 1470 {}
N 2350 1470 -340 1470 {}
N 2360 830 2360 1480 {}
N 2360 1480 -340 1480 {}
N 2390 570 2390 1510 {}
N 2390 1510 -340 1510 {}
N 2420 230 2420 1540 {}
N 2420 1540 -340 1540 {}
