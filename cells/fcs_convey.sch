v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {170 uA tails, 0.2 V across 1.2 kOhm rppd} 1700 -900 0 0 0.25 0.25 {}
T {wide tails keep v_dsat near 0.13 V} 1700 -870 0 0 0.25 0.25 {}
T {pairs at minimum l for f_t} 1700 -550 0 0 0.25 0.25 {}
T {pmos body at vdd lifts tp for the z clamp} 1700 -520 0 0 0.25 0.25 {}
T {x-side cascode at the z-side cascode's density dark, so mp1 keeps its 0.1 V} 1700 -370 0 0 0.25 0.25 {}
T {x-side nmos cascode 0.16 V higher for 110 uA at full light} 1700 -340 0 0 0.25 0.25 {}
T {reference at half the tail current, mmid sets it} -1200 -990 0 0 0.25 0.25 {}
T {through both reference devices, so the tails match} -1200 -960 0 0 0.25 0.25 {}
T {cascodes hold each reference at its tail drain voltage} -1200 -930 0 0 0.25 0.25 {}
T {0.25 MOhm into 5 pF and the tail gates, settled well inside the start-up time} -1200 700 0 0 0.25 0.25 {}
T {pmos tail, its rppd degeneration} 500 -950 0 0 0.25 0.25 {}
T {1.2 kOhm, large for matching} 500 -920 0 0 0.25 0.25 {}
T {long l, the kit's 3 nm length spread} 500 -730 0 0 0.25 0.25 {}
T {conveying pairs with cascodes, pmos body at vdd} -20 -640 0 0 0.25 0.25 {}
T {nmos tail, its rppd degeneration} 500 200 0 0 0.25 0.25 {}
T {long l also lowers g_ds near the edge} 500 230 0 0 0.25 0.25 {}
T {1.2 kOhm, large for matching} 500 400 0 0 0.25 0.25 {}
T {tail reference at half current, one current through both halves} -1200 -1020 0 0 0.25 0.25 {}
T {half of each tail device} -780 -920 0 0 0.25 0.25 {}
T {8.5 times mtm, the tail level sets k} -780 -370 0 0 0.25 0.25 {}
T {tail gate filters} -660 -700 0 0 0.25 0.25 {}
T {16u nmos pair lowers gnx and gnz for fcs_fast's pmos cascode, raises g_hf} 1700 -490 0 0 0.25 0.25 {}
T {240u z-side cascode leaves its pair and itself 0.1 V each up to z = 1.75 V at 135 uA, ss_hot, 3.0 V} 1700 -400 0 0 0.25 0.25 {}
T {nmos diodes one finger of the pair, 1:4, so g_hf = 4 g_f} 1700 -270 0 0 0.25 0.25 {}
T {gnx and gnz stay light, gn pole near 440 MHz at ss_hot} 1700 -240 0 0 0.25 0.25 {}
T {pmos diodes four fingers of the pair, 1:3, the slow path's mirror} 1260 -700 0 0 0.25 0.25 {}
T {m_l's tail at a third of the tail current} 1260 -670 0 0 0.25 0.25 {}
T {diode sources 16 % above a quarter of the pair current, on the tail's line} 2600 -1080 0 0 0.25 0.25 {}
T {their cascodes 20u, under mcp's density, so each source keeps the tail's room} 2600 -990 0 0 0.25 0.25 {}
T {so the diode v_gs meets the pair's despite dibl, tn within 2 mV of rn} 2600 -1050 0 0 0.25 0.25 {}
T {7/48 of the tail device and its rppd} 2600 -1020 0 0 0.25 0.25 {}
N 340 -950 340 -930 {lab=vdd}
N 340 -870 340 -850 {lab=stp}
N 340 -690 340 -670 {lab=tp}
N 280 -720 300 -720 {lab=tgp}
N 340 -770 340 -750 {lab=stp}
N 340 -720 440 -720 {lab=vdd}
N 20 -510 20 -490 {lab=dpx}
N -40 -540 -20 -540 {lab=gpx}
N 20 -590 20 -570 {lab=tp}
N 20 -540 120 -540 {lab=vdd}
N 620 -510 620 -490 {lab=dpz}
N 660 -540 680 -540 {lab=gpz}
N 620 -590 620 -570 {lab=tp}
N 520 -540 620 -540 {lab=vdd}
N 20 -330 20 -310 {lab=x}
N -40 -360 -20 -360 {lab=vbc2c}
N 20 -410 20 -390 {lab=dpx}
N 20 -360 120 -360 {lab=vdd}
N 620 -330 620 -310 {lab=z}
N 660 -360 680 -360 {lab=vbc2c}
N 620 -410 620 -390 {lab=dpz}
N 520 -360 620 -360 {lab=vdd}
N 20 -170 20 -150 {lab=x}
N -40 -120 -20 -120 {lab=vbc1x}
N 20 -90 20 -70 {lab=dnx}
N 20 -120 120 -120 {lab=vss}
N 620 -170 620 -150 {lab=z}
N 660 -120 680 -120 {lab=vbc1c}
N 620 -90 620 -70 {lab=dnz}
N 520 -120 620 -120 {lab=vss}
N 20 10 20 30 {lab=dnx}
N -40 60 -20 60 {lab=gnx}
N 20 90 20 110 {lab=tn}
N 20 60 120 60 {lab=vss}
N 620 10 620 30 {lab=dnz}
N 660 60 680 60 {lab=gnz}
N 620 90 620 110 {lab=tn}
N 520 60 620 60 {lab=vss}
N 340 190 340 210 {lab=tn}
N 280 240 300 240 {lab=tgn}
N 340 270 340 290 {lab=stn}
N 340 240 440 240 {lab=vss}
N 340 370 340 390 {lab=stn}
N 340 450 340 470 {lab=vss}
N -940 -950 -940 -930 {lab=vdd}
N -940 -870 -940 -850 {lab=srp}
N -940 -690 -940 -670 {lab=drp}
N -1000 -720 -980 -720 {lab=gpr}
N -940 -770 -940 -750 {lab=srp}
N -940 -720 -840 -720 {lab=vdd}
N -940 -510 -940 -490 {lab=gpr}
N -1000 -540 -980 -540 {lab=vcp}
N -940 -590 -940 -570 {lab=drp}
N -940 -540 -840 -540 {lab=vdd}
N -940 -410 -940 -390 {lab=gpr}
N -1000 -360 -980 -360 {lab=vbt}
N -940 -330 -940 -310 {lab=gnr}
N -940 -360 -840 -360 {lab=vss}
N -940 10 -940 30 {lab=gnr}
N -1000 60 -980 60 {lab=vcn}
N -940 90 -940 110 {lab=drn}
N -940 60 -840 60 {lab=vss}
N -940 190 -940 210 {lab=drn}
N -1000 240 -980 240 {lab=gnr}
N -940 270 -940 290 {lab=srn}
N -940 240 -840 240 {lab=vss}
N -940 370 -940 390 {lab=srn}
N -940 450 -940 470 {lab=vss}
N -640 -650 -640 -630 {lab=gpr}
N -640 -570 -640 -550 {lab=tgp}
N -480 -650 -480 -630 {lab=vdd}
N -480 -570 -480 -550 {lab=tgp}
N -640 70 -640 90 {lab=gnr}
N -640 150 -640 170 {lab=tgn}
N -480 70 -480 90 {lab=tgn}
N -480 150 -480 170 {lab=vss}
N 1300 -590 1300 -570 {lab=rp}
N 1300 -510 1300 -490 {lab=gpx}
N 1240 -540 1260 -540 {lab=gpx}
N 1300 -540 1400 -540 {lab=vdd}
N 1300 -350 1300 -330 {lab=gnx}
N 1300 -270 1300 -250 {lab=rn}
N 1240 -300 1260 -300 {lab=gnx}
N 1300 -300 1400 -300 {lab=vss}
N 1580 -590 1580 -570 {lab=rp}
N 1580 -510 1580 -490 {lab=gpz}
N 1620 -540 1640 -540 {lab=gpz}
N 1480 -540 1580 -540 {lab=vdd}
N 1580 -350 1580 -330 {lab=gnz}
N 1580 -270 1580 -250 {lab=rn}
N 1620 -300 1640 -300 {lab=gnz}
N 1480 -300 1580 -300 {lab=vss}
N 2640 -950 2640 -930 {lab=vdd}
N 2640 -870 2640 -850 {lab=ssx}
N 2640 -770 2640 -750 {lab=ssx}
N 2640 -690 2640 -670 {lab=dsx}
N 2580 -720 2600 -720 {lab=tgp}
N 2640 -720 2740 -720 {lab=vdd}
N 2640 -590 2640 -570 {lab=dsx}
N 2640 -510 2640 -490 {lab=gnx}
N 2580 -540 2600 -540 {lab=vcp}
N 2640 -540 2740 -540 {lab=vdd}
N 3080 -950 3080 -930 {lab=vdd}
N 3080 -870 3080 -850 {lab=ssz}
N 3080 -770 3080 -750 {lab=ssz}
N 3080 -690 3080 -670 {lab=dsz}
N 3120 -720 3140 -720 {lab=tgp}
N 2980 -720 3080 -720 {lab=vdd}
N 3080 -590 3080 -570 {lab=dsz}
N 3080 -510 3080 -490 {lab=gnz}
N 3120 -540 3140 -540 {lab=vcp}
N 2980 -540 3080 -540 {lab=vdd}
C {iopin.sym} -1280 -560 0 0 {name=p1 sim_pinnumber=1 lab=vdd}
C {iopin.sym} -1280 -520 0 0 {name=p2 sim_pinnumber=2 lab=vss}
C {ipin.sym} -1280 -480 0 0 {name=p3 sim_pinnumber=3 lab=gnx}
C {ipin.sym} -1280 -440 0 0 {name=p4 sim_pinnumber=4 lab=gnz}
C {ipin.sym} -1280 -400 0 0 {name=p15 sim_pinnumber=5 lab=gpx}
C {ipin.sym} -1280 -360 0 0 {name=p16 sim_pinnumber=6 lab=gpz}
C {iopin.sym} -1280 -320 0 0 {name=p5 sim_pinnumber=7 lab=x}
C {opin.sym} 800 -80 0 0 {name=p6 sim_pinnumber=8 lab=z}
C {iopin.sym} -1280 -280 0 0 {name=p7 sim_pinnumber=9 lab=rn}
C {iopin.sym} -1280 -240 0 0 {name=p8 sim_pinnumber=10 lab=rp}
C {ipin.sym} -1280 -200 0 0 {name=p9 sim_pinnumber=11 lab=vbc1x}
C {ipin.sym} -1280 -160 0 0 {name=p10 sim_pinnumber=12 lab=vbc1c}
C {ipin.sym} -1280 -120 0 0 {name=p11 sim_pinnumber=13 lab=vbc2c}
C {ipin.sym} -1280 -80 0 0 {name=p12 sim_pinnumber=14 lab=vcn}
C {ipin.sym} -1280 -40 0 0 {name=p13 sim_pinnumber=15 lab=vcp}
C {ipin.sym} -1280 0 0 0 {name=p14 sim_pinnumber=16 lab=vbt}
C {sg13g2_pr/rppd.sym} 340 -900 0 0 {name=rtp w=40u l=180u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 -720 0 0 {name=mtp w=1920u l=3.6u ng=96 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -540 0 0 {name=mp1 w=48u l=0.45u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 -540 0 1 {name=mp2 w=48u l=0.45u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -360 0 0 {name=mcpx w=180u l=0.45u ng=36 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 -360 0 1 {name=mcpz w=240u l=0.45u ng=48 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -120 0 0 {name=mcnx w=12u l=0.45u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 -120 0 1 {name=mcnz w=24u l=0.45u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 60 0 0 {name=mn1 w=16u l=0.45u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 60 0 1 {name=mn2 w=16u l=0.45u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 240 0 0 {name=mtn w=1320u l=6u ng=66 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 340 420 0 0 {name=rtn w=40u l=180u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} -940 -900 0 0 {name=rrp w=20u l=180u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -960 -720 0 0 {name=mrp w=960u l=3.6u ng=48 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -960 -540 0 0 {name=mcrp w=45u l=0.45u ng=9 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -960 -360 0 0 {name=mmid w=34u l=2u ng=17 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -960 60 0 0 {name=mcrn w=16u l=0.45u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -960 240 0 0 {name=mrn w=660u l=6u ng=33 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} -940 420 0 0 {name=rrn w=20u l=180u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {sg13g2_pr/rhigh.sym} -640 -600 0 0 {name=rfp w=0.5u l=85u model=rhigh body=vss b=0 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -480 -600 0 0 {name=cfp model=cap_cmim w=57.7u l=57.7u m=1 spiceprefix=X}
C {sg13g2_pr/rhigh.sym} -640 120 0 0 {name=rfn w=0.5u l=85u model=rhigh body=vss b=0 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -480 120 0 0 {name=cfn model=cap_cmim w=57.7u l=57.7u m=1 spiceprefix=X}
C {lab_pin.sym} 340 -950 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 340 -850 0 1 {name=l2 lab=stp}
C {lab_pin.sym} 340 -670 0 1 {name=l3 lab=tp}
C {lab_pin.sym} 280 -720 0 0 {name=l4 lab=tgp}
C {lab_pin.sym} 340 -770 0 1 {name=l5 lab=stp}
C {lab_pin.sym} 440 -720 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 20 -490 0 1 {name=l7 lab=dpx}
C {lab_pin.sym} -40 -540 0 0 {name=l8 lab=gpx}
C {lab_pin.sym} 20 -590 0 1 {name=l9 lab=tp}
C {lab_pin.sym} 120 -540 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 620 -490 0 0 {name=l11 lab=dpz}
C {lab_pin.sym} 680 -540 0 1 {name=l12 lab=gpz}
C {lab_pin.sym} 620 -590 0 0 {name=l13 lab=tp}
C {lab_pin.sym} 520 -540 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 20 -310 0 1 {name=l15 lab=x}
C {lab_pin.sym} -40 -360 0 0 {name=l16 lab=vbc2c}
C {lab_pin.sym} 20 -410 0 1 {name=l17 lab=dpx}
C {lab_pin.sym} 120 -360 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 620 -310 0 0 {name=l19 lab=z}
C {lab_pin.sym} 680 -360 0 1 {name=l20 lab=vbc2c}
C {lab_pin.sym} 620 -410 0 0 {name=l21 lab=dpz}
C {lab_pin.sym} 520 -360 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 20 -170 0 1 {name=l23 lab=x}
C {lab_pin.sym} -40 -120 0 0 {name=l24 lab=vbc1x}
C {lab_pin.sym} 20 -70 0 1 {name=l25 lab=dnx}
C {lab_pin.sym} 120 -120 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 620 -170 0 0 {name=l27 lab=z}
C {lab_pin.sym} 680 -120 0 1 {name=l28 lab=vbc1c}
C {lab_pin.sym} 620 -70 0 0 {name=l29 lab=dnz}
C {lab_pin.sym} 520 -120 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 20 10 0 1 {name=l31 lab=dnx}
C {lab_pin.sym} -40 60 0 0 {name=l32 lab=gnx}
C {lab_pin.sym} 20 110 0 1 {name=l33 lab=tn}
C {lab_pin.sym} 120 60 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 620 10 0 0 {name=l35 lab=dnz}
C {lab_pin.sym} 680 60 0 1 {name=l36 lab=gnz}
C {lab_pin.sym} 620 110 0 0 {name=l37 lab=tn}
C {lab_pin.sym} 520 60 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 340 190 0 1 {name=l39 lab=tn}
C {lab_pin.sym} 280 240 0 0 {name=l40 lab=tgn}
C {lab_pin.sym} 340 290 0 1 {name=l41 lab=stn}
C {lab_pin.sym} 440 240 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 340 370 0 1 {name=l43 lab=stn}
C {lab_pin.sym} 340 470 0 1 {name=l44 lab=vss}
C {lab_pin.sym} -940 -950 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} -940 -850 0 1 {name=l62 lab=srp}
C {lab_pin.sym} -940 -670 0 1 {name=l63 lab=drp}
C {lab_pin.sym} -1000 -720 0 0 {name=l64 lab=gpr}
C {lab_pin.sym} -940 -770 0 1 {name=l65 lab=srp}
C {lab_pin.sym} -840 -720 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} -940 -490 0 1 {name=l67 lab=gpr}
C {lab_pin.sym} -1000 -540 0 0 {name=l68 lab=vcp}
C {lab_pin.sym} -940 -590 0 1 {name=l69 lab=drp}
C {lab_pin.sym} -840 -540 0 1 {name=l70 lab=vdd}
C {lab_pin.sym} -940 -410 0 1 {name=l71 lab=gpr}
C {lab_pin.sym} -1000 -360 0 0 {name=l72 lab=vbt}
C {lab_pin.sym} -940 -310 0 1 {name=l73 lab=gnr}
C {lab_pin.sym} -840 -360 0 1 {name=l74 lab=vss}
C {lab_pin.sym} -940 10 0 1 {name=l75 lab=gnr}
C {lab_pin.sym} -1000 60 0 0 {name=l76 lab=vcn}
C {lab_pin.sym} -940 110 0 1 {name=l77 lab=drn}
C {lab_pin.sym} -840 60 0 1 {name=l78 lab=vss}
C {lab_pin.sym} -940 190 0 1 {name=l79 lab=drn}
C {lab_pin.sym} -1000 240 0 0 {name=l80 lab=gnr}
C {lab_pin.sym} -940 290 0 1 {name=l81 lab=srn}
C {lab_pin.sym} -840 240 0 1 {name=l82 lab=vss}
C {lab_pin.sym} -940 370 0 1 {name=l83 lab=srn}
C {lab_pin.sym} -940 470 0 1 {name=l84 lab=vss}
C {lab_pin.sym} -640 -650 0 1 {name=l85 lab=gpr}
C {lab_pin.sym} -640 -550 0 1 {name=l86 lab=tgp}
C {lab_pin.sym} -480 -650 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} -480 -550 0 1 {name=l88 lab=tgp}
C {lab_pin.sym} -640 70 0 1 {name=l89 lab=gnr}
C {lab_pin.sym} -640 170 0 1 {name=l90 lab=tgn}
C {lab_pin.sym} -480 70 0 1 {name=l91 lab=tgn}
C {lab_pin.sym} -480 170 0 1 {name=l92 lab=vss}
C {lab_pin.sym} 1300 -590 0 1 {name=l101 lab=rp}
C {lab_pin.sym} 1300 -490 0 1 {name=l102 lab=gpx}
C {lab_pin.sym} 1240 -540 0 0 {name=l103 lab=gpx}
C {lab_pin.sym} 1400 -540 0 1 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 -540 0 0 {name=mdpx w=16u l=0.45u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 -350 0 1 {name=l105 lab=gnx}
C {lab_pin.sym} 1300 -250 0 1 {name=l106 lab=rn}
C {lab_pin.sym} 1240 -300 0 0 {name=l107 lab=gnx}
C {lab_pin.sym} 1400 -300 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 -300 0 0 {name=mdnx w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -590 0 0 {name=l109 lab=rp}
C {lab_pin.sym} 1580 -490 0 0 {name=l110 lab=gpz}
C {lab_pin.sym} 1640 -540 0 1 {name=l111 lab=gpz}
C {lab_pin.sym} 1480 -540 0 0 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -540 0 1 {name=mdpz w=16u l=0.45u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -350 0 0 {name=l113 lab=gnz}
C {lab_pin.sym} 1580 -250 0 0 {name=l114 lab=rn}
C {lab_pin.sym} 1640 -300 0 1 {name=l115 lab=gnz}
C {lab_pin.sym} 1480 -300 0 0 {name=l116 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -300 0 1 {name=mdnz w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2640 -950 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 2640 -850 0 1 {name=l118 lab=ssx}
C {sg13g2_pr/rppd.sym} 2640 -900 0 0 {name=rsx w=5.83u l=180u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 2640 -770 0 1 {name=l119 lab=ssx}
C {lab_pin.sym} 2640 -670 0 1 {name=l120 lab=dsx}
C {lab_pin.sym} 2580 -720 0 0 {name=l121 lab=tgp}
C {lab_pin.sym} 2740 -720 0 1 {name=l122 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2620 -720 0 0 {name=msx w=280u l=3.6u ng=14 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2640 -590 0 1 {name=l123 lab=dsx}
C {lab_pin.sym} 2640 -490 0 1 {name=l124 lab=gnx}
C {lab_pin.sym} 2580 -540 0 0 {name=l125 lab=vcp}
C {lab_pin.sym} 2740 -540 0 1 {name=l126 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2620 -540 0 0 {name=mcsx w=20u l=0.45u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3080 -950 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 3080 -850 0 1 {name=l128 lab=ssz}
C {sg13g2_pr/rppd.sym} 3080 -900 0 0 {name=rsz w=5.83u l=180u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 3080 -770 0 0 {name=l129 lab=ssz}
C {lab_pin.sym} 3080 -670 0 0 {name=l130 lab=dsz}
C {lab_pin.sym} 3140 -720 0 1 {name=l131 lab=tgp}
C {lab_pin.sym} 2980 -720 0 0 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3100 -720 0 1 {name=msz w=280u l=3.6u ng=14 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3080 -590 0 0 {name=l133 lab=dsz}
C {lab_pin.sym} 3080 -490 0 0 {name=l134 lab=gnz}
C {lab_pin.sym} 3140 -540 0 1 {name=l135 lab=vcp}
C {lab_pin.sym} 2980 -540 0 0 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3100 -540 0 1 {name=mcsz w=20u l=0.45u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {opin.sym} 800 -40 0 0 {name=p17 sim_pinnumber=17 lab=tgn}
