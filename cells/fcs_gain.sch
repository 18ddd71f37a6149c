v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {28 uA, extra 2x4 uA for follower_load} 880 -550 0 0 0.25 0.25 {}
T {l=2u, 10 uA each, gm and offset} 880 -370 0 0 0.25 0.25 {}
T {cascodes raise r_s to about 10 MOhm} 880 -190 0 0 0.25 0.25 {}
T {slow path integrates above 0.3 MHz} 880 -160 0 0 0.25 0.25 {}
T {20 uA nmos tail} 880 410 0 0 0.25 0.25 {}
T {wire load estimates} -340 480 0 0 0.25 0.25 {}
N 340 -510 340 -450 {lab=tp}
N 20 -450 20 -390 {lab=tp}
N 620 -450 620 -390 {lab=tp}
N 20 -450 340 -450 {lab=tp}
N 340 -450 620 -450 {lab=tp}
N 340 330 340 390 {lab=tn}
N 20 270 20 330 {lab=tn}
N 620 270 620 330 {lab=tn}
N 20 330 340 330 {lab=tn}
N 340 330 620 330 {lab=tn}
N 20 -330 20 -210 {lab=dp1}
N 20 -150 20 30 {lab=sp}
N 20 90 20 210 {lab=dn1}
N 620 -330 620 -210 {lab=dp2}
N 620 -150 620 30 {lab=sn}
N 620 90 620 210 {lab=dn2}
N 280 -540 300 -540 {lab=vb2}
N 340 -590 340 -570 {lab=vdd}
N 340 -540 440 -540 {lab=vdd}
N -40 -360 -20 -360 {lab=y}
N 20 -360 120 -360 {lab=tp}
N 660 -360 680 -360 {lab=x}
N 520 -360 620 -360 {lab=tp}
N -40 -180 -20 -180 {lab=vbc2}
N 20 -180 120 -180 {lab=vdd}
N 660 -180 680 -180 {lab=vbc2}
N 520 -180 620 -180 {lab=vdd}
N -40 60 -20 60 {lab=vbc1}
N 20 60 120 60 {lab=vss}
N 660 60 680 60 {lab=vbc1}
N 520 60 620 60 {lab=vss}
N -40 240 -20 240 {lab=y}
N 20 240 120 240 {lab=vss}
N 660 240 680 240 {lab=x}
N 520 240 620 240 {lab=vss}
N 280 420 300 420 {lab=vb1}
N 340 450 340 470 {lab=vss}
N 340 420 440 420 {lab=vss}
N -320 370 -320 390 {lab=tn}
N -320 450 -320 470 {lab=vss}
N -200 370 -200 390 {lab=tp}
N -200 450 -200 470 {lab=vss}
C {iopin.sym} -480 -560 0 0 {name=p1 sim_pinnumber=1 lab=vdd}
C {iopin.sym} -480 -520 0 0 {name=p2 sim_pinnumber=2 lab=vss}
C {ipin.sym} -480 -480 0 0 {name=p3 sim_pinnumber=3 lab=y}
C {ipin.sym} -480 -440 0 0 {name=p4 sim_pinnumber=4 lab=x}
C {opin.sym} 800 -80 0 0 {name=p5 sim_pinnumber=5 lab=sp}
C {opin.sym} 800 -40 0 0 {name=p6 sim_pinnumber=6 lab=sn}
C {ipin.sym} -480 -400 0 0 {name=p7 sim_pinnumber=7 lab=vb1}
C {ipin.sym} -480 -360 0 0 {name=p8 sim_pinnumber=8 lab=vb2}
C {ipin.sym} -480 -320 0 0 {name=p9 sim_pinnumber=9 lab=vbc1}
C {ipin.sym} -480 -280 0 0 {name=p10 sim_pinnumber=10 lab=vbc2}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 -540 0 0 {name=mtp w=28u l=1u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -360 0 0 {name=mp1 w=20u l=2u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 -360 0 1 {name=mp2 w=20u l=2u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -180 0 0 {name=mcp1 w=20u l=1u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 -180 0 1 {name=mcp2 w=20u l=1u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 60 0 0 {name=mcn1 w=10u l=1u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 60 0 1 {name=mcn2 w=10u l=1u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 240 0 0 {name=mn1 w=10u l=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 240 0 1 {name=mn2 w=10u l=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 420 0 0 {name=mtn w=8u l=1u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -450 0 1 {name=l1 lab=tp}
C {lab_pin.sym} 340 330 0 1 {name=l2 lab=tn}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=dp1}
C {lab_pin.sym} 20 -60 0 1 {name=l4 lab=sp}
C {lab_pin.sym} 20 150 0 1 {name=l5 lab=dn1}
C {lab_pin.sym} 620 -270 0 0 {name=l6 lab=dp2}
C {lab_pin.sym} 620 -60 0 0 {name=l7 lab=sn}
C {lab_pin.sym} 620 150 0 0 {name=l8 lab=dn2}
C {capa.sym} -320 420 0 0 {name=cw1 value=5f m=1}
C {capa.sym} -200 420 0 0 {name=cw2 value=5f m=1}
C {lab_pin.sym} 280 -540 0 0 {name=l9 lab=vb2}
C {lab_pin.sym} 340 -590 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 440 -540 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} -40 -360 0 0 {name=l12 lab=y}
C {lab_pin.sym} 120 -360 0 1 {name=l13 lab=tp}
C {lab_pin.sym} 680 -360 0 1 {name=l14 lab=x}
C {lab_pin.sym} 520 -360 0 0 {name=l15 lab=tp}
C {lab_pin.sym} -40 -180 0 0 {name=l16 lab=vbc2}
C {lab_pin.sym} 120 -180 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 680 -180 0 1 {name=l18 lab=vbc2}
C {lab_pin.sym} 520 -180 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} -40 60 0 0 {name=l20 lab=vbc1}
C {lab_pin.sym} 120 60 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 680 60 0 1 {name=l22 lab=vbc1}
C {lab_pin.sym} 520 60 0 0 {name=l23 lab=vss}
C {lab_pin.sym} -40 240 0 0 {name=l24 lab=y}
C {lab_pin.sym} 120 240 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 680 240 0 1 {name=l26 lab=x}
C {lab_pin.sym} 520 240 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 280 420 0 0 {name=l28 lab=vb1}
C {lab_pin.sym} 340 470 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 440 420 0 1 {name=l30 lab=vss}
C {lab_pin.sym} -320 370 0 1 {name=l31 lab=tn}
C {lab_pin.sym} -320 470 0 1 {name=l32 lab=vss}
C {lab_pin.sym} -200 370 0 1 {name=l33 lab=tp}
C {lab_pin.sym} -200 470 0 1 {name=l34 lab=vss}
