v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {160 uA tails, l=2u for matching and noise} 880 -550 0 0 0.25 0.25 {}
T {pairs at minimum l for f_t} 880 -370 0 0 0.25 0.25 {}
T {cascodes hold r_z} 880 -190 0 0 0.25 0.25 {}
T {1 MOhm and 5 pF, about 30 kHz} -280 -660 0 0 0.25 0.25 {}
T {keeps bias noise off z} -280 -630 0 0 0.25 0.25 {}
T {same filter on the nmos tail} -280 240 0 0 0.25 0.25 {}
T {wire load estimates} -60 740 0 0 0.25 0.25 {}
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
N 20 -330 20 -210 {lab=dpx}
N 20 -150 20 30 {lab=x}
N 20 90 20 210 {lab=dnx}
N 620 -330 620 -210 {lab=dpz}
N 620 -150 620 30 {lab=z}
N 620 90 620 210 {lab=dnz}
N -400 -570 -400 -450 {lab=gp}
N -400 330 -400 450 {lab=gn}
N 280 -540 300 -540 {lab=gp}
N 340 -590 340 -570 {lab=vdd}
N 340 -540 440 -540 {lab=vdd}
N -40 -360 -20 -360 {lab=bp}
N 20 -360 120 -360 {lab=tp}
N 660 -360 680 -360 {lab=bn}
N 520 -360 620 -360 {lab=tp}
N -40 -180 -20 -180 {lab=vbc2}
N 20 -180 120 -180 {lab=vdd}
N 660 -180 680 -180 {lab=vbc2}
N 520 -180 620 -180 {lab=vdd}
N -40 60 -20 60 {lab=vbc1}
N 20 60 120 60 {lab=vss}
N 660 60 680 60 {lab=vbc1}
N 520 60 620 60 {lab=vss}
N -40 240 -20 240 {lab=bp}
N 20 240 120 240 {lab=vss}
N 660 240 680 240 {lab=bn}
N 520 240 620 240 {lab=vss}
N 280 420 300 420 {lab=gn}
N 340 450 340 470 {lab=vss}
N 340 420 440 420 {lab=vss}
N -400 -650 -400 -630 {lab=vb2}
N -400 -390 -400 -370 {lab=vdd}
N -400 250 -400 270 {lab=vbnz}
N -400 510 -400 530 {lab=vss}
N -40 630 -40 650 {lab=bp}
N -40 710 -40 730 {lab=vss}
N 80 630 80 650 {lab=bn}
N 80 710 80 730 {lab=vss}
N 200 630 200 650 {lab=x}
N 200 710 200 730 {lab=vss}
N 320 630 320 650 {lab=z}
N 320 710 320 730 {lab=vss}
N 440 630 440 650 {lab=tn}
N 440 710 440 730 {lab=vss}
N 560 630 560 650 {lab=tp}
N 560 710 560 730 {lab=vss}
C {iopin.sym} -880 -560 0 0 {name=p1 sim_pinnumber=1 lab=vdd}
C {iopin.sym} -880 -520 0 0 {name=p2 sim_pinnumber=2 lab=vss}
C {ipin.sym} -880 -480 0 0 {name=p3 sim_pinnumber=3 lab=bp}
C {ipin.sym} -880 -440 0 0 {name=p4 sim_pinnumber=4 lab=bn}
C {iopin.sym} -880 -400 0 0 {name=p5 sim_pinnumber=5 lab=x}
C {opin.sym} 800 -80 0 0 {name=p6 sim_pinnumber=6 lab=z}
C {ipin.sym} -880 -360 0 0 {name=p7 sim_pinnumber=7 lab=vbnz}
C {ipin.sym} -880 -320 0 0 {name=p8 sim_pinnumber=8 lab=vb2}
C {ipin.sym} -880 -280 0 0 {name=p9 sim_pinnumber=9 lab=vbc1}
C {ipin.sym} -880 -240 0 0 {name=p10 sim_pinnumber=10 lab=vbc2}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 -540 0 0 {name=mtp w=320u l=2u ng=32 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -360 0 0 {name=mp1 w=40u l=0.45u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 -360 0 1 {name=mp2 w=40u l=0.45u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -180 0 0 {name=mcpx w=40u l=0.45u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 -180 0 1 {name=mcpz w=40u l=0.45u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 60 0 0 {name=mcnx w=16u l=0.45u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 60 0 1 {name=mcnz w=16u l=0.45u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 240 0 0 {name=mn1 w=16u l=0.45u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 240 0 1 {name=mn2 w=16u l=0.45u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 420 0 0 {name=mtn w=128u l=2u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -450 0 1 {name=l1 lab=tp}
C {lab_pin.sym} 340 330 0 1 {name=l2 lab=tn}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=dpx}
C {lab_pin.sym} 20 -60 0 1 {name=l4 lab=x}
C {lab_pin.sym} 20 150 0 1 {name=l5 lab=dnx}
C {lab_pin.sym} 620 -270 0 0 {name=l6 lab=dpz}
C {lab_pin.sym} 620 -60 0 0 {name=l7 lab=z}
C {lab_pin.sym} 620 150 0 0 {name=l8 lab=dnz}
C {sg13g2_pr/rhigh.sym} -400 -600 0 0 {name=rfp w=0.5u l=340u model=rhigh body=vss b=0 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -400 -420 0 0 {name=cfp model=cap_cmim w=57.7u l=57.7u m=1 spiceprefix=X}
C {lab_pin.sym} -400 -510 0 1 {name=l9 lab=gp}
C {sg13g2_pr/rhigh.sym} -400 300 0 0 {name=rfn w=0.5u l=340u model=rhigh body=vss b=0 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -400 480 0 0 {name=cfn model=cap_cmim w=57.7u l=57.7u m=1 spiceprefix=X}
C {lab_pin.sym} -400 390 0 1 {name=l10 lab=gn}
C {capa.sym} -40 680 0 0 {name=cw1 value=10f m=1}
C {capa.sym} 80 680 0 0 {name=cw2 value=10f m=1}
C {capa.sym} 200 680 0 0 {name=cw3 value=20f m=1}
C {capa.sym} 320 680 0 0 {name=cw4 value=20f m=1}
C {capa.sym} 440 680 0 0 {name=cw5 value=10f m=1}
C {capa.sym} 560 680 0 0 {name=cw6 value=10f m=1}
C {lab_pin.sym} 280 -540 0 0 {name=l11 lab=gp}
C {lab_pin.sym} 340 -590 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} 440 -540 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} -40 -360 0 0 {name=l14 lab=bp}
C {lab_pin.sym} 120 -360 0 1 {name=l15 lab=tp}
C {lab_pin.sym} 680 -360 0 1 {name=l16 lab=bn}
C {lab_pin.sym} 520 -360 0 0 {name=l17 lab=tp}
C {lab_pin.sym} -40 -180 0 0 {name=l18 lab=vbc2}
C {lab_pin.sym} 120 -180 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 680 -180 0 1 {name=l20 lab=vbc2}
C {lab_pin.sym} 520 -180 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} -40 60 0 0 {name=l22 lab=vbc1}
C {lab_pin.sym} 120 60 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 680 60 0 1 {name=l24 lab=vbc1}
C {lab_pin.sym} 520 60 0 0 {name=l25 lab=vss}
C {lab_pin.sym} -40 240 0 0 {name=l26 lab=bp}
C {lab_pin.sym} 120 240 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 680 240 0 1 {name=l28 lab=bn}
C {lab_pin.sym} 520 240 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 280 420 0 0 {name=l30 lab=gn}
C {lab_pin.sym} 340 470 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 440 420 0 1 {name=l32 lab=vss}
C {lab_pin.sym} -400 -650 0 1 {name=l33 lab=vb2}
C {lab_pin.sym} -400 -370 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} -400 250 0 1 {name=l35 lab=vbnz}
C {lab_pin.sym} -400 530 0 1 {name=l36 lab=vss}
C {lab_pin.sym} -40 630 0 1 {name=l37 lab=bp}
C {lab_pin.sym} -40 730 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 80 630 0 1 {name=l39 lab=bn}
C {lab_pin.sym} 80 730 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 200 630 0 1 {name=l41 lab=x}
C {lab_pin.sym} 200 730 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 320 630 0 1 {name=l43 lab=z}
C {lab_pin.sym} 320 730 0 1 {name=l44 lab=vss}
C {lab_pin.sym} 440 630 0 1 {name=l45 lab=tn}
C {lab_pin.sym} 440 730 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 560 630 0 1 {name=l47 lab=tp}
C {lab_pin.sym} 560 730 0 1 {name=l48 lab=vss}
