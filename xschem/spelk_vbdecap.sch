v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------------
* spelk_vbdecap.sch  MOS decoupling of the VB pin
* ------------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -240 -120 0 1 {name=p1 lab=VB}
C {devices/iopin.sym} -240 -80 0 1 {name=p2 lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1
l=4u
w=100u
ng=10
m=44
model=sg13_hv_nmos
spiceprefix=X
}
N 20 -30 20 -50 {lab=AVSS}
C {devices/lab_pin.sym} 20 -50 3 1 {name=l1 sig_type=std_logic lab=AVSS}
N 20 30 20 50 {lab=AVSS}
C {devices/lab_pin.sym} 20 50 1 1 {name=l2 sig_type=std_logic lab=AVSS}
N -20 0 -40 0 {lab=VB}
C {devices/lab_pin.sym} -40 0 0 0 {name=l3 sig_type=std_logic lab=VB}
N 20 0 40 0 {lab=AVSS}
C {devices/lab_pin.sym} 40 0 2 0 {name=l4 sig_type=std_logic lab=AVSS}
T {M1: gate on VB, channel and substrate on AVSS. The NMOS
is in strong inversion from 1.0 V up, so its capacitance holds
from VB = 1.08 V to AVDD: 71.5 pF at 1.08 V (ss, -20 C) to
81.9 pF at 3.6 V (ff, 85 C) in an AC run of M1 alone. A PMOS
in accumulation with its gate on VB loses a sixth at 1.08 V
and reaches its full capacitance only near 2 V. Fingers are
kept 4u long so that the channel adds little series resistance
at the edge.} 120 -100 0 0 0.25 0.25 {}
T {Area: 440 fingers of 10u x 4u, 17600 um2 of gate. Drawn
about 24000 um2 (0.024 mm2), counting contacted diffusion
strips of 0.38 um between fingers, poly ends and the
substrate ring. Not drawn yet.} 120 90 0 0 0.25 0.25 {}
