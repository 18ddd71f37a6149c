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
T {m_l pair, 4 um rppd sets the slow-path gain with the 1:3 pmos diodes, r_x against the margins} 1760 290 0 0 0.25 0.25 {}
T {m_l drives gpz and gpx, the conveyor pmos diodes carry its current} 1760 470 0 0 0.25 0.25 {}
T {a third of the conveyor nmos tail on tgn,} 1760 650 0 0 0.25 0.25 {}
T {wire load estimates} -460 840 0 0 0.25 0.25 {}
T {level shift, and its replica on y} -20 -650 0 0 0.25 0.25 {}
T {common-mode amplifier, split input against the shifted y} 940 -830 0 0 0.25 0.25 {}
T {common-mode loads, uncascoded: their r_o sets r_s and the slow-path pole f_s} -20 -250 0 0 0.25 0.25 {}
T {m_l pair} -20 190 0 0 0.25 0.25 {}
T {so the pmos diodes run at their pair current density} 1760 680 0 0 0.25 0.25 {}
T {fcs_fast cascode gates from y, 2.5 uA each} -20 1000 0 0 0.25 0.25 {}
T {rfn1 and rfp1 set the pair v_ds, so pair and cascode} 1760 1100 0 0 0.25 0.25 {}
T {each keep 0.1 V above v_dsat at ss and 3.0 V} 1760 1130 0 0 0.25 0.25 {}
T {myp follows y, body on its source like the fcs_fast pair} 1760 1250 0 0 0.25 0.25 {}
T {mfn at the nmos cascode density} 1760 1280 0 0 0.25 0.25 {}
T {myn follows y at the fcs_fast nmos pair density} 1760 1460 0 0 0.25 0.25 {}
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
N 20 250 20 270 {lab=gpz}
N -40 300 -20 300 {lab=sp}
N 20 330 20 350 {lab=lp}
N 20 300 120 300 {lab=vss}
N 20 430 20 450 {lab=lp}
N 20 510 20 530 {lab=lt}
N 620 250 620 270 {lab=gpx}
N 660 300 680 300 {lab=sn}
N 620 330 620 350 {lab=ln}
N 520 300 620 300 {lab=vss}
N 620 430 620 450 {lab=ln}
N 620 510 620 530 {lab=lt}
N 340 610 340 630 {lab=lt}
N 280 660 300 660 {lab=tgn}
N 340 690 340 710 {lab=slt}
N 340 660 440 660 {lab=vss}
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
N 340 730 340 750 {lab=slt}
N 340 810 340 830 {lab=vss}
N 20 1050 20 1070 {lab=vdd}
N 20 1130 20 1150 {lab=vfcn}
N -40 1100 -20 1100 {lab=vb2}
N 20 1100 120 1100 {lab=vdd}
N 20 1230 20 1250 {lab=vfcn}
N 20 1310 20 1330 {lab=fn1}
N -40 1280 -20 1280 {lab=vfcn}
N 20 1280 120 1280 {lab=vss}
N 20 1410 20 1430 {lab=yn}
N 20 1490 20 1510 {lab=fn1}
N 20 1590 20 1610 {lab=yn}
N 20 1670 20 1690 {lab=vss}
N -40 1640 -20 1640 {lab=vb1}
N 20 1640 120 1640 {lab=vss}
N 340 1410 340 1430 {lab=vdd}
N 340 1490 340 1510 {lab=yn}
N 280 1460 300 1460 {lab=y}
N 340 1460 440 1460 {lab=vss}
N 660 1050 660 1070 {lab=vdd}
N 660 1130 660 1150 {lab=yp}
N 600 1100 620 1100 {lab=vb2}
N 660 1100 760 1100 {lab=vdd}
N 660 1230 660 1250 {lab=yp}
N 660 1310 660 1330 {lab=fp1}
N 660 1410 660 1430 {lab=fp1}
N 660 1490 660 1510 {lab=vfcp}
N 600 1460 620 1460 {lab=vfcp}
N 660 1460 760 1460 {lab=vdd}
N 660 1590 660 1610 {lab=vfcp}
N 660 1670 660 1690 {lab=vss}
N 600 1640 620 1640 {lab=vb1}
N 660 1640 760 1640 {lab=vss}
N 980 1230 980 1250 {lab=yp}
N 980 1310 980 1330 {lab=vss}
N 920 1280 940 1280 {lab=y}
N 980 1280 1080 1280 {lab=yp}
C {iopin.sym} -480 -560 0 0 {name=p1 sim_pinnumber=1 lab=vdd}
C {iopin.sym} -480 -520 0 0 {name=p2 sim_pinnumber=2 lab=vss}
C {ipin.sym} -480 -480 0 0 {name=p3 sim_pinnumber=3 lab=y}
C {ipin.sym} -480 -440 0 0 {name=p4 sim_pinnumber=4 lab=sp}
C {ipin.sym} -480 -400 0 0 {name=p5 sim_pinnumber=5 lab=sn}
C {opin.sym} 1600 40 0 0 {name=p6 sim_pinnumber=6 lab=gpx}
C {opin.sym} 1600 80 0 0 {name=p7 sim_pinnumber=7 lab=gpz}
C {ipin.sym} -480 -360 0 0 {name=p8 sim_pinnumber=8 lab=vb1}
C {ipin.sym} -480 -320 0 0 {name=p9 sim_pinnumber=9 lab=vb2}
C {opin.sym} 1600 200 0 0 {name=p10 sim_pinnumber=13 lab=cmo}
C {ipin.sym} -480 -240 0 0 {name=p11 sim_pinnumber=14 lab=cmi}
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
C {sg13g2_pr/rppd.sym} 20 480 0 0 {name=rdp w=1u l=4u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 300 0 1 {name=mln w=20u l=0.5u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 620 480 0 0 {name=rdn w=1u l=4u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 660 0 0 {name=mlt w=440u l=6u ng=22 m=1 model=sg13_hv_nmos spiceprefix=X}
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
C {lab_pin.sym} 20 250 0 1 {name=l50 lab=gpz}
C {lab_pin.sym} -40 300 0 0 {name=l51 lab=sp}
C {lab_pin.sym} 20 350 0 1 {name=l52 lab=lp}
C {lab_pin.sym} 120 300 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 20 430 0 1 {name=l54 lab=lp}
C {lab_pin.sym} 20 530 0 1 {name=l55 lab=lt}
C {lab_pin.sym} 620 250 0 0 {name=l56 lab=gpx}
C {lab_pin.sym} 680 300 0 1 {name=l57 lab=sn}
C {lab_pin.sym} 620 350 0 0 {name=l58 lab=ln}
C {lab_pin.sym} 520 300 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 620 430 0 1 {name=l60 lab=ln}
C {lab_pin.sym} 620 530 0 1 {name=l61 lab=lt}
C {lab_pin.sym} 340 610 0 1 {name=l62 lab=lt}
C {lab_pin.sym} 280 660 0 0 {name=l63 lab=tgn}
C {lab_pin.sym} 340 710 0 1 {name=l64 lab=slt}
C {lab_pin.sym} 440 660 0 1 {name=l65 lab=vss}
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
C {ipin.sym} -480 -280 0 0 {name=p12 sim_pinnumber=10 lab=tgn}
C {opin.sym} 1600 120 0 0 {name=p13 sim_pinnumber=11 lab=vfcp}
C {opin.sym} 1600 160 0 0 {name=p14 sim_pinnumber=12 lab=vfcn}
C {sg13g2_pr/rppd.sym} 340 780 0 0 {name=rlt w=13.33u l=180u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 340 730 0 1 {name=l84 lab=slt}
C {lab_pin.sym} 340 830 0 1 {name=l85 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1100 0 0 {name=mfni w=2.5u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1050 0 1 {name=l86 lab=vdd}
C {lab_pin.sym} 20 1150 0 1 {name=l87 lab=vfcn}
C {lab_pin.sym} -40 1100 0 0 {name=l88 lab=vb2}
C {lab_pin.sym} 120 1100 0 1 {name=l89 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1280 0 0 {name=mfn w=0.85u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 1 {name=l90 lab=vfcn}
C {lab_pin.sym} 20 1330 0 1 {name=l91 lab=fn1}
C {lab_pin.sym} -40 1280 0 0 {name=l92 lab=vfcn}
C {lab_pin.sym} 120 1280 0 1 {name=l93 lab=vss}
C {sg13g2_pr/rppd.sym} 20 1460 0 0 {name=rfn1 w=0.5u l=210u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 20 1410 0 1 {name=l94 lab=yn}
C {lab_pin.sym} 20 1510 0 1 {name=l95 lab=fn1}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1640 0 0 {name=myi w=2u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1590 0 1 {name=l96 lab=yn}
C {lab_pin.sym} 20 1690 0 1 {name=l97 lab=vss}
C {lab_pin.sym} -40 1640 0 0 {name=l98 lab=vb1}
C {lab_pin.sym} 120 1640 0 1 {name=l99 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 1460 0 0 {name=myn w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1410 0 1 {name=l100 lab=vdd}
C {lab_pin.sym} 340 1510 0 1 {name=l101 lab=yn}
C {lab_pin.sym} 280 1460 0 0 {name=l102 lab=y}
C {lab_pin.sym} 440 1460 0 1 {name=l103 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 1100 0 0 {name=mypi w=5u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1050 0 1 {name=l104 lab=vdd}
C {lab_pin.sym} 660 1150 0 1 {name=l105 lab=yp}
C {lab_pin.sym} 600 1100 0 0 {name=l106 lab=vb2}
C {lab_pin.sym} 760 1100 0 1 {name=l107 lab=vdd}
C {sg13g2_pr/rppd.sym} 660 1280 2 0 {name=rfp1 w=0.5u l=165u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 660 1230 0 1 {name=l108 lab=yp}
C {lab_pin.sym} 660 1330 0 1 {name=l109 lab=fp1}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 1460 0 0 {name=mfp w=1.3u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1410 0 1 {name=l110 lab=fp1}
C {lab_pin.sym} 660 1510 0 1 {name=l111 lab=vfcp}
C {lab_pin.sym} 600 1460 0 0 {name=l112 lab=vfcp}
C {lab_pin.sym} 760 1460 0 1 {name=l113 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 1640 0 0 {name=mfpi w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1590 0 1 {name=l114 lab=vfcp}
C {lab_pin.sym} 660 1690 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 600 1640 0 0 {name=l116 lab=vb1}
C {lab_pin.sym} 760 1640 0 1 {name=l117 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 1280 0 0 {name=myp w=3u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1230 0 1 {name=l118 lab=yp}
C {lab_pin.sym} 980 1330 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 920 1280 0 0 {name=l120 lab=y}
C {lab_pin.sym} 1080 1280 0 1 {name=l121 lab=yp}
