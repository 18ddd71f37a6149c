v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {28 uA, extra 2x4 uA for follower_load} 880 -730 0 0 0.25 0.25 {}
T {10 kOhm rppd, gm r about 1.4} 880 -550 0 0 0.25 0.25 {}
T {gm_g follows 1/r, and the dac step with it} 880 -520 0 0 0.25 0.25 {}
T {l=0.5u: a longer pair adds a drain transcapacitance lag} 880 -370 0 0 0.25 0.25 {}
T {of 20 deg at 50 MHz against its degenerated gm} 880 -340 0 0 0.25 0.25 {}
T {small cascodes, their drains are most of c_s} 880 -190 0 0 0.25 0.25 {}
T {gates from replicas of the pair sources in bias} 880 -160 0 0 0.25 0.25 {}
T {20 uA nmos tail} 880 590 0 0 0.25 0.25 {}
N 340 -690 340 -670 {lab=tp}
N 280 -720 300 -720 {lab=vb2}
N 340 -770 340 -750 {lab=vdd}
N 340 -720 440 -720 {lab=vdd}
N 20 -590 20 -570 {lab=tp}
N 20 -510 20 -490 {lab=ps1}
N 620 -590 620 -570 {lab=tp}
N 620 -510 620 -490 {lab=ps2}
N 20 -330 20 -310 {lab=dp1}
N -40 -360 -20 -360 {lab=y}
N 20 -410 20 -390 {lab=ps1}
N 20 -360 120 -360 {lab=tp}
N 620 -330 620 -310 {lab=dp2}
N 660 -360 680 -360 {lab=x}
N 620 -410 620 -390 {lab=ps2}
N 520 -360 620 -360 {lab=tp}
N 20 -150 20 -130 {lab=sp}
N -40 -180 -20 -180 {lab=vbc2}
N 20 -230 20 -210 {lab=dp1}
N 20 -180 120 -180 {lab=vdd}
N 620 -150 620 -130 {lab=sn}
N 660 -180 680 -180 {lab=vbc2}
N 620 -230 620 -210 {lab=dp2}
N 520 -180 620 -180 {lab=vdd}
N 20 10 20 30 {lab=sp}
N -40 60 -20 60 {lab=vbc1}
N 20 90 20 110 {lab=dn1}
N 20 60 120 60 {lab=vss}
N 620 10 620 30 {lab=sn}
N 660 60 680 60 {lab=vbc1}
N 620 90 620 110 {lab=dn2}
N 520 60 620 60 {lab=vss}
N 20 190 20 210 {lab=dn1}
N -40 240 -20 240 {lab=y}
N 20 270 20 290 {lab=ns1}
N 20 240 120 240 {lab=vss}
N 620 190 620 210 {lab=dn2}
N 660 240 680 240 {lab=x}
N 620 270 620 290 {lab=ns2}
N 520 240 620 240 {lab=vss}
N 20 370 20 390 {lab=ns1}
N 20 450 20 470 {lab=tn}
N 620 370 620 390 {lab=ns2}
N 620 450 620 470 {lab=tn}
N 340 550 340 570 {lab=tn}
N 280 600 300 600 {lab=vb1}
N 340 630 340 650 {lab=vss}
N 340 600 440 600 {lab=vss}
C {iopin.sym} -480 -740 0 0 {name=p1 sim_pinnumber=1 lab=vdd}
C {iopin.sym} -480 -700 0 0 {name=p2 sim_pinnumber=2 lab=vss}
C {ipin.sym} -480 -660 0 0 {name=p3 sim_pinnumber=3 lab=y}
C {ipin.sym} -480 -620 0 0 {name=p4 sim_pinnumber=4 lab=x}
C {opin.sym} 800 -80 0 0 {name=p5 sim_pinnumber=5 lab=sp}
C {opin.sym} 800 -40 0 0 {name=p6 sim_pinnumber=6 lab=sn}
C {ipin.sym} -480 -580 0 0 {name=p7 sim_pinnumber=7 lab=vb1}
C {ipin.sym} -480 -540 0 0 {name=p8 sim_pinnumber=8 lab=vb2}
C {ipin.sym} -480 -500 0 0 {name=p9 sim_pinnumber=9 lab=vbc1}
C {ipin.sym} -480 -460 0 0 {name=p10 sim_pinnumber=10 lab=vbc2}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 -720 0 0 {name=mtp w=28u l=1u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 20 -540 0 0 {name=rsp1 w=1u l=38u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 620 -540 0 0 {name=rsp2 w=1u l=38u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -360 0 0 {name=mp1 w=20u l=0.5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 -360 0 1 {name=mp2 w=20u l=0.5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -180 0 0 {name=mcp1 w=20u l=0.5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 -180 0 1 {name=mcp2 w=20u l=0.5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 60 0 0 {name=mcn1 w=10u l=0.5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 60 0 1 {name=mcn2 w=10u l=0.5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 240 0 0 {name=mn1 w=20u l=0.5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 240 0 1 {name=mn2 w=20u l=0.5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 20 420 0 0 {name=rsn1 w=1u l=38u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 620 420 0 0 {name=rsn2 w=1u l=38u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 600 0 0 {name=mtn w=8u l=1u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -670 0 1 {name=l1 lab=tp}
C {lab_pin.sym} 280 -720 0 0 {name=l2 lab=vb2}
C {lab_pin.sym} 340 -770 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 440 -720 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} 20 -590 0 1 {name=l5 lab=tp}
C {lab_pin.sym} 20 -490 0 1 {name=l6 lab=ps1}
C {lab_pin.sym} 620 -590 0 1 {name=l7 lab=tp}
C {lab_pin.sym} 620 -490 0 1 {name=l8 lab=ps2}
C {lab_pin.sym} 20 -310 0 1 {name=l9 lab=dp1}
C {lab_pin.sym} -40 -360 0 0 {name=l10 lab=y}
C {lab_pin.sym} 20 -410 0 1 {name=l11 lab=ps1}
C {lab_pin.sym} 120 -360 0 1 {name=l12 lab=tp}
C {lab_pin.sym} 620 -310 0 0 {name=l13 lab=dp2}
C {lab_pin.sym} 680 -360 0 1 {name=l14 lab=x}
C {lab_pin.sym} 620 -410 0 0 {name=l15 lab=ps2}
C {lab_pin.sym} 520 -360 0 0 {name=l16 lab=tp}
C {lab_pin.sym} 20 -130 0 1 {name=l17 lab=sp}
C {lab_pin.sym} -40 -180 0 0 {name=l18 lab=vbc2}
C {lab_pin.sym} 20 -230 0 1 {name=l19 lab=dp1}
C {lab_pin.sym} 120 -180 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 620 -130 0 0 {name=l21 lab=sn}
C {lab_pin.sym} 680 -180 0 1 {name=l22 lab=vbc2}
C {lab_pin.sym} 620 -230 0 0 {name=l23 lab=dp2}
C {lab_pin.sym} 520 -180 0 0 {name=l24 lab=vdd}
C {lab_pin.sym} 20 10 0 1 {name=l25 lab=sp}
C {lab_pin.sym} -40 60 0 0 {name=l26 lab=vbc1}
C {lab_pin.sym} 20 110 0 1 {name=l27 lab=dn1}
C {lab_pin.sym} 120 60 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 620 10 0 0 {name=l29 lab=sn}
C {lab_pin.sym} 680 60 0 1 {name=l30 lab=vbc1}
C {lab_pin.sym} 620 110 0 0 {name=l31 lab=dn2}
C {lab_pin.sym} 520 60 0 0 {name=l32 lab=vss}
C {lab_pin.sym} 20 190 0 1 {name=l33 lab=dn1}
C {lab_pin.sym} -40 240 0 0 {name=l34 lab=y}
C {lab_pin.sym} 20 290 0 1 {name=l35 lab=ns1}
C {lab_pin.sym} 120 240 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 620 190 0 0 {name=l37 lab=dn2}
C {lab_pin.sym} 680 240 0 1 {name=l38 lab=x}
C {lab_pin.sym} 620 290 0 0 {name=l39 lab=ns2}
C {lab_pin.sym} 520 240 0 0 {name=l40 lab=vss}
C {lab_pin.sym} 20 370 0 1 {name=l41 lab=ns1}
C {lab_pin.sym} 20 470 0 1 {name=l42 lab=tn}
C {lab_pin.sym} 620 370 0 1 {name=l43 lab=ns2}
C {lab_pin.sym} 620 470 0 1 {name=l44 lab=tn}
C {lab_pin.sym} 340 550 0 1 {name=l45 lab=tn}
C {lab_pin.sym} 280 600 0 0 {name=l46 lab=vb1}
C {lab_pin.sym} 340 650 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 440 600 0 1 {name=l48 lab=vss}
