v {xschem version=3.4.7 file_version=1.2 written by erinf schematic --cell lna_stage}
G {}
K {}
V {}
S {}
E {}
T {lna_stage: written by erinf schematic --cell lna_stage from lna_stage.toml} -640 -600 0 0 0.5 0.5 {}
T {One cascode stage with its mirror, sized by the hand calculation in the notes on lna_stage.} -640 -560 0 0 0.3 0.3 {}
T {Lines are TopMetal2 (w, length). The LVS view shorts each line and drops the labels of the nets it merges, so E1 joins GND and C2 joins VCC.} -640 -520 0 0 0.3 0.3 {}
C {devices/ipin.sym} -640 0 0 0 {name=p1 lab=IN}
C {devices/opin.sym} 120 -340 0 0 {name=p2 lab=OUT}
C {devices/iopin.sym} -640 -460 2 0 {name=p3 lab=VCC}
C {devices/iopin.sym} -640 -360 2 0 {name=p4 lab=GND}
C {sg13g2_pr/rppd.sym} -320 90 0 0 {name=RREF w=0.5e-6 l=3.55e-6 model=rppd body=GND spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} -600 160 0 0 {name=RBR w=0.5e-6 l=34.6e-6 model=rppd body=GND spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/npn13G2.sym} -540 200 0 0 {name=QR model=npn13G2 spiceprefix=X Nx=1 hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} -440 150 0 0 {name=CM model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/rppd.sym} -400 60 2 0 {name=RB w=0.5e-6 l=3.6e-6 model=rppd body=GND spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} -520 0 1 0 {name=CIN model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/rppd.sym} -280 -320 0 0 {name=RCB w=0.5e-6 l=2e-6 model=rppd body=GND spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} -340 -260 1 0 {name=RD w=20e-6 l=0.5e-6 model=rppd body=GND spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} -400 -200 0 0 {name=CB model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/npn13G2.sym} -200 -260 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=9 hide_texts=true}
C {sg13g2_pr/npn13G2.sym} -200 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=9 hide_texts=true}
C {tline.sym} -180 90 0 0 {name=TLE w=10e-6 length=100e-6 meander=0 gnd=GND model=tline spiceprefix=X lvs_ignore=short hide_texts=true}
C {tline.sym} -80 -400 2 0 {name=TLC w=10e-6 length=300e-6 meander=1 gnd=GND model=tline spiceprefix=X lvs_ignore=short hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 0 -340 3 0 {name=COUT model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} -560 -430 0 0 {name=CDEC model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X hide_texts=true}
T {RREF} -304 67.5 0 0 0.28 0.28 {}
T {1.94 kohm} -304 84.5 0 0 0.24 0.24 {}
T {0.5 x 3.55 um} -304 98.5 0 0 0.24 0.24 {}
T {RBR} -616 137.5 0 1 0.28 0.28 {}
T {17.7 kohm} -616 154.5 0 1 0.24 0.24 {}
T {0.5 x 34.6 um} -616 168.5 0 1 0.24 0.24 {}
T {QR} -504 220 0 0 0.28 0.28 {}
T {Nx 1} -504 237 0 0 0.24 0.24 {}
T {CM} -424 127.5 0 0 0.28 0.28 {}
T {603 fF} -424 144.5 0 0 0.24 0.24 {}
T {20 x 20 um} -424 158.5 0 0 0.24 0.24 {}
T {RB} -416 37.5 0 1 0.28 0.28 {}
T {1.97 kohm} -416 54.5 0 1 0.24 0.24 {}
T {0.5 x 3.6 um} -416 68.5 0 1 0.24 0.24 {}
T {CIN} -520 -71 0 0 0.28 0.28 {hcenter=true}
T {296 fF} -520 -54 0 0 0.24 0.24 {hcenter=true}
T {14 x 14 um} -520 -40 0 0 0.24 0.24 {hcenter=true}
T {RCB} -264 -342.5 0 0 0.28 0.28 {}
T {1.16 kohm} -264 -325.5 0 0 0.24 0.24 {}
T {0.5 x 2 um} -264 -311.5 0 0 0.24 0.24 {}
T {RD} -340 -331 0 0 0.28 0.28 {hcenter=true}
T {10 ohm} -340 -314 0 0 0.24 0.24 {hcenter=true}
T {20 x 0.5 um} -340 -300 0 0 0.24 0.24 {hcenter=true}
T {CB} -416 -222.5 0 1 0.28 0.28 {}
T {1.35 pF} -416 -205.5 0 1 0.24 0.24 {}
T {30 x 30 um} -416 -191.5 0 1 0.24 0.24 {}
T {Q2} -164 -240 0 0 0.28 0.28 {}
T {Nx 9} -164 -223 0 0 0.24 0.24 {}
T {Q1} -164 20 0 0 0.28 0.28 {}
T {Nx 9} -164 37 0 0 0.24 0.24 {}
T {TLE} -164 67.5 0 0 0.28 0.28 {}
T {w 10 um} -164 84.5 0 0 0.24 0.24 {}
T {l 100 um} -164 98.5 0 0 0.24 0.24 {}
T {TLC} -96 -422.5 0 1 0.28 0.28 {}
T {w 10 um} -96 -405.5 0 1 0.24 0.24 {}
T {l 300 um, meander} -96 -391.5 0 1 0.24 0.24 {}
T {COUT} 0 -411 0 0 0.28 0.28 {hcenter=true}
T {296 fF} 0 -394 0 0 0.24 0.24 {hcenter=true}
T {14 x 14 um} 0 -380 0 0 0.24 0.24 {hcenter=true}
T {CDEC} -544 -452.5 0 0 0.28 0.28 {}
T {2.41 pF} -544 -435.5 0 0 0.24 0.24 {}
T {40 x 40 um} -544 -421.5 0 0 0.24 0.24 {}
C {ground.sym} -560 -400 0 0 {name=l1 lab=GND}
C {ground.sym} -600 -360 0 0 {name=l2 lab=GND}
C {ground.sym} -180 120 0 0 {name=l3 lab=GND}
C {ground.sym} -150 0 0 0 {name=l4 lab=GND}
C {ground.sym} -150 -260 0 0 {name=l5 lab=GND}
C {supply.sym} -280 -350 0 0 {name=l6 lab=VCC}
C {ground.sym} -400 -170 0 0 {name=l7 lab=GND}
C {supply.sym} -80 -430 0 0 {name=l8 lab=VCC}
C {supply.sym} -320 60 0 0 {name=l9 lab=VCC}
C {ground.sym} -520 230 0 0 {name=l10 lab=GND}
C {ground.sym} -490 200 0 0 {name=l11 lab=GND}
C {ground.sym} -440 180 0 0 {name=l12 lab=GND}
C {devices/lab_pin.sym} -310 0 0 0 {name=l13 lab=B1 text_size_0=0.27}
C {devices/lab_pin.sym} -580 200 0 0 {name=l14 lab=BR text_size_0=0.27}
C {devices/lab_pin.sym} -180 -130 0 1 {name=l15 lab=C1 text_size_0=0.27}
C {devices/lab_pin.sym} -130 -340 0 0 {name=l16 lab=C2 lvs_ignore=open text_size_0=0.27}
C {devices/lab_pin.sym} -180 50 0 0 {name=l17 lab=E1 lvs_ignore=open text_size_0=0.27}
C {devices/lab_pin.sym} -360 120 0 0 {name=l18 lab=M text_size_0=0.27}
C {devices/lab_pin.sym} -230 -260 0 0 {name=l19 lab=VB2 text_size_0=0.27}
C {devices/lab_pin.sym} -400 -240 0 0 {name=l20 lab=VB2D text_size_0=0.27}
N -640 -460 -560 -460 {}
N -640 -360 -600 -360 {}
N -640 0 -550 0 {}
N -600 120 -600 130 {}
N -600 120 -520 120 {}
N -600 190 -600 200 {}
N -600 200 -580 200 {}
N -580 200 -560 200 {}
N -520 120 -520 170 {}
N -520 120 -440 120 {}
N -520 200 -490 200 {}
N -490 0 -400 0 {}
N -440 120 -400 120 {}
N -400 -260 -400 -240 {}
N -400 -240 -400 -230 {}
N -400 0 -400 30 {}
N -400 0 -310 0 {}
N -400 90 -400 120 {}
N -400 120 -360 120 {}
N -370 -260 -400 -260 {}
N -360 120 -320 120 {}
N -310 -260 -280 -260 {}
N -310 0 -220 0 {}
N -280 -290 -280 -260 {}
N -230 -260 -280 -260 {}
N -220 -260 -230 -260 {}
N -180 -340 -130 -340 {}
N -180 -290 -180 -340 {}
N -180 -260 -150 -260 {}
N -180 -130 -180 -230 {}
N -180 -30 -180 -130 {}
N -180 0 -150 0 {}
N -180 30 -180 50 {}
N -180 50 -180 60 {}
N -130 -340 -80 -340 {}
N -80 -340 -80 -370 {}
N -80 -340 -30 -340 {}
N 30 -340 120 -340 {}
