v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------------
* spelk_avdddecap.sch  MOS decoupling of the AVDD pin
* ------------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -240 -120 0 1 {name=p1 lab=AVDD}
C {devices/iopin.sym} -240 -80 0 1 {name=p2 lab=AVSS}
C {sg13g2_pr/rsil.sym} -100 -60 0 0 {name=R1
w=10e-6
l=5.8e-6
model=rsil
body=AVSS
spiceprefix=X
b=0
m=1
}
N -100 -90 -100 -110 {lab=AVDD}
C {devices/lab_pin.sym} -100 -110 3 1 {name=l5 sig_type=std_logic lab=AVDD}
N -100 -30 -100 -10 {lab=PLATE}
C {devices/lab_pin.sym} -100 -10 1 1 {name=l6 sig_type=std_logic lab=PLATE}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1
l=4u
w=100u
ng=10
m=18
model=sg13_hv_nmos
spiceprefix=X
}
N 20 -30 20 -50 {lab=AVSS}
C {devices/lab_pin.sym} 20 -50 3 1 {name=l1 sig_type=std_logic lab=AVSS}
N 20 30 20 50 {lab=AVSS}
C {devices/lab_pin.sym} 20 50 1 1 {name=l2 sig_type=std_logic lab=AVSS}
N -20 0 -40 0 {lab=PLATE}
C {devices/lab_pin.sym} -40 0 0 0 {name=l3 sig_type=std_logic lab=PLATE}
N 20 0 40 0 {lab=AVSS}
C {devices/lab_pin.sym} 40 0 2 0 {name=l4 sig_type=std_logic lab=AVSS}
T {M1: gate on AVDD through R1, channel and substrate on AVSS.
31.1 pF at 3.0 V (ss, -20 C) to 33.5 pF at 3.6 V (ff, 85 C) in
AC runs of the cell alone. AVDD carries a nearly constant
current, so the cell is small and serves mainly to damp the
pin.} 120 -100 0 0 0.25 0.25 {}
T {R1: rsil 10u x 5.8u, 5.0 ohm, 6.7 to 7.1 ohm in series with
the channels at 500 MHz, near sqrt(L / C) = 6.8 ohm of the 1.5 nH
loop. 0.58 ohm let one tone run finish but stopped others at the
AVDD pin (Spelk design failures, section 29).} 120 20 0 0 0.25 0.25 {}
T {Area: 180 fingers of 10u x 4u, 7200 um2 of gate. Drawn about
9800 um2 (0.010 mm2). Not drawn yet.} 120 90 0 0 0.25 0.25 {}
