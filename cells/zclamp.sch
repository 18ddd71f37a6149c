v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pair compares z with lvl, 10u/0.5u near weak inversion at 3.9 uA} -20 -420 0 0 0.25 0.25 {}
T {tail from vb2, its current sets how fast cg slews} -20 -390 0 0 0.25 0.25 {}
T {z-side mirror pulls cg to vss while z is under lvl} -20 160 0 0 0.25 0.25 {}
T {md to mcl is 1:32, so the clamp takes up to 125 uA} 580 160 0 0 0.25 0.25 {}
T {and cg moves both ways at a low impedance} 580 190 0 0 0.25 0.25 {}
T {wire load estimates} 1180 160 0 0 0.25 0.25 {}
T {level servo} -20 -1050 0 0 0.25 0.25 {}
T {miller cap, rz nulls its zero} 1240 -620 0 0 0.25 0.25 {}
T {wide mpass and a 1.25 uA tail keep g_m2 above g_m1,} 1240 -590 0 0 0.25 0.25 {}
T {so rz fits between their inverses} 1240 -560 0 0 0.25 0.25 {}
T {divider sets lvl to 1.476 vrst} 1800 -900 0 0 0.25 0.25 {}
T {fb and fbs are joined in ccii_core, apart for the loop probe} 1800 -720 0 0 0.25 0.25 {}
N 20 -950 20 -930 {lab=vdd}
N 20 -870 20 -850 {lab=oa}
N -40 -900 -20 -900 {lab=ob}
N 20 -900 120 -900 {lab=vdd}
N 620 -950 620 -930 {lab=vdd}
N 620 -870 620 -850 {lab=ob}
N 680 -900 660 -900 {lab=ob}
N 520 -900 620 -900 {lab=vdd}
N 20 -770 20 -750 {lab=oa}
N 20 -690 20 -670 {lab=ot}
N -40 -720 -20 -720 {lab=vrst}
N 20 -720 120 -720 {lab=vss}
N 620 -770 620 -750 {lab=ob}
N 620 -690 620 -670 {lab=ot}
N 680 -720 660 -720 {lab=fbs}
N 520 -720 620 -720 {lab=vss}
N 340 -590 340 -570 {lab=ot}
N 340 -510 340 -490 {lab=vss}
N 280 -540 300 -540 {lab=vb1}
N 340 -540 440 -540 {lab=vss}
N 1020 -950 1020 -930 {lab=vdd}
N 1020 -870 1020 -850 {lab=lvl}
N 960 -900 980 -900 {lab=oa}
N 1020 -900 1120 -900 {lab=vdd}
N 1300 -950 1300 -930 {lab=oa}
N 1300 -870 1300 -850 {lab=oz}
N 1300 -770 1300 -750 {lab=oz}
N 1300 -690 1300 -670 {lab=lvl}
N 1620 -950 1620 -930 {lab=lvl}
N 1620 -870 1620 -850 {lab=fb}
N 1620 -770 1620 -750 {lab=fb}
N 1620 -690 1620 -670 {lab=vss}
N 20 -350 20 -330 {lab=vdd}
N -40 -300 -20 -300 {lab=vb2}
N 20 -300 120 -300 {lab=vdd}
N 20 -270 20 -250 {lab=cs}
N 20 -210 20 -190 {lab=cs}
N -40 -160 -20 -160 {lab=z}
N 20 -160 120 -160 {lab=vdd}
N 20 -130 20 -110 {lab=a}
N 320 -210 320 -190 {lab=cs}
N 260 -160 280 -160 {lab=lvl}
N 320 -160 420 -160 {lab=vdd}
N 320 -130 320 -110 {lab=cg}
N 20 -10 20 10 {lab=a}
N -40 40 -20 40 {lab=a}
N 20 40 120 40 {lab=vss}
N 20 70 20 90 {lab=vss}
N 320 -10 320 10 {lab=cg}
N 260 40 280 40 {lab=a}
N 320 40 420 40 {lab=vss}
N 320 70 320 90 {lab=vss}
N 620 -10 620 10 {lab=cg}
N 560 40 580 40 {lab=cg}
N 620 40 720 40 {lab=vss}
N 620 70 620 90 {lab=vss}
N 920 -10 920 10 {lab=z}
N 860 40 880 40 {lab=cg}
N 920 40 1020 40 {lab=vss}
N 920 70 920 90 {lab=vss}
N 1200 -10 1200 10 {lab=cg}
N 1200 70 1200 90 {lab=vss}
N 1320 -10 1320 10 {lab=a}
N 1320 70 1320 90 {lab=vss}
N 1440 -10 1440 10 {lab=cs}
N 1440 70 1440 90 {lab=vss}
C {iopin.sym} -480 -120 0 0 {name=p1 sim_pinnumber=1 lab=vdd}
C {iopin.sym} -480 -80 0 0 {name=p2 sim_pinnumber=2 lab=vss}
C {iopin.sym} -480 -40 0 0 {name=p3 sim_pinnumber=3 lab=z}
C {ipin.sym} -480 0 0 0 {name=p4 sim_pinnumber=4 lab=vrst}
C {ipin.sym} -480 40 0 0 {name=p5 sim_pinnumber=5 lab=vb1}
C {ipin.sym} -480 80 0 0 {name=p8 sim_pinnumber=6 lab=vb2}
C {opin.sym} -480 120 0 0 {name=p6 sim_pinnumber=7 lab=fb}
C {ipin.sym} -480 160 0 0 {name=p7 sim_pinnumber=8 lab=fbs}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -900 0 0 {name=mo4 w=2u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -950 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 20 -850 0 1 {name=l12 lab=oa}
C {lab_pin.sym} -40 -900 0 0 {name=l13 lab=ob}
C {lab_pin.sym} 120 -900 0 1 {name=l14 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 -900 0 1 {name=mo3 w=2u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -950 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 620 -850 0 0 {name=l16 lab=ob}
C {lab_pin.sym} 680 -900 0 1 {name=l17 lab=ob}
C {lab_pin.sym} 520 -900 0 0 {name=l18 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -720 0 0 {name=mo1 w=2u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -770 0 1 {name=l19 lab=oa}
C {lab_pin.sym} 20 -670 0 1 {name=l20 lab=ot}
C {lab_pin.sym} -40 -720 0 0 {name=l21 lab=vrst}
C {lab_pin.sym} 120 -720 0 1 {name=l22 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 -720 0 1 {name=mo2 w=2u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -770 0 0 {name=l23 lab=ob}
C {lab_pin.sym} 620 -670 0 0 {name=l24 lab=ot}
C {lab_pin.sym} 680 -720 0 1 {name=l25 lab=fbs}
C {lab_pin.sym} 520 -720 0 0 {name=l26 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 -540 0 0 {name=mot w=1u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -590 0 1 {name=l27 lab=ot}
C {lab_pin.sym} 340 -490 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 280 -540 0 0 {name=l29 lab=vb1}
C {lab_pin.sym} 440 -540 0 1 {name=l30 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -900 0 0 {name=mpass w=16u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -950 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1020 -850 0 1 {name=l32 lab=lvl}
C {lab_pin.sym} 960 -900 0 0 {name=l33 lab=oa}
C {lab_pin.sym} 1120 -900 0 1 {name=l34 lab=vdd}
C {sg13g2_pr/rppd.sym} 1300 -900 0 0 {name=rz w=1u l=96u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 -950 0 1 {name=l35 lab=oa}
C {lab_pin.sym} 1300 -850 0 1 {name=l36 lab=oz}
C {sg13g2_pr/cap_cmim.sym} 1300 -720 0 0 {name=cc model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 1300 -770 0 1 {name=l37 lab=oz}
C {lab_pin.sym} 1300 -670 0 1 {name=l38 lab=lvl}
C {sg13g2_pr/rhigh.sym} 1620 -900 0 0 {name=r2 w=0.5u l=85.7u model=rhigh body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1620 -950 0 1 {name=l39 lab=lvl}
C {lab_pin.sym} 1620 -850 0 1 {name=l40 lab=fb}
C {sg13g2_pr/rhigh.sym} 1620 -720 0 0 {name=r1 w=0.5u l=180u model=rhigh body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1620 -770 0 1 {name=l41 lab=fb}
C {lab_pin.sym} 1620 -670 0 1 {name=l42 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=mt w=3.75u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -350 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} -40 -300 0 0 {name=l102 lab=vb2}
C {lab_pin.sym} 120 -300 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 20 -250 0 1 {name=l104 lab=cs}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -160 0 0 {name=mz w=10u l=0.5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -210 0 1 {name=l105 lab=cs}
C {lab_pin.sym} -40 -160 0 0 {name=l106 lab=z}
C {lab_pin.sym} 120 -160 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 20 -110 0 1 {name=l108 lab=a}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -160 0 0 {name=ml w=10u l=0.5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -210 0 1 {name=l109 lab=cs}
C {lab_pin.sym} 260 -160 0 0 {name=l110 lab=lvl}
C {lab_pin.sym} 420 -160 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 320 -110 0 1 {name=l112 lab=cg}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 40 0 0 {name=ma w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -10 0 1 {name=l113 lab=a}
C {lab_pin.sym} -40 40 0 0 {name=l114 lab=a}
C {lab_pin.sym} 120 40 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 20 90 0 1 {name=l116 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 40 0 0 {name=mb w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -10 0 1 {name=l117 lab=cg}
C {lab_pin.sym} 260 40 0 0 {name=l118 lab=a}
C {lab_pin.sym} 420 40 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 320 90 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 40 0 0 {name=md w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -10 0 1 {name=l121 lab=cg}
C {lab_pin.sym} 560 40 0 0 {name=l122 lab=cg}
C {lab_pin.sym} 720 40 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 620 90 0 1 {name=l124 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 40 0 0 {name=mcl w=16u l=0.45u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -10 0 1 {name=l125 lab=z}
C {lab_pin.sym} 860 40 0 0 {name=l126 lab=cg}
C {lab_pin.sym} 1020 40 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 920 90 0 1 {name=l128 lab=vss}
C {capa.sym} 1200 40 0 0 {name=cw1 value=3f m=1}
C {lab_pin.sym} 1200 -10 0 1 {name=l129 lab=cg}
C {lab_pin.sym} 1200 90 0 1 {name=l130 lab=vss}
C {capa.sym} 1320 40 0 0 {name=cw2 value=2f m=1}
C {lab_pin.sym} 1320 -10 0 1 {name=l131 lab=a}
C {lab_pin.sym} 1320 90 0 1 {name=l132 lab=vss}
C {capa.sym} 1440 40 0 0 {name=cw3 value=2f m=1}
C {lab_pin.sym} 1440 -10 0 1 {name=l133 lab=cs}
C {lab_pin.sym} 1440 90 0 1 {name=l134 lab=vss}
