v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lna_stage: cascode gain stage, sizes of design/lna/lna_stage.toml} -560 -640 0 0 0.5 0.5 {}
T {TLE and TLC are TopMetal2 lines (w, length). The LVS view shorts each line and drops the E1 and C2 labels, so E1 joins GND and C2 joins VCC.} -560 -590 0 0 0.3 0.3 {}
C {devices/ipin.sym} -560 320 0 0 {name=p1 lab=IN}
C {devices/opin.sym} 880 -100 0 0 {name=p2 lab=OUT}
C {devices/iopin.sym} -560 -500 2 0 {name=p3 lab=VCC}
C {devices/iopin.sym} -560 500 2 0 {name=p4 lab=GND}
C {sg13g2_pr/rppd.sym} -250 -400 0 0 {name=RREF w=0.5e-6 l=3.55e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -450 -270 0 0 {name=RBR w=0.5e-6 l=34.6e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} -270 -200 0 0 {name=QR model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/cap_cmim.sym} -100 -250 0 0 {name=CM model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 100 0 0 0 {name=RB w=0.5e-6 l=3.6e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} -300 320 1 0 {name=CIN model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 350 -300 0 0 {name=RCB w=0.5e-6 l=2e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 350 80 0 0 {name=RD w=20e-6 l=0.5e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 350 190 0 0 {name=CB model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 500 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=9}
C {sg13g2_pr/npn13G2.sym} 500 320 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=9}
C {tline.sym} 520 410 0 0 {name=TLE w=10e-6 length=100e-6 model=tline spiceprefix=X lvs_ignore=short}
C {tline.sym} 520 -200 2 0 {name=TLC w=10e-6 length=300e-6 meander=1 model=tline spiceprefix=X lvs_ignore=short}
C {sg13g2_pr/cap_cmim.sym} 680 -100 3 0 {name=COUT model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=CDEC model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -220 -200 0 1 {name=l1 lab=GND}
C {devices/lab_pin.sym} -250 -140 0 1 {name=l2 lab=GND}
C {devices/lab_pin.sym} -100 -200 0 1 {name=l3 lab=GND}
C {devices/lab_pin.sym} 350 240 0 1 {name=l4 lab=GND}
C {devices/lab_pin.sym} 560 0 0 1 {name=l5 lab=GND}
C {devices/lab_pin.sym} 560 320 0 1 {name=l6 lab=GND}
C {devices/lab_wire.sym} -150 -300 0 0 {name=l7 lab=M}
C {devices/lab_wire.sym} -330 -200 0 0 {name=l8 lab=BR}
C {devices/lab_wire.sym} 0 320 0 0 {name=l9 lab=B1}
C {devices/lab_wire.sym} 440 0 0 0 {name=l10 lab=VB2}
C {devices/lab_wire.sym} 350 135 0 0 {name=l11 lab=VB2D}
C {devices/lab_wire.sym} 520 160 0 0 {name=l12 lab=C1}
C {devices/lab_wire.sym} 520 365 0 0 {name=l13 lab=E1 lvs_ignore=open}
C {devices/lab_wire.sym} 600 -100 0 0 {name=l14 lab=C2 lvs_ignore=open}
N -560 -500 -250 -500 {}
N -250 -500 350 -500 {}
N 350 -500 520 -500 {}
N 520 -500 1000 -500 {}
N -560 500 520 500 {}
N 520 500 1000 500 {}
N -250 -500 -250 -430 {}
N -250 -370 -250 -300 {}
N -250 -300 -250 -230 {}
N -450 -300 -250 -300 {}
N -250 -300 -100 -300 {}
N -100 -300 100 -300 {}
N -450 -240 -450 -200 {}
N -450 -200 -290 -200 {}
N -250 -200 -220 -200 {}
N -250 -170 -250 -140 {}
N -100 -300 -100 -280 {}
N -100 -220 -100 -200 {}
N 100 -300 100 -30 {}
N 100 30 100 320 {}
N -560 320 -330 320 {}
N -270 320 100 320 {}
N 100 320 480 320 {}
N 350 -500 350 -330 {}
N 350 -270 350 0 {}
N 350 0 480 0 {}
N 350 0 350 50 {}
N 350 110 350 160 {}
N 350 220 350 240 {}
N 520 0 560 0 {}
N 520 320 560 320 {}
N 520 30 520 290 {}
N 520 350 520 380 {}
N 520 440 520 500 {}
N 520 -500 520 -230 {}
N 520 -170 520 -100 {}
N 520 -100 520 -30 {}
N 520 -100 650 -100 {}
N 710 -100 880 -100 {}
N 1000 -500 1000 -30 {}
N 1000 30 1000 500 {}
