v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {120 uA tails on the constant-gm lines} 880 -370 0 0 0.25 0.25 {}
T {nmos at the w/l per current of mg1 in bias} 880 -190 0 0 0.25 0.25 {}
T {so g_f follows 1/r} 880 -160 0 0 0.25 0.25 {}
T {l of mg3, low gm/i for the tail balance} 880 -340 0 0 0.25 0.25 {}
T {cascodes keep the pair drains off gnx and gnz,} 880 -130 0 0 0.25 0.25 {}
T {whose pole sets the photodiode-load margin} 880 -100 0 0 0.25 0.25 {}
T {36u so that v_dsat, 0.245 v at ss_hot, leaves the pair 0.1 v} 880 -70 0 0 0.25 0.25 {}
T {24u for the same 0.1 v at ff and -40 c} 880 80 0 0 0.25 0.25 {}
T {l of mgn, an imbalance lands in the diodes} 880 350 0 0 0.25 0.25 {}
N 340 -330 340 -270 {lab=tp}
N 20 -270 20 -210 {lab=tp}
N 620 -270 620 -210 {lab=tp}
N 20 -270 340 -270 {lab=tp}
N 340 -270 620 -270 {lab=tp}
N 340 270 340 330 {lab=tn}
N 20 210 20 270 {lab=tn}
N 620 210 620 270 {lab=tn}
N 20 270 340 270 {lab=tn}
N 340 270 620 270 {lab=tn}
N 280 -360 300 -360 {lab=vbfp}
N 340 -410 340 -390 {lab=vdd}
N 340 -360 440 -360 {lab=vdd}
N -40 -180 -20 -180 {lab=y}
N 20 -180 120 -180 {lab=tp}
N 660 -180 680 -180 {lab=x}
N 520 -180 620 -180 {lab=tp}
N -40 180 -20 180 {lab=y}
N 20 180 120 180 {lab=vss}
N 660 180 680 180 {lab=x}
N 520 180 620 180 {lab=vss}
N 280 360 300 360 {lab=vbfn}
N 340 390 340 410 {lab=vss}
N 340 360 440 360 {lab=vss}
N 20 -150 20 -120 {lab=cpx}
N 620 -150 620 -120 {lab=cpz}
N 20 -60 20 60 {lab=gnx}
N 620 -60 620 60 {lab=gnz}
N 20 120 20 150 {lab=cnx}
N 620 120 620 150 {lab=cnz}
N -40 -90 -20 -90 {lab=vfcp}
N 20 -90 120 -90 {lab=vdd}
N 660 -90 680 -90 {lab=vfcp}
N 520 -90 620 -90 {lab=vdd}
N -40 90 -20 90 {lab=vfcn}
N 20 90 120 90 {lab=vss}
N 660 90 680 90 {lab=vfcn}
N 520 90 620 90 {lab=vss}
C {iopin.sym} -480 -380 0 0 {name=p1 sim_pinnumber=1 lab=vdd}
C {iopin.sym} -480 -340 0 0 {name=p2 sim_pinnumber=2 lab=vss}
C {ipin.sym} -480 -300 0 0 {name=p3 sim_pinnumber=3 lab=y}
C {ipin.sym} -480 -260 0 0 {name=p4 sim_pinnumber=4 lab=x}
C {opin.sym} 800 -80 0 0 {name=p5 sim_pinnumber=5 lab=gnx}
C {opin.sym} 800 -40 0 0 {name=p6 sim_pinnumber=6 lab=gnz}
C {ipin.sym} -480 -220 0 0 {name=p7 sim_pinnumber=7 lab=vbfn}
C {ipin.sym} -480 -180 0 0 {name=p8 sim_pinnumber=8 lab=vbfp}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 -360 0 0 {name=mtp w=120u l=4u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -180 0 0 {name=mp1 w=72u l=0.45u ng=18 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 -180 0 1 {name=mp2 w=72u l=0.45u ng=18 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 180 0 0 {name=mn1 w=54u l=0.45u ng=18 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 180 0 1 {name=mn2 w=54u l=0.45u ng=18 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 360 0 0 {name=mtn w=96u l=8u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -270 0 1 {name=l1 lab=tp}
C {lab_pin.sym} 340 270 0 1 {name=l2 lab=tn}
C {lab_pin.sym} 280 -360 0 0 {name=l5 lab=vbfp}
C {lab_pin.sym} 340 -410 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 440 -360 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} -40 -180 0 0 {name=l8 lab=y}
C {lab_pin.sym} 120 -180 0 1 {name=l9 lab=tp}
C {lab_pin.sym} 680 -180 0 1 {name=l10 lab=x}
C {lab_pin.sym} 520 -180 0 0 {name=l11 lab=tp}
C {lab_pin.sym} -40 180 0 0 {name=l12 lab=y}
C {lab_pin.sym} 120 180 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 680 180 0 1 {name=l14 lab=x}
C {lab_pin.sym} 520 180 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 280 360 0 0 {name=l16 lab=vbfn}
C {lab_pin.sym} 340 410 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 440 360 0 1 {name=l18 lab=vss}
C {ipin.sym} -480 -140 0 0 {name=p9 sim_pinnumber=9 lab=vfcp}
C {ipin.sym} -480 -100 0 0 {name=p10 sim_pinnumber=10 lab=vfcn}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -90 0 0 {name=mcp1 w=36u l=0.45u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 -90 0 1 {name=mcp2 w=36u l=0.45u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 90 0 0 {name=mcn1 w=24u l=0.45u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 90 0 1 {name=mcn2 w=24u l=0.45u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -135 0 1 {name=l3 lab=cpx}
C {lab_pin.sym} 620 -135 0 0 {name=l4 lab=cpz}
C {lab_pin.sym} 20 0 0 1 {name=l19 lab=gnx}
C {lab_pin.sym} 620 0 0 0 {name=l20 lab=gnz}
C {lab_pin.sym} 20 135 0 1 {name=l21 lab=cnx}
C {lab_pin.sym} 620 135 0 0 {name=l22 lab=cnz}
C {lab_pin.sym} -40 -90 0 0 {name=l23 lab=vfcp}
C {lab_pin.sym} 120 -90 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 680 -90 0 1 {name=l25 lab=vfcp}
C {lab_pin.sym} 520 -90 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} -40 90 0 0 {name=l27 lab=vfcn}
C {lab_pin.sym} 120 90 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 680 90 0 1 {name=l29 lab=vfcn}
C {lab_pin.sym} 520 90 0 0 {name=l30 lab=vss}
