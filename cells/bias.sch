v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {10 uA iref diode} -20 500 0 0 0.25 0.25 {}
T {iref is vb1} -20 530 0 0 0.25 0.25 {}
T {vb2 pmos reference} 300 500 0 0 0.25 0.25 {}
T {replica stack sets vbcm} 620 500 0 0 0.25 0.25 {}
T {follower sources m_l tail} 940 500 0 0 0.25 0.25 {}
T {vbc1 nmos cascode gate} 1260 500 0 0 0.25 0.25 {}
T {vbc2 pmos cascode gate} 1580 500 0 0 0.25 0.25 {}
T {rhigh drop below vbcm} 1580 530 0 0 0.25 0.25 {}
T {1:16 conveyor tail replica} 1900 500 0 0 0.25 0.25 {}
T {nmos tail copies pmos tail} 1900 530 0 0 0.25 0.25 {}
T {at equal drain voltages} 1900 560 0 0 0.25 0.25 {}
T {vbdac reference for trimdac} 2220 500 0 0 0.25 0.25 {}
N 340 -150 340 -30 {lab=vb2}
N 660 -150 660 -30 {lab=g}
N 660 30 660 150 {lab=n1}
N 660 210 660 330 {lab=n2}
N 980 30 980 150 {lab=vbcm}
N 1300 -150 1300 -30 {lab=vbc1}
N 1300 30 1300 150 {lab=c1}
N 1620 30 1620 150 {lab=vbc2}
N 1940 -150 1940 -30 {lab=r1}
N 1940 30 1940 150 {lab=vbnz}
N 1940 210 1940 330 {lab=r3}
N 2260 -150 2260 -30 {lab=vbdac}
N 20 -50 20 -30 {lab=iref}
N -40 0 -20 0 {lab=iref}
N 20 30 20 50 {lab=vss}
N 20 0 120 0 {lab=vss}
N 280 -180 300 -180 {lab=vb2}
N 340 -230 340 -210 {lab=vdd}
N 340 -180 440 -180 {lab=vdd}
N 280 0 300 0 {lab=iref}
N 340 30 340 50 {lab=vss}
N 340 0 440 0 {lab=vss}
N 600 -180 620 -180 {lab=vb2}
N 660 -230 660 -210 {lab=vdd}
N 660 -180 760 -180 {lab=vdd}
N 600 0 620 0 {lab=g}
N 660 0 760 0 {lab=vss}
N 600 180 620 180 {lab=n1}
N 660 180 760 180 {lab=vss}
N 660 390 660 410 {lab=vss}
N 980 -50 980 -30 {lab=vdd}
N 920 0 940 0 {lab=g}
N 980 0 1080 0 {lab=vss}
N 920 180 940 180 {lab=iref}
N 980 210 980 230 {lab=vss}
N 980 180 1080 180 {lab=vss}
N 1240 -180 1260 -180 {lab=vb2}
N 1300 -230 1300 -210 {lab=vdd}
N 1300 -180 1400 -180 {lab=vdd}
N 1240 0 1260 0 {lab=vbc1}
N 1300 0 1400 0 {lab=vss}
N 1300 210 1300 230 {lab=vss}
N 1620 -50 1620 -30 {lab=vbcm}
N 1560 180 1580 180 {lab=iref}
N 1620 210 1620 230 {lab=vss}
N 1620 180 1720 180 {lab=vss}
N 1880 -180 1900 -180 {lab=vb2}
N 1940 -230 1940 -210 {lab=vdd}
N 1940 -180 2040 -180 {lab=vdd}
N 1880 0 1900 0 {lab=vbcm}
N 1940 0 2040 0 {lab=r1}
N 1880 180 1900 180 {lab=vbcm}
N 1940 180 2040 180 {lab=vss}
N 1880 360 1900 360 {lab=vbnz}
N 1940 390 1940 410 {lab=vss}
N 1940 360 2040 360 {lab=vss}
N 2200 -180 2220 -180 {lab=vbdac}
N 2260 -230 2260 -210 {lab=vdd}
N 2260 -180 2360 -180 {lab=vdd}
N 2200 0 2220 0 {lab=iref}
N 2260 30 2260 50 {lab=vss}
N 2260 0 2360 0 {lab=vss}
C {iopin.sym} -480 -380 0 0 {name=p1 sim_pinnumber=1 lab=vdd}
C {iopin.sym} -480 -340 0 0 {name=p2 sim_pinnumber=2 lab=vss}
C {iopin.sym} -480 -300 0 0 {name=p3 sim_pinnumber=3 lab=iref}
C {opin.sym} 2600 -380 0 0 {name=p4 sim_pinnumber=4 lab=vb2}
C {opin.sym} 2600 -340 0 0 {name=p5 sim_pinnumber=5 lab=vbc1}
C {opin.sym} 2600 -300 0 0 {name=p6 sim_pinnumber=6 lab=vbc2}
C {opin.sym} 2600 -260 0 0 {name=p7 sim_pinnumber=7 lab=vbcm}
C {opin.sym} 2600 -220 0 0 {name=p8 sim_pinnumber=8 lab=vbnz}
C {opin.sym} 2600 -180 0 0 {name=p9 sim_pinnumber=9 lab=vbdac}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=mref w=4u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 -180 0 0 {name=mpref w=10u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 0 0 0 {name=mnp w=4u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -90 0 1 {name=l1 lab=vb2}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 -180 0 0 {name=mpcm w=10u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 0 0 0 {name=mr1 w=2u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 180 0 0 {name=mr2 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 660 360 0 0 {name=rcm w=0.5u l=15u model=rhigh body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 660 -90 0 1 {name=l2 lab=g}
C {lab_pin.sym} 660 90 0 1 {name=l3 lab=n1}
C {lab_pin.sym} 660 270 0 1 {name=l4 lab=n2}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 0 0 0 {name=mf w=20u l=1u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 180 0 0 {name=mfs w=16u l=1u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 90 0 1 {name=l5 lab=vbcm}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 -180 0 0 {name=mpc1 w=5u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 0 0 0 {name=mc1 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 1300 180 0 0 {name=rc1 w=0.5u l=53u model=rhigh body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 -90 0 1 {name=l6 lab=vbc1}
C {lab_pin.sym} 1300 90 0 1 {name=l7 lab=c1}
C {sg13g2_pr/rhigh.sym} 1620 0 0 0 {name=rc2 w=0.5u l=40u model=rhigh body=vss b=0 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 180 0 0 {name=msc2 w=2u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 90 0 1 {name=l8 lab=vbc2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 -180 0 0 {name=mtp w=20u l=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 0 0 0 {name=mpr w=5u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 180 0 0 {name=mnr w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 360 0 0 {name=mtn w=8u l=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 -90 0 1 {name=l9 lab=r1}
C {lab_pin.sym} 1940 90 0 1 {name=l10 lab=vbnz}
C {lab_pin.sym} 1940 270 0 1 {name=l11 lab=r3}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 -180 0 0 {name=mpd w=32u l=8u ng=32 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 0 0 0 {name=mnd w=2u l=3.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 -90 0 1 {name=l12 lab=vbdac}
C {lab_pin.sym} 20 -50 0 1 {name=l13 lab=iref}
C {lab_pin.sym} -40 0 0 0 {name=l14 lab=iref}
C {lab_pin.sym} 20 50 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 120 0 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 280 -180 0 0 {name=l17 lab=vb2}
C {lab_pin.sym} 340 -230 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 440 -180 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l20 lab=iref}
C {lab_pin.sym} 340 50 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 440 0 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 600 -180 0 0 {name=l23 lab=vb2}
C {lab_pin.sym} 660 -230 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 760 -180 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 600 0 0 0 {name=l26 lab=g}
C {lab_pin.sym} 760 0 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 600 180 0 0 {name=l28 lab=n1}
C {lab_pin.sym} 760 180 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 660 410 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 980 -50 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 920 0 0 0 {name=l32 lab=g}
C {lab_pin.sym} 1080 0 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 920 180 0 0 {name=l34 lab=iref}
C {lab_pin.sym} 980 230 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1080 180 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 1240 -180 0 0 {name=l37 lab=vb2}
C {lab_pin.sym} 1300 -230 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 1400 -180 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1240 0 0 0 {name=l40 lab=vbc1}
C {lab_pin.sym} 1400 0 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 1300 230 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 1620 -50 0 1 {name=l43 lab=vbcm}
C {lab_pin.sym} 1560 180 0 0 {name=l44 lab=iref}
C {lab_pin.sym} 1620 230 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 1720 180 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 1880 -180 0 0 {name=l47 lab=vb2}
C {lab_pin.sym} 1940 -230 0 1 {name=l48 lab=vdd}
C {lab_pin.sym} 2040 -180 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1880 0 0 0 {name=l50 lab=vbcm}
C {lab_pin.sym} 2040 0 0 1 {name=l51 lab=r1}
C {lab_pin.sym} 1880 180 0 0 {name=l52 lab=vbcm}
C {lab_pin.sym} 2040 180 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 1880 360 0 0 {name=l54 lab=vbnz}
C {lab_pin.sym} 1940 410 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 2040 360 0 1 {name=l56 lab=vss}
C {lab_pin.sym} 2200 -180 0 0 {name=l57 lab=vbdac}
C {lab_pin.sym} 2260 -230 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} 2360 -180 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 2200 0 0 0 {name=l60 lab=iref}
C {lab_pin.sym} 2260 50 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 2360 0 0 1 {name=l62 lab=vss}
