v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {3.94 pF cmim, 51.2 um square} -20 80 0 0 0.25 0.25 {}
T {nmos reset switch} 220 80 0 0 0.25 0.25 {}
T {wire load estimate} 500 80 0 0 0.25 0.25 {}
N 0 -50 0 -30 {lab=z}
N 0 30 0 50 {lab=vss}
N 260 -50 260 -30 {lab=z}
N 200 0 220 0 {lab=rst}
N 260 30 260 50 {lab=vrst}
N 260 0 360 0 {lab=vss}
N 520 -50 520 -30 {lab=z}
N 520 30 520 50 {lab=vss}
C {iopin.sym} -480 -120 0 0 {name=p1 sim_pinnumber=1 lab=z}
C {ipin.sym} -480 -80 0 0 {name=p2 sim_pinnumber=2 lab=vrst}
C {ipin.sym} -480 -40 0 0 {name=p3 sim_pinnumber=3 lab=rst}
C {iopin.sym} -480 0 0 0 {name=p4 sim_pinnumber=4 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=cint model=cap_cmim w=51.2u l=51.2u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 0 0 0 {name=mrst w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {capa.sym} 520 0 0 0 {name=cw1 value=30f m=1}
C {lab_pin.sym} 0 -50 0 1 {name=l1 lab=z}
C {lab_pin.sym} 0 50 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 260 -50 0 1 {name=l3 lab=z}
C {lab_pin.sym} 200 0 0 0 {name=l4 lab=rst}
C {lab_pin.sym} 260 50 0 1 {name=l5 lab=vrst}
C {lab_pin.sym} 360 0 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 520 -50 0 1 {name=l7 lab=z}
C {lab_pin.sym} 520 50 0 1 {name=l8 lab=vss}
