v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------------
* spelk_load.sch  resistive output load
* ------------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -120 0 1 {name=p1 lab=OUTP}
C {devices/iopin.sym} -300 -80 0 1 {name=p2 lab=OUTN}
C {devices/iopin.sym} -300 -40 0 1 {name=p3 lab=AVSS}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1
w=4e-6
l=7.45e-6
model=rppd
body=AVSS
spiceprefix=X
b=0
m=1
}
N 0 -30 0 -50 {lab=OUTP}
C {devices/lab_pin.sym} 0 -50 3 1 {name=l1 sig_type=std_logic lab=OUTP}
N 0 30 0 50 {lab=AVSS}
C {devices/lab_pin.sym} 0 50 1 1 {name=l2 sig_type=std_logic lab=AVSS}
C {sg13g2_pr/cap_cmim.sym} 120 0 0 0 {name=C1
model=cap_cmim
w=36.5e-6
l=36.5e-6
m=1
spiceprefix=X
}
N 120 -30 120 -50 {lab=OUTP}
C {devices/lab_pin.sym} 120 -50 3 1 {name=l3 sig_type=std_logic lab=OUTP}
N 120 30 120 50 {lab=AVSS}
C {devices/lab_pin.sym} 120 50 1 1 {name=l4 sig_type=std_logic lab=AVSS}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=R2
w=4e-6
l=7.45e-6
model=rppd
body=AVSS
spiceprefix=X
b=0
m=1
}
N 300 -30 300 -50 {lab=OUTN}
C {devices/lab_pin.sym} 300 -50 3 1 {name=l5 sig_type=std_logic lab=OUTN}
N 300 30 300 50 {lab=AVSS}
C {devices/lab_pin.sym} 300 50 1 1 {name=l6 sig_type=std_logic lab=AVSS}
C {sg13g2_pr/cap_cmim.sym} 420 0 0 0 {name=C2
model=cap_cmim
w=36.5e-6
l=36.5e-6
m=1
spiceprefix=X
}
N 420 -30 420 -50 {lab=OUTN}
C {devices/lab_pin.sym} 420 -50 3 1 {name=l7 sig_type=std_logic lab=OUTN}
N 420 30 420 50 {lab=AVSS}
C {devices/lab_pin.sym} 420 50 1 1 {name=l8 sig_type=std_logic lab=AVSS}
T {R1, R2: rppd 4u x 7.45u, 500 ohm at typical
(545 ohm at res_wcs, -20 C). 4u keeps 1 mA at
0.25 mA/um.} -80 130 0 0 0.25 0.25 {}
T {C1, C2: cap_cmim 36.5u x 36.5u, 2.0 pF.} 240 130 0 0 0.25 0.25 {}
