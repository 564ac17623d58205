v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------------
* spelk_dvdddecap.sch  MOS decoupling of the DVDD pin
* ------------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -240 -120 0 1 {name=p1 lab=DVDD}
C {devices/iopin.sym} -240 -80 0 1 {name=p2 lab=AVSS}
C {sg13g2_pr/rsil.sym} -100 -60 0 0 {name=R1
w=60e-6
l=7.4e-6
model=rsil
body=AVSS
spiceprefix=X
b=0
m=1
}
N -100 -90 -100 -110 {lab=DVDD}
C {devices/lab_pin.sym} -100 -110 3 1 {name=l5 sig_type=std_logic lab=DVDD}
N -100 -30 -100 -10 {lab=PLATE}
C {devices/lab_pin.sym} -100 -10 1 1 {name=l6 sig_type=std_logic lab=PLATE}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1
l=4u
w=100u
ng=10
m=36
model=sg13_lv_nmos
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
T {M1: thin-oxide NMOS, gate on DVDD through R1, channel and
substrate on AVSS, beside the clock buffer, whose last stage
returns to AVSS. 176 pF at 1.08 V (ss, -20 C) to 188 pF at
1.32 V (ff, 85 C) in AC runs of the cell alone; the thin oxide
gives three times the capacitance of sg13_hv per area.} 120 -100 0 0 0.25 0.25 {}
T {R1: rsil 60u x 7.4u, 0.97 to 1.05 ohm in series at 500 MHz,
which with the pins' 1.5 ohm damps the 1.5 nH of the DVDD
loop (sqrt(L / C) = 2.9 ohm).} 120 40 0 0 0.25 0.25 {}
T {Area: 360 fingers of 10u x 4u, 14400 um2 of gate. Drawn about
19600 um2 (0.020 mm2). Not drawn yet.} 120 110 0 0 0.25 0.25 {}
