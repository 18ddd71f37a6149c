v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {10 uA iref diode} -20 500 0 0 0.25 0.25 {}
T {iref is vb1} -20 530 0 0 0.25 0.25 {}
T {vb2 pmos reference} 300 500 0 0 0.25 0.25 {}
T {mny copies mn1 of fcs_gain at 5 uA, rc1 adds 0.3 V} 620 560 0 0 0.25 0.25 {}
T {mpy copies mp1 at 7 uA, rc2 drops 0.3 V} 1260 590 0 0 0.25 0.25 {}
T {beta multiplier, k = 4, gm of mg1 near 1/r} 1900 500 0 0 0.25 0.25 {}
T {vbfg is joined to vbfp in ccii_core, apart for the loop probe} 1900 530 0 0 0.25 0.25 {}
T {no zero-current state: msu pulls vbfp down until mss carries the cell current} 3500 500 0 0 0.25 0.25 {}
T {a gate on iref alone left the cell off at ss_cold, where leakage lifts cgn} 3500 530 0 0 0.25 0.25 {}
T {vbfn for the fcs_fast nmos tail} 2540 650 0 0 0.25 0.25 {}
T {1:8.5 replica of the conveyor reference stack} 2860 680 0 0 0.25 0.25 {}
T {vbdac reference for trimdac, 31 nA units} 3180 500 0 0 0.25 0.25 {}
T {reference} -20 -130 0 0 0.25 0.25 {}
T {vbc1 from a replica of the fcs_gain nmos source, 0.3 V above it} 620 -480 0 0 0.25 0.25 {}
T {vbc2 from a replica of the fcs_gain pmos source, 0.3 V below it} 1260 -660 0 0 0.25 0.25 {}
T {constant-gm cell} 1900 -300 0 0 0.25 0.25 {}
T {long mirror, its error moves the cell} 1900 -270 0 0 0.25 0.25 {}
T {2u wide, a 1u line spreads 0.45 %} 2070 160 0 0 0.25 0.25 {}
T {little drop across rg, so area} 2310 40 0 0 0.25 0.25 {}
T {long l, sets the fast nmos tail} 2630 40 0 0 0.25 0.25 {}
T {against mtp} 2630 70 0 0 0.25 0.25 {}
T {start-up: mss mirrors one finger of mg1;} 3500 -420 0 0 0.25 0.25 {}
T {while the cell is off, mst pulls st high} 3500 -390 0 0 0.25 0.25 {}
T {and msu pulls vbfp down; once the cell runs,} 3500 -360 0 0 0.25 0.25 {}
T {mss sinks about 1 uA against 0.2 uA} 3500 -330 0 0 0.25 0.25 {}
T {and holds msu off} 3500 -300 0 0 0.25 0.25 {}
T {conveyor reference current} 2860 -300 0 0 0.25 0.25 {}
T {mrn over 8.5} 3060 170 0 0 0.25 0.25 {}
T {dac reference} 3180 -300 0 0 0.25 0.25 {}
N 20 -50 20 -30 {lab=iref}
N -40 0 -20 0 {lab=iref}
N 20 30 20 50 {lab=vss}
N 20 0 120 0 {lab=vss}
N 340 -150 340 -130 {lab=vb2}
N 280 -180 300 -180 {lab=vb2}
N 340 -230 340 -210 {lab=vdd}
N 340 -180 440 -180 {lab=vdd}
N 340 -50 340 -30 {lab=vb2}
N 280 0 300 0 {lab=iref}
N 340 30 340 50 {lab=vss}
N 340 0 440 0 {lab=vss}
N 660 -330 660 -310 {lab=vbc1}
N 600 -360 620 -360 {lab=vb2}
N 660 -410 660 -390 {lab=vdd}
N 660 -360 760 -360 {lab=vdd}
N 660 -230 660 -210 {lab=vbc1}
N 600 -180 620 -180 {lab=vbc1}
N 660 -150 660 -130 {lab=c1}
N 660 -180 760 -180 {lab=vss}
N 660 -50 660 -30 {lab=c1}
N 660 30 660 50 {lab=ny}
N 980 -230 980 -210 {lab=vdd}
N 920 -180 940 -180 {lab=y}
N 980 -150 980 -130 {lab=ny}
N 980 -180 1080 -180 {lab=vss}
N 820 130 820 150 {lab=ny}
N 760 180 780 180 {lab=iref}
N 820 210 820 230 {lab=vss}
N 820 180 920 180 {lab=vss}
N 1300 -510 1300 -490 {lab=py2}
N 1240 -540 1260 -540 {lab=vb2}
N 1300 -590 1300 -570 {lab=vdd}
N 1300 -540 1400 -540 {lab=vdd}
N 1300 -410 1300 -390 {lab=py2}
N 1300 -330 1300 -310 {lab=py}
N 1300 -150 1300 -130 {lab=vss}
N 1240 -180 1260 -180 {lab=y}
N 1300 -230 1300 -210 {lab=py}
N 1300 -180 1400 -180 {lab=py2}
N 1460 -230 1460 -210 {lab=py}
N 1460 -150 1460 -130 {lab=c2}
N 1620 30 1620 50 {lab=vbc2}
N 1560 0 1580 0 {lab=vbc2}
N 1620 -50 1620 -30 {lab=c2}
N 1620 0 1720 0 {lab=vdd}
N 1620 130 1620 150 {lab=vbc2}
N 1560 180 1580 180 {lab=iref}
N 1620 210 1620 230 {lab=vss}
N 1620 180 1720 180 {lab=vss}
N 1940 -150 1940 -130 {lab=vbfp}
N 1880 -180 1900 -180 {lab=vbfp}
N 1940 -230 1940 -210 {lab=vdd}
N 1940 -180 2040 -180 {lab=vdd}
N 1940 -50 1940 -30 {lab=vbfp}
N 1880 0 1900 0 {lab=cgn}
N 1940 30 1940 50 {lab=cgr}
N 1940 0 2040 0 {lab=vss}
N 1940 130 1940 150 {lab=cgr}
N 1940 210 1940 230 {lab=vss}
N 2260 -150 2260 -130 {lab=cgn}
N 2200 -180 2220 -180 {lab=vbfg}
N 2260 -230 2260 -210 {lab=vdd}
N 2260 -180 2360 -180 {lab=vdd}
N 2260 -50 2260 -30 {lab=cgn}
N 2200 0 2220 0 {lab=cgn}
N 2260 30 2260 50 {lab=vss}
N 2260 0 2360 0 {lab=vss}
N 2580 -150 2580 -130 {lab=vbfn}
N 2520 -180 2540 -180 {lab=vbfp}
N 2580 -230 2580 -210 {lab=vdd}
N 2580 -180 2680 -180 {lab=vdd}
N 2580 -50 2580 -30 {lab=vbfn}
N 2520 0 2540 0 {lab=vbfn}
N 2580 30 2580 50 {lab=vss}
N 2580 0 2680 0 {lab=vss}
N 3540 -150 3540 -130 {lab=st}
N 3480 -180 3500 -180 {lab=vb2}
N 3540 -230 3540 -210 {lab=vdd}
N 3540 -180 3640 -180 {lab=vdd}
N 3540 -50 3540 -30 {lab=st}
N 3480 0 3500 0 {lab=cgn}
N 3540 30 3540 50 {lab=vss}
N 3540 0 3640 0 {lab=vss}
N 3860 -50 3860 -30 {lab=vbfp}
N 3800 0 3820 0 {lab=st}
N 3860 30 3860 50 {lab=vss}
N 3860 0 3960 0 {lab=vss}
N 2900 -150 2900 -130 {lab=vbt}
N 2840 -180 2860 -180 {lab=vb2}
N 2900 -230 2900 -210 {lab=vdd}
N 2900 -180 3000 -180 {lab=vdd}
N 2900 -50 2900 -30 {lab=vbt}
N 2840 0 2860 0 {lab=vbt}
N 2900 30 2900 50 {lab=tr}
N 2900 0 3000 0 {lab=vss}
N 2900 130 2900 150 {lab=tr}
N 2840 180 2860 180 {lab=tr}
N 2900 210 2900 230 {lab=trs}
N 2900 180 3000 180 {lab=vss}
N 2900 310 2900 330 {lab=trs}
N 2900 390 2900 410 {lab=vss}
N 3220 -150 3220 -130 {lab=vbdac}
N 3160 -180 3180 -180 {lab=vbdac}
N 3220 -230 3220 -210 {lab=vdd}
N 3220 -180 3320 -180 {lab=vdd}
N 3220 -50 3220 -30 {lab=vbdac}
N 3160 0 3180 0 {lab=iref}
N 3220 30 3220 50 {lab=vss}
N 3220 0 3320 0 {lab=vss}
C {iopin.sym} -480 -380 0 0 {name=p1 sim_pinnumber=1 lab=vdd}
C {iopin.sym} -480 -340 0 0 {name=p2 sim_pinnumber=2 lab=vss}
C {iopin.sym} -480 -300 0 0 {name=p3 sim_pinnumber=3 lab=iref}
C {ipin.sym} -480 -260 0 0 {name=p4 sim_pinnumber=4 lab=y}
C {opin.sym} 4400 -380 0 0 {name=p5 sim_pinnumber=5 lab=vb2}
C {opin.sym} 4400 -340 0 0 {name=p6 sim_pinnumber=6 lab=vbc1}
C {opin.sym} 4400 -300 0 0 {name=p7 sim_pinnumber=7 lab=vbc2}
C {opin.sym} 4400 -260 0 0 {name=p8 sim_pinnumber=8 lab=vbfn}
C {opin.sym} 4400 -220 0 0 {name=p9 sim_pinnumber=9 lab=vbfp}
C {ipin.sym} -480 -220 0 0 {name=p10 sim_pinnumber=10 lab=vbfg}
C {opin.sym} 4400 -180 0 0 {name=p11 sim_pinnumber=11 lab=vbt}
C {opin.sym} 4400 -140 0 0 {name=p12 sim_pinnumber=12 lab=vbdac}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=mref w=4u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 -180 0 0 {name=mpref w=10u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 0 0 0 {name=mnp w=3.5u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 -360 0 0 {name=mpc1 w=5u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 -180 0 0 {name=mc1 w=5u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 660 0 0 0 {name=rc1 w=1u l=230u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 -180 0 0 {name=mny w=10u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 180 0 0 {name=msy w=4u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 -540 0 0 {name=mpc2 w=14u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1300 -360 0 0 {name=rpy w=1u l=38u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 -180 0 0 {name=mpy w=10u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1460 -180 0 0 {name=rc2 w=1u l=162u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=mc2 w=10u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 180 0 0 {name=mnc2 w=2.8u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 -180 0 0 {name=mg3 w=10u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 0 0 0 {name=mg2 w=288u l=2.7u ng=48 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1940 180 0 0 {name=rg w=2u l=43.6u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 -180 0 0 {name=mg4 w=10u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 0 0 0 {name=mg1 w=72u l=2.7u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2560 -180 0 0 {name=mg5 w=10u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2560 0 0 0 {name=mgn w=8u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3520 -180 0 0 {name=mst w=1u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3520 0 0 0 {name=mss w=6u l=2.7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3840 0 0 0 {name=msu w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2880 -180 0 0 {name=mpt w=10u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2880 0 0 0 {name=mtm w=4u l=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2880 180 0 0 {name=mtr w=78u l=6u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2900 360 0 0 {name=rtr w=2u l=153u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 -180 0 0 {name=mpd w=32u l=8u ng=32 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 0 0 0 {name=mnd w=1u l=2.85u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -50 0 1 {name=l1 lab=iref}
C {lab_pin.sym} -40 0 0 0 {name=l2 lab=iref}
C {lab_pin.sym} 20 50 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 120 0 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 340 -130 0 1 {name=l5 lab=vb2}
C {lab_pin.sym} 280 -180 0 0 {name=l6 lab=vb2}
C {lab_pin.sym} 340 -230 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 440 -180 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 340 -50 0 1 {name=l9 lab=vb2}
C {lab_pin.sym} 280 0 0 0 {name=l10 lab=iref}
C {lab_pin.sym} 340 50 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 440 0 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 660 -310 0 1 {name=l13 lab=vbc1}
C {lab_pin.sym} 600 -360 0 0 {name=l14 lab=vb2}
C {lab_pin.sym} 660 -410 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 760 -360 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 660 -230 0 1 {name=l17 lab=vbc1}
C {lab_pin.sym} 600 -180 0 0 {name=l18 lab=vbc1}
C {lab_pin.sym} 660 -130 0 1 {name=l19 lab=c1}
C {lab_pin.sym} 760 -180 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 660 -50 0 1 {name=l21 lab=c1}
C {lab_pin.sym} 660 50 0 1 {name=l22 lab=ny}
C {lab_pin.sym} 980 -230 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 920 -180 0 0 {name=l24 lab=y}
C {lab_pin.sym} 980 -130 0 1 {name=l25 lab=ny}
C {lab_pin.sym} 1080 -180 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 820 130 0 1 {name=l27 lab=ny}
C {lab_pin.sym} 760 180 0 0 {name=l28 lab=iref}
C {lab_pin.sym} 820 230 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 920 180 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 1300 -490 0 1 {name=l31 lab=py2}
C {lab_pin.sym} 1240 -540 0 0 {name=l32 lab=vb2}
C {lab_pin.sym} 1300 -590 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1400 -540 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 1300 -410 0 1 {name=l35 lab=py2}
C {lab_pin.sym} 1300 -310 0 1 {name=l36 lab=py}
C {lab_pin.sym} 1300 -130 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 1240 -180 0 0 {name=l38 lab=y}
C {lab_pin.sym} 1300 -230 0 1 {name=l39 lab=py}
C {lab_pin.sym} 1400 -180 0 1 {name=l40 lab=py2}
C {lab_pin.sym} 1460 -230 0 1 {name=l41 lab=py}
C {lab_pin.sym} 1460 -130 0 1 {name=l42 lab=c2}
C {lab_pin.sym} 1620 50 0 1 {name=l43 lab=vbc2}
C {lab_pin.sym} 1560 0 0 0 {name=l44 lab=vbc2}
C {lab_pin.sym} 1620 -50 0 1 {name=l45 lab=c2}
C {lab_pin.sym} 1720 0 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 1620 130 0 1 {name=l47 lab=vbc2}
C {lab_pin.sym} 1560 180 0 0 {name=l48 lab=iref}
C {lab_pin.sym} 1620 230 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 1720 180 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 1940 -130 0 1 {name=l51 lab=vbfp}
C {lab_pin.sym} 1880 -180 0 0 {name=l52 lab=vbfp}
C {lab_pin.sym} 1940 -230 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 2040 -180 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 1940 -50 0 1 {name=l55 lab=vbfp}
C {lab_pin.sym} 1880 0 0 0 {name=l56 lab=cgn}
C {lab_pin.sym} 1940 50 0 1 {name=l57 lab=cgr}
C {lab_pin.sym} 2040 0 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 1940 130 0 1 {name=l59 lab=cgr}
C {lab_pin.sym} 1940 230 0 1 {name=l60 lab=vss}
C {lab_pin.sym} 2260 -130 0 1 {name=l61 lab=cgn}
C {lab_pin.sym} 2200 -180 0 0 {name=l62 lab=vbfg}
C {lab_pin.sym} 2260 -230 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 2360 -180 0 1 {name=l64 lab=vdd}
C {lab_pin.sym} 2260 -50 0 1 {name=l65 lab=cgn}
C {lab_pin.sym} 2200 0 0 0 {name=l66 lab=cgn}
C {lab_pin.sym} 2260 50 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 2360 0 0 1 {name=l68 lab=vss}
C {lab_pin.sym} 2580 -130 0 1 {name=l69 lab=vbfn}
C {lab_pin.sym} 2520 -180 0 0 {name=l70 lab=vbfp}
C {lab_pin.sym} 2580 -230 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 2680 -180 0 1 {name=l72 lab=vdd}
C {lab_pin.sym} 2580 -50 0 1 {name=l73 lab=vbfn}
C {lab_pin.sym} 2520 0 0 0 {name=l74 lab=vbfn}
C {lab_pin.sym} 2580 50 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 2680 0 0 1 {name=l76 lab=vss}
C {lab_pin.sym} 3540 -130 0 1 {name=l77 lab=st}
C {lab_pin.sym} 3480 -180 0 0 {name=l78 lab=vb2}
C {lab_pin.sym} 3540 -230 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 3640 -180 0 1 {name=l80 lab=vdd}
C {lab_pin.sym} 3540 -50 0 1 {name=l81 lab=st}
C {lab_pin.sym} 3480 0 0 0 {name=l82 lab=cgn}
C {lab_pin.sym} 3540 50 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 3640 0 0 1 {name=l84 lab=vss}
C {lab_pin.sym} 3860 -50 0 1 {name=l85 lab=vbfp}
C {lab_pin.sym} 3800 0 0 0 {name=l86 lab=st}
C {lab_pin.sym} 3860 50 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 3960 0 0 1 {name=l88 lab=vss}
C {lab_pin.sym} 2900 -130 0 1 {name=l89 lab=vbt}
C {lab_pin.sym} 2840 -180 0 0 {name=l90 lab=vb2}
C {lab_pin.sym} 2900 -230 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 3000 -180 0 1 {name=l92 lab=vdd}
C {lab_pin.sym} 2900 -50 0 1 {name=l93 lab=vbt}
C {lab_pin.sym} 2840 0 0 0 {name=l94 lab=vbt}
C {lab_pin.sym} 2900 50 0 1 {name=l95 lab=tr}
C {lab_pin.sym} 3000 0 0 1 {name=l96 lab=vss}
C {lab_pin.sym} 2900 130 0 1 {name=l97 lab=tr}
C {lab_pin.sym} 2840 180 0 0 {name=l98 lab=tr}
C {lab_pin.sym} 2900 230 0 1 {name=l99 lab=trs}
C {lab_pin.sym} 3000 180 0 1 {name=l100 lab=vss}
C {lab_pin.sym} 2900 310 0 1 {name=l101 lab=trs}
C {lab_pin.sym} 2900 410 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 3220 -130 0 1 {name=l103 lab=vbdac}
C {lab_pin.sym} 3160 -180 0 0 {name=l104 lab=vbdac}
C {lab_pin.sym} 3220 -230 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 3320 -180 0 1 {name=l106 lab=vdd}
C {lab_pin.sym} 3220 -50 0 1 {name=l107 lab=vbdac}
C {lab_pin.sym} 3160 0 0 0 {name=l108 lab=iref}
C {lab_pin.sym} 3220 50 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 3320 0 0 1 {name=l110 lab=vss}
