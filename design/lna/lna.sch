v {xschem version=3.4.7 file_version=1.2 written by erinf size --f 60e9 --zs 50 --stages 2}
G {}
K {}
V {}
S {}
E {}
T {lna: written by erinf size --f 60e9 --zs 50 --stages 2 from lna.toml} -720 -960 0 0 0.5 0.5 {}
T {Two cascode stages between 50 ohm GSG pads, the signal from RFIN on the left to RFOUT on the right, each stage's mirror below it and the bandgap below both.} -720 -920 0 0 0.3 0.3 {}
T {Lines are TopMetal2 (w, length). Each transistor's terminal meets its element through a connection K (stack and run, um). The LVS view shorts each line, via stack and connection and drops the labels of the nets they merge.} -720 -880 0 0 0.3 0.3 {}
C {devices/ipin.sym} -720 0 0 0 {name=p1 lab=RFIN}
C {devices/opin.sym} 1150 0 0 0 {name=p2 lab=RFOUT}
C {devices/iopin.sym} -720 -820 2 0 {name=p3 lab=VCC}
C {devices/iopin.sym} -720 -380 2 0 {name=p4 lab=GND}
C {sg13g2_pr/npn13G2.sym} -200 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=8 hide_texts=true}
C {sg13g2_pr/npn13G2.sym} -200 -420 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=8 hide_texts=true}
C {sg13g2_pr/npn13G2.sym} -300 560 0 0 {name=QR1 model=npn13G2 spiceprefix=X Nx=1 hide_texts=true}
C {sg13g2_pr/npn13G2.sym} 640 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=4 hide_texts=true}
C {sg13g2_pr/npn13G2.sym} 640 -420 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=4 hide_texts=true}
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
C {sg13g2_pr/rppd.sym} -360 -480 0 0 {name=RCB1 w=0.5e-6 l=2e-6 model=rppd body=GND spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} -420 -420 1 0 {name=RD1 w=80e-6 l=0.5e-6 model=rppd body=GND spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} -360 -340 0 0 {name=RH1 w=30e-6 l=0.5e-6 model=rppd body=GND spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 460 60 2 0 {name=RB2 w=0.5e-6 l=3.6e-6 model=rppd body=GND spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 470 520 0 0 {name=RBR2 w=0.5e-6 l=15.23e-6 model=rppd body=GND spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 480 -480 0 0 {name=RCB2 w=0.5e-6 l=2e-6 model=rppd body=GND spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 420 -420 1 0 {name=RD2 w=20e-6 l=0.5e-6 model=rppd body=GND spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 480 -340 0 0 {name=RH2 w=30e-6 l=0.5e-6 model=rppd body=GND spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} -290 880 0 0 {name=RBGP w=0.5e-6 l=22e-6 model=rppd body=GND spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} -680 900 0 0 {name=RBGA w=0.5e-6 l=420e-6 model=rppd body=GND spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} -390 880 0 0 {name=RBGB w=0.5e-6 l=378e-6 model=rppd body=GND spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 120 1010 0 0 {name=RBGT w=0.5e-6 l=20e-6 model=rppd body=GND spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 0 -740 0 0 {name=RF1 w=20e-6 l=0.5e-6 model=rppd body=GND spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 840 -740 0 0 {name=RF2 w=20e-6 l=0.5e-6 model=rppd body=GND spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} -460 -790 0 0 {name=RDAMP w=20e-6 l=0.78e-6 model=rppd body=GND spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} -180 510 0 0 {name=CM1 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 660 510 0 0 {name=CM2 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_rfcmim.sym} -610 -360 0 1 {name=CB1 model=cap_rfcmim w=16.7e-6 l=16.7e-6 wfeed=2e-6 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_rfcmim.sym} -360 -180 0 0 {name=CH1 model=cap_rfcmim w=8.2e-6 l=8.2e-6 wfeed=2e-6 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_rfcmim.sym} 230 -360 0 1 {name=CB2 model=cap_rfcmim w=16.7e-6 l=16.7e-6 wfeed=2e-6 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_rfcmim.sym} 480 -180 0 0 {name=CH2 model=cap_rfcmim w=8.2e-6 l=8.2e-6 wfeed=2e-6 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_rfcmim.sym} -620 0 1 1 {name=CIN model=cap_rfcmim w=14e-6 l=14e-6 wfeed=2e-6 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_rfcmim.sym} -520 180 0 1 {name=CS1 model=cap_rfcmim w=16.7e-6 l=16.7e-6 wfeed=2e-6 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_rfcmim.sym} 160 -620 0 0 {name=CDEC1 model=cap_rfcmim w=16.7e-6 l=16.7e-6 wfeed=2e-6 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_rfcmim.sym} 0 -500 0 0 {name=CIS model=cap_rfcmim w=14e-6 l=14e-6 wfeed=2e-6 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_rfcmim.sym} 1000 -620 0 0 {name=CDEC2 model=cap_rfcmim w=16.7e-6 l=16.7e-6 wfeed=2e-6 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_rfcmim.sym} 840 -500 0 0 {name=COUT model=cap_rfcmim w=7.3e-6 l=7.3e-6 wfeed=2e-6 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_rfcmim.sym} -660 -790 0 0 {name=CVCC model=cap_rfcmim w=36.5e-6 l=36.5e-6 wfeed=2e-6 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_rfcmim.sym} -460 -700 0 0 {name=CDAMP model=cap_rfcmim w=73e-6 l=73e-6 wfeed=2e-6 spiceprefix=X hide_texts=true}
C {tline.sym} -180 200 0 0 {name=TLE1 w=10e-6 length=111.3e-6 meander=0 gnd=GND model=tline spiceprefix=X lvs_ignore=short hide_texts=true}
C {tline.sym} 660 200 0 0 {name=TLE2 w=10e-6 length=59.2e-6 meander=0 gnd=GND model=tline spiceprefix=X lvs_ignore=short hide_texts=true}
C {tline.sym} -520 60 0 0 {name=TLS1 w=10e-6 length=281.8e-6 meander=1 gnd=GND model=tline spiceprefix=X lvs_ignore=short hide_texts=true}
C {tline.sym} -420 0 3 0 {name=TLB1 w=10e-6 length=104.8e-6 meander=0 gnd=GND model=tline spiceprefix=X lvs_ignore=short hide_texts=true}
C {tline.sym} -100 -560 3 0 {name=TLD1 w=10e-6 length=195.2e-6 meander=1 gnd=GND model=tline spiceprefix=X lvs_ignore=short hide_texts=true}
C {tline.sym} 0 -620 2 0 {name=TLC1 w=10e-6 length=205.8e-6 meander=1 gnd=GND model=tline spiceprefix=X lvs_ignore=short hide_texts=true}
C {tline.sym} 740 -560 3 0 {name=TLD2 w=10e-6 length=180.5e-6 meander=1 gnd=GND model=tline spiceprefix=X lvs_ignore=short hide_texts=true}
C {tline.sym} 840 -620 2 0 {name=TLC2 w=10e-6 length=219.2e-6 meander=1 gnd=GND model=tline spiceprefix=X lvs_ignore=short hide_texts=true}
C {gvia.sym} -610 -270 0 0 {name=VCB1 top=\\"Metal5\\" columns=17 rows=17 pitch=0.48e-6 spiceprefix=X lvs_ignore=short hide_texts=true}
C {gvia.sym} -180 290 0 0 {name=VE1 top=\\"TopMetal2\\" columns=5 rows=5 pitch=1.96e-6 spiceprefix=X lvs_ignore=short hide_texts=true}
C {gvia.sym} -360 -100 0 0 {name=VCH1 top=\\"Metal5\\" columns=17 rows=17 pitch=0.48e-6 spiceprefix=X lvs_ignore=short hide_texts=true}
C {gvia.sym} 230 -270 0 0 {name=VCB2 top=\\"Metal5\\" columns=17 rows=17 pitch=0.48e-6 spiceprefix=X lvs_ignore=short hide_texts=true}
C {gvia.sym} 660 290 0 0 {name=VE3 top=\\"TopMetal2\\" columns=5 rows=5 pitch=1.96e-6 spiceprefix=X lvs_ignore=short hide_texts=true}
C {gvia.sym} 480 -100 0 0 {name=VCH2 top=\\"Metal5\\" columns=17 rows=17 pitch=0.48e-6 spiceprefix=X lvs_ignore=short hide_texts=true}
C {gvia.sym} -520 270 0 0 {name=VCS1 top=\\"Metal5\\" columns=17 rows=17 pitch=0.48e-6 spiceprefix=X lvs_ignore=short hide_texts=true}
C {gvia.sym} 160 -530 0 0 {name=VCDEC1 top=\\"Metal5\\" columns=17 rows=17 pitch=0.48e-6 spiceprefix=X lvs_ignore=short hide_texts=true}
C {gvia.sym} 1000 -530 0 0 {name=VCDEC2 top=\\"Metal5\\" columns=17 rows=17 pitch=0.48e-6 spiceprefix=X lvs_ignore=short hide_texts=true}
C {gvia.sym} -660 -700 0 0 {name=VCVCC top=\\"Metal5\\" columns=17 rows=17 pitch=0.48e-6 spiceprefix=X lvs_ignore=short hide_texts=true}
C {gvia.sym} -460 -610 0 0 {name=VCDAMP top=\\"Metal5\\" columns=17 rows=17 pitch=0.48e-6 spiceprefix=X lvs_ignore=short hide_texts=true}
C {conn.sym} -180 110 0 0 {name=KQ1E bottom=\\"Metal2\\" top=\\"TopMetal2\\" metal=\\"TopMetal2\\" columns=7 rows=2 pitch=2.15e-6 w=4.05e-6 length=9.45e-6 gnd=GND spiceprefix=X lvs_ignore=short hide_texts=true}
C {conn.sym} -290 0 1 0 {name=KQ1B bottom=\\"Metal1\\" top=\\"TopMetal2\\" metal=\\"Metal1\\" columns=7 rows=2 pitch=2.165e-6 w=14.89e-6 length=5.95e-6 gnd=GND spiceprefix=X lvs_ignore=short hide_texts=true}
C {conn.sym} -180 -100 2 0 {name=KQ1C bottom=\\"Metal1\\" top=\\"Metal2\\" metal=\\"Metal2\\" columns=31 rows=4 pitch=0.48e-6 w=14.71e-6 length=2.705e-6 gnd=GND spiceprefix=X lvs_ignore=short hide_texts=true}
C {conn.sym} -180 -320 0 0 {name=KQ2E bottom=\\"Metal2\\" top=\\"Metal2\\" metal=\\"Metal2\\" columns=0 rows=0 pitch=0 w=14.8e-6 length=2.705e-6 gnd=GND spiceprefix=X lvs_ignore=short hide_texts=true}
C {conn.sym} -290 -420 1 0 {name=KQ2B bottom=\\"Metal1\\" top=\\"Metal1\\" metal=\\"Metal1\\" columns=0 rows=0 pitch=0 w=2.24e-6 length=11.45e-6 gnd=GND spiceprefix=X lvs_ignore=short hide_texts=true}
C {conn.sym} -180 -510 2 0 {name=KQ2C bottom=\\"Metal1\\" top=\\"TopMetal2\\" metal=\\"TopMetal2\\" columns=7 rows=2 pitch=2.15e-6 w=14.8e-6 length=2.025e-6 gnd=GND spiceprefix=X lvs_ignore=short hide_texts=true}
C {conn.sym} -520 -420 1 0 {name=KCB1 bottom=\\"Metal1\\" top=\\"TopMetal1\\" metal=\\"TopMetal1\\" columns=19 rows=4 pitch=0.855e-6 w=16.65e-6 length=1.91e-6 gnd=GND spiceprefix=X lvs_ignore=short hide_texts=true}
C {conn.sym} -360 -260 0 0 {name=KCH1 bottom=\\"Metal1\\" top=\\"TopMetal1\\" metal=\\"TopMetal1\\" columns=9 rows=4 pitch=0.865e-6 w=8.18e-6 length=1.925e-6 gnd=GND spiceprefix=X lvs_ignore=short hide_texts=true}
C {conn.sym} 660 110 0 0 {name=KQ3E bottom=\\"Metal2\\" top=\\"TopMetal2\\" metal=\\"TopMetal2\\" columns=3 rows=2 pitch=2.75e-6 w=4.65e-6 length=5.75e-6 gnd=GND spiceprefix=X lvs_ignore=short hide_texts=true}
C {conn.sym} 550 0 1 0 {name=KQ3B bottom=\\"Metal1\\" top=\\"Metal5\\" metal=\\"Metal1\\" columns=15 rows=8 pitch=0.51e-6 w=7.45e-6 length=4.665e-6 gnd=GND spiceprefix=X lvs_ignore=short hide_texts=true}
C {conn.sym} 660 -100 2 0 {name=KQ3C bottom=\\"Metal1\\" top=\\"Metal2\\" metal=\\"Metal2\\" columns=15 rows=4 pitch=0.505e-6 w=7.38e-6 length=2.685e-6 gnd=GND spiceprefix=X lvs_ignore=short hide_texts=true}
C {conn.sym} 660 -320 0 0 {name=KQ4E bottom=\\"Metal2\\" top=\\"Metal2\\" metal=\\"Metal2\\" columns=0 rows=0 pitch=0 w=7.4e-6 length=2.685e-6 gnd=GND spiceprefix=X lvs_ignore=short hide_texts=true}
C {conn.sym} 550 -420 1 0 {name=KQ4B bottom=\\"Metal1\\" top=\\"Metal1\\" metal=\\"Metal1\\" columns=0 rows=0 pitch=0 w=2.24e-6 length=7.75e-6 gnd=GND spiceprefix=X lvs_ignore=short hide_texts=true}
C {conn.sym} 660 -510 2 0 {name=KQ4C bottom=\\"Metal1\\" top=\\"TopMetal2\\" metal=\\"TopMetal2\\" columns=3 rows=2 pitch=2.75e-6 w=7.4e-6 length=2.325e-6 gnd=GND spiceprefix=X lvs_ignore=short hide_texts=true}
C {conn.sym} 320 -420 1 0 {name=KCB2 bottom=\\"Metal1\\" top=\\"TopMetal1\\" metal=\\"TopMetal1\\" columns=19 rows=4 pitch=0.855e-6 w=16.65e-6 length=1.91e-6 gnd=GND spiceprefix=X lvs_ignore=short hide_texts=true}
C {conn.sym} 480 -260 0 0 {name=KCH2 bottom=\\"Metal1\\" top=\\"TopMetal1\\" metal=\\"TopMetal1\\" columns=9 rows=4 pitch=0.865e-6 w=8.18e-6 length=1.925e-6 gnd=GND spiceprefix=X lvs_ignore=short hide_texts=true}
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
T {Q2} -164 -400 0 0 0.28 0.28 {}
T {Nx 8} -164 -383 0 0 0.24 0.24 {}
T {QR1} -264 580 0 0 0.28 0.28 {}
T {Nx 1} -264 597 0 0 0.24 0.24 {}
T {Q3} 676 20 0 0 0.28 0.28 {}
T {Nx 4} 676 37 0 0 0.24 0.24 {}
T {Q4} 676 -400 0 0 0.28 0.28 {}
T {Nx 4} 676 -383 0 0 0.24 0.24 {}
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
T {RCB1} -344 -502.5 0 0 0.28 0.28 {}
T {1.16 kohm} -344 -485.5 0 0 0.24 0.24 {}
T {0.5 x 2 um} -344 -471.5 0 0 0.24 0.24 {}
T {RD1} -420 -491 0 0 0.28 0.28 {hcenter=true}
T {2.5 ohm} -420 -474 0 0 0.24 0.24 {hcenter=true}
T {80 x 0.5 um} -420 -460 0 0 0.24 0.24 {hcenter=true}
T {RH1} -376 -362.5 0 1 0.28 0.28 {}
T {6.67 ohm} -376 -345.5 0 1 0.24 0.24 {}
T {30 x 0.5 um} -376 -331.5 0 1 0.24 0.24 {}
T {RB2} 444 37.5 0 1 0.28 0.28 {}
T {1.97 kohm} 444 54.5 0 1 0.24 0.24 {}
T {0.5 x 3.6 um} 444 68.5 0 1 0.24 0.24 {}
T {RBR2} 454 497.5 0 1 0.28 0.28 {}
T {7.87 kohm} 454 514.5 0 1 0.24 0.24 {}
T {0.5 x 15.23 um} 454 528.5 0 1 0.24 0.24 {}
T {RCB2} 496 -502.5 0 0 0.28 0.28 {}
T {1.16 kohm} 496 -485.5 0 0 0.24 0.24 {}
T {0.5 x 2 um} 496 -471.5 0 0 0.24 0.24 {}
T {RD2} 420 -491 0 0 0.28 0.28 {hcenter=true}
T {10 ohm} 420 -474 0 0 0.24 0.24 {hcenter=true}
T {20 x 0.5 um} 420 -460 0 0 0.24 0.24 {hcenter=true}
T {RH2} 464 -362.5 0 1 0.28 0.28 {}
T {6.67 ohm} 464 -345.5 0 1 0.24 0.24 {}
T {30 x 0.5 um} 464 -331.5 0 1 0.24 0.24 {}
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
T {RF1} -16 -762.5 0 1 0.28 0.28 {}
T {10 ohm} -16 -745.5 0 1 0.24 0.24 {}
T {20 x 0.5 um} -16 -731.5 0 1 0.24 0.24 {}
T {RF2} 824 -762.5 0 1 0.28 0.28 {}
T {10 ohm} 824 -745.5 0 1 0.24 0.24 {}
T {20 x 0.5 um} 824 -731.5 0 1 0.24 0.24 {}
T {RDAMP} -444 -812.5 0 0 0.28 0.28 {}
T {13.6 ohm} -444 -795.5 0 0 0.24 0.24 {}
T {20 x 0.78 um} -444 -781.5 0 0 0.24 0.24 {}
T {CM1} -164 487.5 0 0 0.28 0.28 {}
T {603 fF} -164 504.5 0 0 0.24 0.24 {}
T {20 x 20 um} -164 518.5 0 0 0.24 0.24 {}
T {CM2} 676 487.5 0 0 0.28 0.28 {}
T {603 fF} 676 504.5 0 0 0.24 0.24 {}
T {20 x 20 um} 676 518.5 0 0 0.24 0.24 {}
T {CB1} -626 -382.5 0 1 0.28 0.28 {}
T {421 fF} -626 -365.5 0 1 0.24 0.24 {}
T {16.7 x 16.7 um} -626 -351.5 0 1 0.24 0.24 {}
T {CH1} -344 -202.5 0 0 0.28 0.28 {}
T {102 fF} -344 -185.5 0 0 0.24 0.24 {}
T {8.2 x 8.2 um} -344 -171.5 0 0 0.24 0.24 {}
T {CB2} 214 -382.5 0 1 0.28 0.28 {}
T {421 fF} 214 -365.5 0 1 0.24 0.24 {}
T {16.7 x 16.7 um} 214 -351.5 0 1 0.24 0.24 {}
T {CH2} 496 -202.5 0 0 0.28 0.28 {}
T {102 fF} 496 -185.5 0 0 0.24 0.24 {}
T {8.2 x 8.2 um} 496 -171.5 0 0 0.24 0.24 {}
T {CIN} -620 -51 0 0 0.28 0.28 {hcenter=true}
T {296 fF} -620 -34 0 0 0.24 0.24 {hcenter=true}
T {14 x 14 um} -620 -20 0 0 0.24 0.24 {hcenter=true}
T {CS1} -536 157.5 0 1 0.28 0.28 {}
T {421 fF} -536 174.5 0 1 0.24 0.24 {}
T {16.7 x 16.7 um} -536 188.5 0 1 0.24 0.24 {}
T {CDEC1} 176 -642.5 0 0 0.28 0.28 {}
T {421 fF} 176 -625.5 0 0 0.24 0.24 {}
T {16.7 x 16.7 um} 176 -611.5 0 0 0.24 0.24 {}
T {CIS} 16 -522.5 0 0 0.28 0.28 {}
T {296 fF} 16 -505.5 0 0 0.24 0.24 {}
T {14 x 14 um} 16 -491.5 0 0 0.24 0.24 {}
T {CDEC2} 1016 -642.5 0 0 0.28 0.28 {}
T {421 fF} 1016 -625.5 0 0 0.24 0.24 {}
T {16.7 x 16.7 um} 1016 -611.5 0 0 0.24 0.24 {}
T {COUT} 856 -522.5 0 0 0.28 0.28 {}
T {81.1 fF} 856 -505.5 0 0 0.24 0.24 {}
T {7.3 x 7.3 um} 856 -491.5 0 0 0.24 0.24 {}
T {CVCC} -644 -812.5 0 0 0.28 0.28 {}
T {2 pF} -644 -795.5 0 0 0.24 0.24 {}
T {36.5 x 36.5 um} -644 -781.5 0 0 0.24 0.24 {}
T {CDAMP} -444 -722.5 0 0 0.28 0.28 {}
T {8.01 pF} -444 -705.5 0 0 0.24 0.24 {}
T {73 x 73 um} -444 -691.5 0 0 0.24 0.24 {}
T {TLE1} -164 177.5 0 0 0.28 0.28 {}
T {w 10 um} -164 194.5 0 0 0.24 0.24 {}
T {l 111.3 um} -164 208.5 0 0 0.24 0.24 {}
T {TLE2} 676 177.5 0 0 0.28 0.28 {}
T {w 10 um} 676 194.5 0 0 0.24 0.24 {}
T {l 59.2 um} 676 208.5 0 0 0.24 0.24 {}
T {TLS1} -536 37.5 0 1 0.28 0.28 {}
T {w 10 um} -536 54.5 0 1 0.24 0.24 {}
T {l 281.8 um, meander} -536 68.5 0 1 0.24 0.24 {}
T {TLB1} -420 26 0 0 0.28 0.28 {hcenter=true}
T {w 10 um} -420 43 0 0 0.24 0.24 {hcenter=true}
T {l 104.8 um} -420 57 0 0 0.24 0.24 {hcenter=true}
T {TLD1} -100 -631 0 0 0.28 0.28 {hcenter=true}
T {w 10 um} -100 -614 0 0 0.24 0.24 {hcenter=true}
T {l 195.2 um, meander} -100 -600 0 0 0.24 0.24 {hcenter=true}
T {TLC1} 16 -642.5 0 0 0.28 0.28 {}
T {w 10 um} 16 -625.5 0 0 0.24 0.24 {}
T {l 205.8 um, meander} 16 -611.5 0 0 0.24 0.24 {}
T {TLD2} 740 -631 0 0 0.28 0.28 {hcenter=true}
T {w 10 um} 740 -614 0 0 0.24 0.24 {hcenter=true}
T {l 180.5 um, meander} 740 -600 0 0 0.24 0.24 {hcenter=true}
T {TLC2} 856 -642.5 0 0 0.28 0.28 {}
T {w 10 um} 856 -625.5 0 0 0.24 0.24 {}
T {l 219.2 um, meander} 856 -611.5 0 0 0.24 0.24 {}
T {VCB1} -626 -292.5 0 1 0.28 0.28 {}
T {Metal5 to Metal1} -626 -275.5 0 1 0.24 0.24 {}
T {17 x 17 at 0.48 um} -626 -261.5 0 1 0.24 0.24 {}
T {VE1} -164 267.5 0 0 0.28 0.28 {}
T {TopMetal2 to Metal1} -164 284.5 0 0 0.24 0.24 {}
T {5 x 5 at 1.96 um} -164 298.5 0 0 0.24 0.24 {}
T {VCH1} -344 -122.5 0 0 0.28 0.28 {}
T {Metal5 to Metal1} -344 -105.5 0 0 0.24 0.24 {}
T {17 x 17 at 0.48 um} -344 -91.5 0 0 0.24 0.24 {}
T {VCB2} 214 -292.5 0 1 0.28 0.28 {}
T {Metal5 to Metal1} 214 -275.5 0 1 0.24 0.24 {}
T {17 x 17 at 0.48 um} 214 -261.5 0 1 0.24 0.24 {}
T {VE3} 676 267.5 0 0 0.28 0.28 {}
T {TopMetal2 to Metal1} 676 284.5 0 0 0.24 0.24 {}
T {5 x 5 at 1.96 um} 676 298.5 0 0 0.24 0.24 {}
T {VCH2} 496 -122.5 0 0 0.28 0.28 {}
T {Metal5 to Metal1} 496 -105.5 0 0 0.24 0.24 {}
T {17 x 17 at 0.48 um} 496 -91.5 0 0 0.24 0.24 {}
T {VCS1} -536 247.5 0 1 0.28 0.28 {}
T {Metal5 to Metal1} -536 264.5 0 1 0.24 0.24 {}
T {17 x 17 at 0.48 um} -536 278.5 0 1 0.24 0.24 {}
T {VCDEC1} 176 -552.5 0 0 0.28 0.28 {}
T {Metal5 to Metal1} 176 -535.5 0 0 0.24 0.24 {}
T {17 x 17 at 0.48 um} 176 -521.5 0 0 0.24 0.24 {}
T {VCDEC2} 1016 -552.5 0 0 0.28 0.28 {}
T {Metal5 to Metal1} 1016 -535.5 0 0 0.24 0.24 {}
T {17 x 17 at 0.48 um} 1016 -521.5 0 0 0.24 0.24 {}
T {VCVCC} -644 -722.5 0 0 0.28 0.28 {}
T {Metal5 to Metal1} -644 -705.5 0 0 0.24 0.24 {}
T {17 x 17 at 0.48 um} -644 -691.5 0 0 0.24 0.24 {}
T {VCDAMP} -444 -632.5 0 0 0.28 0.28 {}
T {Metal5 to Metal1} -444 -615.5 0 0 0.24 0.24 {}
T {17 x 17 at 0.48 um} -444 -601.5 0 0 0.24 0.24 {}
T {KQ1E} -164 87.5 0 0 0.28 0.28 {}
T {M2 to TM2, 7 x 2} -164 104.5 0 0 0.24 0.24 {}
T {run TM2 4.05 x 9.45 um} -164 118.5 0 0 0.24 0.24 {}
T {KQ1B} -290 -71 0 0 0.28 0.28 {hcenter=true}
T {M1 to TM2, 7 x 2} -290 -54 0 0 0.24 0.24 {hcenter=true}
T {run M1 14.89 x 5.95 um} -290 -40 0 0 0.24 0.24 {hcenter=true}
T {KQ1C} -164 -122.5 0 0 0.28 0.28 {}
T {M1 to M2, 31 x 4} -164 -105.5 0 0 0.24 0.24 {}
T {run M2 14.71 x 2.705 um} -164 -91.5 0 0 0.24 0.24 {}
T {KQ2E} -164 -342.5 0 0 0.28 0.28 {}
T {no stack} -164 -325.5 0 0 0.24 0.24 {}
T {run M2 14.8 x 2.705 um} -164 -311.5 0 0 0.24 0.24 {}
T {KQ2B} -290 -394 0 0 0.28 0.28 {hcenter=true}
T {no stack} -290 -377 0 0 0.24 0.24 {hcenter=true}
T {run M1 2.24 x 11.45 um} -290 -363 0 0 0.24 0.24 {hcenter=true}
T {KQ2C} -164 -532.5 0 0 0.28 0.28 {}
T {M1 to TM2, 7 x 2} -164 -515.5 0 0 0.24 0.24 {}
T {run TM2 14.8 x 2.025 um} -164 -501.5 0 0 0.24 0.24 {}
T {KCB1} -520 -394 0 0 0.28 0.28 {hcenter=true}
T {M1 to TM1, 19 x 4} -520 -377 0 0 0.24 0.24 {hcenter=true}
T {run TM1 16.65 x 1.91 um} -520 -363 0 0 0.24 0.24 {hcenter=true}
T {KCH1} -344 -282.5 0 0 0.28 0.28 {}
T {M1 to TM1, 9 x 4} -344 -265.5 0 0 0.24 0.24 {}
T {run TM1 8.18 x 1.925 um} -344 -251.5 0 0 0.24 0.24 {}
T {KQ3E} 676 87.5 0 0 0.28 0.28 {}
T {M2 to TM2, 3 x 2} 676 104.5 0 0 0.24 0.24 {}
T {run TM2 4.65 x 5.75 um} 676 118.5 0 0 0.24 0.24 {}
T {KQ3B} 550 -71 0 0 0.28 0.28 {hcenter=true}
T {M1 to M5, 15 x 8} 550 -54 0 0 0.24 0.24 {hcenter=true}
T {run M1 7.45 x 4.665 um} 550 -40 0 0 0.24 0.24 {hcenter=true}
T {KQ3C} 676 -122.5 0 0 0.28 0.28 {}
T {M1 to M2, 15 x 4} 676 -105.5 0 0 0.24 0.24 {}
T {run M2 7.38 x 2.685 um} 676 -91.5 0 0 0.24 0.24 {}
T {KQ4E} 676 -342.5 0 0 0.28 0.28 {}
T {no stack} 676 -325.5 0 0 0.24 0.24 {}
T {run M2 7.4 x 2.685 um} 676 -311.5 0 0 0.24 0.24 {}
T {KQ4B} 550 -394 0 0 0.28 0.28 {hcenter=true}
T {no stack} 550 -377 0 0 0.24 0.24 {hcenter=true}
T {run M1 2.24 x 7.75 um} 550 -363 0 0 0.24 0.24 {hcenter=true}
T {KQ4C} 676 -532.5 0 0 0.28 0.28 {}
T {M1 to TM2, 3 x 2} 676 -515.5 0 0 0.24 0.24 {}
T {run TM2 7.4 x 2.325 um} 676 -501.5 0 0 0.24 0.24 {}
T {KCB2} 320 -394 0 0 0.28 0.28 {hcenter=true}
T {M1 to TM1, 19 x 4} 320 -377 0 0 0.24 0.24 {hcenter=true}
T {run TM1 16.65 x 1.91 um} 320 -363 0 0 0.24 0.24 {hcenter=true}
T {KCH2} 496 -282.5 0 0 0.28 0.28 {}
T {M1 to TM1, 9 x 4} 496 -265.5 0 0 0.24 0.24 {}
T {run TM1 8.18 x 1.925 um} 496 -251.5 0 0 0.24 0.24 {}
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
C {ground.sym} -690 -790 0 0 {name=l1 lab=GND}
C {ground.sym} -660 -670 0 0 {name=l2 lab=GND}
C {ground.sym} -490 -700 0 0 {name=l3 lab=GND}
C {ground.sym} -460 -580 0 0 {name=l4 lab=GND}
C {ground.sym} -680 -380 0 0 {name=l5 lab=GND}
C {ground.sym} -620 30 0 0 {name=l6 lab=GND}
C {devices/lab_pin.sym} -410 120 0 1 {name=l7 lab=M1 text_size_0=0.27}
C {ground.sym} -490 180 0 0 {name=l8 lab=GND}
C {ground.sym} -520 300 0 0 {name=l9 lab=GND}
C {ground.sym} -150 0 0 0 {name=l10 lab=GND}
C {ground.sym} -150 -420 0 0 {name=l11 lab=GND}
C {ground.sym} -180 320 0 0 {name=l12 lab=GND}
C {supply.sym} -360 -510 0 0 {name=l13 lab=VCC}
C {ground.sym} -580 -360 0 0 {name=l14 lab=GND}
C {ground.sym} -610 -240 0 0 {name=l15 lab=GND}
C {ground.sym} -390 -180 0 0 {name=l16 lab=GND}
C {ground.sym} -360 -70 0 0 {name=l17 lab=GND}
C {supply.sym} 0 -770 0 0 {name=l18 lab=VCC}
C {ground.sym} 130 -620 0 0 {name=l19 lab=GND}
C {ground.sym} 160 -500 0 0 {name=l20 lab=GND}
C {ground.sym} -30 -500 0 0 {name=l21 lab=GND}
C {ground.sym} 690 0 0 0 {name=l22 lab=GND}
C {ground.sym} 690 -420 0 0 {name=l23 lab=GND}
C {ground.sym} 660 320 0 0 {name=l24 lab=GND}
C {supply.sym} 480 -510 0 0 {name=l25 lab=VCC}
C {ground.sym} 260 -360 0 0 {name=l26 lab=GND}
C {ground.sym} 230 -240 0 0 {name=l27 lab=GND}
C {ground.sym} 450 -180 0 0 {name=l28 lab=GND}
C {ground.sym} 480 -70 0 0 {name=l29 lab=GND}
C {devices/lab_pin.sym} 460 90 0 1 {name=l30 lab=M2 text_size_0=0.27}
C {supply.sym} 840 -770 0 0 {name=l31 lab=VCC}
C {ground.sym} 970 -620 0 0 {name=l32 lab=GND}
C {ground.sym} 1000 -500 0 0 {name=l33 lab=GND}
C {ground.sym} 810 -500 0 0 {name=l34 lab=GND}
C {supply.sym} -280 390 0 0 {name=l35 lab=VCC}
C {devices/lab_pin.sym} -320 420 0 0 {name=l36 lab=BGG text_size_0=0.27}
C {devices/lab_pin.sym} -280 420 0 1 {name=l37 lab=VCC text_size_0=0.27}
C {ground.sym} -280 590 0 0 {name=l38 lab=GND}
C {ground.sym} -250 560 0 0 {name=l39 lab=GND}
C {ground.sym} -180 540 0 0 {name=l40 lab=GND}
C {supply.sym} 560 390 0 0 {name=l41 lab=VCC}
C {devices/lab_pin.sym} 520 420 0 0 {name=l42 lab=BGG text_size_0=0.27}
C {devices/lab_pin.sym} 560 420 0 1 {name=l43 lab=VCC text_size_0=0.27}
C {ground.sym} 560 590 0 0 {name=l44 lab=GND}
C {ground.sym} 590 560 0 0 {name=l45 lab=GND}
C {ground.sym} 660 540 0 0 {name=l46 lab=GND}
C {supply.sym} -540 730 0 0 {name=l47 lab=VCC}
C {devices/lab_pin.sym} -580 760 0 0 {name=l48 lab=BGG text_size_0=0.27}
C {devices/lab_pin.sym} -540 760 0 1 {name=l49 lab=VCC text_size_0=0.27}
C {supply.sym} -290 730 0 0 {name=l50 lab=VCC}
C {devices/lab_pin.sym} -330 760 0 0 {name=l51 lab=BGG text_size_0=0.27}
C {devices/lab_pin.sym} -290 760 0 1 {name=l52 lab=VCC text_size_0=0.27}
C {ground.sym} -680 930 0 0 {name=l53 lab=GND}
C {ground.sym} -540 950 0 0 {name=l54 lab=GND}
C {ground.sym} -510 920 0 0 {name=l55 lab=GND}
C {ground.sym} -390 910 0 0 {name=l56 lab=GND}
C {ground.sym} -220 1190 0 0 {name=l57 lab=GND}
C {ground.sym} -190 1160 0 0 {name=l58 lab=GND}
C {ground.sym} -110 1190 0 0 {name=l59 lab=GND}
C {ground.sym} -80 1160 0 0 {name=l60 lab=GND}
C {ground.sym} 0 1190 0 0 {name=l61 lab=GND}
C {ground.sym} 30 1160 0 0 {name=l62 lab=GND}
C {ground.sym} 110 1190 0 0 {name=l63 lab=GND}
C {ground.sym} 140 1160 0 0 {name=l64 lab=GND}
C {ground.sym} 220 1190 0 0 {name=l65 lab=GND}
C {ground.sym} 250 1160 0 0 {name=l66 lab=GND}
C {ground.sym} 330 1190 0 0 {name=l67 lab=GND}
C {ground.sym} 360 1160 0 0 {name=l68 lab=GND}
C {ground.sym} 440 1190 0 0 {name=l69 lab=GND}
C {ground.sym} 470 1160 0 0 {name=l70 lab=GND}
C {ground.sym} 550 1190 0 0 {name=l71 lab=GND}
C {ground.sym} 580 1160 0 0 {name=l72 lab=GND}
C {supply.sym} 20 730 0 0 {name=l73 lab=VCC}
C {devices/lab_pin.sym} 20 760 0 1 {name=l74 lab=VCC text_size_0=0.27}
C {supply.sym} 250 730 0 0 {name=l75 lab=VCC}
C {devices/lab_pin.sym} 250 760 0 1 {name=l76 lab=VCC text_size_0=0.27}
C {devices/lab_pin.sym} 20 900 0 1 {name=l77 lab=GND text_size_0=0.27}
C {devices/lab_pin.sym} 250 900 0 1 {name=l78 lab=GND text_size_0=0.27}
C {devices/lab_pin.sym} -20 900 0 0 {name=l79 lab=BGB text_size_0=0.27}
C {devices/lab_pin.sym} 210 900 0 0 {name=l80 lab=BGA text_size_0=0.27}
C {ground.sym} 120 1040 0 0 {name=l81 lab=GND}
C {supply.sym} 500 730 0 0 {name=l82 lab=VCC}
C {devices/lab_pin.sym} 500 760 0 1 {name=l83 lab=VCC text_size_0=0.27}
C {ground.sym} 440 790 0 0 {name=l84 lab=GND}
C {devices/lab_pin.sym} 460 900 0 0 {name=l85 lab=BGA text_size_0=0.27}
C {ground.sym} 500 930 0 0 {name=l86 lab=GND}
C {ground.sym} 730 930 0 0 {name=l87 lab=GND}
C {devices/lab_pin.sym} 730 870 0 1 {name=l88 lab=BGG text_size_0=0.27}
C {devices/lab_pin.sym} 500 900 0 1 {name=l89 lab=GND text_size_0=0.27}
C {devices/lab_pin.sym} 730 900 0 1 {name=l90 lab=GND text_size_0=0.27}
C {devices/lab_pin.sym} -360 0 0 0 {name=l91 lab=B1 text_size_0=0.27}
C {devices/lab_pin.sym} 0 -240 0 1 {name=l92 lab=B3 text_size_0=0.27}
C {devices/lab_pin.sym} -600 880 0 1 {name=l93 lab=BGA text_size_0=0.27}
C {devices/lab_pin.sym} -330 820 0 0 {name=l94 lab=BGB text_size_0=0.27}
C {devices/lab_pin.sym} 250 830 0 1 {name=l95 lab=BGG text_size_0=0.27}
C {devices/lab_pin.sym} 80 830 0 0 {name=l96 lab=BGL text_size_0=0.27}
C {devices/lab_pin.sym} -290 1030 0 0 {name=l97 lab=BGQ text_size_0=0.27}
C {devices/lab_pin.sym} 560 830 0 0 {name=l98 lab=BGS text_size_0=0.27}
C {devices/lab_pin.sym} 180 960 0 0 {name=l99 lab=BGT text_size_0=0.27}
C {devices/lab_pin.sym} -330 560 0 0 {name=l100 lab=BR1 text_size_0=0.27}
C {devices/lab_pin.sym} 510 560 0 0 {name=l101 lab=BR2 text_size_0=0.27}
C {devices/lab_pin.sym} -180 -160 0 0 {name=l102 lab=C1 text_size_0=0.27}
C {devices/lab_pin.sym} -160 -560 0 0 {name=l103 lab=C2 text_size_0=0.27}
C {devices/lab_pin.sym} 660 -160 0 0 {name=l104 lab=C3 text_size_0=0.27}
C {devices/lab_pin.sym} 680 -560 0 0 {name=l105 lab=C4 text_size_0=0.27}
C {devices/lab_pin.sym} -610 -320 0 1 {name=l106 lab=CB1G lvs_ignore=open text_size_0=0.27}
C {devices/lab_pin.sym} 230 -320 0 1 {name=l107 lab=CB2G lvs_ignore=open text_size_0=0.27}
C {devices/lab_pin.sym} -460 -660 0 1 {name=l108 lab=CDAMPG lvs_ignore=open text_size_0=0.27}
C {devices/lab_pin.sym} 160 -580 0 1 {name=l109 lab=CDEC1G lvs_ignore=open text_size_0=0.27}
C {devices/lab_pin.sym} 1000 -580 0 1 {name=l110 lab=CDEC2G lvs_ignore=open text_size_0=0.27}
C {devices/lab_pin.sym} -360 -140 0 1 {name=l111 lab=CH1G lvs_ignore=open text_size_0=0.27}
C {devices/lab_pin.sym} 480 -140 0 1 {name=l112 lab=CH2G lvs_ignore=open text_size_0=0.27}
C {devices/lab_pin.sym} -520 220 0 1 {name=l113 lab=CS1G lvs_ignore=open text_size_0=0.27}
C {devices/lab_pin.sym} -660 -740 0 1 {name=l114 lab=CVCCG lvs_ignore=open text_size_0=0.27}
C {devices/lab_pin.sym} -180 155 0 0 {name=l115 lab=E1 lvs_ignore=open text_size_0=0.27}
C {devices/lab_pin.sym} -180 240 0 1 {name=l116 lab=E1V lvs_ignore=open text_size_0=0.27}
C {devices/lab_pin.sym} 660 155 0 0 {name=l117 lab=E3 lvs_ignore=open text_size_0=0.27}
C {devices/lab_pin.sym} 660 240 0 1 {name=l118 lab=E3V lvs_ignore=open text_size_0=0.27}
C {devices/lab_pin.sym} -230 480 0 1 {name=l119 lab=M1 text_size_0=0.27}
C {devices/lab_pin.sym} 610 480 0 1 {name=l120 lab=M2 text_size_0=0.27}
C {devices/lab_pin.sym} -480 0 0 0 {name=l121 lab=N1 lvs_ignore=open text_size_0=0.27}
C {devices/lab_pin.sym} -40 -560 0 0 {name=l122 lab=N2 lvs_ignore=open text_size_0=0.27}
C {devices/lab_pin.sym} 800 -560 0 0 {name=l123 lab=N3 lvs_ignore=open text_size_0=0.27}
C {devices/lab_pin.sym} -520 100 0 1 {name=l124 lab=NS1 lvs_ignore=open text_size_0=0.27}
C {devices/lab_pin.sym} -240 0 0 0 {name=l125 lab=Q1B lvs_ignore=open text_size_0=0.27}
C {devices/lab_pin.sym} -180 -50 0 0 {name=l126 lab=Q1C lvs_ignore=open text_size_0=0.27}
C {devices/lab_pin.sym} -180 55 0 0 {name=l127 lab=Q1E lvs_ignore=open text_size_0=0.27}
C {devices/lab_pin.sym} -240 -420 0 0 {name=l128 lab=Q2B lvs_ignore=open text_size_0=0.27}
C {devices/lab_pin.sym} -180 -465 0 0 {name=l129 lab=Q2C lvs_ignore=open text_size_0=0.27}
C {devices/lab_pin.sym} -180 -370 0 0 {name=l130 lab=Q2E lvs_ignore=open text_size_0=0.27}
C {devices/lab_pin.sym} 600 0 0 0 {name=l131 lab=Q3B lvs_ignore=open text_size_0=0.27}
C {devices/lab_pin.sym} 660 -50 0 0 {name=l132 lab=Q3C lvs_ignore=open text_size_0=0.27}
C {devices/lab_pin.sym} 660 55 0 0 {name=l133 lab=Q3E lvs_ignore=open text_size_0=0.27}
C {devices/lab_pin.sym} 600 -420 0 0 {name=l134 lab=Q4B lvs_ignore=open text_size_0=0.27}
C {devices/lab_pin.sym} 660 -465 0 0 {name=l135 lab=Q4C lvs_ignore=open text_size_0=0.27}
C {devices/lab_pin.sym} 660 -370 0 0 {name=l136 lab=Q4E lvs_ignore=open text_size_0=0.27}
C {devices/lab_pin.sym} -470 -420 0 0 {name=l137 lab=RD1N lvs_ignore=open text_size_0=0.27}
C {devices/lab_pin.sym} 370 -420 0 0 {name=l138 lab=RD2N lvs_ignore=open text_size_0=0.27}
C {devices/lab_pin.sym} -360 -300 0 0 {name=l139 lab=RH1N lvs_ignore=open text_size_0=0.27}
C {devices/lab_pin.sym} 480 -300 0 0 {name=l140 lab=RH2N lvs_ignore=open text_size_0=0.27}
C {devices/lab_pin.sym} -340 -420 0 0 {name=l141 lab=VB2 text_size_0=0.27}
C {devices/lab_pin.sym} -610 -400 0 0 {name=l142 lab=VB2D text_size_0=0.27}
C {devices/lab_pin.sym} -360 -220 0 0 {name=l143 lab=VB2H text_size_0=0.27}
C {devices/lab_pin.sym} 500 -420 0 0 {name=l144 lab=VB4 text_size_0=0.27}
C {devices/lab_pin.sym} 230 -400 0 0 {name=l145 lab=VB4D text_size_0=0.27}
C {devices/lab_pin.sym} 480 -220 0 0 {name=l146 lab=VB4H text_size_0=0.27}
C {devices/lab_pin.sym} 80 -680 0 0 {name=l147 lab=VD1 lvs_ignore=open text_size_0=0.27}
C {devices/lab_pin.sym} 920 -680 0 0 {name=l148 lab=VD2 lvs_ignore=open text_size_0=0.27}
C {devices/lab_pin.sym} -460 -740 0 1 {name=l149 lab=VDAMP text_size_0=0.27}
N -720 -820 -660 -820 {}
N -720 -380 -680 -380 {}
N -720 0 -650 0 {}
N -680 830 -600 830 {}
N -680 870 -680 830 {}
N -660 -820 -460 -820 {}
N -660 -760 -660 -740 {}
N -660 -740 -660 -730 {}
N -610 -420 -610 -400 {}
N -610 -400 -610 -390 {}
N -610 -330 -610 -320 {}
N -610 -320 -610 -300 {}
N -600 830 -540 830 {}
N -600 880 -600 830 {}
N -600 920 -600 880 {}
N -590 0 -520 0 {}
N -580 920 -600 920 {}
N -550 -420 -610 -420 {}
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
N -470 -420 -490 -420 {}
N -460 -760 -460 -740 {}
N -460 -740 -460 -730 {}
N -460 -670 -460 -660 {}
N -460 -660 -460 -640 {}
N -450 -420 -470 -420 {}
N -390 -420 -360 -420 {}
N -390 0 -360 0 {}
N -390 820 -390 850 {}
N -370 480 -280 480 {}
N -370 490 -370 480 {}
N -370 550 -370 560 {}
N -370 560 -330 560 {}
N -360 -450 -360 -420 {}
N -360 -420 -360 -370 {}
N -360 -310 -360 -300 {}
N -360 -300 -360 -290 {}
N -360 -230 -360 -220 {}
N -360 -220 -360 -210 {}
N -360 -150 -360 -140 {}
N -360 -140 -360 -130 {}
N -360 0 -320 0 {}
N -340 -420 -360 -420 {}
N -330 560 -320 560 {}
N -330 820 -390 820 {}
N -320 -420 -340 -420 {}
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
N -240 -420 -260 -420 {}
N -240 0 -260 0 {}
N -230 480 -180 480 {}
N -220 -420 -240 -420 {}
N -220 0 -240 0 {}
N -220 1090 -150 1090 {}
N -220 1130 -220 1090 {}
N -220 1160 -190 1160 {}
N -180 -560 -160 -560 {}
N -180 -540 -180 -560 {}
N -180 -465 -180 -480 {}
N -180 -450 -180 -465 {}
N -180 -420 -150 -420 {}
N -180 -370 -180 -390 {}
N -180 -350 -180 -370 {}
N -180 -160 -180 -290 {}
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
N -160 -560 -130 -560 {}
N -150 1090 -110 1090 {}
N -150 1160 -150 1090 {}
N -110 1090 -40 1090 {}
N -110 1130 -110 1090 {}
N -110 1160 -80 1160 {}
N -70 -560 -40 -560 {}
N -40 -560 0 -560 {}
N -40 760 -40 830 {}
N -40 830 20 830 {}
N -40 1090 0 1090 {}
N -40 1160 -40 1090 {}
N -20 760 -40 760 {}
N 0 -680 0 -710 {}
N 0 -680 80 -680 {}
N 0 -650 0 -680 {}
N 0 -560 0 -590 {}
N 0 -560 0 -530 {}
N 0 -470 0 -240 {}
N 0 -240 0 0 {}
N 0 0 460 0 {}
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
N 80 -680 160 -680 {}
N 80 830 150 830 {}
N 110 1090 180 1090 {}
N 110 1130 110 1090 {}
N 110 1160 140 1160 {}
N 120 960 120 980 {}
N 120 960 180 960 {}
N 150 760 210 760 {}
N 150 830 150 760 {}
N 160 -680 160 -650 {}
N 160 -590 160 -580 {}
N 160 -580 160 -560 {}
N 180 960 250 960 {}
N 180 1090 220 1090 {}
N 180 1160 180 1090 {}
N 220 1090 290 1090 {}
N 220 1130 220 1090 {}
N 220 1160 250 1160 {}
N 230 -420 230 -400 {}
N 230 -400 230 -390 {}
N 230 -330 230 -320 {}
N 230 -320 230 -300 {}
N 250 790 250 830 {}
N 250 830 250 870 {}
N 250 960 250 930 {}
N 290 -420 230 -420 {}
N 290 1090 330 1090 {}
N 290 1160 290 1090 {}
N 330 1090 400 1090 {}
N 330 1130 330 1090 {}
N 330 1160 360 1160 {}
N 370 -420 350 -420 {}
N 390 -420 370 -420 {}
N 400 1090 440 1090 {}
N 400 1160 400 1090 {}
N 440 760 440 790 {}
N 440 1090 510 1090 {}
N 440 1130 440 1090 {}
N 440 1160 470 1160 {}
N 450 -420 480 -420 {}
N 460 0 460 30 {}
N 460 0 520 0 {}
N 460 760 440 760 {}
N 470 480 560 480 {}
N 470 490 470 480 {}
N 470 550 470 560 {}
N 470 560 510 560 {}
N 480 -450 480 -420 {}
N 480 -420 480 -370 {}
N 480 -310 480 -300 {}
N 480 -300 480 -290 {}
N 480 -230 480 -220 {}
N 480 -220 480 -210 {}
N 480 -150 480 -140 {}
N 480 -140 480 -130 {}
N 500 -420 480 -420 {}
N 500 790 500 830 {}
N 500 830 500 870 {}
N 500 830 560 830 {}
N 510 560 520 560 {}
N 510 1090 550 1090 {}
N 510 1160 510 1090 {}
N 520 -420 500 -420 {}
N 550 1130 550 1090 {}
N 550 1160 580 1160 {}
N 560 450 560 480 {}
N 560 480 560 530 {}
N 560 480 610 480 {}
N 560 560 590 560 {}
N 560 830 610 830 {}
N 600 -420 580 -420 {}
N 600 0 580 0 {}
N 610 480 660 480 {}
N 610 830 610 900 {}
N 610 900 690 900 {}
N 620 -420 600 -420 {}
N 620 0 600 0 {}
N 660 -560 680 -560 {}
N 660 -540 660 -560 {}
N 660 -465 660 -480 {}
N 660 -450 660 -465 {}
N 660 -420 690 -420 {}
N 660 -370 660 -390 {}
N 660 -350 660 -370 {}
N 660 -160 660 -290 {}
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
N 680 -560 710 -560 {}
N 770 -560 800 -560 {}
N 800 -560 840 -560 {}
N 840 -680 840 -710 {}
N 840 -680 920 -680 {}
N 840 -650 840 -680 {}
N 840 -560 840 -590 {}
N 840 -560 840 -530 {}
N 840 -470 840 0 {}
N 840 0 1150 0 {}
N 920 -680 1000 -680 {}
N 1000 -680 1000 -650 {}
N 1000 -590 1000 -580 {}
N 1000 -580 1000 -560 {}
