v {xschem version=3.4.7 file_version=1.2 written by erinf size --f 60e9 --zs 50 --stages 2}
G {}
K {}
V {}
S {}
E {}
T {lna: written by erinf size --f 60e9 --zs 50 --stages 2 from lna.toml} -720 -860 0 0 0.5 0.5 {}
T {Two cascode stages between 50 ohm GSG pads, the signal from RFIN on the left to RFOUT on the right, each stage's mirror below it and the bandgap below both.} -720 -820 0 0 0.3 0.3 {}
T {Lines are TopMetal2 (w, length). Each transistor's terminal meets its element through a connection K (stack and run, um). The LVS view shorts each line, via stack and connection and drops the labels of the nets they merge.} -720 -780 0 0 0.3 0.3 {}
C {devices/ipin.sym} -720 0 0 0 {name=p1 lab=RFIN}
C {devices/opin.sym} 1150 0 0 0 {name=p2 lab=RFOUT}
C {devices/iopin.sym} -720 -720 2 0 {name=p3 lab=VCC}
C {devices/iopin.sym} -720 -380 2 0 {name=p4 lab=GND}
C {sg13g2_pr/npn13G2.sym} -200 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=8 hide_texts=true}
C {sg13g2_pr/npn13G2.sym} -200 -320 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=8 hide_texts=true}
C {sg13g2_pr/npn13G2.sym} -300 560 0 0 {name=QR1 model=npn13G2 spiceprefix=X Nx=1 hide_texts=true}
C {sg13g2_pr/npn13G2.sym} 640 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=4 hide_texts=true}
C {sg13g2_pr/npn13G2.sym} 640 -320 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=4 hide_texts=true}
C {sg13g2_pr/npn13G2.sym} 540 560 0 0 {name=QR2 model=npn13G2 spiceprefix=X Nx=1 hide_texts=true}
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
C {sg13g2_pr/rppd.sym} -360 -380 0 0 {name=RCB1 w=0.5e-6 l=2e-6 model=rppd body=GND spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} -420 -320 1 0 {name=RD1 w=80e-6 l=0.5e-6 model=rppd body=GND spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 460 60 2 0 {name=RB2 w=0.5e-6 l=3.6e-6 model=rppd body=GND spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 470 520 0 0 {name=RBR2 w=0.5e-6 l=15.23e-6 model=rppd body=GND spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 480 -380 0 0 {name=RCB2 w=0.5e-6 l=2e-6 model=rppd body=GND spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 420 -320 1 0 {name=RD2 w=20e-6 l=0.5e-6 model=rppd body=GND spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} -290 880 0 0 {name=RBGP w=0.5e-6 l=22e-6 model=rppd body=GND spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} -680 900 0 0 {name=RBGA w=0.5e-6 l=420e-6 model=rppd body=GND spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} -390 880 0 0 {name=RBGB w=0.5e-6 l=378e-6 model=rppd body=GND spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 120 1010 0 0 {name=RBGT w=0.5e-6 l=20e-6 model=rppd body=GND spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 0 -640 0 0 {name=RF1 w=20e-6 l=0.5e-6 model=rppd body=GND spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 840 -640 0 0 {name=RF2 w=20e-6 l=0.5e-6 model=rppd body=GND spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} -460 -690 0 0 {name=RDAMP w=20e-6 l=0.78e-6 model=rppd body=GND spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} -180 510 0 0 {name=CM1 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 660 510 0 0 {name=CM2 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_rfcmim.sym} -610 -260 0 1 {name=CB1 model=cap_rfcmim w=16.7e-6 l=16.7e-6 wfeed=2e-6 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_rfcmim.sym} 230 -260 0 1 {name=CB2 model=cap_rfcmim w=16.7e-6 l=16.7e-6 wfeed=2e-6 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_rfcmim.sym} -620 0 1 1 {name=CIN model=cap_rfcmim w=10.8e-6 l=10.8e-6 wfeed=2e-6 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_rfcmim.sym} -520 180 0 1 {name=CS1 model=cap_rfcmim w=16.7e-6 l=16.7e-6 wfeed=2e-6 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_rfcmim.sym} 160 -520 0 0 {name=CDEC1 model=cap_rfcmim w=16.7e-6 l=16.7e-6 wfeed=2e-6 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_rfcmim.sym} 0 -400 0 0 {name=CIS model=cap_rfcmim w=14e-6 l=14e-6 wfeed=2e-6 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_rfcmim.sym} 1000 -520 0 0 {name=CDEC2 model=cap_rfcmim w=16.7e-6 l=16.7e-6 wfeed=2e-6 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_rfcmim.sym} 840 -400 0 0 {name=COUT model=cap_rfcmim w=7.4e-6 l=7.4e-6 wfeed=2e-6 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_rfcmim.sym} -660 -690 0 0 {name=CVCC model=cap_rfcmim w=36.5e-6 l=36.5e-6 wfeed=2e-6 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_rfcmim.sym} -460 -600 0 0 {name=CDAMP model=cap_rfcmim w=73e-6 l=73e-6 wfeed=2e-6 spiceprefix=X hide_texts=true}
C {tline.sym} -180 200 0 0 {name=TLE1 w=10e-6 length=207.4e-6 meander=1 gnd=GND model=tline spiceprefix=X lvs_ignore=short hide_texts=true}
C {tline.sym} 660 200 0 0 {name=TLE2 w=10e-6 length=59.2e-6 meander=0 gnd=GND model=tline spiceprefix=X lvs_ignore=short hide_texts=true}
C {tline.sym} -520 60 0 0 {name=TLS1 w=10e-6 length=274.7e-6 meander=1 gnd=GND model=tline spiceprefix=X lvs_ignore=short hide_texts=true}
C {tline.sym} -420 0 3 0 {name=TLB1 w=10e-6 length=124.3e-6 meander=0 gnd=GND model=tline spiceprefix=X lvs_ignore=short hide_texts=true}
C {tline.sym} -100 -460 3 0 {name=TLD1 w=10e-6 length=185.2e-6 meander=1 gnd=GND model=tline spiceprefix=X lvs_ignore=short hide_texts=true}
C {tline.sym} 0 -520 2 0 {name=TLC1 w=10e-6 length=202.8e-6 meander=1 gnd=GND model=tline spiceprefix=X lvs_ignore=short hide_texts=true}
C {tline.sym} 740 -460 3 0 {name=TLD2 w=10e-6 length=184.6e-6 meander=1 gnd=GND model=tline spiceprefix=X lvs_ignore=short hide_texts=true}
C {tline.sym} 840 -520 2 0 {name=TLC2 w=10e-6 length=213.1e-6 meander=1 gnd=GND model=tline spiceprefix=X lvs_ignore=short hide_texts=true}
C {gvia.sym} -610 -170 0 0 {name=VCB1 top=\\"Metal5\\" columns=17 rows=17 pitch=0.48e-6 spiceprefix=X lvs_ignore=short hide_texts=true}
C {gvia.sym} -180 290 0 0 {name=VE1 top=\\"TopMetal2\\" columns=5 rows=5 pitch=1.96e-6 spiceprefix=X lvs_ignore=short hide_texts=true}
C {gvia.sym} 230 -170 0 0 {name=VCB2 top=\\"Metal5\\" columns=17 rows=17 pitch=0.48e-6 spiceprefix=X lvs_ignore=short hide_texts=true}
C {gvia.sym} 660 290 0 0 {name=VE3 top=\\"TopMetal2\\" columns=5 rows=5 pitch=1.96e-6 spiceprefix=X lvs_ignore=short hide_texts=true}
C {gvia.sym} -520 270 0 0 {name=VCS1 top=\\"Metal5\\" columns=17 rows=17 pitch=0.48e-6 spiceprefix=X lvs_ignore=short hide_texts=true}
C {gvia.sym} 160 -430 0 0 {name=VCDEC1 top=\\"Metal5\\" columns=17 rows=17 pitch=0.48e-6 spiceprefix=X lvs_ignore=short hide_texts=true}
C {gvia.sym} 1000 -430 0 0 {name=VCDEC2 top=\\"Metal5\\" columns=17 rows=17 pitch=0.48e-6 spiceprefix=X lvs_ignore=short hide_texts=true}
C {gvia.sym} -660 -600 0 0 {name=VCVCC top=\\"Metal5\\" columns=17 rows=17 pitch=0.48e-6 spiceprefix=X lvs_ignore=short hide_texts=true}
C {gvia.sym} -460 -510 0 0 {name=VCDAMP top=\\"Metal5\\" columns=17 rows=17 pitch=0.48e-6 spiceprefix=X lvs_ignore=short hide_texts=true}
C {conn.sym} -180 110 0 0 {name=KQ1E bottom=\\"Metal2\\" top=\\"TopMetal2\\" metal=\\"TopMetal2\\" columns=7 rows=2 pitch=2.15e-6 w=4.05e-6 length=9.45e-6 gnd=GND spiceprefix=X lvs_ignore=short hide_texts=true}
C {conn.sym} -290 0 1 0 {name=KQ1B bottom=\\"Metal1\\" top=\\"TopMetal2\\" metal=\\"Metal1\\" columns=7 rows=2 pitch=2.165e-6 w=14.89e-6 length=5.95e-6 gnd=GND spiceprefix=X lvs_ignore=short hide_texts=true}
C {conn.sym} -180 -100 2 0 {name=KQ1C bottom=\\"Metal1\\" top=\\"Metal2\\" metal=\\"Metal2\\" columns=31 rows=4 pitch=0.48e-6 w=14.71e-6 length=2.705e-6 gnd=GND spiceprefix=X lvs_ignore=short hide_texts=true}
C {conn.sym} -180 -220 0 0 {name=KQ2E bottom=\\"Metal2\\" top=\\"Metal2\\" metal=\\"Metal2\\" columns=0 rows=0 pitch=0 w=14.8e-6 length=2.705e-6 gnd=GND spiceprefix=X lvs_ignore=short hide_texts=true}
C {conn.sym} -290 -320 1 0 {name=KQ2B bottom=\\"Metal1\\" top=\\"Metal1\\" metal=\\"Metal1\\" columns=0 rows=0 pitch=0 w=2.24e-6 length=11.45e-6 gnd=GND spiceprefix=X lvs_ignore=short hide_texts=true}
C {conn.sym} -180 -410 2 0 {name=KQ2C bottom=\\"Metal1\\" top=\\"TopMetal2\\" metal=\\"TopMetal2\\" columns=7 rows=2 pitch=2.15e-6 w=14.8e-6 length=2.025e-6 gnd=GND spiceprefix=X lvs_ignore=short hide_texts=true}
C {conn.sym} -520 -320 1 0 {name=KCB1 bottom=\\"Metal1\\" top=\\"TopMetal1\\" metal=\\"TopMetal1\\" columns=19 rows=4 pitch=0.855e-6 w=16.65e-6 length=1.91e-6 gnd=GND spiceprefix=X lvs_ignore=short hide_texts=true}
C {conn.sym} 660 110 0 0 {name=KQ3E bottom=\\"Metal2\\" top=\\"TopMetal2\\" metal=\\"TopMetal2\\" columns=3 rows=2 pitch=2.75e-6 w=4.65e-6 length=5.75e-6 gnd=GND spiceprefix=X lvs_ignore=short hide_texts=true}
C {conn.sym} 550 0 1 0 {name=KQ3B bottom=\\"Metal1\\" top=\\"Metal5\\" metal=\\"Metal1\\" columns=15 rows=8 pitch=0.51e-6 w=7.45e-6 length=4.665e-6 gnd=GND spiceprefix=X lvs_ignore=short hide_texts=true}
C {conn.sym} 660 -100 2 0 {name=KQ3C bottom=\\"Metal1\\" top=\\"Metal2\\" metal=\\"Metal2\\" columns=15 rows=4 pitch=0.505e-6 w=7.38e-6 length=2.685e-6 gnd=GND spiceprefix=X lvs_ignore=short hide_texts=true}
C {conn.sym} 660 -220 0 0 {name=KQ4E bottom=\\"Metal2\\" top=\\"Metal2\\" metal=\\"Metal2\\" columns=0 rows=0 pitch=0 w=7.4e-6 length=2.685e-6 gnd=GND spiceprefix=X lvs_ignore=short hide_texts=true}
C {conn.sym} 550 -320 1 0 {name=KQ4B bottom=\\"Metal1\\" top=\\"Metal1\\" metal=\\"Metal1\\" columns=0 rows=0 pitch=0 w=2.24e-6 length=7.75e-6 gnd=GND spiceprefix=X lvs_ignore=short hide_texts=true}
C {conn.sym} 660 -410 2 0 {name=KQ4C bottom=\\"Metal1\\" top=\\"TopMetal2\\" metal=\\"TopMetal2\\" columns=3 rows=2 pitch=2.75e-6 w=7.4e-6 length=2.325e-6 gnd=GND spiceprefix=X lvs_ignore=short hide_texts=true}
C {conn.sym} 320 -320 1 0 {name=KCB2 bottom=\\"Metal1\\" top=\\"TopMetal1\\" metal=\\"TopMetal1\\" columns=19 rows=4 pitch=0.855e-6 w=16.65e-6 length=1.91e-6 gnd=GND spiceprefix=X lvs_ignore=short hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 420 0 0 {name=MO1 model=sg13_lv_pmos w=85.82e-6 l=1e-6 ng=43 m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 420 0 0 {name=MO2 model=sg13_lv_pmos w=108.03e-6 l=1e-6 ng=54 m=1 spiceprefix=X hide_texts=true}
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
T {Q2} -164 -300 0 0 0.28 0.28 {}
T {Nx 8} -164 -283 0 0 0.24 0.24 {}
T {QR1} -264 580 0 0 0.28 0.28 {}
T {Nx 1} -264 597 0 0 0.24 0.24 {}
T {Q3} 676 20 0 0 0.28 0.28 {}
T {Nx 4} 676 37 0 0 0.24 0.24 {}
T {Q4} 676 -300 0 0 0.28 0.28 {}
T {Nx 4} 676 -283 0 0 0.24 0.24 {}
T {QR2} 576 580 0 0 0.28 0.28 {}
T {Nx 1} 576 597 0 0 0.24 0.24 {}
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
T {RCB1} -344 -402.5 0 0 0.28 0.28 {}
T {1.16 kohm} -344 -385.5 0 0 0.24 0.24 {}
T {0.5 x 2 um} -344 -371.5 0 0 0.24 0.24 {}
T {RD1} -420 -391 0 0 0.28 0.28 {hcenter=true}
T {2.5 ohm} -420 -374 0 0 0.24 0.24 {hcenter=true}
T {80 x 0.5 um} -420 -360 0 0 0.24 0.24 {hcenter=true}
T {RB2} 444 37.5 0 1 0.28 0.28 {}
T {1.97 kohm} 444 54.5 0 1 0.24 0.24 {}
T {0.5 x 3.6 um} 444 68.5 0 1 0.24 0.24 {}
T {RBR2} 454 497.5 0 1 0.28 0.28 {}
T {7.87 kohm} 454 514.5 0 1 0.24 0.24 {}
T {0.5 x 15.23 um} 454 528.5 0 1 0.24 0.24 {}
T {RCB2} 496 -402.5 0 0 0.28 0.28 {}
T {1.16 kohm} 496 -385.5 0 0 0.24 0.24 {}
T {0.5 x 2 um} 496 -371.5 0 0 0.24 0.24 {}
T {RD2} 420 -391 0 0 0.28 0.28 {hcenter=true}
T {10 ohm} 420 -374 0 0 0.24 0.24 {hcenter=true}
T {20 x 0.5 um} 420 -360 0 0 0.24 0.24 {hcenter=true}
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
T {RF1} -16 -662.5 0 1 0.28 0.28 {}
T {10 ohm} -16 -645.5 0 1 0.24 0.24 {}
T {20 x 0.5 um} -16 -631.5 0 1 0.24 0.24 {}
T {RF2} 824 -662.5 0 1 0.28 0.28 {}
T {10 ohm} 824 -645.5 0 1 0.24 0.24 {}
T {20 x 0.5 um} 824 -631.5 0 1 0.24 0.24 {}
T {RDAMP} -444 -712.5 0 0 0.28 0.28 {}
T {13.6 ohm} -444 -695.5 0 0 0.24 0.24 {}
T {20 x 0.78 um} -444 -681.5 0 0 0.24 0.24 {}
T {CM1} -164 487.5 0 0 0.28 0.28 {}
T {603 fF} -164 504.5 0 0 0.24 0.24 {}
T {20 x 20 um} -164 518.5 0 0 0.24 0.24 {}
T {CM2} 676 487.5 0 0 0.28 0.28 {}
T {603 fF} 676 504.5 0 0 0.24 0.24 {}
T {20 x 20 um} 676 518.5 0 0 0.24 0.24 {}
T {CB1} -626 -282.5 0 1 0.28 0.28 {}
T {421 fF} -626 -265.5 0 1 0.24 0.24 {}
T {16.7 x 16.7 um} -626 -251.5 0 1 0.24 0.24 {}
T {CB2} 214 -282.5 0 1 0.28 0.28 {}
T {421 fF} 214 -265.5 0 1 0.24 0.24 {}
T {16.7 x 16.7 um} 214 -251.5 0 1 0.24 0.24 {}
T {CIN} -620 -51 0 0 0.28 0.28 {hcenter=true}
T {177 fF} -620 -34 0 0 0.24 0.24 {hcenter=true}
T {10.8 x 10.8 um} -620 -20 0 0 0.24 0.24 {hcenter=true}
T {CS1} -536 157.5 0 1 0.28 0.28 {}
T {421 fF} -536 174.5 0 1 0.24 0.24 {}
T {16.7 x 16.7 um} -536 188.5 0 1 0.24 0.24 {}
T {CDEC1} 176 -542.5 0 0 0.28 0.28 {}
T {421 fF} 176 -525.5 0 0 0.24 0.24 {}
T {16.7 x 16.7 um} 176 -511.5 0 0 0.24 0.24 {}
T {CIS} 16 -422.5 0 0 0.28 0.28 {}
T {296 fF} 16 -405.5 0 0 0.24 0.24 {}
T {14 x 14 um} 16 -391.5 0 0 0.24 0.24 {}
T {CDEC2} 1016 -542.5 0 0 0.28 0.28 {}
T {421 fF} 1016 -525.5 0 0 0.24 0.24 {}
T {16.7 x 16.7 um} 1016 -511.5 0 0 0.24 0.24 {}
T {COUT} 856 -422.5 0 0 0.28 0.28 {}
T {83.3 fF} 856 -405.5 0 0 0.24 0.24 {}
T {7.4 x 7.4 um} 856 -391.5 0 0 0.24 0.24 {}
T {CVCC} -644 -712.5 0 0 0.28 0.28 {}
T {2 pF} -644 -695.5 0 0 0.24 0.24 {}
T {36.5 x 36.5 um} -644 -681.5 0 0 0.24 0.24 {}
T {CDAMP} -444 -622.5 0 0 0.28 0.28 {}
T {8.01 pF} -444 -605.5 0 0 0.24 0.24 {}
T {73 x 73 um} -444 -591.5 0 0 0.24 0.24 {}
T {TLE1} -164 177.5 0 0 0.28 0.28 {}
T {w 10 um} -164 194.5 0 0 0.24 0.24 {}
T {l 207.4 um, meander} -164 208.5 0 0 0.24 0.24 {}
T {TLE2} 676 177.5 0 0 0.28 0.28 {}
T {w 10 um} 676 194.5 0 0 0.24 0.24 {}
T {l 59.2 um} 676 208.5 0 0 0.24 0.24 {}
T {TLS1} -536 37.5 0 1 0.28 0.28 {}
T {w 10 um} -536 54.5 0 1 0.24 0.24 {}
T {l 274.7 um, meander} -536 68.5 0 1 0.24 0.24 {}
T {TLB1} -420 26 0 0 0.28 0.28 {hcenter=true}
T {w 10 um} -420 43 0 0 0.24 0.24 {hcenter=true}
T {l 124.3 um} -420 57 0 0 0.24 0.24 {hcenter=true}
T {TLD1} -100 -531 0 0 0.28 0.28 {hcenter=true}
T {w 10 um} -100 -514 0 0 0.24 0.24 {hcenter=true}
T {l 185.2 um, meander} -100 -500 0 0 0.24 0.24 {hcenter=true}
T {TLC1} 16 -542.5 0 0 0.28 0.28 {}
T {w 10 um} 16 -525.5 0 0 0.24 0.24 {}
T {l 202.8 um, meander} 16 -511.5 0 0 0.24 0.24 {}
T {TLD2} 740 -531 0 0 0.28 0.28 {hcenter=true}
T {w 10 um} 740 -514 0 0 0.24 0.24 {hcenter=true}
T {l 184.6 um, meander} 740 -500 0 0 0.24 0.24 {hcenter=true}
T {TLC2} 856 -542.5 0 0 0.28 0.28 {}
T {w 10 um} 856 -525.5 0 0 0.24 0.24 {}
T {l 213.1 um, meander} 856 -511.5 0 0 0.24 0.24 {}
T {VCB1} -626 -192.5 0 1 0.28 0.28 {}
T {Metal5 to Metal1} -626 -175.5 0 1 0.24 0.24 {}
T {17 x 17 at 0.48 um} -626 -161.5 0 1 0.24 0.24 {}
T {VE1} -164 267.5 0 0 0.28 0.28 {}
T {TopMetal2 to Metal1} -164 284.5 0 0 0.24 0.24 {}
T {5 x 5 at 1.96 um} -164 298.5 0 0 0.24 0.24 {}
T {VCB2} 214 -192.5 0 1 0.28 0.28 {}
T {Metal5 to Metal1} 214 -175.5 0 1 0.24 0.24 {}
T {17 x 17 at 0.48 um} 214 -161.5 0 1 0.24 0.24 {}
T {VE3} 676 267.5 0 0 0.28 0.28 {}
T {TopMetal2 to Metal1} 676 284.5 0 0 0.24 0.24 {}
T {5 x 5 at 1.96 um} 676 298.5 0 0 0.24 0.24 {}
T {VCS1} -536 247.5 0 1 0.28 0.28 {}
T {Metal5 to Metal1} -536 264.5 0 1 0.24 0.24 {}
T {17 x 17 at 0.48 um} -536 278.5 0 1 0.24 0.24 {}
T {VCDEC1} 176 -452.5 0 0 0.28 0.28 {}
T {Metal5 to Metal1} 176 -435.5 0 0 0.24 0.24 {}
T {17 x 17 at 0.48 um} 176 -421.5 0 0 0.24 0.24 {}
T {VCDEC2} 1016 -452.5 0 0 0.28 0.28 {}
T {Metal5 to Metal1} 1016 -435.5 0 0 0.24 0.24 {}
T {17 x 17 at 0.48 um} 1016 -421.5 0 0 0.24 0.24 {}
T {VCVCC} -644 -622.5 0 0 0.28 0.28 {}
T {Metal5 to Metal1} -644 -605.5 0 0 0.24 0.24 {}
T {17 x 17 at 0.48 um} -644 -591.5 0 0 0.24 0.24 {}
T {VCDAMP} -444 -532.5 0 0 0.28 0.28 {}
T {Metal5 to Metal1} -444 -515.5 0 0 0.24 0.24 {}
T {17 x 17 at 0.48 um} -444 -501.5 0 0 0.24 0.24 {}
T {KQ1E} -164 87.5 0 0 0.28 0.28 {}
T {M2 to TM2, 7 x 2} -164 104.5 0 0 0.24 0.24 {}
T {run TM2 4.05 x 9.45 um} -164 118.5 0 0 0.24 0.24 {}
T {KQ1B} -290 -71 0 0 0.28 0.28 {hcenter=true}
T {M1 to TM2, 7 x 2} -290 -54 0 0 0.24 0.24 {hcenter=true}
T {run M1 14.89 x 5.95 um} -290 -40 0 0 0.24 0.24 {hcenter=true}
T {KQ1C} -164 -122.5 0 0 0.28 0.28 {}
T {M1 to M2, 31 x 4} -164 -105.5 0 0 0.24 0.24 {}
T {run M2 14.71 x 2.705 um} -164 -91.5 0 0 0.24 0.24 {}
T {KQ2E} -164 -242.5 0 0 0.28 0.28 {}
T {no stack} -164 -225.5 0 0 0.24 0.24 {}
T {run M2 14.8 x 2.705 um} -164 -211.5 0 0 0.24 0.24 {}
T {KQ2B} -290 -294 0 0 0.28 0.28 {hcenter=true}
T {no stack} -290 -277 0 0 0.24 0.24 {hcenter=true}
T {run M1 2.24 x 11.45 um} -290 -263 0 0 0.24 0.24 {hcenter=true}
T {KQ2C} -164 -432.5 0 0 0.28 0.28 {}
T {M1 to TM2, 7 x 2} -164 -415.5 0 0 0.24 0.24 {}
T {run TM2 14.8 x 2.025 um} -164 -401.5 0 0 0.24 0.24 {}
T {KCB1} -520 -294 0 0 0.28 0.28 {hcenter=true}
T {M1 to TM1, 19 x 4} -520 -277 0 0 0.24 0.24 {hcenter=true}
T {run TM1 16.65 x 1.91 um} -520 -263 0 0 0.24 0.24 {hcenter=true}
T {KQ3E} 676 87.5 0 0 0.28 0.28 {}
T {M2 to TM2, 3 x 2} 676 104.5 0 0 0.24 0.24 {}
T {run TM2 4.65 x 5.75 um} 676 118.5 0 0 0.24 0.24 {}
T {KQ3B} 550 -71 0 0 0.28 0.28 {hcenter=true}
T {M1 to M5, 15 x 8} 550 -54 0 0 0.24 0.24 {hcenter=true}
T {run M1 7.45 x 4.665 um} 550 -40 0 0 0.24 0.24 {hcenter=true}
T {KQ3C} 676 -122.5 0 0 0.28 0.28 {}
T {M1 to M2, 15 x 4} 676 -105.5 0 0 0.24 0.24 {}
T {run M2 7.38 x 2.685 um} 676 -91.5 0 0 0.24 0.24 {}
T {KQ4E} 676 -242.5 0 0 0.28 0.28 {}
T {no stack} 676 -225.5 0 0 0.24 0.24 {}
T {run M2 7.4 x 2.685 um} 676 -211.5 0 0 0.24 0.24 {}
T {KQ4B} 550 -294 0 0 0.28 0.28 {hcenter=true}
T {no stack} 550 -277 0 0 0.24 0.24 {hcenter=true}
T {run M1 2.24 x 7.75 um} 550 -263 0 0 0.24 0.24 {hcenter=true}
T {KQ4C} 676 -432.5 0 0 0.28 0.28 {}
T {M1 to TM2, 3 x 2} 676 -415.5 0 0 0.24 0.24 {}
T {run TM2 7.4 x 2.325 um} 676 -401.5 0 0 0.24 0.24 {}
T {KCB2} 320 -294 0 0 0.28 0.28 {hcenter=true}
T {M1 to TM1, 19 x 4} 320 -277 0 0 0.24 0.24 {hcenter=true}
T {run TM1 16.65 x 1.91 um} 320 -263 0 0 0.24 0.24 {hcenter=true}
T {MO1} -264 440 0 0 0.28 0.28 {}
T {lv pmos 85.82 / 1 um, ng 43} -264 457 0 0 0.24 0.24 {}
T {MO2} 576 440 0 0 0.28 0.28 {}
T {lv pmos 108.03 / 1 um, ng 54} 576 457 0 0 0.24 0.24 {}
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
C {ground.sym} -690 -690 0 0 {name=l1 lab=GND}
C {ground.sym} -660 -570 0 0 {name=l2 lab=GND}
C {ground.sym} -490 -600 0 0 {name=l3 lab=GND}
C {ground.sym} -460 -480 0 0 {name=l4 lab=GND}
C {ground.sym} -680 -380 0 0 {name=l5 lab=GND}
C {ground.sym} -620 30 0 0 {name=l6 lab=GND}
C {devices/lab_pin.sym} -410 120 0 1 {name=l7 lab=M1 text_size_0=0.27}
C {ground.sym} -490 180 0 0 {name=l8 lab=GND}
C {ground.sym} -520 300 0 0 {name=l9 lab=GND}
C {ground.sym} -150 0 0 0 {name=l10 lab=GND}
C {ground.sym} -150 -320 0 0 {name=l11 lab=GND}
C {ground.sym} -180 320 0 0 {name=l12 lab=GND}
C {supply.sym} -360 -410 0 0 {name=l13 lab=VCC}
C {ground.sym} -580 -260 0 0 {name=l14 lab=GND}
C {ground.sym} -610 -140 0 0 {name=l15 lab=GND}
C {supply.sym} 0 -670 0 0 {name=l16 lab=VCC}
C {ground.sym} 130 -520 0 0 {name=l17 lab=GND}
C {ground.sym} 160 -400 0 0 {name=l18 lab=GND}
C {ground.sym} -30 -400 0 0 {name=l19 lab=GND}
C {ground.sym} 690 0 0 0 {name=l20 lab=GND}
C {ground.sym} 690 -320 0 0 {name=l21 lab=GND}
C {ground.sym} 660 320 0 0 {name=l22 lab=GND}
C {supply.sym} 480 -410 0 0 {name=l23 lab=VCC}
C {ground.sym} 260 -260 0 0 {name=l24 lab=GND}
C {ground.sym} 230 -140 0 0 {name=l25 lab=GND}
C {devices/lab_pin.sym} 460 90 0 1 {name=l26 lab=M2 text_size_0=0.27}
C {supply.sym} 840 -670 0 0 {name=l27 lab=VCC}
C {ground.sym} 970 -520 0 0 {name=l28 lab=GND}
C {ground.sym} 1000 -400 0 0 {name=l29 lab=GND}
C {ground.sym} 810 -400 0 0 {name=l30 lab=GND}
C {supply.sym} -280 390 0 0 {name=l31 lab=VCC}
C {devices/lab_pin.sym} -320 420 0 0 {name=l32 lab=BGG text_size_0=0.27}
C {devices/lab_pin.sym} -280 420 0 1 {name=l33 lab=VCC text_size_0=0.27}
C {ground.sym} -280 590 0 0 {name=l34 lab=GND}
C {ground.sym} -250 560 0 0 {name=l35 lab=GND}
C {ground.sym} -180 540 0 0 {name=l36 lab=GND}
C {supply.sym} 560 390 0 0 {name=l37 lab=VCC}
C {devices/lab_pin.sym} 520 420 0 0 {name=l38 lab=BGG text_size_0=0.27}
C {devices/lab_pin.sym} 560 420 0 1 {name=l39 lab=VCC text_size_0=0.27}
C {ground.sym} 560 590 0 0 {name=l40 lab=GND}
C {ground.sym} 590 560 0 0 {name=l41 lab=GND}
C {ground.sym} 660 540 0 0 {name=l42 lab=GND}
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
C {devices/lab_pin.sym} -360 0 0 0 {name=l87 lab=B1 text_size_0=0.27}
C {devices/lab_pin.sym} 230 0 0 0 {name=l88 lab=B3 text_size_0=0.27}
C {devices/lab_pin.sym} -600 880 0 1 {name=l89 lab=BGA text_size_0=0.27}
C {devices/lab_pin.sym} -330 820 0 0 {name=l90 lab=BGB text_size_0=0.27}
C {devices/lab_pin.sym} 250 830 0 1 {name=l91 lab=BGG text_size_0=0.27}
C {devices/lab_pin.sym} 80 830 0 0 {name=l92 lab=BGL text_size_0=0.27}
C {devices/lab_pin.sym} -290 1030 0 0 {name=l93 lab=BGQ text_size_0=0.27}
C {devices/lab_pin.sym} 560 830 0 0 {name=l94 lab=BGS text_size_0=0.27}
C {devices/lab_pin.sym} 180 960 0 0 {name=l95 lab=BGT text_size_0=0.27}
C {devices/lab_pin.sym} -330 560 0 0 {name=l96 lab=BR1 text_size_0=0.27}
C {devices/lab_pin.sym} 510 560 0 0 {name=l97 lab=BR2 text_size_0=0.27}
C {devices/lab_pin.sym} -180 -160 0 0 {name=l98 lab=C1 text_size_0=0.27}
C {devices/lab_pin.sym} -160 -460 0 0 {name=l99 lab=C2 text_size_0=0.27}
C {devices/lab_pin.sym} 660 -160 0 0 {name=l100 lab=C3 text_size_0=0.27}
C {devices/lab_pin.sym} 680 -460 0 0 {name=l101 lab=C4 text_size_0=0.27}
C {devices/lab_pin.sym} -610 -220 0 1 {name=l102 lab=CB1G lvs_ignore=open text_size_0=0.27}
C {devices/lab_pin.sym} 230 -220 0 1 {name=l103 lab=CB2G lvs_ignore=open text_size_0=0.27}
C {devices/lab_pin.sym} -460 -560 0 1 {name=l104 lab=CDAMPG lvs_ignore=open text_size_0=0.27}
C {devices/lab_pin.sym} 160 -480 0 1 {name=l105 lab=CDEC1G lvs_ignore=open text_size_0=0.27}
C {devices/lab_pin.sym} 1000 -480 0 1 {name=l106 lab=CDEC2G lvs_ignore=open text_size_0=0.27}
C {devices/lab_pin.sym} -520 220 0 1 {name=l107 lab=CS1G lvs_ignore=open text_size_0=0.27}
C {devices/lab_pin.sym} -660 -640 0 1 {name=l108 lab=CVCCG lvs_ignore=open text_size_0=0.27}
C {devices/lab_pin.sym} -180 155 0 0 {name=l109 lab=E1 lvs_ignore=open text_size_0=0.27}
C {devices/lab_pin.sym} -180 240 0 1 {name=l110 lab=E1V lvs_ignore=open text_size_0=0.27}
C {devices/lab_pin.sym} 660 155 0 0 {name=l111 lab=E3 lvs_ignore=open text_size_0=0.27}
C {devices/lab_pin.sym} 660 240 0 1 {name=l112 lab=E3V lvs_ignore=open text_size_0=0.27}
C {devices/lab_pin.sym} -230 480 0 1 {name=l113 lab=M1 text_size_0=0.27}
C {devices/lab_pin.sym} 610 480 0 1 {name=l114 lab=M2 text_size_0=0.27}
C {devices/lab_pin.sym} -480 0 0 0 {name=l115 lab=N1 lvs_ignore=open text_size_0=0.27}
C {devices/lab_pin.sym} -40 -460 0 0 {name=l116 lab=N2 lvs_ignore=open text_size_0=0.27}
C {devices/lab_pin.sym} 800 -460 0 0 {name=l117 lab=N3 lvs_ignore=open text_size_0=0.27}
C {devices/lab_pin.sym} -520 100 0 1 {name=l118 lab=NS1 lvs_ignore=open text_size_0=0.27}
C {devices/lab_pin.sym} -240 0 0 0 {name=l119 lab=Q1B lvs_ignore=open text_size_0=0.27}
C {devices/lab_pin.sym} -180 -50 0 0 {name=l120 lab=Q1C lvs_ignore=open text_size_0=0.27}
C {devices/lab_pin.sym} -180 55 0 0 {name=l121 lab=Q1E lvs_ignore=open text_size_0=0.27}
C {devices/lab_pin.sym} -240 -320 0 0 {name=l122 lab=Q2B lvs_ignore=open text_size_0=0.27}
C {devices/lab_pin.sym} -180 -365 0 0 {name=l123 lab=Q2C lvs_ignore=open text_size_0=0.27}
C {devices/lab_pin.sym} -180 -270 0 0 {name=l124 lab=Q2E lvs_ignore=open text_size_0=0.27}
C {devices/lab_pin.sym} 600 0 0 0 {name=l125 lab=Q3B lvs_ignore=open text_size_0=0.27}
C {devices/lab_pin.sym} 660 -50 0 0 {name=l126 lab=Q3C lvs_ignore=open text_size_0=0.27}
C {devices/lab_pin.sym} 660 55 0 0 {name=l127 lab=Q3E lvs_ignore=open text_size_0=0.27}
C {devices/lab_pin.sym} 600 -320 0 0 {name=l128 lab=Q4B lvs_ignore=open text_size_0=0.27}
C {devices/lab_pin.sym} 660 -365 0 0 {name=l129 lab=Q4C lvs_ignore=open text_size_0=0.27}
C {devices/lab_pin.sym} 660 -270 0 0 {name=l130 lab=Q4E lvs_ignore=open text_size_0=0.27}
C {devices/lab_pin.sym} -470 -320 0 0 {name=l131 lab=RD1N lvs_ignore=open text_size_0=0.27}
C {devices/lab_pin.sym} 370 -320 0 0 {name=l132 lab=RD2N lvs_ignore=open text_size_0=0.27}
C {devices/lab_pin.sym} -340 -320 0 0 {name=l133 lab=VB2 text_size_0=0.27}
C {devices/lab_pin.sym} -610 -300 0 0 {name=l134 lab=VB2D text_size_0=0.27}
C {devices/lab_pin.sym} 500 -320 0 0 {name=l135 lab=VB4 text_size_0=0.27}
C {devices/lab_pin.sym} 230 -300 0 0 {name=l136 lab=VB4D text_size_0=0.27}
C {devices/lab_pin.sym} 80 -580 0 0 {name=l137 lab=VD1 lvs_ignore=open text_size_0=0.27}
C {devices/lab_pin.sym} 920 -580 0 0 {name=l138 lab=VD2 lvs_ignore=open text_size_0=0.27}
C {devices/lab_pin.sym} -460 -640 0 1 {name=l139 lab=VDAMP text_size_0=0.27}
N -720 -720 -660 -720 {}
N -720 -380 -680 -380 {}
N -720 0 -650 0 {}
N -680 830 -600 830 {}
N -680 870 -680 830 {}
N -660 -720 -460 -720 {}
N -660 -660 -660 -640 {}
N -660 -640 -660 -630 {}
N -610 -320 -610 -300 {}
N -610 -300 -610 -290 {}
N -610 -230 -610 -220 {}
N -610 -220 -610 -200 {}
N -600 830 -540 830 {}
N -600 880 -600 830 {}
N -600 920 -600 880 {}
N -590 0 -520 0 {}
N -580 920 -600 920 {}
N -550 -320 -610 -320 {}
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
N -480 0 -450 0 {}
N -470 -320 -490 -320 {}
N -460 -660 -460 -640 {}
N -460 -640 -460 -630 {}
N -460 -570 -460 -560 {}
N -460 -560 -460 -540 {}
N -450 -320 -470 -320 {}
N -390 -320 -360 -320 {}
N -390 0 -360 0 {}
N -390 820 -390 850 {}
N -370 480 -280 480 {}
N -370 490 -370 480 {}
N -370 550 -370 560 {}
N -370 560 -330 560 {}
N -360 -350 -360 -320 {}
N -360 0 -320 0 {}
N -340 -320 -360 -320 {}
N -330 560 -320 560 {}
N -330 820 -390 820 {}
N -320 -320 -340 -320 {}
N -290 790 -290 820 {}
N -290 820 -330 820 {}
N -290 820 -290 850 {}
N -290 910 -290 1030 {}
N -290 1030 -290 1090 {}
N -290 1090 -260 1090 {}
N -280 450 -280 480 {}
N -280 480 -280 530 {}
N -280 480 -230 480 {}
N -280 560 -250 560 {}
N -260 1090 -220 1090 {}
N -260 1160 -260 1090 {}
N -240 -320 -260 -320 {}
N -240 0 -260 0 {}
N -230 480 -180 480 {}
N -220 -320 -240 -320 {}
N -220 0 -240 0 {}
N -220 1090 -150 1090 {}
N -220 1130 -220 1090 {}
N -220 1160 -190 1160 {}
N -180 -460 -160 -460 {}
N -180 -440 -180 -460 {}
N -180 -365 -180 -380 {}
N -180 -350 -180 -365 {}
N -180 -320 -150 -320 {}
N -180 -270 -180 -290 {}
N -180 -250 -180 -270 {}
N -180 -160 -180 -190 {}
N -180 -130 -180 -160 {}
N -180 -50 -180 -70 {}
N -180 -30 -180 -50 {}
N -180 0 -150 0 {}
N -180 30 -180 55 {}
N -180 55 -180 80 {}
N -180 140 -180 155 {}
N -180 155 -180 170 {}
N -180 230 -180 240 {}
N -180 240 -180 260 {}
N -160 -460 -130 -460 {}
N -150 1090 -110 1090 {}
N -150 1160 -150 1090 {}
N -110 1090 -40 1090 {}
N -110 1130 -110 1090 {}
N -110 1160 -80 1160 {}
N -70 -460 -40 -460 {}
N -40 -460 0 -460 {}
N -40 760 -40 830 {}
N -40 830 20 830 {}
N -40 1090 0 1090 {}
N -40 1160 -40 1090 {}
N -20 760 -40 760 {}
N 0 -580 0 -610 {}
N 0 -580 80 -580 {}
N 0 -550 0 -580 {}
N 0 -460 0 -490 {}
N 0 -460 0 -430 {}
N 0 -370 0 0 {}
N 0 0 230 0 {}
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
N 80 -580 160 -580 {}
N 80 830 150 830 {}
N 110 1090 180 1090 {}
N 110 1130 110 1090 {}
N 110 1160 140 1160 {}
N 120 960 120 980 {}
N 120 960 180 960 {}
N 150 760 210 760 {}
N 150 830 150 760 {}
N 160 -580 160 -550 {}
N 160 -490 160 -480 {}
N 160 -480 160 -460 {}
N 180 960 250 960 {}
N 180 1090 220 1090 {}
N 180 1160 180 1090 {}
N 220 1090 290 1090 {}
N 220 1130 220 1090 {}
N 220 1160 250 1160 {}
N 230 -320 230 -300 {}
N 230 -300 230 -290 {}
N 230 -230 230 -220 {}
N 230 -220 230 -200 {}
N 230 0 460 0 {}
N 250 790 250 830 {}
N 250 830 250 870 {}
N 250 960 250 930 {}
N 290 -320 230 -320 {}
N 290 1090 330 1090 {}
N 290 1160 290 1090 {}
N 330 1090 400 1090 {}
N 330 1130 330 1090 {}
N 330 1160 360 1160 {}
N 370 -320 350 -320 {}
N 390 -320 370 -320 {}
N 400 1090 440 1090 {}
N 400 1160 400 1090 {}
N 440 760 440 790 {}
N 440 1090 510 1090 {}
N 440 1130 440 1090 {}
N 440 1160 470 1160 {}
N 450 -320 480 -320 {}
N 460 0 460 30 {}
N 460 0 520 0 {}
N 460 760 440 760 {}
N 470 480 560 480 {}
N 470 490 470 480 {}
N 470 550 470 560 {}
N 470 560 510 560 {}
N 480 -350 480 -320 {}
N 500 -320 480 -320 {}
N 500 790 500 830 {}
N 500 830 500 870 {}
N 500 830 560 830 {}
N 510 560 520 560 {}
N 510 1090 550 1090 {}
N 510 1160 510 1090 {}
N 520 -320 500 -320 {}
N 550 1130 550 1090 {}
N 550 1160 580 1160 {}
N 560 450 560 480 {}
N 560 480 560 530 {}
N 560 480 610 480 {}
N 560 560 590 560 {}
N 560 830 610 830 {}
N 600 -320 580 -320 {}
N 600 0 580 0 {}
N 610 480 660 480 {}
N 610 830 610 900 {}
N 610 900 690 900 {}
N 620 -320 600 -320 {}
N 620 0 600 0 {}
N 660 -460 680 -460 {}
N 660 -440 660 -460 {}
N 660 -365 660 -380 {}
N 660 -350 660 -365 {}
N 660 -320 690 -320 {}
N 660 -270 660 -290 {}
N 660 -250 660 -270 {}
N 660 -160 660 -190 {}
N 660 -130 660 -160 {}
N 660 -50 660 -70 {}
N 660 -30 660 -50 {}
N 660 0 690 0 {}
N 660 30 660 55 {}
N 660 55 660 80 {}
N 660 140 660 155 {}
N 660 155 660 170 {}
N 660 230 660 240 {}
N 660 240 660 260 {}
N 680 -460 710 -460 {}
N 770 -460 800 -460 {}
N 800 -460 840 -460 {}
N 840 -580 840 -610 {}
N 840 -580 920 -580 {}
N 840 -550 840 -580 {}
N 840 -460 840 -490 {}
N 840 -460 840 -430 {}
N 840 -370 840 0 {}
N 840 0 1150 0 {}
N 920 -580 1000 -580 {}
N 1000 -580 1000 -550 {}
N 1000 -490 1000 -480 {}
N 1000 -480 1000 -460 {}
