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
C {sg13g2_pr/rsil.sym} -100 -60 0 0 {name=R1
w=40e-6
l=8e-6
model=rsil
body=AVSS
spiceprefix=X
b=0
m=1
}
N -100 -90 -100 -110 {lab=VB}
C {devices/lab_pin.sym} -100 -110 3 1 {name=l5 sig_type=std_logic lab=VB}
N -100 -30 -100 -10 {lab=PLATE}
C {devices/lab_pin.sym} -100 -10 1 1 {name=l6 sig_type=std_logic lab=PLATE}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1
l=4u
w=100u
ng=10
m=88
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
T {M1: gate on VB through R1, channel and substrate on AVSS.
The NMOS is in strong inversion from 1.0 V up, so its capacitance
holds from VB = 1.08 V to AVDD: 143 pF at 1.08 V (ss, -20 C) to
156 pF at 1.32 V (ff, 85 C) and 163 pF at 3.3 V, in AC runs of
the cell alone. It is sized for the 5.3 to 6.4 pC that a
full-scale step draws from the VB pin (dac_glitch, vb_charge_pc).
A PMOS in accumulation with its gate on VB loses a sixth at
1.08 V and reaches its full capacitance only near 2 V.} 120 -100 0 0 0.25 0.25 {}
T {R1: rsil 40u x 8u, 1.6 ohm, which with the 0.35 ohm of the
4u channels gives 1.96 to 2.09 ohm in series at 500 MHz, near
sqrt(L / C) of the 1 nH pin and the ground return, so the pin
network cannot ring.} 120 60 0 0 0.25 0.25 {}
T {Area: 880 fingers of 10u x 4u, 35200 um2 of gate. Drawn about
48000 um2 (0.048 mm2), counting contacted diffusion strips of
0.38 um between fingers, poly ends, the substrate ring and R1.
Not drawn yet.} 120 150 0 0 0.25 0.25 {}
