v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rn replica puts tn near the nmos tail drop, its v_dsat and 0.09 V} -20 560 0 0 0.25 0.25 {}
T {flipped follower holds rn low-impedance} 300 590 0 0 0.25 0.25 {}
T {rns senses rn at the conveyor, joined in ccii_core} 300 620 0 0 0.25 0.25 {}
T {conveyor pair v_ds set by the resistor drops} 1260 680 0 0 0.25 0.25 {}
T {vcn and vcp at 5 uA} 1900 710 0 0 0.25 0.25 {}
T {rn replica, 10 uA into 39 kOhm under a narrow diode} -180 -500 0 0 0.25 0.25 {}
T {mx runs denser than mf1, so rn gains about 90 mV that grows} -180 -470 0 0 0.25 0.25 {}
T {with temperature as the tail v_dsat does} -180 -440 0 0 0.25 0.25 {}
T {the small mx no longer holds the follower gate} -180 -410 0 0 0.25 0.25 {}
T {at ac ground, so cx does} -180 -380 0 0 0.25 0.25 {}
T {rn flipped follower} 300 -500 0 0 0.25 0.25 {}
T {nmos cascode gates at 5 uA, 0.35 V above rn,} 1260 -500 0 0 0.25 0.25 {}
T {x side 0.16 V higher} 1260 -470 0 0 0.25 0.25 {}
T {pmos cascode gate 0.4 V below rp,} 1580 -500 0 0 0.25 0.25 {}
T {5 uA, mnc2 sinks it directly} 1580 -470 0 0 0.25 0.25 {}
T {mc2 at the z-side cascode density} 1580 -440 0 0 0.25 0.25 {}
T {reference cascode gates, tn and tp replicas} 1900 -500 0 0 0.25 0.25 {}
T {rcn drop puts the replica drain drn on tn} 1900 740 0 0 0.25 0.25 {}
T {mcp sized so drp sits on tp} 1900 770 0 0 0.25 0.25 {}
T {miller caps give the rail followers their phase margin,} 300 650 0 0 0.25 0.25 {}
T {rn and rp carry the diode currents, two high-impedance poles otherwise} 300 680 0 0 0.25 0.25 {}
T {rp replica from vdd, like rn from vss} -180 830 0 0 0.25 0.25 {}
T {rp flipped follower} 300 830 0 0 0.25 0.25 {}
T {rps senses rp at the conveyor, joined in ccii_core} 300 1400 0 0 0.25 0.25 {}
N 20 -150 20 -130 {lab=vrx}
N -40 -180 -20 -180 {lab=vb2}
N 20 -230 20 -210 {lab=vdd}
N 20 -180 120 -180 {lab=vdd}
N 20 -50 20 -30 {lab=vrx}
N -40 0 -20 0 {lab=vrx}
N 20 30 20 50 {lab=rxs}
N 20 0 120 0 {lab=vss}
N -160 -50 -160 -30 {lab=vrx}
N -160 30 -160 50 {lab=vss}
N 20 130 20 150 {lab=rxs}
N 20 210 20 230 {lab=vss}
N 340 -150 340 -130 {lab=fa}
N 280 -180 300 -180 {lab=vb2}
N 340 -230 340 -210 {lab=vdd}
N 340 -180 440 -180 {lab=vdd}
N 340 -50 340 -30 {lab=fa}
N 280 0 300 0 {lab=vrx}
N 340 30 340 50 {lab=rns}
N 340 0 440 0 {lab=vss}
N 660 130 660 150 {lab=rn}
N 600 180 620 180 {lab=fa}
N 660 210 660 230 {lab=vss}
N 660 180 760 180 {lab=vss}
N 1300 -330 1300 -310 {lab=vbc1x}
N 1240 -360 1260 -360 {lab=vb2}
N 1300 -410 1300 -390 {lab=vdd}
N 1300 -360 1400 -360 {lab=vdd}
N 1300 -230 1300 -210 {lab=vbc1x}
N 1300 -150 1300 -130 {lab=vbc1c}
N 1300 -50 1300 -30 {lab=vbc1c}
N 1240 0 1260 0 {lab=vbc1c}
N 1300 30 1300 50 {lab=c1s}
N 1300 0 1400 0 {lab=vss}
N 1300 130 1300 150 {lab=c1s}
N 1300 210 1300 230 {lab=rn}
N 1620 -230 1620 -210 {lab=rp}
N 1620 -150 1620 -130 {lab=c2s}
N 1620 30 1620 50 {lab=vbc2c}
N 1560 0 1580 0 {lab=vbc2c}
N 1620 -50 1620 -30 {lab=c2s}
N 1620 0 1720 0 {lab=vdd}
N 1940 -150 1940 -130 {lab=vcn}
N 1880 -180 1900 -180 {lab=vb2}
N 1940 -230 1940 -210 {lab=vdd}
N 1940 -180 2040 -180 {lab=vdd}
N 1940 -50 1940 -30 {lab=vcn}
N 1880 0 1900 0 {lab=vcn}
N 1940 30 1940 50 {lab=cns}
N 1940 0 2040 0 {lab=vss}
N 2260 -150 2260 -130 {lab=vcp}
N 2200 -180 2220 -180 {lab=vcp}
N 2260 -230 2260 -210 {lab=rp}
N 2260 -180 2360 -180 {lab=vdd}
N 2260 -50 2260 -30 {lab=vcp}
N 2200 0 2220 0 {lab=vb1}
N 2260 30 2260 50 {lab=vss}
N 2260 0 2360 0 {lab=vss}
N -440 430 -440 450 {lab=rn}
N -440 510 -440 530 {lab=vss}
N -320 430 -320 450 {lab=rp}
N -320 510 -320 530 {lab=vss}
N -200 430 -200 450 {lab=fa}
N -200 510 -200 530 {lab=vss}
N 1620 130 1620 150 {lab=vbc2c}
N 1620 210 1620 230 {lab=vss}
N 1560 180 1580 180 {lab=vb1}
N 1620 180 1720 180 {lab=vss}
N 1940 130 1940 150 {lab=cns}
N 1940 210 1940 230 {lab=rn}
N 880 -50 880 -30 {lab=fa}
N 880 30 880 50 {lab=rn}
N 20 870 20 890 {lab=vdd}
N 20 950 20 970 {lab=rxps}
N 20 1050 20 1070 {lab=rxps}
N 20 1130 20 1150 {lab=vrxp}
N -40 1100 -20 1100 {lab=vrxp}
N 20 1100 120 1100 {lab=vdd}
N -160 1050 -160 1070 {lab=vdd}
N -160 1130 -160 1150 {lab=vrxp}
N 20 1230 20 1250 {lab=vrxp}
N 20 1310 20 1330 {lab=vss}
N -40 1280 -20 1280 {lab=vb1}
N 20 1280 120 1280 {lab=vss}
N 660 870 660 890 {lab=vdd}
N 660 950 660 970 {lab=rp}
N 600 920 620 920 {lab=fap}
N 660 920 760 920 {lab=vdd}
N 340 1050 340 1070 {lab=rps}
N 340 1130 340 1150 {lab=fap}
N 280 1100 300 1100 {lab=vrxp}
N 340 1100 440 1100 {lab=vdd}
N 340 1230 340 1250 {lab=fap}
N 340 1310 340 1330 {lab=vss}
N 280 1280 300 1280 {lab=vb1}
N 340 1280 440 1280 {lab=vss}
N 880 1050 880 1070 {lab=fap}
N 880 1130 880 1150 {lab=rp}
N -80 430 -80 450 {lab=fap}
N -80 510 -80 530 {lab=vss}
C {iopin.sym} -480 -380 0 0 {name=p1 sim_pinnumber=1 lab=vdd}
C {iopin.sym} -480 -340 0 0 {name=p2 sim_pinnumber=2 lab=vss}
C {ipin.sym} -480 -300 0 0 {name=p3 sim_pinnumber=3 lab=vb1}
C {ipin.sym} -480 -260 0 0 {name=p4 sim_pinnumber=4 lab=vb2}
C {opin.sym} 2600 -380 0 0 {name=p5 sim_pinnumber=5 lab=rn}
C {ipin.sym} -480 -220 0 0 {name=p6 sim_pinnumber=6 lab=rns}
C {opin.sym} 2600 -340 0 0 {name=p7 sim_pinnumber=7 lab=rp}
C {opin.sym} 2600 -300 0 0 {name=p8 sim_pinnumber=9 lab=vbc1x}
C {opin.sym} 2600 -260 0 0 {name=p9 sim_pinnumber=10 lab=vbc1c}
C {opin.sym} 2600 -220 0 0 {name=p10 sim_pinnumber=11 lab=vbc2c}
C {opin.sym} 2600 -180 0 0 {name=p12 sim_pinnumber=12 lab=vcn}
C {opin.sym} 2600 -140 0 0 {name=p13 sim_pinnumber=13 lab=vcp}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -180 0 0 {name=mpx w=10u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=mx w=3u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -160 0 0 0 {name=cx model=cap_cmim w=5.8u l=5.8u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 20 180 0 0 {name=rx w=1u l=150u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 -180 0 0 {name=mib w=10u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 0 0 0 {name=mf1 w=10u l=1u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 180 0 0 {name=mf2 w=20u l=0.5u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 -360 0 0 {name=mpc1 w=5u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1300 -180 0 0 {name=rc1x w=1u l=122u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 0 0 0 {name=mc1 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1300 180 0 0 {name=rc1 w=1u l=280u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1620 -180 0 0 {name=rc2 w=1u l=235u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=mc2 w=10u l=0.45u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 -180 0 0 {name=mpcn w=5u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 0 0 0 {name=mcn w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 -180 0 0 {name=mcp w=3.5u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 0 0 0 {name=mncp w=2u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {capa.sym} -440 480 0 0 {name=cw1 value=10f m=1}
C {capa.sym} -320 480 0 0 {name=cw2 value=10f m=1}
C {capa.sym} -200 480 0 0 {name=cw3 value=10f m=1}
C {lab_pin.sym} 20 -130 0 1 {name=l1 lab=vrx}
C {lab_pin.sym} -40 -180 0 0 {name=l2 lab=vb2}
C {lab_pin.sym} 20 -230 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 120 -180 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} 20 -50 0 1 {name=l5 lab=vrx}
C {lab_pin.sym} -40 0 0 0 {name=l6 lab=vrx}
C {lab_pin.sym} 20 50 0 1 {name=l7 lab=rxs}
C {lab_pin.sym} 120 0 0 1 {name=l8 lab=vss}
C {lab_pin.sym} -160 -50 0 1 {name=l9 lab=vrx}
C {lab_pin.sym} -160 50 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 20 130 0 1 {name=l11 lab=rxs}
C {lab_pin.sym} 20 230 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 340 -130 0 1 {name=l13 lab=fa}
C {lab_pin.sym} 280 -180 0 0 {name=l14 lab=vb2}
C {lab_pin.sym} 340 -230 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 440 -180 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 340 -50 0 1 {name=l17 lab=fa}
C {lab_pin.sym} 280 0 0 0 {name=l18 lab=vrx}
C {lab_pin.sym} 340 50 0 1 {name=l19 lab=rns}
C {lab_pin.sym} 440 0 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 660 130 0 1 {name=l21 lab=rn}
C {lab_pin.sym} 600 180 0 0 {name=l22 lab=fa}
C {lab_pin.sym} 660 230 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 760 180 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 1300 -310 0 1 {name=l29 lab=vbc1x}
C {lab_pin.sym} 1240 -360 0 0 {name=l30 lab=vb2}
C {lab_pin.sym} 1300 -410 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1400 -360 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 1300 -230 0 1 {name=l33 lab=vbc1x}
C {lab_pin.sym} 1300 -130 0 1 {name=l34 lab=vbc1c}
C {lab_pin.sym} 1300 -50 0 1 {name=l35 lab=vbc1c}
C {lab_pin.sym} 1240 0 0 0 {name=l36 lab=vbc1c}
C {lab_pin.sym} 1300 50 0 1 {name=l37 lab=c1s}
C {lab_pin.sym} 1400 0 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 1300 130 0 1 {name=l39 lab=c1s}
C {lab_pin.sym} 1300 230 0 1 {name=l40 lab=rn}
C {lab_pin.sym} 1620 -230 0 1 {name=l41 lab=rp}
C {lab_pin.sym} 1620 -130 0 1 {name=l42 lab=c2s}
C {lab_pin.sym} 1620 50 0 1 {name=l43 lab=vbc2c}
C {lab_pin.sym} 1560 0 0 0 {name=l44 lab=vbc2c}
C {lab_pin.sym} 1620 -50 0 1 {name=l45 lab=c2s}
C {lab_pin.sym} 1720 0 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 1940 -130 0 1 {name=l53 lab=vcn}
C {lab_pin.sym} 1880 -180 0 0 {name=l54 lab=vb2}
C {lab_pin.sym} 1940 -230 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 2040 -180 0 1 {name=l56 lab=vdd}
C {lab_pin.sym} 1940 -50 0 1 {name=l57 lab=vcn}
C {lab_pin.sym} 1880 0 0 0 {name=l58 lab=vcn}
C {lab_pin.sym} 1940 50 0 1 {name=l59 lab=cns}
C {lab_pin.sym} 2040 0 0 1 {name=l60 lab=vss}
C {lab_pin.sym} 2260 -130 0 1 {name=l61 lab=vcp}
C {lab_pin.sym} 2200 -180 0 0 {name=l62 lab=vcp}
C {lab_pin.sym} 2260 -230 0 1 {name=l63 lab=rp}
C {lab_pin.sym} 2360 -180 0 1 {name=l64 lab=vdd}
C {lab_pin.sym} 2260 -50 0 1 {name=l65 lab=vcp}
C {lab_pin.sym} 2200 0 0 0 {name=l66 lab=vb1}
C {lab_pin.sym} 2260 50 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 2360 0 0 1 {name=l68 lab=vss}
C {lab_pin.sym} -440 430 0 1 {name=l69 lab=rn}
C {lab_pin.sym} -440 530 0 1 {name=l70 lab=vss}
C {lab_pin.sym} -320 430 0 1 {name=l71 lab=rp}
C {lab_pin.sym} -320 530 0 1 {name=l72 lab=vss}
C {lab_pin.sym} -200 430 0 1 {name=l73 lab=fa}
C {lab_pin.sym} -200 530 0 1 {name=l74 lab=vss}
C {ipin.sym} -480 -180 0 0 {name=p14 sim_pinnumber=8 lab=rps}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 180 0 0 {name=mnc2 w=2u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 130 0 1 {name=l75 lab=vbc2c}
C {lab_pin.sym} 1620 230 0 1 {name=l76 lab=vss}
C {lab_pin.sym} 1560 180 0 0 {name=l77 lab=vb1}
C {lab_pin.sym} 1720 180 0 1 {name=l78 lab=vss}
C {sg13g2_pr/rppd.sym} 1940 180 0 0 {name=rcn w=1u l=17u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1940 130 0 1 {name=l79 lab=cns}
C {lab_pin.sym} 1940 230 0 1 {name=l80 lab=rn}
C {sg13g2_pr/cap_cmim.sym} 880 0 0 0 {name=cfa model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 880 -50 0 1 {name=l81 lab=fa}
C {lab_pin.sym} 880 50 0 1 {name=l82 lab=rn}
C {sg13g2_pr/rppd.sym} 20 920 0 0 {name=rxp w=1u l=136u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 20 970 0 1 {name=l84 lab=rxps}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1100 0 0 {name=mxp w=12u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1050 0 1 {name=l85 lab=rxps}
C {lab_pin.sym} 20 1150 0 1 {name=l86 lab=vrxp}
C {lab_pin.sym} -40 1100 0 0 {name=l87 lab=vrxp}
C {lab_pin.sym} 120 1100 0 1 {name=l88 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} -160 1100 0 0 {name=cxp model=cap_cmim w=5.8u l=5.8u m=1 spiceprefix=X}
C {lab_pin.sym} -160 1050 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} -160 1150 0 1 {name=l90 lab=vrxp}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1280 0 0 {name=mnx w=4u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 1 {name=l91 lab=vrxp}
C {lab_pin.sym} 20 1330 0 1 {name=l92 lab=vss}
C {lab_pin.sym} -40 1280 0 0 {name=l93 lab=vb1}
C {lab_pin.sym} 120 1280 0 1 {name=l94 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 920 0 0 {name=mf2p w=80u l=0.5u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 870 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 660 970 0 1 {name=l96 lab=rp}
C {lab_pin.sym} 600 920 0 0 {name=l97 lab=fap}
C {lab_pin.sym} 760 920 0 1 {name=l98 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 1100 0 0 {name=mf1p w=40u l=1u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1050 0 1 {name=l99 lab=rps}
C {lab_pin.sym} 340 1150 0 1 {name=l100 lab=fap}
C {lab_pin.sym} 280 1100 0 0 {name=l101 lab=vrxp}
C {lab_pin.sym} 440 1100 0 1 {name=l102 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 1280 0 0 {name=mibp w=4u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1230 0 1 {name=l103 lab=fap}
C {lab_pin.sym} 340 1330 0 1 {name=l104 lab=vss}
C {lab_pin.sym} 280 1280 0 0 {name=l105 lab=vb1}
C {lab_pin.sym} 440 1280 0 1 {name=l106 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 880 1100 0 0 {name=cfap model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 880 1050 0 1 {name=l107 lab=fap}
C {lab_pin.sym} 880 1150 0 1 {name=l108 lab=rp}
C {capa.sym} -80 480 0 0 {name=cw4 value=10f m=1}
C {lab_pin.sym} -80 430 0 1 {name=l109 lab=fap}
C {lab_pin.sym} -80 530 0 1 {name=l110 lab=vss}
