v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {followers shift sp/sn down one v_gs} 1560 -550 0 0 0.25 0.25 {}
T {keeps sp/sn near 1.7 V} 1560 -520 0 0 0.25 0.25 {}
T {split cm loads, 1/gm in common mode} 1560 -130 0 0 0.25 0.25 {}
T {half on each shifted side, no differential load} 1560 -100 0 0 0.25 0.25 {}
T {m_l pair, rppd degeneration sets gm_l} 1560 110 0 0 0.25 0.25 {}
T {f_z near 25 MHz} 1560 140 0 0 0.25 0.25 {}
T {r_b about 2 kOhm sets a_f} 1560 290 0 0 0.25 0.25 {}
T {returns bp/bn to vbcm} 1560 320 0 0 0.25 0.25 {}
T {60 uA tail, on at 50 uA photocurrent} 1560 470 0 0 0.25 0.25 {}
T {wire load estimates} -460 540 0 0 0.25 0.25 {}
N 20 -510 20 -390 {lab=ap}
N 620 -510 620 -390 {lab=an}
N 20 150 20 270 {lab=lp}
N 620 150 620 270 {lab=ln}
N 340 390 340 450 {lab=lt}
N 20 330 20 390 {lab=lt}
N 620 330 620 390 {lab=lt}
N 20 390 340 390 {lab=lt}
N 340 390 620 390 {lab=lt}
N 20 -590 20 -570 {lab=vdd}
N -40 -540 -20 -540 {lab=sp}
N 20 -540 120 -540 {lab=vss}
N -40 -360 -20 -360 {lab=vb1}
N 20 -330 20 -310 {lab=vss}
N 20 -360 120 -360 {lab=vss}
N 620 -590 620 -570 {lab=vdd}
N 660 -540 680 -540 {lab=sn}
N 520 -540 620 -540 {lab=vss}
N 660 -360 680 -360 {lab=vb1}
N 620 -330 620 -310 {lab=vss}
N 520 -360 620 -360 {lab=vss}
N 20 -170 20 -150 {lab=sp}
N -40 -120 -20 -120 {lab=ap}
N 20 -90 20 -70 {lab=vss}
N 20 -120 120 -120 {lab=vss}
N 340 -170 340 -150 {lab=sp}
N 280 -120 300 -120 {lab=an}
N 340 -90 340 -70 {lab=vss}
N 340 -120 440 -120 {lab=vss}
N 660 -170 660 -150 {lab=sn}
N 600 -120 620 -120 {lab=ap}
N 660 -90 660 -70 {lab=vss}
N 660 -120 760 -120 {lab=vss}
N 980 -170 980 -150 {lab=sn}
N 920 -120 940 -120 {lab=an}
N 980 -90 980 -70 {lab=vss}
N 980 -120 1080 -120 {lab=vss}
N 20 70 20 90 {lab=bn}
N -40 120 -20 120 {lab=sp}
N 20 120 120 120 {lab=vss}
N 620 70 620 90 {lab=bp}
N 660 120 680 120 {lab=sn}
N 520 120 620 120 {lab=vss}
N 280 480 300 480 {lab=vb1}
N 340 510 340 530 {lab=vss}
N 340 480 440 480 {lab=vss}
N 980 250 980 270 {lab=bp}
N 980 330 980 350 {lab=vbcm}
N 1140 250 1140 270 {lab=bn}
N 1140 330 1140 350 {lab=vbcm}
N -440 430 -440 450 {lab=sp}
N -440 510 -440 530 {lab=vss}
N -320 430 -320 450 {lab=sn}
N -320 510 -320 530 {lab=vss}
N -200 430 -200 450 {lab=ap}
N -200 510 -200 530 {lab=vss}
N -80 430 -80 450 {lab=an}
N -80 510 -80 530 {lab=vss}
C {iopin.sym} -480 -560 0 0 {name=p1 sim_pinnumber=1 lab=vdd}
C {iopin.sym} -480 -520 0 0 {name=p2 sim_pinnumber=2 lab=vss}
C {ipin.sym} -480 -480 0 0 {name=p3 sim_pinnumber=3 lab=sp}
C {ipin.sym} -480 -440 0 0 {name=p4 sim_pinnumber=4 lab=sn}
C {opin.sym} 1400 40 0 0 {name=p5 sim_pinnumber=5 lab=bp}
C {opin.sym} 1400 80 0 0 {name=p6 sim_pinnumber=6 lab=bn}
C {ipin.sym} -480 -400 0 0 {name=p7 sim_pinnumber=7 lab=vb1}
C {ipin.sym} -480 -360 0 0 {name=p8 sim_pinnumber=8 lab=vbcm}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -540 0 0 {name=msp w=10u l=1u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -360 0 0 {name=mip w=2u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 -540 0 1 {name=msn w=10u l=1u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 -360 0 1 {name=min w=2u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -450 0 1 {name=l1 lab=ap}
C {lab_pin.sym} 620 -450 0 0 {name=l2 lab=an}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -120 0 0 {name=ma1 w=4u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 -120 0 0 {name=ma2 w=4u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 -120 0 0 {name=mb1 w=4u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 -120 0 0 {name=mb2 w=4u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 120 0 0 {name=mlp w=4u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 20 300 0 0 {name=rdp w=1u l=10u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 120 0 1 {name=mln w=4u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 620 300 0 0 {name=rdn w=1u l=10u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 480 0 0 {name=mlt w=24u l=1u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l3 lab=lp}
C {lab_pin.sym} 620 210 0 0 {name=l4 lab=ln}
C {lab_pin.sym} 340 390 0 1 {name=l5 lab=lt}
C {sg13g2_pr/rppd.sym} 980 300 0 0 {name=rbp w=1u l=7.4u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1140 300 0 0 {name=rbn w=1u l=7.4u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {capa.sym} -440 480 0 0 {name=cw1 value=10f m=1}
C {capa.sym} -320 480 0 0 {name=cw2 value=10f m=1}
C {capa.sym} -200 480 0 0 {name=cw3 value=5f m=1}
C {capa.sym} -80 480 0 0 {name=cw4 value=5f m=1}
C {lab_pin.sym} 20 -590 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} -40 -540 0 0 {name=l7 lab=sp}
C {lab_pin.sym} 120 -540 0 1 {name=l8 lab=vss}
C {lab_pin.sym} -40 -360 0 0 {name=l9 lab=vb1}
C {lab_pin.sym} 20 -310 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 120 -360 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 620 -590 0 0 {name=l12 lab=vdd}
C {lab_pin.sym} 680 -540 0 1 {name=l13 lab=sn}
C {lab_pin.sym} 520 -540 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 680 -360 0 1 {name=l15 lab=vb1}
C {lab_pin.sym} 620 -310 0 0 {name=l16 lab=vss}
C {lab_pin.sym} 520 -360 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 20 -170 0 1 {name=l18 lab=sp}
C {lab_pin.sym} -40 -120 0 0 {name=l19 lab=ap}
C {lab_pin.sym} 20 -70 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 120 -120 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 340 -170 0 1 {name=l22 lab=sp}
C {lab_pin.sym} 280 -120 0 0 {name=l23 lab=an}
C {lab_pin.sym} 340 -70 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 440 -120 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 660 -170 0 1 {name=l26 lab=sn}
C {lab_pin.sym} 600 -120 0 0 {name=l27 lab=ap}
C {lab_pin.sym} 660 -70 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 760 -120 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 980 -170 0 1 {name=l30 lab=sn}
C {lab_pin.sym} 920 -120 0 0 {name=l31 lab=an}
C {lab_pin.sym} 980 -70 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 1080 -120 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 20 70 0 1 {name=l34 lab=bn}
C {lab_pin.sym} -40 120 0 0 {name=l35 lab=sp}
C {lab_pin.sym} 120 120 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 620 70 0 0 {name=l37 lab=bp}
C {lab_pin.sym} 680 120 0 1 {name=l38 lab=sn}
C {lab_pin.sym} 520 120 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 280 480 0 0 {name=l40 lab=vb1}
C {lab_pin.sym} 340 530 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 440 480 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 980 250 0 1 {name=l43 lab=bp}
C {lab_pin.sym} 980 350 0 1 {name=l44 lab=vbcm}
C {lab_pin.sym} 1140 250 0 1 {name=l45 lab=bn}
C {lab_pin.sym} 1140 350 0 1 {name=l46 lab=vbcm}
C {lab_pin.sym} -440 430 0 1 {name=l47 lab=sp}
C {lab_pin.sym} -440 530 0 1 {name=l48 lab=vss}
C {lab_pin.sym} -320 430 0 1 {name=l49 lab=sn}
C {lab_pin.sym} -320 530 0 1 {name=l50 lab=vss}
C {lab_pin.sym} -200 430 0 1 {name=l51 lab=ap}
C {lab_pin.sym} -200 530 0 1 {name=l52 lab=vss}
C {lab_pin.sym} -80 430 0 1 {name=l53 lab=an}
C {lab_pin.sym} -80 530 0 1 {name=l54 lab=vss}
