v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------------
* spelk_unit.sch  PMOS unit current source
* ------------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -240 -120 0 1 {name=p1 lab=AVDD}
C {devices/ipin.sym} -240 -80 0 0 {name=p2 lab=VBP}
C {devices/iopin.sym} -240 -40 0 1 {name=p3 lab=D}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1
l=6u
w=6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 20 -30 20 -50 {lab=AVDD}
C {devices/lab_pin.sym} 20 -50 3 1 {name=l1 sig_type=std_logic lab=AVDD}
N 20 30 20 50 {lab=D}
C {devices/lab_pin.sym} 20 50 1 1 {name=l2 sig_type=std_logic lab=D}
N -20 0 -40 0 {lab=VBP}
C {devices/lab_pin.sym} -40 0 0 0 {name=l3 sig_type=std_logic lab=VBP}
N 20 0 40 0 {lab=AVDD}
C {devices/lab_pin.sym} 40 0 2 0 {name=l4 sig_type=std_logic lab=AVDD}
T {One finger of 6u x 6u, drawn square. The bias
diode is 2.55 units wide, so the unit carries
exactly 20/51 of IREF. Vov near 0.45 V at 3.922 uA,
WL 36 um2 for sigma(I)/I near 1%.} 120 -60 0 0 0.25 0.25 {}
