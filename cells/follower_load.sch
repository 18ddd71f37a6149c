v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {followers shift sp/sn down one v_gs, msy shifts y alike} 1760 -550 0 0 0.25 0.25 {}
T {sp/sn common mode held at y, the centre of the fcs_gain window} 1760 -520 0 0 0.25 0.25 {}
T {4 uA into each load, the fcs_gain pmos tail excess} 1760 -130 0 0 0.25 0.25 {}
T {r_o of map/man puts f_s near 0.3 MHz, so the loop is not conditionally stable} 1760 -70 0 0 0.25 0.25 {}
T {cmo and cmi are joined in follower, apart for the loop probe} 1760 -100 0 0 0.25 0.25 {}
T {m_l pair, 2.7 kOhm rppd, gm r about 1.2} 1760 290 0 0 0.25 0.25 {}
T {30 uA each, returns the m_l standing current} 1760 470 0 0 0.25 0.25 {}
T {60 uA tail, on at 50 uA photocurrent} 1760 650 0 0 0.25 0.25 {}
T {wire load estimates} -460 840 0 0 0.25 0.25 {}
T {level shift, and its replica on y} -20 -650 0 0 0.25 0.25 {}
T {common-mode amplifier, split input against the shifted y} 940 -830 0 0 0.25 0.25 {}
T {common-mode loads, uncascoded: their r_o sets r_s and the slow-path pole f_s} -20 -250 0 0 0.25 0.25 {}
T {m_l pair} -20 190 0 0 0.25 0.25 {}
T {standing current returned} 940 370 0 0 0.25 0.25 {}
N 20 -510 20 -390 {lab=ap}
N 620 -510 620 -390 {lab=an}
N 340 -510 340 -390 {lab=ay}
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
N 340 -590 340 -570 {lab=vdd}
N 280 -540 300 -540 {lab=y}
N 340 -540 440 -540 {lab=vss}
N 280 -360 300 -360 {lab=vb1}
N 340 -330 340 -310 {lab=vss}
N 340 -360 440 -360 {lab=vss}
N 1140 -690 1140 -670 {lab=ct}
N 1080 -720 1100 -720 {lab=vb2}
N 1140 -770 1140 -750 {lab=vdd}
N 1140 -720 1240 -720 {lab=vdd}
N 980 -510 980 -490 {lab=vss}
N 920 -540 940 -540 {lab=ap}
N 980 -590 980 -570 {lab=ct}
N 980 -540 1080 -540 {lab=ct}
N 1260 -510 1260 -490 {lab=vss}
N 1300 -540 1320 -540 {lab=an}
N 1260 -590 1260 -570 {lab=ct}
N 1160 -540 1260 -540 {lab=ct}
N 1620 -510 1620 -490 {lab=cmo}
N 1560 -540 1580 -540 {lab=ay}
N 1620 -590 1620 -570 {lab=ct}
N 1620 -540 1720 -540 {lab=ct}
N 1620 -350 1620 -330 {lab=cmo}
N 1560 -300 1580 -300 {lab=cmo}
N 1620 -270 1620 -250 {lab=vss}
N 1620 -300 1720 -300 {lab=vss}
N 20 -170 20 -150 {lab=sp}
N -40 -120 -20 -120 {lab=cmi}
N 20 -90 20 -70 {lab=vss}
N 20 -120 120 -120 {lab=vss}
N 620 -170 620 -150 {lab=sn}
N 660 -120 680 -120 {lab=cmi}
N 620 -90 620 -70 {lab=vss}
N 520 -120 620 -120 {lab=vss}
N 20 250 20 270 {lab=bn}
N -40 300 -20 300 {lab=sp}
N 20 330 20 350 {lab=lp}
N 20 300 120 300 {lab=vss}
N 20 430 20 450 {lab=lp}
N 20 510 20 530 {lab=lt}
N 620 250 620 270 {lab=bp}
N 660 300 680 300 {lab=sn}
N 620 330 620 350 {lab=ln}
N 520 300 620 300 {lab=vss}
N 620 430 620 450 {lab=ln}
N 620 510 620 530 {lab=lt}
N 340 610 340 630 {lab=lt}
N 280 660 300 660 {lab=vb1}
N 340 690 340 710 {lab=vss}
N 340 660 440 660 {lab=vss}
N 980 510 980 530 {lab=bp}
N 920 480 940 480 {lab=vb2}
N 980 430 980 450 {lab=vdd}
N 980 480 1080 480 {lab=vdd}
N 1300 510 1300 530 {lab=bn}
N 1240 480 1260 480 {lab=vb2}
N 1300 430 1300 450 {lab=vdd}
N 1300 480 1400 480 {lab=vdd}
N -440 730 -440 750 {lab=sp}
N -440 810 -440 830 {lab=vss}
N -320 730 -320 750 {lab=sn}
N -320 810 -320 830 {lab=vss}
N -200 730 -200 750 {lab=ap}
N -200 810 -200 830 {lab=vss}
N -80 730 -80 750 {lab=an}
N -80 810 -80 830 {lab=vss}
N 40 730 40 750 {lab=cmo}
N 40 810 40 830 {lab=vss}
C {iopin.sym} -480 -560 0 0 {name=p1 sim_pinnumber=1 lab=vdd}
C {iopin.sym} -480 -520 0 0 {name=p2 sim_pinnumber=2 lab=vss}
C {ipin.sym} -480 -480 0 0 {name=p3 sim_pinnumber=3 lab=y}
C {ipin.sym} -480 -440 0 0 {name=p4 sim_pinnumber=4 lab=sp}
C {ipin.sym} -480 -400 0 0 {name=p5 sim_pinnumber=5 lab=sn}
C {opin.sym} 1600 40 0 0 {name=p6 sim_pinnumber=6 lab=bp}
C {opin.sym} 1600 80 0 0 {name=p7 sim_pinnumber=7 lab=bn}
C {ipin.sym} -480 -360 0 0 {name=p8 sim_pinnumber=8 lab=vb1}
C {ipin.sym} -480 -320 0 0 {name=p9 sim_pinnumber=9 lab=vb2}
C {opin.sym} 1600 120 0 0 {name=p10 sim_pinnumber=10 lab=cmo}
C {ipin.sym} -480 -280 0 0 {name=p11 sim_pinnumber=11 lab=cmi}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -540 0 0 {name=msp w=10u l=1u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -360 0 0 {name=mip w=2u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 -540 0 1 {name=msn w=10u l=1u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 -360 0 1 {name=min w=2u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 -540 0 0 {name=msy w=10u l=1u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 -360 0 0 {name=miy w=2u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -450 0 1 {name=l1 lab=ap}
C {lab_pin.sym} 620 -450 0 0 {name=l2 lab=an}
C {lab_pin.sym} 340 -450 0 1 {name=l3 lab=ay}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 -720 0 0 {name=mct w=8u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 -540 0 0 {name=mca w=4u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 -540 0 1 {name=mcb w=4u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -540 0 0 {name=mcy w=8u l=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -300 0 0 {name=mcd w=2u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -120 0 0 {name=map w=2u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 -120 0 1 {name=man w=2u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=mlp w=20u l=0.5u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 20 480 0 0 {name=rdp w=1u l=10.5u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 300 0 1 {name=mln w=20u l=0.5u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 620 480 0 0 {name=rdn w=1u l=10.5u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 660 0 0 {name=mlt w=24u l=1u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 480 0 0 {name=mrp w=30u l=1u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 480 0 0 {name=mrn w=30u l=1u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {capa.sym} -440 780 0 0 {name=cw1 value=10f m=1}
C {capa.sym} -320 780 0 0 {name=cw2 value=10f m=1}
C {capa.sym} -200 780 0 0 {name=cw3 value=5f m=1}
C {capa.sym} -80 780 0 0 {name=cw4 value=5f m=1}
C {capa.sym} 40 780 0 0 {name=cw5 value=5f m=1}
C {lab_pin.sym} 20 -590 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} -40 -540 0 0 {name=l5 lab=sp}
C {lab_pin.sym} 120 -540 0 1 {name=l6 lab=vss}
C {lab_pin.sym} -40 -360 0 0 {name=l7 lab=vb1}
C {lab_pin.sym} 20 -310 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 120 -360 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 620 -590 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 680 -540 0 1 {name=l11 lab=sn}
C {lab_pin.sym} 520 -540 0 0 {name=l12 lab=vss}
C {lab_pin.sym} 680 -360 0 1 {name=l13 lab=vb1}
C {lab_pin.sym} 620 -310 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 520 -360 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 340 -590 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 280 -540 0 0 {name=l17 lab=y}
C {lab_pin.sym} 440 -540 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 280 -360 0 0 {name=l19 lab=vb1}
C {lab_pin.sym} 340 -310 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 440 -360 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 1140 -670 0 1 {name=l22 lab=ct}
C {lab_pin.sym} 1080 -720 0 0 {name=l23 lab=vb2}
C {lab_pin.sym} 1140 -770 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 1240 -720 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 980 -490 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 920 -540 0 0 {name=l27 lab=ap}
C {lab_pin.sym} 980 -590 0 1 {name=l28 lab=ct}
C {lab_pin.sym} 1080 -540 0 1 {name=l29 lab=ct}
C {lab_pin.sym} 1260 -490 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 1320 -540 0 1 {name=l31 lab=an}
C {lab_pin.sym} 1260 -590 0 0 {name=l32 lab=ct}
C {lab_pin.sym} 1160 -540 0 0 {name=l33 lab=ct}
C {lab_pin.sym} 1620 -490 0 1 {name=l34 lab=cmo}
C {lab_pin.sym} 1560 -540 0 0 {name=l35 lab=ay}
C {lab_pin.sym} 1620 -590 0 1 {name=l36 lab=ct}
C {lab_pin.sym} 1720 -540 0 1 {name=l37 lab=ct}
C {lab_pin.sym} 1620 -350 0 1 {name=l38 lab=cmo}
C {lab_pin.sym} 1560 -300 0 0 {name=l39 lab=cmo}
C {lab_pin.sym} 1620 -250 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 1720 -300 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 20 -170 0 1 {name=l42 lab=sp}
C {lab_pin.sym} -40 -120 0 0 {name=l43 lab=cmi}
C {lab_pin.sym} 20 -70 0 1 {name=l44 lab=vss}
C {lab_pin.sym} 120 -120 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 620 -170 0 0 {name=l46 lab=sn}
C {lab_pin.sym} 680 -120 0 1 {name=l47 lab=cmi}
C {lab_pin.sym} 620 -70 0 0 {name=l48 lab=vss}
C {lab_pin.sym} 520 -120 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 20 250 0 1 {name=l50 lab=bn}
C {lab_pin.sym} -40 300 0 0 {name=l51 lab=sp}
C {lab_pin.sym} 20 350 0 1 {name=l52 lab=lp}
C {lab_pin.sym} 120 300 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 20 430 0 1 {name=l54 lab=lp}
C {lab_pin.sym} 20 530 0 1 {name=l55 lab=lt}
C {lab_pin.sym} 620 250 0 0 {name=l56 lab=bp}
C {lab_pin.sym} 680 300 0 1 {name=l57 lab=sn}
C {lab_pin.sym} 620 350 0 0 {name=l58 lab=ln}
C {lab_pin.sym} 520 300 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 620 430 0 1 {name=l60 lab=ln}
C {lab_pin.sym} 620 530 0 1 {name=l61 lab=lt}
C {lab_pin.sym} 340 610 0 1 {name=l62 lab=lt}
C {lab_pin.sym} 280 660 0 0 {name=l63 lab=vb1}
C {lab_pin.sym} 340 710 0 1 {name=l64 lab=vss}
C {lab_pin.sym} 440 660 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 980 530 0 1 {name=l66 lab=bp}
C {lab_pin.sym} 920 480 0 0 {name=l67 lab=vb2}
C {lab_pin.sym} 980 430 0 1 {name=l68 lab=vdd}
C {lab_pin.sym} 1080 480 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 1300 530 0 1 {name=l70 lab=bn}
C {lab_pin.sym} 1240 480 0 0 {name=l71 lab=vb2}
C {lab_pin.sym} 1300 430 0 1 {name=l72 lab=vdd}
C {lab_pin.sym} 1400 480 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} -440 730 0 1 {name=l74 lab=sp}
C {lab_pin.sym} -440 830 0 1 {name=l75 lab=vss}
C {lab_pin.sym} -320 730 0 1 {name=l76 lab=sn}
C {lab_pin.sym} -320 830 0 1 {name=l77 lab=vss}
C {lab_pin.sym} -200 730 0 1 {name=l78 lab=ap}
C {lab_pin.sym} -200 830 0 1 {name=l79 lab=vss}
C {lab_pin.sym} -80 730 0 1 {name=l80 lab=an}
C {lab_pin.sym} -80 830 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 40 730 0 1 {name=l82 lab=cmo}
C {lab_pin.sym} 40 830 0 1 {name=l83 lab=vss}
