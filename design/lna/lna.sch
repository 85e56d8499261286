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
C {sg13g2_pr/npn13G2.sym} 1920 200 0 0 {name=QBGA model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1940 170 0 1 {name=l23 lab=BGA}
C {devices/lab_pin.sym} 1900 200 0 0 {name=l24 lab=BGA}
C {devices/lab_pin.sym} 1940 230 0 1 {name=l25 lab=GND}
C {devices/lab_pin.sym} 1940 200 0 1 {name=l26 lab=GND}
C {sg13g2_pr/npn13G2.sym} 2240 200 0 0 {name=QBGB1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2260 170 0 1 {name=l27 lab=BGQ}
C {devices/lab_pin.sym} 2220 200 0 0 {name=l28 lab=BGQ}
C {devices/lab_pin.sym} 2260 230 0 1 {name=l29 lab=GND}
C {devices/lab_pin.sym} 2260 200 0 1 {name=l30 lab=GND}
C {sg13g2_pr/npn13G2.sym} 0 400 0 0 {name=QBGB2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 370 0 1 {name=l31 lab=BGQ}
C {devices/lab_pin.sym} -20 400 0 0 {name=l32 lab=BGQ}
C {devices/lab_pin.sym} 20 430 0 1 {name=l33 lab=GND}
C {devices/lab_pin.sym} 20 400 0 1 {name=l34 lab=GND}
C {sg13g2_pr/npn13G2.sym} 320 400 0 0 {name=QBGB3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 340 370 0 1 {name=l35 lab=BGQ}
C {devices/lab_pin.sym} 300 400 0 0 {name=l36 lab=BGQ}
C {devices/lab_pin.sym} 340 430 0 1 {name=l37 lab=GND}
C {devices/lab_pin.sym} 340 400 0 1 {name=l38 lab=GND}
C {sg13g2_pr/npn13G2.sym} 640 400 0 0 {name=QBGB4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 660 370 0 1 {name=l39 lab=BGQ}
C {devices/lab_pin.sym} 620 400 0 0 {name=l40 lab=BGQ}
C {devices/lab_pin.sym} 660 430 0 1 {name=l41 lab=GND}
C {devices/lab_pin.sym} 660 400 0 1 {name=l42 lab=GND}
C {sg13g2_pr/npn13G2.sym} 960 400 0 0 {name=QBGB5 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 980 370 0 1 {name=l43 lab=BGQ}
C {devices/lab_pin.sym} 940 400 0 0 {name=l44 lab=BGQ}
C {devices/lab_pin.sym} 980 430 0 1 {name=l45 lab=GND}
C {devices/lab_pin.sym} 980 400 0 1 {name=l46 lab=GND}
C {sg13g2_pr/npn13G2.sym} 1280 400 0 0 {name=QBGB6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1300 370 0 1 {name=l47 lab=BGQ}
C {devices/lab_pin.sym} 1260 400 0 0 {name=l48 lab=BGQ}
C {devices/lab_pin.sym} 1300 430 0 1 {name=l49 lab=GND}
C {devices/lab_pin.sym} 1300 400 0 1 {name=l50 lab=GND}
C {sg13g2_pr/npn13G2.sym} 1600 400 0 0 {name=QBGB7 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1620 370 0 1 {name=l51 lab=BGQ}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l52 lab=BGQ}
C {devices/lab_pin.sym} 1620 430 0 1 {name=l53 lab=GND}
C {devices/lab_pin.sym} 1620 400 0 1 {name=l54 lab=GND}
C {sg13g2_pr/npn13G2.sym} 1920 400 0 0 {name=QBGB8 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1940 370 0 1 {name=l55 lab=BGQ}
C {devices/lab_pin.sym} 1900 400 0 0 {name=l56 lab=BGQ}
C {devices/lab_pin.sym} 1940 430 0 1 {name=l57 lab=GND}
C {devices/lab_pin.sym} 1940 400 0 1 {name=l58 lab=GND}
C {sg13g2_pr/rppd.sym} 2240 400 0 0 {name=RB1 w=0.5e-6 l=3.6e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2240 370 0 0 {name=l59 lab=M1}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=RBR1 w=0.5e-6 l=30.73e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 570 0 0 {name=l60 lab=M1}
C {devices/lab_pin.sym} 0 630 0 0 {name=l61 lab=BR1}
C {sg13g2_pr/rppd.sym} 320 600 0 0 {name=RCB1 w=0.5e-6 l=2e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 320 570 0 0 {name=l62 lab=VCC}
C {devices/lab_pin.sym} 320 630 0 0 {name=l63 lab=VB2}
C {sg13g2_pr/rppd.sym} 640 600 0 0 {name=RD1 w=80e-6 l=0.5e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 640 570 0 0 {name=l64 lab=VB2}
C {devices/lab_pin.sym} 640 630 0 0 {name=l65 lab=VB2D}
C {sg13g2_pr/rppd.sym} 960 600 0 0 {name=RB2 w=0.5e-6 l=3.6e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 960 570 0 0 {name=l66 lab=M2}
C {devices/lab_pin.sym} 960 630 0 0 {name=l67 lab=B3}
C {sg13g2_pr/rppd.sym} 1280 600 0 0 {name=RBR2 w=0.5e-6 l=15.23e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1280 570 0 0 {name=l68 lab=M2}
C {devices/lab_pin.sym} 1280 630 0 0 {name=l69 lab=BR2}
C {sg13g2_pr/rppd.sym} 1600 600 0 0 {name=RCB2 w=0.5e-6 l=2e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1600 570 0 0 {name=l70 lab=VCC}
C {devices/lab_pin.sym} 1600 630 0 0 {name=l71 lab=VB4}
C {sg13g2_pr/rppd.sym} 1920 600 0 0 {name=RD2 w=20e-6 l=0.5e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1920 570 0 0 {name=l72 lab=VB4}
C {devices/lab_pin.sym} 1920 630 0 0 {name=l73 lab=VB4D}
C {sg13g2_pr/rppd.sym} 2240 600 0 0 {name=RBGP w=0.5e-6 l=22e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2240 570 0 0 {name=l74 lab=BGB}
C {devices/lab_pin.sym} 2240 630 0 0 {name=l75 lab=BGQ}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=RBGA w=0.5e-6 l=420e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 770 0 0 {name=l76 lab=BGA}
C {devices/lab_pin.sym} 0 830 0 0 {name=l77 lab=GND}
C {sg13g2_pr/rppd.sym} 320 800 0 0 {name=RBGB w=0.5e-6 l=378e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 320 770 0 0 {name=l78 lab=BGB}
C {devices/lab_pin.sym} 320 830 0 0 {name=l79 lab=GND}
C {sg13g2_pr/rppd.sym} 640 800 0 0 {name=RBGT w=0.5e-6 l=20e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 640 770 0 0 {name=l80 lab=BGT}
C {devices/lab_pin.sym} 640 830 0 0 {name=l81 lab=GND}
C {sg13g2_pr/rppd.sym} 960 800 0 0 {name=RF1 w=20e-6 l=0.5e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 960 770 0 0 {name=l82 lab=VCC}
C {sg13g2_pr/rppd.sym} 1280 800 0 0 {name=RF2 w=20e-6 l=0.5e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1280 770 0 0 {name=l83 lab=VCC}
C {sg13g2_pr/rppd.sym} 1600 800 0 0 {name=RDAMP w=20e-6 l=0.78e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1600 770 0 0 {name=l84 lab=VCC}
C {devices/lab_pin.sym} 1600 830 0 0 {name=l85 lab=VDAMP}
C {sg13g2_pr/cap_cmim.sym} 1920 800 0 0 {name=CM1 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1920 770 0 0 {name=l86 lab=M1}
C {devices/lab_pin.sym} 1920 830 0 0 {name=l87 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 2240 800 0 0 {name=CM2 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2240 770 0 0 {name=l88 lab=M2}
C {devices/lab_pin.sym} 2240 830 0 0 {name=l89 lab=GND}
C {sg13g2_pr/cap_rfcmim.sym} 0 1000 0 0 {name=CB1 model=cap_rfcmim w=16.7e-6 l=16.7e-6 wfeed=2e-6 spiceprefix=X}
C {devices/lab_pin.sym} 0 970 0 0 {name=l90 lab=VB2D}
C {devices/lab_pin.sym} -30 1000 0 0 {name=l91 lab=GND}
C {sg13g2_pr/cap_rfcmim.sym} 320 1000 0 0 {name=CB2 model=cap_rfcmim w=16.7e-6 l=16.7e-6 wfeed=2e-6 spiceprefix=X}
C {devices/lab_pin.sym} 320 970 0 0 {name=l92 lab=VB4D}
C {devices/lab_pin.sym} 290 1000 0 0 {name=l93 lab=GND}
C {sg13g2_pr/cap_rfcmim.sym} 640 1000 0 0 {name=CIN model=cap_rfcmim w=11.2e-6 l=11.2e-6 wfeed=2e-6 spiceprefix=X}
C {devices/lab_pin.sym} 640 1030 0 0 {name=l94 lab=RFIN}
C {devices/lab_pin.sym} 610 1000 0 0 {name=l95 lab=GND}
C {sg13g2_pr/cap_rfcmim.sym} 960 1000 0 0 {name=CS1 model=cap_rfcmim w=16.7e-6 l=16.7e-6 wfeed=2e-6 spiceprefix=X}
C {devices/lab_pin.sym} 930 1000 0 0 {name=l96 lab=GND}
C {sg13g2_pr/cap_rfcmim.sym} 1280 1000 0 0 {name=CDEC1 model=cap_rfcmim w=16.7e-6 l=16.7e-6 wfeed=2e-6 spiceprefix=X}
C {devices/lab_pin.sym} 1250 1000 0 0 {name=l97 lab=GND}
C {sg13g2_pr/cap_rfcmim.sym} 1600 1000 0 0 {name=CIS model=cap_rfcmim w=14e-6 l=14e-6 wfeed=2e-6 spiceprefix=X}
C {devices/lab_pin.sym} 1600 1030 0 0 {name=l98 lab=B3}
C {devices/lab_pin.sym} 1570 1000 0 0 {name=l99 lab=GND}
C {sg13g2_pr/cap_rfcmim.sym} 1920 1000 0 0 {name=CDEC2 model=cap_rfcmim w=16.7e-6 l=16.7e-6 wfeed=2e-6 spiceprefix=X}
C {devices/lab_pin.sym} 1890 1000 0 0 {name=l100 lab=GND}
C {sg13g2_pr/cap_rfcmim.sym} 2240 1000 0 0 {name=COUT model=cap_rfcmim w=7.3e-6 l=7.3e-6 wfeed=2e-6 spiceprefix=X}
C {devices/lab_pin.sym} 2240 1030 0 0 {name=l101 lab=RFOUT}
C {devices/lab_pin.sym} 2210 1000 0 0 {name=l102 lab=GND}
C {sg13g2_pr/cap_rfcmim.sym} 0 1200 0 0 {name=CVCC model=cap_rfcmim w=36.5e-6 l=36.5e-6 wfeed=2e-6 spiceprefix=X}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l103 lab=VCC}
C {devices/lab_pin.sym} -30 1200 0 0 {name=l104 lab=GND}
C {sg13g2_pr/cap_rfcmim.sym} 320 1200 0 0 {name=CDAMP model=cap_rfcmim w=73e-6 l=73e-6 wfeed=2e-6 spiceprefix=X}
C {devices/lab_pin.sym} 320 1170 0 0 {name=l105 lab=VDAMP}
C {devices/lab_pin.sym} 290 1200 0 0 {name=l106 lab=GND}
C {tline.sym} 640 1200 0 0 {name=TLE1 w=10e-6 length=172.9e-6 meander=1 gnd=GND model=tline spiceprefix=X lvs_ignore=short}
C {tline.sym} 960 1200 0 0 {name=TLE2 w=10e-6 length=59.2e-6 meander=0 gnd=GND model=tline spiceprefix=X lvs_ignore=short}
C {tline.sym} 1280 1200 0 0 {name=TLS1 w=10e-6 length=304.9e-6 meander=1 gnd=GND model=tline spiceprefix=X lvs_ignore=short}
C {tline.sym} 1600 1200 0 0 {name=TLB1 w=10e-6 length=106.4e-6 meander=0 gnd=GND model=tline spiceprefix=X lvs_ignore=short}
C {devices/lab_pin.sym} 1600 1230 0 0 {name=l107 lab=B1}
C {tline.sym} 1920 1200 0 0 {name=TLD1 w=10e-6 length=238.6e-6 meander=1 gnd=GND model=tline spiceprefix=X lvs_ignore=short}
C {devices/lab_pin.sym} 1920 1170 0 0 {name=l108 lab=C2}
C {tline.sym} 2240 1200 0 0 {name=TLC1 w=10e-6 length=200e-6 meander=1 gnd=GND model=tline spiceprefix=X lvs_ignore=short}
C {tline.sym} 0 1400 0 0 {name=TLD2 w=10e-6 length=178.4e-6 meander=1 gnd=GND model=tline spiceprefix=X lvs_ignore=short}
C {devices/lab_pin.sym} 0 1370 0 0 {name=l109 lab=C4}
C {tline.sym} 320 1400 0 0 {name=TLC2 w=10e-6 length=218.6e-6 meander=1 gnd=GND model=tline spiceprefix=X lvs_ignore=short}
C {gvia.sym} 640 1400 0 0 {name=VCB1 top=\\"Metal5\\" columns=17 rows=17 pitch=0.48e-6 spiceprefix=X lvs_ignore=short}
C {devices/lab_pin.sym} 640 1430 0 0 {name=l110 lab=GND}
C {gvia.sym} 960 1400 0 0 {name=VE1 top=\\"TopMetal2\\" columns=5 rows=5 pitch=1.96e-6 spiceprefix=X lvs_ignore=short}
C {devices/lab_pin.sym} 960 1430 0 0 {name=l111 lab=GND}
C {gvia.sym} 1280 1400 0 0 {name=VCB2 top=\\"Metal5\\" columns=17 rows=17 pitch=0.48e-6 spiceprefix=X lvs_ignore=short}
C {devices/lab_pin.sym} 1280 1430 0 0 {name=l112 lab=GND}
C {gvia.sym} 1600 1400 0 0 {name=VE3 top=\\"TopMetal2\\" columns=5 rows=5 pitch=1.96e-6 spiceprefix=X lvs_ignore=short}
C {devices/lab_pin.sym} 1600 1430 0 0 {name=l113 lab=GND}
C {gvia.sym} 1920 1400 0 0 {name=VCS1 top=\\"Metal5\\" columns=17 rows=17 pitch=0.48e-6 spiceprefix=X lvs_ignore=short}
C {devices/lab_pin.sym} 1920 1430 0 0 {name=l114 lab=GND}
C {gvia.sym} 2240 1400 0 0 {name=VCDEC1 top=\\"Metal5\\" columns=17 rows=17 pitch=0.48e-6 spiceprefix=X lvs_ignore=short}
C {devices/lab_pin.sym} 2240 1430 0 0 {name=l115 lab=GND}
C {gvia.sym} 0 1600 0 0 {name=VCDEC2 top=\\"Metal5\\" columns=17 rows=17 pitch=0.48e-6 spiceprefix=X lvs_ignore=short}
C {devices/lab_pin.sym} 0 1630 0 0 {name=l116 lab=GND}
C {gvia.sym} 320 1600 0 0 {name=VCVCC top=\\"Metal5\\" columns=17 rows=17 pitch=0.48e-6 spiceprefix=X lvs_ignore=short}
C {devices/lab_pin.sym} 320 1630 0 0 {name=l117 lab=GND}
C {gvia.sym} 640 1600 0 0 {name=VCDAMP top=\\"Metal5\\" columns=17 rows=17 pitch=0.48e-6 spiceprefix=X lvs_ignore=short}
C {devices/lab_pin.sym} 640 1630 0 0 {name=l118 lab=GND}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1600 0 0 {name=MO1 model=sg13_lv_pmos w=84.54e-6 l=1e-6 ng=42 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 1630 0 1 {name=l119 lab=M1}
C {devices/lab_pin.sym} 940 1600 0 0 {name=l120 lab=BGG}
C {devices/lab_pin.sym} 980 1570 0 1 {name=l121 lab=VCC}
C {devices/lab_pin.sym} 980 1600 0 1 {name=l122 lab=VCC}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1600 0 0 {name=MO2 model=sg13_lv_pmos w=106.19e-6 l=1e-6 ng=53 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 1630 0 1 {name=l123 lab=M2}
C {devices/lab_pin.sym} 1260 1600 0 0 {name=l124 lab=BGG}
C {devices/lab_pin.sym} 1300 1570 0 1 {name=l125 lab=VCC}
C {devices/lab_pin.sym} 1300 1600 0 1 {name=l126 lab=VCC}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1600 0 0 {name=MBG1 model=sg13_lv_pmos w=2e-6 l=1e-6 ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1630 0 1 {name=l127 lab=BGA}
C {devices/lab_pin.sym} 1580 1600 0 0 {name=l128 lab=BGG}
C {devices/lab_pin.sym} 1620 1570 0 1 {name=l129 lab=VCC}
C {devices/lab_pin.sym} 1620 1600 0 1 {name=l130 lab=VCC}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 1600 0 0 {name=MBG2 model=sg13_lv_pmos w=2e-6 l=1e-6 ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1940 1630 0 1 {name=l131 lab=BGB}
C {devices/lab_pin.sym} 1900 1600 0 0 {name=l132 lab=BGG}
C {devices/lab_pin.sym} 1940 1570 0 1 {name=l133 lab=VCC}
C {devices/lab_pin.sym} 1940 1600 0 1 {name=l134 lab=VCC}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 1600 0 0 {name=MBGP3 model=sg13_lv_pmos w=3.2e-6 l=1e-6 ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2260 1630 0 1 {name=l135 lab=BGL}
C {devices/lab_pin.sym} 2220 1600 0 0 {name=l136 lab=BGL}
C {devices/lab_pin.sym} 2260 1570 0 1 {name=l137 lab=VCC}
C {devices/lab_pin.sym} 2260 1600 0 1 {name=l138 lab=VCC}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=MBGP4 model=sg13_lv_pmos w=3.2e-6 l=1e-6 ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l139 lab=BGG}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l140 lab=BGL}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l141 lab=VCC}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l142 lab=VCC}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1800 0 0 {name=MBGN1 model=sg13_lv_nmos w=4e-6 l=1e-6 ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 340 1770 0 1 {name=l143 lab=BGL}
C {devices/lab_pin.sym} 300 1800 0 0 {name=l144 lab=BGB}
C {devices/lab_pin.sym} 340 1830 0 1 {name=l145 lab=BGT}
C {devices/lab_pin.sym} 340 1800 0 1 {name=l146 lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1800 0 0 {name=MBGN2 model=sg13_lv_nmos w=4e-6 l=1e-6 ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 1770 0 1 {name=l147 lab=BGG}
C {devices/lab_pin.sym} 620 1800 0 0 {name=l148 lab=BGA}
C {devices/lab_pin.sym} 660 1830 0 1 {name=l149 lab=BGT}
C {devices/lab_pin.sym} 660 1800 0 1 {name=l150 lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1800 0 0 {name=MBGN6 model=sg13_lv_nmos w=0.5e-6 l=1e-6 ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 1770 0 1 {name=l151 lab=BGS}
C {devices/lab_pin.sym} 940 1800 0 0 {name=l152 lab=BGA}
C {devices/lab_pin.sym} 980 1830 0 1 {name=l153 lab=GND}
C {devices/lab_pin.sym} 980 1800 0 1 {name=l154 lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1800 0 0 {name=MBGN5 model=sg13_lv_nmos w=0.5e-6 l=0.5e-6 ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 1770 0 1 {name=l155 lab=BGG}
C {devices/lab_pin.sym} 1260 1800 0 0 {name=l156 lab=BGS}
C {devices/lab_pin.sym} 1300 1830 0 1 {name=l157 lab=GND}
C {devices/lab_pin.sym} 1300 1800 0 1 {name=l158 lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1800 0 0 {name=MBGP6 model=sg13_hv_pmos w=0.5e-6 l=3e-6 ng=1 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1830 0 1 {name=l159 lab=BGS}
C {devices/lab_pin.sym} 1580 1800 0 0 {name=l160 lab=GND}
C {devices/lab_pin.sym} 1620 1770 0 1 {name=l161 lab=VCC}
C {devices/lab_pin.sym} 1620 1800 0 1 {name=l162 lab=VCC}
C {devices/lab_pin.sym} -340 2000 0 0 {name=l163 lab=CB1G lvs_ignore=open}
C {devices/lab_pin.sym} -340 2010 0 0 {name=l164 lab=CB2G lvs_ignore=open}
C {devices/lab_pin.sym} -340 2020 0 0 {name=l165 lab=CDAMPG lvs_ignore=open}
C {devices/lab_pin.sym} -340 2030 0 0 {name=l166 lab=CDEC1G lvs_ignore=open}
C {devices/lab_pin.sym} -340 2040 0 0 {name=l167 lab=CDEC2G lvs_ignore=open}
C {devices/lab_pin.sym} -340 2050 0 0 {name=l168 lab=CS1G lvs_ignore=open}
C {devices/lab_pin.sym} -340 2060 0 0 {name=l169 lab=CVCCG lvs_ignore=open}
C {devices/lab_pin.sym} -340 2070 0 0 {name=l170 lab=E1 lvs_ignore=open}
C {devices/lab_pin.sym} -340 2080 0 0 {name=l171 lab=E1V lvs_ignore=open}
C {devices/lab_pin.sym} -340 2090 0 0 {name=l172 lab=E3 lvs_ignore=open}
C {devices/lab_pin.sym} -340 2100 0 0 {name=l173 lab=E3V lvs_ignore=open}
C {devices/lab_pin.sym} -340 2110 0 0 {name=l174 lab=N1 lvs_ignore=open}
C {devices/lab_pin.sym} -340 2120 0 0 {name=l175 lab=N2 lvs_ignore=open}
C {devices/lab_pin.sym} -340 2130 0 0 {name=l176 lab=N3 lvs_ignore=open}
C {devices/lab_pin.sym} -340 2140 0 0 {name=l177 lab=NS1 lvs_ignore=open}
C {devices/lab_pin.sym} -340 2150 0 0 {name=l178 lab=VD1 lvs_ignore=open}
C {devices/lab_pin.sym} -340 2160 0 0 {name=l179 lab=VD2 lvs_ignore=open}
N 0 1030 40 1030 {}
N 0 1230 100 1230 {}
N 0 1430 170 1430 {}
N 0 1570 80 1570 {}
N 20 230 110 230 {}
N 40 1030 40 2000 {}
N 40 2000 -340 2000 {}
N 80 1570 80 2040 {}
N 80 2040 -340 2040 {}
N 100 1230 100 2060 {}
N 100 2060 -340 2060 {}
N 110 230 110 2070 {}
N 110 2070 -340 2070 {}
N 170 1430 170 2130 {}
N 170 2130 -340 2130 {}
N 320 1030 370 1030 {}
N 320 1230 380 1230 {}
N 320 1370 490 1370 {}
N 320 1430 520 1430 {}
N 320 1570 420 1570 {}
N 370 1030 370 2010 {}
N 370 2010 -340 2010 {}
N 380 1230 380 2020 {}
N 380 2020 -340 2020 {}
N 420 1570 420 2060 {}
N 420 2060 -340 2060 {}
N 490 1370 490 2130 {}
N 490 2130 -340 2130 {}
N 520 1430 520 2160 {}
N 520 2160 -340 2160 {}
N 640 970 790 970 {}
N 640 1170 750 1170 {}
N 640 1230 760 1230 {}
N 640 1370 680 1370 {}
N 640 1570 700 1570 {}
N 680 1370 680 2000 {}
N 680 2000 -340 2000 {}
N 700 1570 700 2020 {}
N 700 2020 -340 2020 {}
N 750 1170 750 2070 {}
N 750 2070 -340 2070 {}
N 760 1230 760 2080 {}
N 760 2080 -340 2080 {}
N 790 970 790 2110 {}
N 790 2110 -340 2110 {}
N 960 830 1150 830 {}
N 960 970 1140 970 {}
N 960 1030 1050 1030 {}
N 960 1170 1090 1170 {}
N 960 1230 1100 1230 {}
N 960 1370 1080 1370 {}
N 980 230 1090 230 {}
N 1050 1030 1050 2050 {}
N 1050 2050 -340 2050 {}
N 1080 1370 1080 2080 {}
N 1080 2080 -340 2080 {}
N 1090 230 1090 2090 {}
N 1090 1170 1090 2090 {}
N 1090 2090 -340 2090 {}
N 1100 1230 1100 2100 {}
N 1100 2100 -340 2100 {}
N 1140 970 1140 2140 {}
N 1140 2140 -340 2140 {}
N 1150 830 1150 2150 {}
N 1150 2150 -340 2150 {}
N 1280 830 1480 830 {}
N 1280 970 1470 970 {}
N 1280 1030 1350 1030 {}
N 1280 1170 1430 1170 {}
N 1280 1230 1460 1230 {}
N 1280 1370 1330 1370 {}
N 1330 1370 1330 2010 {}
N 1330 2010 -340 2010 {}
N 1350 1030 1350 2030 {}
N 1350 2030 -340 2030 {}
N 1430 1170 1430 2110 {}
N 1430 2110 -340 2110 {}
N 1460 1230 1460 2140 {}
N 1460 2140 -340 2140 {}
N 1470 970 1470 2150 {}
N 1470 2150 -340 2150 {}
N 1480 830 1480 2160 {}
N 1480 2160 -340 2160 {}
N 1600 970 1760 970 {}
N 1600 1170 1750 1170 {}
N 1600 1370 1740 1370 {}
N 1740 1370 1740 2100 {}
N 1740 2100 -340 2100 {}
N 1750 1170 1750 2110 {}
N 1750 2110 -340 2110 {}
N 1760 970 1760 2120 {}
N 1760 2120 -340 2120 {}
N 1920 970 2120 970 {}
N 1920 1030 2000 1030 {}
N 1920 1230 2080 1230 {}
N 1920 1370 2010 1370 {}
N 2000 1030 2000 2040 {}
N 2000 2040 -340 2040 {}
N 2010 1370 2010 2050 {}
N 2010 2050 -340 2050 {}
N 2080 1230 2080 2120 {}
N 2080 2120 -340 2120 {}
N 2120 970 2120 2160 {}
N 2120 2160 -340 2160 {}
N 2240 430 2420 430 {}
N 2240 970 2410 970 {}
N 2240 1170 2400 1170 {}
N 2240 1230 2430 1230 {}
N 2240 1370 2310 1370 {}
N 2310 1370 2310 2030 {}
N 2310 2030 -340 2030 {}
N 2400 1170 2400 2120 {}
N 2400 2120 -340 2120 {}
N 2410 970 2410 2130 {}
N 2410 2130 -340 2130 {}
N 2420 430 2420 2140 {}
N 2420 2140 -340 2140 {}
N 2430 1230 2430 2150 {}
N 2430 2150 -340 2150 {}
