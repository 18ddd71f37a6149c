v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sense device with its gate one v_sg of its replica under lvl} -20 300 0 0 0.25 0.25 {}
T {6 MOhm keeps mcl off until the sense current nears 0.1 uA} -20 330 0 0 0.25 0.25 {}
T {so the clamp goes from 10 nA to 50 uA within about 90 mV at 125 C} -20 360 0 0 0.25 0.25 {}
T {level servo} -20 -1050 0 0 0.25 0.25 {}
T {miller cap, rz nulls its zero} 1240 -620 0 0 0.25 0.25 {}
T {divider sets lvl to 1.52 vrst} 1800 -900 0 0 0.25 0.25 {}
T {fb and fbs are joined in ccii_core, apart for the loop probe} 1800 -720 0 0 0.25 0.25 {}
T {mr replicates mcs at its turn-on density} 980 -380 0 0 0.25 0.25 {}
T {vcl one v_sg below lvl, so mcs turns on at z = lvl} 1460 -270 0 0 0.25 0.25 {}
T {whatever its threshold and the supply} 1460 -240 0 0 0.25 0.25 {}
T {cl holds vcl} 1460 -60 0 0 0.25 0.25 {}
N 20 -30 20 -10 {lab=cg}
N -40 -60 -20 -60 {lab=vcl}
N 20 -110 20 -90 {lab=z}
N 20 -60 120 -60 {lab=vdd}
N 20 130 20 150 {lab=cg}
N 20 210 20 230 {lab=vss}
N 660 -50 660 -30 {lab=z}
N 600 0 620 0 {lab=cg}
N 660 30 660 50 {lab=vss}
N 660 0 760 0 {lab=vss}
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
N 1020 -290 1020 -270 {lab=lvl}
N 1020 -210 1020 -190 {lab=vcl}
N 960 -240 980 -240 {lab=vcl}
N 1020 -240 1120 -240 {lab=vdd}
N 1020 -110 1020 -90 {lab=vcl}
N 1020 -30 1020 -10 {lab=vss}
N 960 -60 980 -60 {lab=vb1}
N 1020 -60 1120 -60 {lab=vss}
N 1300 -110 1300 -90 {lab=vcl}
N 1300 -30 1300 -10 {lab=vss}
C {iopin.sym} -480 -120 0 0 {name=p1 sim_pinnumber=1 lab=vdd}
C {iopin.sym} -480 -80 0 0 {name=p2 sim_pinnumber=2 lab=vss}
C {iopin.sym} -480 -40 0 0 {name=p3 sim_pinnumber=3 lab=z}
C {ipin.sym} -480 0 0 0 {name=p4 sim_pinnumber=4 lab=vrst}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -60 0 0 {name=mcs w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 20 180 0 0 {name=rcg w=0.5u l=2208u model=rhigh body=vss b=0 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 0 0 0 {name=mcl w=20u l=0.45u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -10 0 1 {name=l1 lab=cg}
C {lab_pin.sym} -40 -60 0 0 {name=l2 lab=vcl}
C {lab_pin.sym} 20 -110 0 1 {name=l3 lab=z}
C {lab_pin.sym} 120 -60 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} 20 130 0 1 {name=l5 lab=cg}
C {lab_pin.sym} 20 230 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 660 -50 0 1 {name=l7 lab=z}
C {lab_pin.sym} 600 0 0 0 {name=l8 lab=cg}
C {lab_pin.sym} 660 50 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 760 0 0 1 {name=l10 lab=vss}
C {ipin.sym} -480 40 0 0 {name=p5 sim_pinnumber=5 lab=vb1}
C {opin.sym} -480 80 0 0 {name=p6 sim_pinnumber=6 lab=fb}
C {ipin.sym} -480 120 0 0 {name=p7 sim_pinnumber=7 lab=fbs}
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
C {sg13g2_pr/sg13_hv_nmos.sym} 320 -540 0 0 {name=mot w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -590 0 1 {name=l27 lab=ot}
C {lab_pin.sym} 340 -490 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 280 -540 0 0 {name=l29 lab=vb1}
C {lab_pin.sym} 440 -540 0 1 {name=l30 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -900 0 0 {name=mpass w=2u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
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
C {sg13g2_pr/rhigh.sym} 1620 -900 0 0 {name=r2 w=0.5u l=93.6u model=rhigh body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1620 -950 0 1 {name=l39 lab=lvl}
C {lab_pin.sym} 1620 -850 0 1 {name=l40 lab=fb}
C {sg13g2_pr/rhigh.sym} 1620 -720 0 0 {name=r1 w=0.5u l=180u model=rhigh body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1620 -770 0 1 {name=l41 lab=fb}
C {lab_pin.sym} 1620 -670 0 1 {name=l42 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -240 0 0 {name=mr w=8u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -290 0 1 {name=l43 lab=lvl}
C {lab_pin.sym} 1020 -190 0 1 {name=l44 lab=vcl}
C {lab_pin.sym} 960 -240 0 0 {name=l45 lab=vcl}
C {lab_pin.sym} 1120 -240 0 1 {name=l46 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -60 0 0 {name=mrs w=0.5u l=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -110 0 1 {name=l47 lab=vcl}
C {lab_pin.sym} 1020 -10 0 1 {name=l48 lab=vss}
C {lab_pin.sym} 960 -60 0 0 {name=l49 lab=vb1}
C {lab_pin.sym} 1120 -60 0 1 {name=l50 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1300 -60 0 0 {name=cl model=cap_cmim w=5.8u l=5.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1300 -110 0 1 {name=l51 lab=vcl}
C {lab_pin.sym} 1300 -10 0 1 {name=l52 lab=vss}
