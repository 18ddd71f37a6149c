v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {inverters make the complements} -20 -740 0 0 0.25 0.25 {}
T {1u x 8u pmos units, ng = units} 0 -260 0 0 0.25 0.25 {}
T {about 55 nA per unit} 0 -230 0 0 0.25 0.25 {}
T {trim high steers the cell to sn} 0 200 0 0 0.25 0.25 {}
T {one fixed unit to sp} 1280 880 0 0 0.25 0.25 {}
T {code 32 gives no correction} 1280 910 0 0 0.25 0.25 {}
T {64 units returned by two 32-unit sinks} 2540 880 0 0 0.25 0.25 {}
T {complements} -20 -770 0 0 0.25 0.25 {}
T {binary cells and steering} 0 -290 0 0 0.25 0.25 {}
T {constant total returned} 2540 410 0 0 0.25 0.25 {}
N 20 -590 20 -470 {lab=t5b}
N 340 -590 340 -470 {lab=t4b}
N 660 -590 660 -470 {lab=t3b}
N 980 -590 980 -470 {lab=t2b}
N 1300 -590 1300 -470 {lab=t1b}
N 1620 -590 1620 -470 {lab=t0b}
N 200 -90 200 0 {lab=c5}
N 20 0 20 90 {lab=c5}
N 380 0 380 90 {lab=c5}
N 20 0 200 0 {lab=c5}
N 200 0 380 0 {lab=c5}
N 840 -90 840 0 {lab=c4}
N 660 0 660 90 {lab=c4}
N 1020 0 1020 90 {lab=c4}
N 660 0 840 0 {lab=c4}
N 840 0 1020 0 {lab=c4}
N 1480 -90 1480 0 {lab=c3}
N 1300 0 1300 90 {lab=c3}
N 1660 0 1660 90 {lab=c3}
N 1300 0 1480 0 {lab=c3}
N 1480 0 1660 0 {lab=c3}
N 2120 -90 2120 0 {lab=c2}
N 1940 0 1940 90 {lab=c2}
N 2300 0 2300 90 {lab=c2}
N 1940 0 2120 0 {lab=c2}
N 2120 0 2300 0 {lab=c2}
N 200 550 200 640 {lab=c1}
N 20 640 20 730 {lab=c1}
N 380 640 380 730 {lab=c1}
N 20 640 200 640 {lab=c1}
N 200 640 380 640 {lab=c1}
N 840 550 840 640 {lab=c0}
N 660 640 660 730 {lab=c0}
N 1020 640 1020 730 {lab=c0}
N 660 640 840 640 {lab=c0}
N 840 640 1020 640 {lab=c0}
N 1480 550 1480 730 {lab=cf}
N 2580 550 2580 730 {lab=rr}
N -40 -620 -20 -620 {lab=trim5}
N 20 -670 20 -650 {lab=vdd}
N 20 -620 120 -620 {lab=vdd}
N -40 -440 -20 -440 {lab=trim5}
N 20 -410 20 -390 {lab=vss}
N 20 -440 120 -440 {lab=vss}
N 280 -620 300 -620 {lab=trim4}
N 340 -670 340 -650 {lab=vdd}
N 340 -620 440 -620 {lab=vdd}
N 280 -440 300 -440 {lab=trim4}
N 340 -410 340 -390 {lab=vss}
N 340 -440 440 -440 {lab=vss}
N 600 -620 620 -620 {lab=trim3}
N 660 -670 660 -650 {lab=vdd}
N 660 -620 760 -620 {lab=vdd}
N 600 -440 620 -440 {lab=trim3}
N 660 -410 660 -390 {lab=vss}
N 660 -440 760 -440 {lab=vss}
N 920 -620 940 -620 {lab=trim2}
N 980 -670 980 -650 {lab=vdd}
N 980 -620 1080 -620 {lab=vdd}
N 920 -440 940 -440 {lab=trim2}
N 980 -410 980 -390 {lab=vss}
N 980 -440 1080 -440 {lab=vss}
N 1240 -620 1260 -620 {lab=trim1}
N 1300 -670 1300 -650 {lab=vdd}
N 1300 -620 1400 -620 {lab=vdd}
N 1240 -440 1260 -440 {lab=trim1}
N 1300 -410 1300 -390 {lab=vss}
N 1300 -440 1400 -440 {lab=vss}
N 1560 -620 1580 -620 {lab=trim0}
N 1620 -670 1620 -650 {lab=vdd}
N 1620 -620 1720 -620 {lab=vdd}
N 1560 -440 1580 -440 {lab=trim0}
N 1620 -410 1620 -390 {lab=vss}
N 1620 -440 1720 -440 {lab=vss}
N 140 -120 160 -120 {lab=vbdac}
N 200 -170 200 -150 {lab=vdd}
N 200 -120 300 -120 {lab=vdd}
N 20 150 20 170 {lab=sp}
N -40 120 -20 120 {lab=trim5}
N 20 120 120 120 {lab=vdd}
N 380 150 380 170 {lab=sn}
N 420 120 440 120 {lab=t5b}
N 280 120 380 120 {lab=vdd}
N 780 -120 800 -120 {lab=vbdac}
N 840 -170 840 -150 {lab=vdd}
N 840 -120 940 -120 {lab=vdd}
N 660 150 660 170 {lab=sp}
N 600 120 620 120 {lab=trim4}
N 660 120 760 120 {lab=vdd}
N 1020 150 1020 170 {lab=sn}
N 1060 120 1080 120 {lab=t4b}
N 920 120 1020 120 {lab=vdd}
N 1420 -120 1440 -120 {lab=vbdac}
N 1480 -170 1480 -150 {lab=vdd}
N 1480 -120 1580 -120 {lab=vdd}
N 1300 150 1300 170 {lab=sp}
N 1240 120 1260 120 {lab=trim3}
N 1300 120 1400 120 {lab=vdd}
N 1660 150 1660 170 {lab=sn}
N 1700 120 1720 120 {lab=t3b}
N 1560 120 1660 120 {lab=vdd}
N 2060 -120 2080 -120 {lab=vbdac}
N 2120 -170 2120 -150 {lab=vdd}
N 2120 -120 2220 -120 {lab=vdd}
N 1940 150 1940 170 {lab=sp}
N 1880 120 1900 120 {lab=trim2}
N 1940 120 2040 120 {lab=vdd}
N 2300 150 2300 170 {lab=sn}
N 2340 120 2360 120 {lab=t2b}
N 2200 120 2300 120 {lab=vdd}
N 140 520 160 520 {lab=vbdac}
N 200 470 200 490 {lab=vdd}
N 200 520 300 520 {lab=vdd}
N 20 790 20 810 {lab=sp}
N -40 760 -20 760 {lab=trim1}
N 20 760 120 760 {lab=vdd}
N 380 790 380 810 {lab=sn}
N 420 760 440 760 {lab=t1b}
N 280 760 380 760 {lab=vdd}
N 780 520 800 520 {lab=vbdac}
N 840 470 840 490 {lab=vdd}
N 840 520 940 520 {lab=vdd}
N 660 790 660 810 {lab=sp}
N 600 760 620 760 {lab=trim0}
N 660 760 760 760 {lab=vdd}
N 1020 790 1020 810 {lab=sn}
N 1060 760 1080 760 {lab=t0b}
N 920 760 1020 760 {lab=vdd}
N 1420 520 1440 520 {lab=vbdac}
N 1480 470 1480 490 {lab=vdd}
N 1480 520 1580 520 {lab=vdd}
N 1480 790 1480 810 {lab=sp}
N 1420 760 1440 760 {lab=vss}
N 1480 760 1580 760 {lab=vdd}
N 2520 520 2540 520 {lab=vbdac}
N 2580 470 2580 490 {lab=vdd}
N 2580 520 2680 520 {lab=vdd}
N 2520 760 2540 760 {lab=rr}
N 2580 790 2580 810 {lab=vss}
N 2580 760 2680 760 {lab=vss}
N 2900 710 2900 730 {lab=sp}
N 2840 760 2860 760 {lab=rr}
N 2900 790 2900 810 {lab=vss}
N 2900 760 3000 760 {lab=vss}
N 3220 710 3220 730 {lab=sn}
N 3160 760 3180 760 {lab=rr}
N 3220 790 3220 810 {lab=vss}
N 3220 760 3320 760 {lab=vss}
C {iopin.sym} -480 -700 0 0 {name=p1 sim_pinnumber=1 lab=vdd}
C {iopin.sym} -480 -660 0 0 {name=p2 sim_pinnumber=2 lab=vss}
C {opin.sym} 2800 -80 0 0 {name=p3 sim_pinnumber=3 lab=sp}
C {opin.sym} 2800 -40 0 0 {name=p4 sim_pinnumber=4 lab=sn}
C {ipin.sym} -480 -620 0 0 {name=p5 sim_pinnumber=5 lab=vbdac}
C {ipin.sym} -480 -580 0 0 {name=p6 sim_pinnumber=6 lab=trim5}
C {ipin.sym} -480 -540 0 0 {name=p7 sim_pinnumber=7 lab=trim4}
C {ipin.sym} -480 -500 0 0 {name=p8 sim_pinnumber=8 lab=trim3}
C {ipin.sym} -480 -460 0 0 {name=p9 sim_pinnumber=9 lab=trim2}
C {ipin.sym} -480 -420 0 0 {name=p10 sim_pinnumber=10 lab=trim1}
C {ipin.sym} -480 -380 0 0 {name=p11 sim_pinnumber=11 lab=trim0}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -620 0 0 {name=mi5p w=1.2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -440 0 0 {name=mi5n w=0.6u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -530 0 1 {name=l1 lab=t5b}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 -620 0 0 {name=mi4p w=1.2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 -440 0 0 {name=mi4n w=0.6u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -530 0 1 {name=l2 lab=t4b}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 -620 0 0 {name=mi3p w=1.2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 -440 0 0 {name=mi3n w=0.6u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -530 0 1 {name=l3 lab=t3b}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 -620 0 0 {name=mi2p w=1.2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 -440 0 0 {name=mi2n w=0.6u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -530 0 1 {name=l4 lab=t2b}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 -620 0 0 {name=mi1p w=1.2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 -440 0 0 {name=mi1n w=0.6u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -530 0 1 {name=l5 lab=t1b}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -620 0 0 {name=mi0p w=1.2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -440 0 0 {name=mi0n w=0.6u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -530 0 1 {name=l6 lab=t0b}
C {sg13g2_pr/sg13_hv_pmos.sym} 180 -120 0 0 {name=c5 w=32u l=8u ng=32 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 120 0 0 {name=s5p w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 120 0 1 {name=s5n w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 200 0 0 1 {name=l7 lab=c5}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 -120 0 0 {name=c4 w=16u l=8u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 120 0 0 {name=s4p w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 120 0 1 {name=s4n w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 840 0 0 1 {name=l8 lab=c4}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 -120 0 0 {name=c3 w=8u l=8u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 120 0 0 {name=s3p w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 120 0 1 {name=s3n w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 0 0 1 {name=l9 lab=c3}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -120 0 0 {name=c2 w=4u l=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 120 0 0 {name=s2p w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2320 120 0 1 {name=s2n w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 0 0 1 {name=l10 lab=c2}
C {sg13g2_pr/sg13_hv_pmos.sym} 180 520 0 0 {name=c1 w=2u l=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 760 0 0 {name=s1p w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 760 0 1 {name=s1n w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 200 640 0 1 {name=l11 lab=c1}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 520 0 0 {name=c0 w=1u l=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 760 0 0 {name=s0p w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 760 0 1 {name=s0n w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 840 640 0 1 {name=l12 lab=c0}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 520 0 0 {name=cf w=1u l=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 760 0 0 {name=sf w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 640 0 1 {name=l13 lab=cf}
C {sg13g2_pr/sg13_hv_pmos.sym} 2560 520 0 0 {name=rr w=32u l=8u ng=32 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2560 760 0 0 {name=rd w=2u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 640 0 1 {name=l14 lab=rr}
C {sg13g2_pr/sg13_hv_nmos.sym} 2880 760 0 0 {name=rsp w=2u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 760 0 0 {name=rsn w=2u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -40 -620 0 0 {name=l15 lab=trim5}
C {lab_pin.sym} 20 -670 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 120 -620 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} -40 -440 0 0 {name=l18 lab=trim5}
C {lab_pin.sym} 20 -390 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 120 -440 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 280 -620 0 0 {name=l21 lab=trim4}
C {lab_pin.sym} 340 -670 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 440 -620 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 280 -440 0 0 {name=l24 lab=trim4}
C {lab_pin.sym} 340 -390 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 440 -440 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 600 -620 0 0 {name=l27 lab=trim3}
C {lab_pin.sym} 660 -670 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} 760 -620 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 600 -440 0 0 {name=l30 lab=trim3}
C {lab_pin.sym} 660 -390 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 760 -440 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 920 -620 0 0 {name=l33 lab=trim2}
C {lab_pin.sym} 980 -670 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 1080 -620 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 920 -440 0 0 {name=l36 lab=trim2}
C {lab_pin.sym} 980 -390 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 1080 -440 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 1240 -620 0 0 {name=l39 lab=trim1}
C {lab_pin.sym} 1300 -670 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 1400 -620 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1240 -440 0 0 {name=l42 lab=trim1}
C {lab_pin.sym} 1300 -390 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1400 -440 0 1 {name=l44 lab=vss}
C {lab_pin.sym} 1560 -620 0 0 {name=l45 lab=trim0}
C {lab_pin.sym} 1620 -670 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 1720 -620 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1560 -440 0 0 {name=l48 lab=trim0}
C {lab_pin.sym} 1620 -390 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 1720 -440 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 140 -120 0 0 {name=l51 lab=vbdac}
C {lab_pin.sym} 200 -170 0 1 {name=l52 lab=vdd}
C {lab_pin.sym} 300 -120 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 20 170 0 1 {name=l54 lab=sp}
C {lab_pin.sym} -40 120 0 0 {name=l55 lab=trim5}
C {lab_pin.sym} 120 120 0 1 {name=l56 lab=vdd}
C {lab_pin.sym} 380 170 0 0 {name=l57 lab=sn}
C {lab_pin.sym} 440 120 0 1 {name=l58 lab=t5b}
C {lab_pin.sym} 280 120 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 780 -120 0 0 {name=l60 lab=vbdac}
C {lab_pin.sym} 840 -170 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 940 -120 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} 660 170 0 1 {name=l63 lab=sp}
C {lab_pin.sym} 600 120 0 0 {name=l64 lab=trim4}
C {lab_pin.sym} 760 120 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 1020 170 0 0 {name=l66 lab=sn}
C {lab_pin.sym} 1080 120 0 1 {name=l67 lab=t4b}
C {lab_pin.sym} 920 120 0 0 {name=l68 lab=vdd}
C {lab_pin.sym} 1420 -120 0 0 {name=l69 lab=vbdac}
C {lab_pin.sym} 1480 -170 0 1 {name=l70 lab=vdd}
C {lab_pin.sym} 1580 -120 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 1300 170 0 1 {name=l72 lab=sp}
C {lab_pin.sym} 1240 120 0 0 {name=l73 lab=trim3}
C {lab_pin.sym} 1400 120 0 1 {name=l74 lab=vdd}
C {lab_pin.sym} 1660 170 0 0 {name=l75 lab=sn}
C {lab_pin.sym} 1720 120 0 1 {name=l76 lab=t3b}
C {lab_pin.sym} 1560 120 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 2060 -120 0 0 {name=l78 lab=vbdac}
C {lab_pin.sym} 2120 -170 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 2220 -120 0 1 {name=l80 lab=vdd}
C {lab_pin.sym} 1940 170 0 1 {name=l81 lab=sp}
C {lab_pin.sym} 1880 120 0 0 {name=l82 lab=trim2}
C {lab_pin.sym} 2040 120 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 2300 170 0 0 {name=l84 lab=sn}
C {lab_pin.sym} 2360 120 0 1 {name=l85 lab=t2b}
C {lab_pin.sym} 2200 120 0 0 {name=l86 lab=vdd}
C {lab_pin.sym} 140 520 0 0 {name=l87 lab=vbdac}
C {lab_pin.sym} 200 470 0 1 {name=l88 lab=vdd}
C {lab_pin.sym} 300 520 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 20 810 0 1 {name=l90 lab=sp}
C {lab_pin.sym} -40 760 0 0 {name=l91 lab=trim1}
C {lab_pin.sym} 120 760 0 1 {name=l92 lab=vdd}
C {lab_pin.sym} 380 810 0 0 {name=l93 lab=sn}
C {lab_pin.sym} 440 760 0 1 {name=l94 lab=t1b}
C {lab_pin.sym} 280 760 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 780 520 0 0 {name=l96 lab=vbdac}
C {lab_pin.sym} 840 470 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 940 520 0 1 {name=l98 lab=vdd}
C {lab_pin.sym} 660 810 0 1 {name=l99 lab=sp}
C {lab_pin.sym} 600 760 0 0 {name=l100 lab=trim0}
C {lab_pin.sym} 760 760 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 1020 810 0 0 {name=l102 lab=sn}
C {lab_pin.sym} 1080 760 0 1 {name=l103 lab=t0b}
C {lab_pin.sym} 920 760 0 0 {name=l104 lab=vdd}
C {lab_pin.sym} 1420 520 0 0 {name=l105 lab=vbdac}
C {lab_pin.sym} 1480 470 0 1 {name=l106 lab=vdd}
C {lab_pin.sym} 1580 520 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 1480 810 0 1 {name=l108 lab=sp}
C {lab_pin.sym} 1420 760 0 0 {name=l109 lab=vss}
C {lab_pin.sym} 1580 760 0 1 {name=l110 lab=vdd}
C {lab_pin.sym} 2520 520 0 0 {name=l111 lab=vbdac}
C {lab_pin.sym} 2580 470 0 1 {name=l112 lab=vdd}
C {lab_pin.sym} 2680 520 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 2520 760 0 0 {name=l114 lab=rr}
C {lab_pin.sym} 2580 810 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 2680 760 0 1 {name=l116 lab=vss}
C {lab_pin.sym} 2900 710 0 1 {name=l117 lab=sp}
C {lab_pin.sym} 2840 760 0 0 {name=l118 lab=rr}
C {lab_pin.sym} 2900 810 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 3000 760 0 1 {name=l120 lab=vss}
C {lab_pin.sym} 3220 710 0 1 {name=l121 lab=sn}
C {lab_pin.sym} 3160 760 0 0 {name=l122 lab=rr}
C {lab_pin.sym} 3220 810 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 3320 760 0 1 {name=l124 lab=vss}
