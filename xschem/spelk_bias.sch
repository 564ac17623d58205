v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------------
* spelk_bias.sch  cascoded PMOS mirror bias
* ------------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 1 {name=p1 lab=AVDD}
C {devices/iopin.sym} -400 -160 0 1 {name=p2 lab=AVSS}
C {devices/iopin.sym} -400 -120 0 1 {name=p3 lab=IREF}
C {devices/opin.sym} -400 -80 0 0 {name=p4 lab=VBP}
C {devices/opin.sym} -400 -40 0 0 {name=p5 lab=VBC}
C {sg13g2_pr/rppd.sym} -200 80 0 0 {name=R1
w=0.5e-6
l=29e-6
model=rppd
body=AVSS
spiceprefix=X
b=0
m=1
}
N -200 50 -200 30 {lab=VBP}
C {devices/lab_pin.sym} -200 30 3 1 {name=l1 sig_type=std_logic lab=VBP}
N -200 110 -200 130 {lab=IREF}
C {devices/lab_pin.sym} -200 130 1 1 {name=l2 sig_type=std_logic lab=IREF}
T {R1: 15 kohm keeps IREF and VBP apart, since both
are ports, and sets the pin near AVDD - 1.3 V.} -380 170 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -80 0 0 {name=M1
l=6u
w=15.3u
ng=3
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 20 -110 20 -130 {lab=AVDD}
C {devices/lab_pin.sym} 20 -130 3 1 {name=l3 sig_type=std_logic lab=AVDD}
N 20 -50 20 -30 {lab=ref_cascode}
C {devices/lab_pin.sym} 20 -30 1 1 {name=l4 sig_type=std_logic lab=ref_cascode}
N -20 -80 -40 -80 {lab=VBP}
C {devices/lab_pin.sym} -40 -80 0 0 {name=l5 sig_type=std_logic lab=VBP}
N 20 -80 40 -80 {lab=AVDD}
C {devices/lab_pin.sym} 40 -80 2 0 {name=l6 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 80 0 0 {name=M2
l=0.5u
w=5.1u
ng=3
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 20 50 20 30 {lab=ref_cascode}
C {devices/lab_pin.sym} 20 30 3 1 {name=l7 sig_type=std_logic lab=ref_cascode}
N 20 110 20 130 {lab=VBP}
C {devices/lab_pin.sym} 20 130 1 1 {name=l8 sig_type=std_logic lab=VBP}
N -20 80 -40 80 {lab=VBC}
C {devices/lab_pin.sym} -40 80 0 0 {name=l9 sig_type=std_logic lab=VBC}
N 20 80 40 80 {lab=AVDD}
C {devices/lab_pin.sym} 40 80 2 0 {name=l10 sig_type=std_logic lab=AVDD}
T {M1: 3 fingers of 5.1u x 6u, 15.3u against the
unit's 6u, so a unit carries exactly 20/51 of IREF.} -90 -250 0 0 0.25 0.25 {}
T {M2: 2u of cascode width per 3.922 uA as in
the slices, so M1 sees the unit Vsd.} -90 160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -80 0 0 {name=M3
l=6u
w=6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 420 -110 420 -130 {lab=AVDD}
C {devices/lab_pin.sym} 420 -130 3 1 {name=l11 sig_type=std_logic lab=AVDD}
N 420 -50 420 -30 {lab=mirror}
C {devices/lab_pin.sym} 420 -30 1 1 {name=l12 sig_type=std_logic lab=mirror}
N 380 -80 360 -80 {lab=VBP}
C {devices/lab_pin.sym} 360 -80 0 0 {name=l13 sig_type=std_logic lab=VBP}
N 420 -80 440 -80 {lab=AVDD}
C {devices/lab_pin.sym} 440 -80 2 0 {name=l14 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 80 0 0 {name=M4
l=4u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 420 50 420 30 {lab=mirror}
C {devices/lab_pin.sym} 420 30 3 1 {name=l15 sig_type=std_logic lab=mirror}
N 420 110 420 130 {lab=AVSS}
C {devices/lab_pin.sym} 420 130 1 1 {name=l16 sig_type=std_logic lab=AVSS}
N 380 80 360 80 {lab=mirror}
C {devices/lab_pin.sym} 360 80 0 0 {name=l17 sig_type=std_logic lab=mirror}
N 420 80 440 80 {lab=AVSS}
C {devices/lab_pin.sym} 440 80 2 0 {name=l18 sig_type=std_logic lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 80 0 0 {name=M5
l=4u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 620 50 620 30 {lab=VBC}
C {devices/lab_pin.sym} 620 30 3 1 {name=l19 sig_type=std_logic lab=VBC}
N 620 110 620 130 {lab=AVSS}
C {devices/lab_pin.sym} 620 130 1 1 {name=l20 sig_type=std_logic lab=AVSS}
N 580 80 560 80 {lab=mirror}
C {devices/lab_pin.sym} 560 80 0 0 {name=l21 sig_type=std_logic lab=mirror}
N 620 80 640 80 {lab=AVSS}
C {devices/lab_pin.sym} 640 80 2 0 {name=l22 sig_type=std_logic lab=AVSS}
T {M3: one unit, so the VBC branch runs at
unit current density.} 330 -250 0 0 0.25 0.25 {}
T {M4, M5: 1:1 NMOS sink of the M3 current,
L = 4u for output resistance.} 330 160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -80 0 0 {name=M6
l=6u
w=1.2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 820 -110 820 -130 {lab=AVDD}
C {devices/lab_pin.sym} 820 -130 3 1 {name=l23 sig_type=std_logic lab=AVDD}
N 820 -50 820 -30 {lab=replica}
C {devices/lab_pin.sym} 820 -30 1 1 {name=l24 sig_type=std_logic lab=replica}
N 780 -80 760 -80 {lab=VBC}
C {devices/lab_pin.sym} 760 -80 0 0 {name=l25 sig_type=std_logic lab=VBC}
N 820 -80 840 -80 {lab=AVDD}
C {devices/lab_pin.sym} 840 -80 2 0 {name=l26 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 80 0 0 {name=M7
l=0.5u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 820 50 820 30 {lab=replica}
C {devices/lab_pin.sym} 820 30 3 1 {name=l27 sig_type=std_logic lab=replica}
N 820 110 820 130 {lab=VBC}
C {devices/lab_pin.sym} 820 130 1 1 {name=l28 sig_type=std_logic lab=VBC}
N 780 80 760 80 {lab=VBC}
C {devices/lab_pin.sym} 760 80 0 0 {name=l29 sig_type=std_logic lab=VBC}
N 820 80 840 80 {lab=AVDD}
C {devices/lab_pin.sym} 840 80 2 0 {name=l30 sig_type=std_logic lab=AVDD}
T {M6: a fifth of the unit width, gate on VBC. At
one unit current its drop tracks the unit Vov, and
M7 copies the drop onto every unit, sized to keep
the unit Vsd above Vov + 0.1 V at ss_3v0_m20c.} 920 -140 0 0 0.25 0.25 {}
T {M7: one cascode finger of the slices at unit
current with its well at AVDD, so VBC puts every
cascode source at the drain of M6.} 920 60 0 0 0.25 0.25 {}
