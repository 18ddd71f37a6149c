v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sense device has the z-side cascode body and a gate 90 mV under it} -20 300 0 0 0.25 0.25 {}
T {6 MOhm keeps mcl off until the sense current nears 0.1 uA} -20 330 0 0 0.25 0.25 {}
T {so the clamp goes from 10 nA to 50 uA within about 90 mV at 125 C} -20 360 0 0 0.25 0.25 {}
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
C {iopin.sym} -480 -120 0 0 {name=p1 sim_pinnumber=1 lab=vdd}
C {iopin.sym} -480 -80 0 0 {name=p2 sim_pinnumber=2 lab=vss}
C {iopin.sym} -480 -40 0 0 {name=p3 sim_pinnumber=3 lab=z}
C {ipin.sym} -480 0 0 0 {name=p4 sim_pinnumber=4 lab=vcl}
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
