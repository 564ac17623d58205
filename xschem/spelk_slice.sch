v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------
* spelk_slice.sch  cascode, switch pair and dummies of one segment
* ----------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @k=1 @symname k=@k"
template="name=x1 k=1"
}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=AVDD}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=SEG}
C {ipin.sym} -300 -140 0 0 {name=p3 lab=VBC}
C {ipin.sym} -300 -110 0 0 {name=p4 lab=GP}
C {ipin.sym} -300 -80 0 0 {name=p5 lab=GN}
C {iopin.sym} -300 -50 0 0 {name=p6 lab=OUTP}
C {iopin.sym} -300 -20 0 0 {name=p7 lab=OUTN}
T {Every device is k copies of one single-finger device,
drawn with no diffusion shared between copies, so VS,
the gate loads and the junctions scale with the segment
current. One k-finger device would share its inner
diffusions and leave the small slices slower.} -300 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=MC
l=0.5u
w=2u
ng=1
m=\{k\}
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -170 0 1 {name=l_MC_D lab=VS}
C {lab_pin.sym} -20 -200 0 0 {name=l_MC_G lab=VBC}
C {lab_pin.sym} 20 -230 0 1 {name=l_MC_S lab=SEG}
C {lab_pin.sym} 20 -200 0 1 {name=l_MC_B lab=AVDD}
T {cascode 2u/0.5u a unit, the finger of the bias replica} 40 -260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 0 0 0 {name=MP
l=0.4u
w=0.7u
ng=1
m=\{k\}
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -80 30 0 1 {name=l_MP_D lab=OUTP}
C {lab_pin.sym} -120 0 0 0 {name=l_MP_G lab=GP}
C {lab_pin.sym} -80 -30 0 1 {name=l_MP_S lab=VS}
C {lab_pin.sym} -80 0 0 1 {name=l_MP_B lab=AVDD}
T {switch 0.7u/0.4u a unit: Vov 0.37 V at 3.92 uA (tt)} -60 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 0 0 0 {name=MN
l=0.4u
w=0.7u
ng=1
m=\{k\}
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 30 0 1 {name=l_MN_D lab=OUTN}
C {lab_pin.sym} 80 0 0 0 {name=l_MN_G lab=GN}
C {lab_pin.sym} 120 -30 0 1 {name=l_MN_S lab=VS}
C {lab_pin.sym} 120 0 0 1 {name=l_MN_B lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 200 0 0 {name=MDP
l=0.4u
w=0.35u
ng=1
m=\{k\}
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -80 230 0 1 {name=l_MDP_D lab=OUTP}
C {lab_pin.sym} -120 200 0 0 {name=l_MDP_G lab=GN}
C {lab_pin.sym} -80 170 0 1 {name=l_MDP_S lab=OUTP}
C {lab_pin.sym} -80 200 0 1 {name=l_MDP_B lab=AVDD}
T {dummy of half the switch width: its two overlaps
match the switch gate-drain overlap} -60 140 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 200 0 0 {name=MDN
l=0.4u
w=0.35u
ng=1
m=\{k\}
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 230 0 1 {name=l_MDN_D lab=OUTN}
C {lab_pin.sym} 80 200 0 0 {name=l_MDN_G lab=GP}
C {lab_pin.sym} 120 170 0 1 {name=l_MDN_S lab=OUTN}
C {lab_pin.sym} 120 200 0 1 {name=l_MDN_B lab=AVDD}
