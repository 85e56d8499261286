v {xschem version=3.4.7 file_version=1.2 written by erinf size --f 60e9 --zs 50 --stages 2}
G {}
K {}
V {}
S {}
E {}
T {lna: written by erinf size --f 60e9 --zs 50 --stages 2 from lna.toml} -720 -780 0 0 0.5 0.5 {}
T {Two cascode stages between 50 ohm GSG pads, the signal from RFIN on the left to RFOUT on the right, each stage's mirror below it and the bandgap below both.} -720 -740 0 0 0.3 0.3 {}
T {Lines are TopMetal2 (w, length). The LVS view shorts each line and via stack and drops the labels of the nets they merge.} -720 -700 0 0 0.3 0.3 {}
C {devices/ipin.sym} -720 0 0 0 {name=p1 lab=RFIN}
C {devices/opin.sym} 1050 0 0 0 {name=p2 lab=RFOUT}
C {devices/iopin.sym} -720 -640 2 0 {name=p3 lab=VCC}
C {devices/iopin.sym} -720 -380 2 0 {name=p4 lab=GND}
C {sg13g2_pr/npn13G2.sym} -200 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=8 hide_texts=true}
C {sg13g2_pr/npn13G2.sym} -200 -260 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=8 hide_texts=true}
C {sg13g2_pr/npn13G2.sym} -300 560 0 0 {name=QR1 model=npn13G2 spiceprefix=X Nx=1 hide_texts=true}
C {sg13g2_pr/npn13G2.sym} 540 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=4 hide_texts=true}
C {sg13g2_pr/npn13G2.sym} 540 -260 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=4 hide_texts=true}
C {sg13g2_pr/npn13G2.sym} 440 560 0 0 {name=QR2 model=npn13G2 spiceprefix=X Nx=1 hide_texts=true}
C {sg13g2_pr/npn13G2.sym} -560 920 0 0 {name=QBGA model=npn13G2 spiceprefix=X Nx=1 hide_texts=true}
C {sg13g2_pr/npn13G2.sym} -240 1160 0 0 {name=QBGB1 model=npn13G2 spiceprefix=X Nx=1 hide_texts=true}
C {sg13g2_pr/npn13G2.sym} -130 1160 0 0 {name=QBGB2 model=npn13G2 spiceprefix=X Nx=1 hide_texts=true}
C {sg13g2_pr/npn13G2.sym} -20 1160 0 0 {name=QBGB3 model=npn13G2 spiceprefix=X Nx=1 hide_texts=true}
C {sg13g2_pr/npn13G2.sym} 90 1160 0 0 {name=QBGB4 model=npn13G2 spiceprefix=X Nx=1 hide_texts=true}
C {sg13g2_pr/npn13G2.sym} 200 1160 0 0 {name=QBGB5 model=npn13G2 spiceprefix=X Nx=1 hide_texts=true}
C {sg13g2_pr/npn13G2.sym} 310 1160 0 0 {name=QBGB6 model=npn13G2 spiceprefix=X Nx=1 hide_texts=true}
C {sg13g2_pr/npn13G2.sym} 420 1160 0 0 {name=QBGB7 model=npn13G2 spiceprefix=X Nx=1 hide_texts=true}
C {sg13g2_pr/npn13G2.sym} 530 1160 0 0 {name=QBGB8 model=npn13G2 spiceprefix=X Nx=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} -440 120 1 0 {name=RB1 w=0.5e-6 l=3.6e-6 model=rppd body=GND spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} -370 520 0 0 {name=RBR1 w=0.5e-6 l=30.73e-6 model=rppd body=GND spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} -280 -320 0 0 {name=RCB1 w=0.5e-6 l=2e-6 model=rppd body=GND spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} -340 -260 1 0 {name=RD1 w=80e-6 l=0.5e-6 model=rppd body=GND spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 470 60 2 0 {name=RB2 w=0.5e-6 l=3.6e-6 model=rppd body=GND spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 370 520 0 0 {name=RBR2 w=0.5e-6 l=15.23e-6 model=rppd body=GND spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 460 -320 0 0 {name=RCB2 w=0.5e-6 l=2e-6 model=rppd body=GND spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 400 -260 1 0 {name=RD2 w=20e-6 l=0.5e-6 model=rppd body=GND spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} -290 880 0 0 {name=RBGP w=0.5e-6 l=22e-6 model=rppd body=GND spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} -680 900 0 0 {name=RBGA w=0.5e-6 l=420e-6 model=rppd body=GND spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} -390 880 0 0 {name=RBGB w=0.5e-6 l=378e-6 model=rppd body=GND spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 120 1010 0 0 {name=RBGT w=0.5e-6 l=20e-6 model=rppd body=GND spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 0 -520 0 0 {name=RF1 w=20e-6 l=0.5e-6 model=rppd body=GND spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 740 -520 0 0 {name=RF2 w=20e-6 l=0.5e-6 model=rppd body=GND spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} -460 -610 0 0 {name=RDAMP w=20e-6 l=0.78e-6 model=rppd body=GND spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} -180 510 0 0 {name=CM1 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 560 510 0 0 {name=CM2 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_rfcmim.sym} -400 -200 0 1 {name=CB1 model=cap_rfcmim w=16.7e-6 l=16.7e-6 wfeed=2e-6 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_rfcmim.sym} 340 -200 0 1 {name=CB2 model=cap_rfcmim w=16.7e-6 l=16.7e-6 wfeed=2e-6 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_rfcmim.sym} -620 0 1 1 {name=CIN model=cap_rfcmim w=11.2e-6 l=11.2e-6 wfeed=2e-6 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_rfcmim.sym} -520 180 0 1 {name=CS1 model=cap_rfcmim w=16.7e-6 l=16.7e-6 wfeed=2e-6 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_rfcmim.sym} 160 -400 0 0 {name=CDEC1 model=cap_rfcmim w=16.7e-6 l=16.7e-6 wfeed=2e-6 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_rfcmim.sym} 0 -280 0 0 {name=CIS model=cap_rfcmim w=14e-6 l=14e-6 wfeed=2e-6 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_rfcmim.sym} 900 -400 0 0 {name=CDEC2 model=cap_rfcmim w=16.7e-6 l=16.7e-6 wfeed=2e-6 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_rfcmim.sym} 740 -280 0 0 {name=COUT model=cap_rfcmim w=7.3e-6 l=7.3e-6 wfeed=2e-6 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_rfcmim.sym} -660 -610 0 0 {name=CVCC model=cap_rfcmim w=36.5e-6 l=36.5e-6 wfeed=2e-6 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_rfcmim.sym} -460 -520 0 0 {name=CDAMP model=cap_rfcmim w=73e-6 l=73e-6 wfeed=2e-6 spiceprefix=X hide_texts=true}
C {tline.sym} -180 90 0 0 {name=TLE1 w=10e-6 length=172.9e-6 meander=1 gnd=GND model=tline spiceprefix=X lvs_ignore=short hide_texts=true}
C {tline.sym} 560 90 0 0 {name=TLE2 w=10e-6 length=59.2e-6 meander=0 gnd=GND model=tline spiceprefix=X lvs_ignore=short hide_texts=true}
C {tline.sym} -520 60 0 0 {name=TLS1 w=10e-6 length=304.9e-6 meander=1 gnd=GND model=tline spiceprefix=X lvs_ignore=short hide_texts=true}
C {tline.sym} -400 0 3 0 {name=TLB1 w=10e-6 length=106.4e-6 meander=0 gnd=GND model=tline spiceprefix=X lvs_ignore=short hide_texts=true}
C {tline.sym} -100 -340 3 0 {name=TLD1 w=10e-6 length=238.6e-6 meander=1 gnd=GND model=tline spiceprefix=X lvs_ignore=short hide_texts=true}
C {tline.sym} 0 -400 2 0 {name=TLC1 w=10e-6 length=200e-6 meander=1 gnd=GND model=tline spiceprefix=X lvs_ignore=short hide_texts=true}
C {tline.sym} 640 -340 3 0 {name=TLD2 w=10e-6 length=178.4e-6 meander=1 gnd=GND model=tline spiceprefix=X lvs_ignore=short hide_texts=true}
C {tline.sym} 740 -400 2 0 {name=TLC2 w=10e-6 length=218.6e-6 meander=1 gnd=GND model=tline spiceprefix=X lvs_ignore=short hide_texts=true}
C {gvia.sym} -400 -110 0 0 {name=VCB1 top=\\"Metal5\\" columns=17 rows=17 pitch=0.48e-6 spiceprefix=X lvs_ignore=short hide_texts=true}
C {gvia.sym} -180 180 0 0 {name=VE1 top=\\"TopMetal2\\" columns=5 rows=5 pitch=1.96e-6 spiceprefix=X lvs_ignore=short hide_texts=true}
C {gvia.sym} 340 -110 0 0 {name=VCB2 top=\\"Metal5\\" columns=17 rows=17 pitch=0.48e-6 spiceprefix=X lvs_ignore=short hide_texts=true}
C {gvia.sym} 560 180 0 0 {name=VE3 top=\\"TopMetal2\\" columns=5 rows=5 pitch=1.96e-6 spiceprefix=X lvs_ignore=short hide_texts=true}
C {gvia.sym} -520 270 0 0 {name=VCS1 top=\\"Metal5\\" columns=17 rows=17 pitch=0.48e-6 spiceprefix=X lvs_ignore=short hide_texts=true}
C {gvia.sym} 160 -310 0 0 {name=VCDEC1 top=\\"Metal5\\" columns=17 rows=17 pitch=0.48e-6 spiceprefix=X lvs_ignore=short hide_texts=true}
C {gvia.sym} 900 -310 0 0 {name=VCDEC2 top=\\"Metal5\\" columns=17 rows=17 pitch=0.48e-6 spiceprefix=X lvs_ignore=short hide_texts=true}
C {gvia.sym} -660 -520 0 0 {name=VCVCC top=\\"Metal5\\" columns=17 rows=17 pitch=0.48e-6 spiceprefix=X lvs_ignore=short hide_texts=true}
C {gvia.sym} -460 -430 0 0 {name=VCDAMP top=\\"Metal5\\" columns=17 rows=17 pitch=0.48e-6 spiceprefix=X lvs_ignore=short hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 420 0 0 {name=MO1 model=sg13_lv_pmos w=84.54e-6 l=1e-6 ng=42 m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 420 0 0 {name=MO2 model=sg13_lv_pmos w=106.19e-6 l=1e-6 ng=53 m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} -560 760 0 0 {name=MBG1 model=sg13_lv_pmos w=2e-6 l=1e-6 ng=1 m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} -310 760 0 0 {name=MBG2 model=sg13_lv_pmos w=2e-6 l=1e-6 ng=1 m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 760 0 0 {name=MBGP3 model=sg13_lv_pmos w=3.2e-6 l=1e-6 ng=1 m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 230 760 0 0 {name=MBGP4 model=sg13_lv_pmos w=3.2e-6 l=1e-6 ng=1 m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MBGN1 model=sg13_lv_nmos w=4e-6 l=1e-6 ng=1 m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 230 900 0 0 {name=MBGN2 model=sg13_lv_nmos w=4e-6 l=1e-6 ng=1 m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 900 0 0 {name=MBGN6 model=sg13_lv_nmos w=0.5e-6 l=1e-6 ng=1 m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 710 900 0 0 {name=MBGN5 model=sg13_lv_nmos w=0.5e-6 l=0.5e-6 ng=1 m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 760 0 0 {name=MBGP6 model=sg13_hv_pmos w=0.5e-6 l=3e-6 ng=1 m=1 spiceprefix=X hide_texts=true}
T {Q1} -164 20 0 0 0.28 0.28 {}
T {Nx 8} -164 37 0 0 0.24 0.24 {}
T {Q2} -164 -240 0 0 0.28 0.28 {}
T {Nx 8} -164 -223 0 0 0.24 0.24 {}
T {QR1} -264 580 0 0 0.28 0.28 {}
T {Nx 1} -264 597 0 0 0.24 0.24 {}
T {Q3} 576 20 0 0 0.28 0.28 {}
T {Nx 4} 576 37 0 0 0.24 0.24 {}
T {Q4} 576 -240 0 0 0.28 0.28 {}
T {Nx 4} 576 -223 0 0 0.24 0.24 {}
T {QR2} 476 580 0 0 0.28 0.28 {}
T {Nx 1} 476 597 0 0 0.24 0.24 {}
T {QBGA} -524 940 0 0 0.28 0.28 {}
T {Nx 1} -524 957 0 0 0.24 0.24 {}
T {QBGB1} -204 1180 0 0 0.28 0.28 {}
T {Nx 1} -204 1197 0 0 0.24 0.24 {}
T {QBGB2} -94 1180 0 0 0.28 0.28 {}
T {Nx 1} -94 1197 0 0 0.24 0.24 {}
T {QBGB3} 16 1180 0 0 0.28 0.28 {}
T {Nx 1} 16 1197 0 0 0.24 0.24 {}
T {QBGB4} 126 1180 0 0 0.28 0.28 {}
T {Nx 1} 126 1197 0 0 0.24 0.24 {}
T {QBGB5} 236 1180 0 0 0.28 0.28 {}
T {Nx 1} 236 1197 0 0 0.24 0.24 {}
T {QBGB6} 346 1180 0 0 0.28 0.28 {}
T {Nx 1} 346 1197 0 0 0.24 0.24 {}
T {QBGB7} 456 1180 0 0 0.28 0.28 {}
T {Nx 1} 456 1197 0 0 0.24 0.24 {}
T {QBGB8} 566 1180 0 0 0.28 0.28 {}
T {Nx 1} 566 1197 0 0 0.24 0.24 {}
T {RB1} -440 146 0 0 0.28 0.28 {hcenter=true}
T {1.97 kohm} -440 163 0 0 0.24 0.24 {hcenter=true}
T {0.5 x 3.6 um} -440 177 0 0 0.24 0.24 {hcenter=true}
T {RBR1} -386 497.5 0 1 0.28 0.28 {}
T {15.7 kohm} -386 514.5 0 1 0.24 0.24 {}
T {0.5 x 30.73 um} -386 528.5 0 1 0.24 0.24 {}
T {RCB1} -264 -342.5 0 0 0.28 0.28 {}
T {1.16 kohm} -264 -325.5 0 0 0.24 0.24 {}
T {0.5 x 2 um} -264 -311.5 0 0 0.24 0.24 {}
T {RD1} -340 -331 0 0 0.28 0.28 {hcenter=true}
T {2.5 ohm} -340 -314 0 0 0.24 0.24 {hcenter=true}
T {80 x 0.5 um} -340 -300 0 0 0.24 0.24 {hcenter=true}
T {RB2} 454 37.5 0 1 0.28 0.28 {}
T {1.97 kohm} 454 54.5 0 1 0.24 0.24 {}
T {0.5 x 3.6 um} 454 68.5 0 1 0.24 0.24 {}
T {RBR2} 354 497.5 0 1 0.28 0.28 {}
T {7.87 kohm} 354 514.5 0 1 0.24 0.24 {}
T {0.5 x 15.23 um} 354 528.5 0 1 0.24 0.24 {}
T {RCB2} 476 -342.5 0 0 0.28 0.28 {}
T {1.16 kohm} 476 -325.5 0 0 0.24 0.24 {}
T {0.5 x 2 um} 476 -311.5 0 0 0.24 0.24 {}
T {RD2} 400 -331 0 0 0.28 0.28 {hcenter=true}
T {10 ohm} 400 -314 0 0 0.24 0.24 {hcenter=true}
T {20 x 0.5 um} 400 -300 0 0 0.24 0.24 {hcenter=true}
T {RBGP} -274 857.5 0 0 0.28 0.28 {}
T {11.3 kohm} -274 874.5 0 0 0.24 0.24 {}
T {0.5 x 22 um} -274 888.5 0 0 0.24 0.24 {}
T {RBGA} -696 877.5 0 1 0.28 0.28 {}
T {213 kohm} -696 894.5 0 1 0.24 0.24 {}
T {0.5 x 420 um} -696 908.5 0 1 0.24 0.24 {}
T {RBGB} -406 857.5 0 1 0.28 0.28 {}
T {192 kohm} -406 874.5 0 1 0.24 0.24 {}
T {0.5 x 378 um} -406 888.5 0 1 0.24 0.24 {}
T {RBGT} 136 987.5 0 0 0.28 0.28 {}
T {10.3 kohm} 136 1004.5 0 0 0.24 0.24 {}
T {0.5 x 20 um} 136 1018.5 0 0 0.24 0.24 {}
T {RF1} -16 -542.5 0 1 0.28 0.28 {}
T {10 ohm} -16 -525.5 0 1 0.24 0.24 {}
T {20 x 0.5 um} -16 -511.5 0 1 0.24 0.24 {}
T {RF2} 724 -542.5 0 1 0.28 0.28 {}
T {10 ohm} 724 -525.5 0 1 0.24 0.24 {}
T {20 x 0.5 um} 724 -511.5 0 1 0.24 0.24 {}
T {RDAMP} -444 -632.5 0 0 0.28 0.28 {}
T {13.6 ohm} -444 -615.5 0 0 0.24 0.24 {}
T {20 x 0.78 um} -444 -601.5 0 0 0.24 0.24 {}
T {CM1} -164 487.5 0 0 0.28 0.28 {}
T {603 fF} -164 504.5 0 0 0.24 0.24 {}
T {20 x 20 um} -164 518.5 0 0 0.24 0.24 {}
T {CM2} 576 487.5 0 0 0.28 0.28 {}
T {603 fF} 576 504.5 0 0 0.24 0.24 {}
T {20 x 20 um} 576 518.5 0 0 0.24 0.24 {}
T {CB1} -416 -222.5 0 1 0.28 0.28 {}
T {421 fF} -416 -205.5 0 1 0.24 0.24 {}
T {16.7 x 16.7 um} -416 -191.5 0 1 0.24 0.24 {}
T {CB2} 324 -222.5 0 1 0.28 0.28 {}
T {421 fF} 324 -205.5 0 1 0.24 0.24 {}
T {16.7 x 16.7 um} 324 -191.5 0 1 0.24 0.24 {}
T {CIN} -620 -51 0 0 0.28 0.28 {hcenter=true}
T {190 fF} -620 -34 0 0 0.24 0.24 {hcenter=true}
T {11.2 x 11.2 um} -620 -20 0 0 0.24 0.24 {hcenter=true}
T {CS1} -536 157.5 0 1 0.28 0.28 {}
T {421 fF} -536 174.5 0 1 0.24 0.24 {}
T {16.7 x 16.7 um} -536 188.5 0 1 0.24 0.24 {}
T {CDEC1} 176 -422.5 0 0 0.28 0.28 {}
T {421 fF} 176 -405.5 0 0 0.24 0.24 {}
T {16.7 x 16.7 um} 176 -391.5 0 0 0.24 0.24 {}
T {CIS} 16 -302.5 0 0 0.28 0.28 {}
T {296 fF} 16 -285.5 0 0 0.24 0.24 {}
T {14 x 14 um} 16 -271.5 0 0 0.24 0.24 {}
T {CDEC2} 916 -422.5 0 0 0.28 0.28 {}
T {421 fF} 916 -405.5 0 0 0.24 0.24 {}
T {16.7 x 16.7 um} 916 -391.5 0 0 0.24 0.24 {}
T {COUT} 756 -302.5 0 0 0.28 0.28 {}
T {81.1 fF} 756 -285.5 0 0 0.24 0.24 {}
T {7.3 x 7.3 um} 756 -271.5 0 0 0.24 0.24 {}
T {CVCC} -644 -632.5 0 0 0.28 0.28 {}
T {2 pF} -644 -615.5 0 0 0.24 0.24 {}
T {36.5 x 36.5 um} -644 -601.5 0 0 0.24 0.24 {}
T {CDAMP} -444 -542.5 0 0 0.28 0.28 {}
T {8.01 pF} -444 -525.5 0 0 0.24 0.24 {}
T {73 x 73 um} -444 -511.5 0 0 0.24 0.24 {}
T {TLE1} -164 67.5 0 0 0.28 0.28 {}
T {w 10 um} -164 84.5 0 0 0.24 0.24 {}
T {l 172.9 um, meander} -164 98.5 0 0 0.24 0.24 {}
T {TLE2} 576 67.5 0 0 0.28 0.28 {}
T {w 10 um} 576 84.5 0 0 0.24 0.24 {}
T {l 59.2 um} 576 98.5 0 0 0.24 0.24 {}
T {TLS1} -536 37.5 0 1 0.28 0.28 {}
T {w 10 um} -536 54.5 0 1 0.24 0.24 {}
T {l 304.9 um, meander} -536 68.5 0 1 0.24 0.24 {}
T {TLB1} -400 26 0 0 0.28 0.28 {hcenter=true}
T {w 10 um} -400 43 0 0 0.24 0.24 {hcenter=true}
T {l 106.4 um} -400 57 0 0 0.24 0.24 {hcenter=true}
T {TLD1} -100 -314 0 0 0.28 0.28 {hcenter=true}
T {w 10 um} -100 -297 0 0 0.24 0.24 {hcenter=true}
T {l 238.6 um, meander} -100 -283 0 0 0.24 0.24 {hcenter=true}
T {TLC1} -16 -422.5 0 1 0.28 0.28 {}
T {w 10 um} -16 -405.5 0 1 0.24 0.24 {}
T {l 200 um, meander} -16 -391.5 0 1 0.24 0.24 {}
T {TLD2} 640 -314 0 0 0.28 0.28 {hcenter=true}
T {w 10 um} 640 -297 0 0 0.24 0.24 {hcenter=true}
T {l 178.4 um, meander} 640 -283 0 0 0.24 0.24 {hcenter=true}
T {TLC2} 724 -422.5 0 1 0.28 0.28 {}
T {w 10 um} 724 -405.5 0 1 0.24 0.24 {}
T {l 218.6 um, meander} 724 -391.5 0 1 0.24 0.24 {}
T {VCB1} -416 -132.5 0 1 0.28 0.28 {}
T {Metal5 to Metal1} -416 -115.5 0 1 0.24 0.24 {}
T {17 x 17 at 0.48 um} -416 -101.5 0 1 0.24 0.24 {}
T {VE1} -164 157.5 0 0 0.28 0.28 {}
T {TopMetal2 to Metal1} -164 174.5 0 0 0.24 0.24 {}
T {5 x 5 at 1.96 um} -164 188.5 0 0 0.24 0.24 {}
T {VCB2} 324 -132.5 0 1 0.28 0.28 {}
T {Metal5 to Metal1} 324 -115.5 0 1 0.24 0.24 {}
T {17 x 17 at 0.48 um} 324 -101.5 0 1 0.24 0.24 {}
T {VE3} 576 157.5 0 0 0.28 0.28 {}
T {TopMetal2 to Metal1} 576 174.5 0 0 0.24 0.24 {}
T {5 x 5 at 1.96 um} 576 188.5 0 0 0.24 0.24 {}
T {VCS1} -536 247.5 0 1 0.28 0.28 {}
T {Metal5 to Metal1} -536 264.5 0 1 0.24 0.24 {}
T {17 x 17 at 0.48 um} -536 278.5 0 1 0.24 0.24 {}
T {VCDEC1} 176 -332.5 0 0 0.28 0.28 {}
T {Metal5 to Metal1} 176 -315.5 0 0 0.24 0.24 {}
T {17 x 17 at 0.48 um} 176 -301.5 0 0 0.24 0.24 {}
T {VCDEC2} 916 -332.5 0 0 0.28 0.28 {}
T {Metal5 to Metal1} 916 -315.5 0 0 0.24 0.24 {}
T {17 x 17 at 0.48 um} 916 -301.5 0 0 0.24 0.24 {}
T {VCVCC} -644 -542.5 0 0 0.28 0.28 {}
T {Metal5 to Metal1} -644 -525.5 0 0 0.24 0.24 {}
T {17 x 17 at 0.48 um} -644 -511.5 0 0 0.24 0.24 {}
T {VCDAMP} -444 -452.5 0 0 0.28 0.28 {}
T {Metal5 to Metal1} -444 -435.5 0 0 0.24 0.24 {}
T {17 x 17 at 0.48 um} -444 -421.5 0 0 0.24 0.24 {}
T {MO1} -264 440 0 0 0.28 0.28 {}
T {lv pmos 84.54 / 1 um, ng 42} -264 457 0 0 0.24 0.24 {}
T {MO2} 476 440 0 0 0.28 0.28 {}
T {lv pmos 106.19 / 1 um, ng 53} 476 457 0 0 0.24 0.24 {}
T {MBG1} -524 780 0 0 0.28 0.28 {}
T {lv pmos 2 / 1 um, ng 1} -524 797 0 0 0.24 0.24 {}
T {MBG2} -274 780 0 0 0.28 0.28 {}
T {lv pmos 2 / 1 um, ng 1} -274 797 0 0 0.24 0.24 {}
T {MBGP3} 36 780 0 0 0.28 0.28 {}
T {lv pmos 3.2 / 1 um, ng 1} 36 797 0 0 0.24 0.24 {}
T {MBGP4} 266 780 0 0 0.28 0.28 {}
T {lv pmos 3.2 / 1 um, ng 1} 266 797 0 0 0.24 0.24 {}
T {MBGN1} 36 920 0 0 0.28 0.28 {}
T {lv nmos 4 / 1 um, ng 1} 36 937 0 0 0.24 0.24 {}
T {MBGN2} 266 920 0 0 0.28 0.28 {}
T {lv nmos 4 / 1 um, ng 1} 266 937 0 0 0.24 0.24 {}
T {MBGN6} 516 920 0 0 0.28 0.28 {}
T {lv nmos 0.5 / 1 um, ng 1} 516 937 0 0 0.24 0.24 {}
T {MBGN5} 746 920 0 0 0.28 0.28 {}
T {lv nmos 0.5 / 0.5 um, ng 1} 746 937 0 0 0.24 0.24 {}
T {MBGP6} 516 780 0 0 0.28 0.28 {}
T {hv pmos 0.5 / 3 um, ng 1} 516 797 0 0 0.24 0.24 {}
C {ground.sym} -690 -610 0 0 {name=l1 lab=GND}
C {ground.sym} -660 -490 0 0 {name=l2 lab=GND}
C {ground.sym} -490 -520 0 0 {name=l3 lab=GND}
C {ground.sym} -460 -400 0 0 {name=l4 lab=GND}
C {ground.sym} -680 -380 0 0 {name=l5 lab=GND}
C {ground.sym} -620 30 0 0 {name=l6 lab=GND}
C {devices/lab_pin.sym} -410 120 0 1 {name=l7 lab=M1 text_size_0=0.27}
C {ground.sym} -490 180 0 0 {name=l8 lab=GND}
C {ground.sym} -520 300 0 0 {name=l9 lab=GND}
C {ground.sym} -180 210 0 0 {name=l10 lab=GND}
C {ground.sym} -150 0 0 0 {name=l11 lab=GND}
C {ground.sym} -150 -260 0 0 {name=l12 lab=GND}
C {supply.sym} -280 -350 0 0 {name=l13 lab=VCC}
C {ground.sym} -370 -200 0 0 {name=l14 lab=GND}
C {ground.sym} -400 -80 0 0 {name=l15 lab=GND}
C {supply.sym} 0 -550 0 0 {name=l16 lab=VCC}
C {ground.sym} 130 -400 0 0 {name=l17 lab=GND}
C {ground.sym} 160 -280 0 0 {name=l18 lab=GND}
C {ground.sym} -30 -280 0 0 {name=l19 lab=GND}
C {ground.sym} 560 210 0 0 {name=l20 lab=GND}
C {ground.sym} 590 0 0 0 {name=l21 lab=GND}
C {ground.sym} 590 -260 0 0 {name=l22 lab=GND}
C {supply.sym} 460 -350 0 0 {name=l23 lab=VCC}
C {ground.sym} 370 -200 0 0 {name=l24 lab=GND}
C {ground.sym} 340 -80 0 0 {name=l25 lab=GND}
C {devices/lab_pin.sym} 470 90 0 1 {name=l26 lab=M2 text_size_0=0.27}
C {supply.sym} 740 -550 0 0 {name=l27 lab=VCC}
C {ground.sym} 870 -400 0 0 {name=l28 lab=GND}
C {ground.sym} 900 -280 0 0 {name=l29 lab=GND}
C {ground.sym} 710 -280 0 0 {name=l30 lab=GND}
C {supply.sym} -280 390 0 0 {name=l31 lab=VCC}
C {devices/lab_pin.sym} -320 420 0 0 {name=l32 lab=BGG text_size_0=0.27}
C {devices/lab_pin.sym} -280 420 0 1 {name=l33 lab=VCC text_size_0=0.27}
C {ground.sym} -280 590 0 0 {name=l34 lab=GND}
C {ground.sym} -250 560 0 0 {name=l35 lab=GND}
C {ground.sym} -180 540 0 0 {name=l36 lab=GND}
C {supply.sym} 460 390 0 0 {name=l37 lab=VCC}
C {devices/lab_pin.sym} 420 420 0 0 {name=l38 lab=BGG text_size_0=0.27}
C {devices/lab_pin.sym} 460 420 0 1 {name=l39 lab=VCC text_size_0=0.27}
C {ground.sym} 460 590 0 0 {name=l40 lab=GND}
C {ground.sym} 490 560 0 0 {name=l41 lab=GND}
C {ground.sym} 560 540 0 0 {name=l42 lab=GND}
C {supply.sym} -540 730 0 0 {name=l43 lab=VCC}
C {devices/lab_pin.sym} -580 760 0 0 {name=l44 lab=BGG text_size_0=0.27}
C {devices/lab_pin.sym} -540 760 0 1 {name=l45 lab=VCC text_size_0=0.27}
C {supply.sym} -290 730 0 0 {name=l46 lab=VCC}
C {devices/lab_pin.sym} -330 760 0 0 {name=l47 lab=BGG text_size_0=0.27}
C {devices/lab_pin.sym} -290 760 0 1 {name=l48 lab=VCC text_size_0=0.27}
C {ground.sym} -680 930 0 0 {name=l49 lab=GND}
C {ground.sym} -540 950 0 0 {name=l50 lab=GND}
C {ground.sym} -510 920 0 0 {name=l51 lab=GND}
C {ground.sym} -390 910 0 0 {name=l52 lab=GND}
C {ground.sym} -220 1190 0 0 {name=l53 lab=GND}
C {ground.sym} -190 1160 0 0 {name=l54 lab=GND}
C {ground.sym} -110 1190 0 0 {name=l55 lab=GND}
C {ground.sym} -80 1160 0 0 {name=l56 lab=GND}
C {ground.sym} 0 1190 0 0 {name=l57 lab=GND}
C {ground.sym} 30 1160 0 0 {name=l58 lab=GND}
C {ground.sym} 110 1190 0 0 {name=l59 lab=GND}
C {ground.sym} 140 1160 0 0 {name=l60 lab=GND}
C {ground.sym} 220 1190 0 0 {name=l61 lab=GND}
C {ground.sym} 250 1160 0 0 {name=l62 lab=GND}
C {ground.sym} 330 1190 0 0 {name=l63 lab=GND}
C {ground.sym} 360 1160 0 0 {name=l64 lab=GND}
C {ground.sym} 440 1190 0 0 {name=l65 lab=GND}
C {ground.sym} 470 1160 0 0 {name=l66 lab=GND}
C {ground.sym} 550 1190 0 0 {name=l67 lab=GND}
C {ground.sym} 580 1160 0 0 {name=l68 lab=GND}
C {supply.sym} 20 730 0 0 {name=l69 lab=VCC}
C {devices/lab_pin.sym} 20 760 0 1 {name=l70 lab=VCC text_size_0=0.27}
C {supply.sym} 250 730 0 0 {name=l71 lab=VCC}
C {devices/lab_pin.sym} 250 760 0 1 {name=l72 lab=VCC text_size_0=0.27}
C {devices/lab_pin.sym} 20 900 0 1 {name=l73 lab=GND text_size_0=0.27}
C {devices/lab_pin.sym} 250 900 0 1 {name=l74 lab=GND text_size_0=0.27}
C {devices/lab_pin.sym} -20 900 0 0 {name=l75 lab=BGB text_size_0=0.27}
C {devices/lab_pin.sym} 210 900 0 0 {name=l76 lab=BGA text_size_0=0.27}
C {ground.sym} 120 1040 0 0 {name=l77 lab=GND}
C {supply.sym} 500 730 0 0 {name=l78 lab=VCC}
C {devices/lab_pin.sym} 500 760 0 1 {name=l79 lab=VCC text_size_0=0.27}
C {ground.sym} 440 790 0 0 {name=l80 lab=GND}
C {devices/lab_pin.sym} 460 900 0 0 {name=l81 lab=BGA text_size_0=0.27}
C {ground.sym} 500 930 0 0 {name=l82 lab=GND}
C {ground.sym} 730 930 0 0 {name=l83 lab=GND}
C {devices/lab_pin.sym} 730 870 0 1 {name=l84 lab=BGG text_size_0=0.27}
C {devices/lab_pin.sym} 500 900 0 1 {name=l85 lab=GND text_size_0=0.27}
C {devices/lab_pin.sym} 730 900 0 1 {name=l86 lab=GND text_size_0=0.27}
C {devices/lab_pin.sym} -300 0 0 0 {name=l87 lab=B1 text_size_0=0.27}
C {devices/lab_pin.sym} 240 0 0 0 {name=l88 lab=B3 text_size_0=0.27}
C {devices/lab_pin.sym} -600 880 0 1 {name=l89 lab=BGA text_size_0=0.27}
C {devices/lab_pin.sym} -330 820 0 0 {name=l90 lab=BGB text_size_0=0.27}
C {devices/lab_pin.sym} 250 830 0 1 {name=l91 lab=BGG text_size_0=0.27}
C {devices/lab_pin.sym} 80 830 0 0 {name=l92 lab=BGL text_size_0=0.27}
C {devices/lab_pin.sym} -290 1030 0 0 {name=l93 lab=BGQ text_size_0=0.27}
C {devices/lab_pin.sym} 560 830 0 0 {name=l94 lab=BGS text_size_0=0.27}
C {devices/lab_pin.sym} 180 960 0 0 {name=l95 lab=BGT text_size_0=0.27}
C {devices/lab_pin.sym} -330 560 0 0 {name=l96 lab=BR1 text_size_0=0.27}
C {devices/lab_pin.sym} 410 560 0 0 {name=l97 lab=BR2 text_size_0=0.27}
C {devices/lab_pin.sym} -180 -130 0 1 {name=l98 lab=C1 text_size_0=0.27}
C {devices/lab_pin.sym} -180 -320 0 1 {name=l99 lab=C2 text_size_0=0.27}
C {devices/lab_pin.sym} 560 -130 0 1 {name=l100 lab=C3 text_size_0=0.27}
C {devices/lab_pin.sym} 560 -320 0 1 {name=l101 lab=C4 text_size_0=0.27}
C {devices/lab_pin.sym} -400 -160 0 1 {name=l102 lab=CB1G lvs_ignore=open text_size_0=0.27}
C {devices/lab_pin.sym} 340 -160 0 1 {name=l103 lab=CB2G lvs_ignore=open text_size_0=0.27}
C {devices/lab_pin.sym} -460 -480 0 1 {name=l104 lab=CDAMPG lvs_ignore=open text_size_0=0.27}
C {devices/lab_pin.sym} 160 -360 0 1 {name=l105 lab=CDEC1G lvs_ignore=open text_size_0=0.27}
C {devices/lab_pin.sym} 900 -360 0 1 {name=l106 lab=CDEC2G lvs_ignore=open text_size_0=0.27}
C {devices/lab_pin.sym} -520 220 0 1 {name=l107 lab=CS1G lvs_ignore=open text_size_0=0.27}
C {devices/lab_pin.sym} -660 -560 0 1 {name=l108 lab=CVCCG lvs_ignore=open text_size_0=0.27}
C {devices/lab_pin.sym} -180 50 0 0 {name=l109 lab=E1 lvs_ignore=open text_size_0=0.27}
C {devices/lab_pin.sym} -180 140 0 1 {name=l110 lab=E1V lvs_ignore=open text_size_0=0.27}
C {devices/lab_pin.sym} 560 50 0 0 {name=l111 lab=E3 lvs_ignore=open text_size_0=0.27}
C {devices/lab_pin.sym} 560 140 0 1 {name=l112 lab=E3V lvs_ignore=open text_size_0=0.27}
C {devices/lab_pin.sym} -230 480 0 1 {name=l113 lab=M1 text_size_0=0.27}
C {devices/lab_pin.sym} 510 480 0 1 {name=l114 lab=M2 text_size_0=0.27}
C {devices/lab_pin.sym} -480 0 0 0 {name=l115 lab=N1 lvs_ignore=open text_size_0=0.27}
C {devices/lab_pin.sym} -40 -340 0 0 {name=l116 lab=N2 lvs_ignore=open text_size_0=0.27}
C {devices/lab_pin.sym} 700 -340 0 0 {name=l117 lab=N3 lvs_ignore=open text_size_0=0.27}
C {devices/lab_pin.sym} -520 100 0 1 {name=l118 lab=NS1 lvs_ignore=open text_size_0=0.27}
C {devices/lab_pin.sym} -230 -260 0 0 {name=l119 lab=VB2 text_size_0=0.27}
C {devices/lab_pin.sym} -400 -240 0 0 {name=l120 lab=VB2D text_size_0=0.27}
C {devices/lab_pin.sym} 510 -260 0 0 {name=l121 lab=VB4 text_size_0=0.27}
C {devices/lab_pin.sym} 340 -240 0 0 {name=l122 lab=VB4D text_size_0=0.27}
C {devices/lab_pin.sym} 80 -460 0 0 {name=l123 lab=VD1 lvs_ignore=open text_size_0=0.27}
C {devices/lab_pin.sym} 820 -460 0 0 {name=l124 lab=VD2 lvs_ignore=open text_size_0=0.27}
C {devices/lab_pin.sym} -460 -560 0 1 {name=l125 lab=VDAMP text_size_0=0.27}
N -720 -640 -660 -640 {}
N -720 -380 -680 -380 {}
N -720 0 -650 0 {}
N -680 830 -600 830 {}
N -680 870 -680 830 {}
N -660 -640 -460 -640 {}
N -660 -580 -660 -560 {}
N -660 -560 -660 -550 {}
N -600 830 -540 830 {}
N -600 880 -600 830 {}
N -600 920 -600 880 {}
N -590 0 -520 0 {}
N -580 920 -600 920 {}
N -540 790 -540 830 {}
N -540 830 -540 890 {}
N -540 920 -510 920 {}
N -520 0 -520 30 {}
N -520 0 -480 0 {}
N -520 90 -520 100 {}
N -520 100 -520 120 {}
N -520 120 -520 150 {}
N -520 120 -470 120 {}
N -520 210 -520 220 {}
N -520 220 -520 240 {}
N -480 0 -430 0 {}
N -460 -580 -460 -560 {}
N -460 -560 -460 -550 {}
N -460 -490 -460 -480 {}
N -460 -480 -460 -460 {}
N -400 -260 -400 -240 {}
N -400 -240 -400 -230 {}
N -400 -170 -400 -160 {}
N -400 -160 -400 -140 {}
N -390 820 -390 850 {}
N -370 -260 -400 -260 {}
N -370 0 -300 0 {}
N -370 480 -280 480 {}
N -370 490 -370 480 {}
N -370 550 -370 560 {}
N -370 560 -330 560 {}
N -330 560 -320 560 {}
N -330 820 -390 820 {}
N -310 -260 -280 -260 {}
N -300 0 -220 0 {}
N -290 790 -290 820 {}
N -290 820 -330 820 {}
N -290 820 -290 850 {}
N -290 910 -290 1030 {}
N -290 1030 -290 1090 {}
N -290 1090 -260 1090 {}
N -280 -290 -280 -260 {}
N -280 450 -280 480 {}
N -280 480 -280 530 {}
N -280 480 -230 480 {}
N -280 560 -250 560 {}
N -260 1090 -220 1090 {}
N -260 1160 -260 1090 {}
N -230 -260 -280 -260 {}
N -230 480 -180 480 {}
N -220 -260 -230 -260 {}
N -220 1090 -150 1090 {}
N -220 1130 -220 1090 {}
N -220 1160 -190 1160 {}
N -180 -340 -130 -340 {}
N -180 -320 -180 -340 {}
N -180 -290 -180 -320 {}
N -180 -260 -150 -260 {}
N -180 -130 -180 -230 {}
N -180 -30 -180 -130 {}
N -180 0 -150 0 {}
N -180 30 -180 50 {}
N -180 50 -180 60 {}
N -180 120 -180 140 {}
N -180 140 -180 150 {}
N -150 1090 -110 1090 {}
N -150 1160 -150 1090 {}
N -110 1090 -40 1090 {}
N -110 1130 -110 1090 {}
N -110 1160 -80 1160 {}
N -70 -340 -40 -340 {}
N -40 -340 0 -340 {}
N -40 760 -40 830 {}
N -40 830 20 830 {}
N -40 1090 0 1090 {}
N -40 1160 -40 1090 {}
N -20 760 -40 760 {}
N 0 -460 0 -490 {}
N 0 -460 80 -460 {}
N 0 -430 0 -460 {}
N 0 -340 0 -370 {}
N 0 -340 0 -310 {}
N 0 -250 0 0 {}
N 0 0 240 0 {}
N 0 1090 70 1090 {}
N 0 1130 0 1090 {}
N 0 1160 30 1160 {}
N 20 790 20 830 {}
N 20 830 20 870 {}
N 20 830 80 830 {}
N 20 930 20 960 {}
N 20 960 120 960 {}
N 70 1090 110 1090 {}
N 70 1160 70 1090 {}
N 80 -460 160 -460 {}
N 80 830 150 830 {}
N 110 1090 180 1090 {}
N 110 1130 110 1090 {}
N 110 1160 140 1160 {}
N 120 960 120 980 {}
N 120 960 180 960 {}
N 150 760 210 760 {}
N 150 830 150 760 {}
N 160 -460 160 -430 {}
N 160 -370 160 -360 {}
N 160 -360 160 -340 {}
N 180 960 250 960 {}
N 180 1090 220 1090 {}
N 180 1160 180 1090 {}
N 220 1090 290 1090 {}
N 220 1130 220 1090 {}
N 220 1160 250 1160 {}
N 240 0 470 0 {}
N 250 790 250 830 {}
N 250 830 250 870 {}
N 250 960 250 930 {}
N 290 1090 330 1090 {}
N 290 1160 290 1090 {}
N 330 1090 400 1090 {}
N 330 1130 330 1090 {}
N 330 1160 360 1160 {}
N 340 -260 340 -240 {}
N 340 -240 340 -230 {}
N 340 -170 340 -160 {}
N 340 -160 340 -140 {}
N 370 -260 340 -260 {}
N 370 480 460 480 {}
N 370 490 370 480 {}
N 370 550 370 560 {}
N 370 560 410 560 {}
N 400 1090 440 1090 {}
N 400 1160 400 1090 {}
N 410 560 420 560 {}
N 430 -260 460 -260 {}
N 440 760 440 790 {}
N 440 1090 510 1090 {}
N 440 1130 440 1090 {}
N 440 1160 470 1160 {}
N 460 -290 460 -260 {}
N 460 450 460 480 {}
N 460 480 460 530 {}
N 460 480 510 480 {}
N 460 560 490 560 {}
N 460 760 440 760 {}
N 470 0 470 30 {}
N 470 0 520 0 {}
N 500 790 500 830 {}
N 500 830 500 870 {}
N 500 830 560 830 {}
N 510 -260 460 -260 {}
N 510 480 560 480 {}
N 510 1090 550 1090 {}
N 510 1160 510 1090 {}
N 520 -260 510 -260 {}
N 550 1130 550 1090 {}
N 550 1160 580 1160 {}
N 560 -340 610 -340 {}
N 560 -320 560 -340 {}
N 560 -290 560 -320 {}
N 560 -260 590 -260 {}
N 560 -130 560 -230 {}
N 560 -30 560 -130 {}
N 560 0 590 0 {}
N 560 30 560 50 {}
N 560 50 560 60 {}
N 560 120 560 140 {}
N 560 140 560 150 {}
N 560 830 610 830 {}
N 610 830 610 900 {}
N 610 900 690 900 {}
N 670 -340 700 -340 {}
N 700 -340 740 -340 {}
N 740 -460 740 -490 {}
N 740 -460 820 -460 {}
N 740 -430 740 -460 {}
N 740 -340 740 -370 {}
N 740 -340 740 -310 {}
N 740 -250 740 0 {}
N 740 0 1050 0 {}
N 820 -460 900 -460 {}
N 900 -460 900 -430 {}
N 900 -370 900 -360 {}
N 900 -360 900 -340 {}
