v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------
* spelk_latch.sch  clocked latch driver of one switch pair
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
C {iopin.sym} -400 -200 0 0 {name=p1 lab=DVDD}
C {iopin.sym} -400 -170 0 0 {name=p2 lab=DVSS}
C {iopin.sym} -400 -140 0 0 {name=p3 lab=VB}
C {iopin.sym} -400 -110 0 0 {name=p4 lab=AVSS}
C {ipin.sym} -400 -80 0 0 {name=p5 lab=CK}
C {ipin.sym} -400 -50 0 0 {name=p6 lab=SEL}
C {ipin.sym} -400 -20 0 0 {name=p7 lab=SELN}
C {opin.sym} -400 10 0 0 {name=p8 lab=GP}
C {opin.sym} -400 40 0 0 {name=p9 lab=GN}
T {Each unit is a two-finger kit device repeated k times with m=k.
With ng scaled to 2k the kit model runs a 64-finger stage about
20 % faster than a 2-finger one, and the slices would drift apart.} -400 -360 0 0 0.3 0.3 {}
T {Local clock} 0 -330 0 0 0.4 0.4 {}
T {CKB and CKL drive k-scaled loads from k-scaled
inverters, so every slice sees the same edge.
CKL is the VB-latch clock.} 0 -300 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -150 0 0 {name=MI1N
l=0.13u
w=0.3u
ng=2
m=\{k\}
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -180 0 1 {name=l_MI1N_D lab=CKB}
C {lab_pin.sym} -20 -150 0 0 {name=l_MI1N_G lab=CK}
C {lab_pin.sym} 20 -120 0 1 {name=l_MI1N_S lab=DVSS}
C {lab_pin.sym} 20 -150 0 1 {name=l_MI1N_B lab=DVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -40 0 0 {name=MI1P
l=0.13u
w=0.6u
ng=2
m=\{k\}
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -10 0 1 {name=l_MI1P_D lab=CKB}
C {lab_pin.sym} -20 -40 0 0 {name=l_MI1P_G lab=CK}
C {lab_pin.sym} 20 -70 0 1 {name=l_MI1P_S lab=DVDD}
C {lab_pin.sym} 20 -40 0 1 {name=l_MI1P_B lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 70 0 0 {name=MI2N
l=0.13u
w=1u
ng=2
m=\{k\}
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 40 0 1 {name=l_MI2N_D lab=CKL}
C {lab_pin.sym} -20 70 0 0 {name=l_MI2N_G lab=CKB}
C {lab_pin.sym} 20 100 0 1 {name=l_MI2N_S lab=DVSS}
C {lab_pin.sym} 20 70 0 1 {name=l_MI2N_B lab=DVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 180 0 0 {name=MI2P
l=0.13u
w=2u
ng=2
m=\{k\}
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 210 0 1 {name=l_MI2P_D lab=CKL}
C {lab_pin.sym} -20 180 0 0 {name=l_MI2P_G lab=CKB}
C {lab_pin.sym} 20 150 0 1 {name=l_MI2P_S lab=DVDD}
C {lab_pin.sym} 20 180 0 1 {name=l_MI2P_B lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 290 0 0 {name=MI3N
l=0.13u
w=0.5u
ng=2
m=\{k\}
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 260 0 1 {name=l_MI3N_D lab=CKM}
C {lab_pin.sym} -20 290 0 0 {name=l_MI3N_G lab=CKL}
C {lab_pin.sym} 20 320 0 1 {name=l_MI3N_S lab=DVSS}
C {lab_pin.sym} 20 290 0 1 {name=l_MI3N_B lab=DVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MI3P
l=0.13u
w=1u
ng=2
m=\{k\}
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 430 0 1 {name=l_MI3P_D lab=CKM}
C {lab_pin.sym} -20 400 0 0 {name=l_MI3P_G lab=CKL}
C {lab_pin.sym} 20 370 0 1 {name=l_MI3P_S lab=DVDD}
C {lab_pin.sym} 20 400 0 1 {name=l_MI3P_B lab=DVDD}
T {Master latch} 400 -330 0 0 0.4 0.4 {}
T {Transparent while CK is low. It opens on CKL,
after the VB latch has closed.} 400 -300 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -150 0 0 {name=MA1P
l=0.13u
w=1u
ng=2
m=\{k\}
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 -120 0 1 {name=l_MA1P_D lab=A1}
C {lab_pin.sym} 380 -150 0 0 {name=l_MA1P_G lab=SELN}
C {lab_pin.sym} 420 -180 0 1 {name=l_MA1P_S lab=DVDD}
C {lab_pin.sym} 420 -150 0 1 {name=l_MA1P_B lab=DVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -40 0 0 {name=MA2P
l=0.13u
w=1u
ng=2
m=\{k\}
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 -10 0 1 {name=l_MA2P_D lab=X}
C {lab_pin.sym} 380 -40 0 0 {name=l_MA2P_G lab=CKL}
C {lab_pin.sym} 420 -70 0 1 {name=l_MA2P_S lab=A1}
C {lab_pin.sym} 420 -40 0 1 {name=l_MA2P_B lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 70 0 0 {name=MA2N
l=0.13u
w=0.5u
ng=2
m=\{k\}
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 40 0 1 {name=l_MA2N_D lab=X}
C {lab_pin.sym} 380 70 0 0 {name=l_MA2N_G lab=CKM}
C {lab_pin.sym} 420 100 0 1 {name=l_MA2N_S lab=A2}
C {lab_pin.sym} 420 70 0 1 {name=l_MA2N_B lab=DVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 180 0 0 {name=MA1N
l=0.13u
w=0.5u
ng=2
m=\{k\}
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 150 0 1 {name=l_MA1N_D lab=A2}
C {lab_pin.sym} 380 180 0 0 {name=l_MA1N_G lab=SELN}
C {lab_pin.sym} 420 210 0 1 {name=l_MA1N_S lab=DVSS}
C {lab_pin.sym} 420 180 0 1 {name=l_MA1N_B lab=DVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 290 0 0 {name=MB1P
l=0.13u
w=1u
ng=2
m=\{k\}
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 320 0 1 {name=l_MB1P_D lab=B1}
C {lab_pin.sym} 380 290 0 0 {name=l_MB1P_G lab=SEL}
C {lab_pin.sym} 420 260 0 1 {name=l_MB1P_S lab=DVDD}
C {lab_pin.sym} 420 290 0 1 {name=l_MB1P_B lab=DVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 400 0 0 {name=MB2P
l=0.13u
w=1u
ng=2
m=\{k\}
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 430 0 1 {name=l_MB2P_D lab=XB}
C {lab_pin.sym} 380 400 0 0 {name=l_MB2P_G lab=CKL}
C {lab_pin.sym} 420 370 0 1 {name=l_MB2P_S lab=B1}
C {lab_pin.sym} 420 400 0 1 {name=l_MB2P_B lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 510 0 0 {name=MB2N
l=0.13u
w=0.5u
ng=2
m=\{k\}
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 480 0 1 {name=l_MB2N_D lab=XB}
C {lab_pin.sym} 380 510 0 0 {name=l_MB2N_G lab=CKM}
C {lab_pin.sym} 420 540 0 1 {name=l_MB2N_S lab=B2}
C {lab_pin.sym} 420 510 0 1 {name=l_MB2N_B lab=DVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 620 0 0 {name=MB1N
l=0.13u
w=0.5u
ng=2
m=\{k\}
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 590 0 1 {name=l_MB1N_D lab=B2}
C {lab_pin.sym} 380 620 0 0 {name=l_MB1N_G lab=SEL}
C {lab_pin.sym} 420 650 0 1 {name=l_MB1N_S lab=DVSS}
C {lab_pin.sym} 420 620 0 1 {name=l_MB1N_B lab=DVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -150 0 0 {name=MC1P
l=0.13u
w=1u
ng=2
m=\{k\}
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 -120 0 1 {name=l_MC1P_D lab=C1}
C {lab_pin.sym} 580 -150 0 0 {name=l_MC1P_G lab=X}
C {lab_pin.sym} 620 -180 0 1 {name=l_MC1P_S lab=DVDD}
C {lab_pin.sym} 620 -150 0 1 {name=l_MC1P_B lab=DVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -40 0 0 {name=MC2P
l=0.13u
w=1u
ng=2
m=\{k\}
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 -10 0 1 {name=l_MC2P_D lab=XB}
C {lab_pin.sym} 580 -40 0 0 {name=l_MC2P_G lab=CKM}
C {lab_pin.sym} 620 -70 0 1 {name=l_MC2P_S lab=C1}
C {lab_pin.sym} 620 -40 0 1 {name=l_MC2P_B lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 70 0 0 {name=MC2N
l=0.13u
w=0.5u
ng=2
m=\{k\}
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 40 0 1 {name=l_MC2N_D lab=XB}
C {lab_pin.sym} 580 70 0 0 {name=l_MC2N_G lab=CKL}
C {lab_pin.sym} 620 100 0 1 {name=l_MC2N_S lab=C2}
C {lab_pin.sym} 620 70 0 1 {name=l_MC2N_B lab=DVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 180 0 0 {name=MC1N
l=0.13u
w=0.5u
ng=2
m=\{k\}
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 150 0 1 {name=l_MC1N_D lab=C2}
C {lab_pin.sym} 580 180 0 0 {name=l_MC1N_G lab=X}
C {lab_pin.sym} 620 210 0 1 {name=l_MC1N_S lab=DVSS}
C {lab_pin.sym} 620 180 0 1 {name=l_MC1N_B lab=DVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 290 0 0 {name=MD1P
l=0.13u
w=1u
ng=2
m=\{k\}
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 320 0 1 {name=l_MD1P_D lab=D1}
C {lab_pin.sym} 580 290 0 0 {name=l_MD1P_G lab=XB}
C {lab_pin.sym} 620 260 0 1 {name=l_MD1P_S lab=DVDD}
C {lab_pin.sym} 620 290 0 1 {name=l_MD1P_B lab=DVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=MD2P
l=0.13u
w=1u
ng=2
m=\{k\}
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 430 0 1 {name=l_MD2P_D lab=X}
C {lab_pin.sym} 580 400 0 0 {name=l_MD2P_G lab=CKM}
C {lab_pin.sym} 620 370 0 1 {name=l_MD2P_S lab=D1}
C {lab_pin.sym} 620 400 0 1 {name=l_MD2P_B lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 510 0 0 {name=MD2N
l=0.13u
w=0.5u
ng=2
m=\{k\}
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 480 0 1 {name=l_MD2N_D lab=X}
C {lab_pin.sym} 580 510 0 0 {name=l_MD2N_G lab=CKL}
C {lab_pin.sym} 620 540 0 1 {name=l_MD2N_S lab=D2}
C {lab_pin.sym} 620 510 0 1 {name=l_MD2N_B lab=DVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 620 0 0 {name=MD1N
l=0.13u
w=0.5u
ng=2
m=\{k\}
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 590 0 1 {name=l_MD1N_D lab=D2}
C {lab_pin.sym} 580 620 0 0 {name=l_MD1N_G lab=XB}
C {lab_pin.sym} 620 650 0 1 {name=l_MD1N_S lab=DVSS}
C {lab_pin.sym} 620 620 0 1 {name=l_MD1N_B lab=DVSS}
T {Master output} 1000 -330 0 0 0.4 0.4 {}
T {Two long-channel inverters a side hold back M and MB
by about 250 ps (ff) to keep the race margin.} 1000 -300 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -150 0 0 {name=ME1N
l=0.5u
w=0.6u
ng=2
m=\{k\}
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -180 0 1 {name=l_ME1N_D lab=Y}
C {lab_pin.sym} 980 -150 0 0 {name=l_ME1N_G lab=X}
C {lab_pin.sym} 1020 -120 0 1 {name=l_ME1N_S lab=DVSS}
C {lab_pin.sym} 1020 -150 0 1 {name=l_ME1N_B lab=DVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -40 0 0 {name=ME1P
l=0.5u
w=0.6u
ng=2
m=\{k\}
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -10 0 1 {name=l_ME1P_D lab=Y}
C {lab_pin.sym} 980 -40 0 0 {name=l_ME1P_G lab=X}
C {lab_pin.sym} 1020 -70 0 1 {name=l_ME1P_S lab=DVDD}
C {lab_pin.sym} 1020 -40 0 1 {name=l_ME1P_B lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 70 0 0 {name=ME2N
l=0.5u
w=0.6u
ng=2
m=\{k\}
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 40 0 1 {name=l_ME2N_D lab=M}
C {lab_pin.sym} 980 70 0 0 {name=l_ME2N_G lab=Y}
C {lab_pin.sym} 1020 100 0 1 {name=l_ME2N_S lab=DVSS}
C {lab_pin.sym} 1020 70 0 1 {name=l_ME2N_B lab=DVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 180 0 0 {name=ME2P
l=0.5u
w=0.6u
ng=2
m=\{k\}
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 210 0 1 {name=l_ME2P_D lab=M}
C {lab_pin.sym} 980 180 0 0 {name=l_ME2P_G lab=Y}
C {lab_pin.sym} 1020 150 0 1 {name=l_ME2P_S lab=DVDD}
C {lab_pin.sym} 1020 180 0 1 {name=l_ME2P_B lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 290 0 0 {name=MF1N
l=0.5u
w=0.6u
ng=2
m=\{k\}
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 260 0 1 {name=l_MF1N_D lab=YB}
C {lab_pin.sym} 980 290 0 0 {name=l_MF1N_G lab=XB}
C {lab_pin.sym} 1020 320 0 1 {name=l_MF1N_S lab=DVSS}
C {lab_pin.sym} 1020 290 0 1 {name=l_MF1N_B lab=DVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 400 0 0 {name=MF1P
l=0.5u
w=0.6u
ng=2
m=\{k\}
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 430 0 1 {name=l_MF1P_D lab=YB}
C {lab_pin.sym} 980 400 0 0 {name=l_MF1P_G lab=XB}
C {lab_pin.sym} 1020 370 0 1 {name=l_MF1P_S lab=DVDD}
C {lab_pin.sym} 1020 400 0 1 {name=l_MF1P_B lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 510 0 0 {name=MF2N
l=0.5u
w=0.6u
ng=2
m=\{k\}
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 480 0 1 {name=l_MF2N_D lab=MB}
C {lab_pin.sym} 980 510 0 0 {name=l_MF2N_G lab=YB}
C {lab_pin.sym} 1020 540 0 1 {name=l_MF2N_S lab=DVSS}
C {lab_pin.sym} 1020 510 0 1 {name=l_MF2N_B lab=DVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 620 0 0 {name=MF2P
l=0.5u
w=0.6u
ng=2
m=\{k\}
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 650 0 1 {name=l_MF2P_D lab=MB}
C {lab_pin.sym} 980 620 0 0 {name=l_MF2P_G lab=YB}
C {lab_pin.sym} 1020 590 0 1 {name=l_MF2P_S lab=DVDD}
C {lab_pin.sym} 1020 620 0 1 {name=l_MF2P_B lab=DVDD}
T {VB latch} 1400 -330 0 0 0.4 0.4 {}
T {Written by 4u NMOS stacks with DVDD gates. The clock
device sits next to Q so that Q never shares charge
with a floating stack node.} 1400 -300 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -150 0 0 {name=MNC1
l=0.45u
w=4u
ng=2
m=\{k\}
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 -180 0 1 {name=l_MNC1_D lab=Q}
C {lab_pin.sym} 1380 -150 0 0 {name=l_MNC1_G lab=CKL}
C {lab_pin.sym} 1420 -120 0 1 {name=l_MNC1_S lab=N1}
C {lab_pin.sym} 1420 -150 0 1 {name=l_MNC1_B lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -40 0 0 {name=MND1
l=0.45u
w=4u
ng=2
m=\{k\}
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 -70 0 1 {name=l_MND1_D lab=N1}
C {lab_pin.sym} 1380 -40 0 0 {name=l_MND1_G lab=M}
C {lab_pin.sym} 1420 -10 0 1 {name=l_MND1_S lab=AVSS}
C {lab_pin.sym} 1420 -40 0 1 {name=l_MND1_B lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 70 0 0 {name=MNC2
l=0.45u
w=4u
ng=2
m=\{k\}
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 40 0 1 {name=l_MNC2_D lab=QB}
C {lab_pin.sym} 1380 70 0 0 {name=l_MNC2_G lab=CKL}
C {lab_pin.sym} 1420 100 0 1 {name=l_MNC2_S lab=N2}
C {lab_pin.sym} 1420 70 0 1 {name=l_MNC2_B lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 180 0 0 {name=MND2
l=0.45u
w=4u
ng=2
m=\{k\}
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 150 0 1 {name=l_MND2_D lab=N2}
C {lab_pin.sym} 1380 180 0 0 {name=l_MND2_G lab=MB}
C {lab_pin.sym} 1420 210 0 1 {name=l_MND2_S lab=AVSS}
C {lab_pin.sym} 1420 180 0 1 {name=l_MND2_B lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 290 0 0 {name=MNK1
l=0.45u
w=0.6u
ng=2
m=\{k\}
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 260 0 1 {name=l_MNK1_D lab=Q}
C {lab_pin.sym} 1380 290 0 0 {name=l_MNK1_G lab=QB}
C {lab_pin.sym} 1420 320 0 1 {name=l_MNK1_S lab=AVSS}
C {lab_pin.sym} 1420 290 0 1 {name=l_MNK1_B lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 400 0 0 {name=MNK2
l=0.45u
w=0.6u
ng=2
m=\{k\}
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 370 0 1 {name=l_MNK2_D lab=QB}
C {lab_pin.sym} 1380 400 0 0 {name=l_MNK2_G lab=Q}
C {lab_pin.sym} 1420 430 0 1 {name=l_MNK2_S lab=AVSS}
C {lab_pin.sym} 1420 400 0 1 {name=l_MNK2_B lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 510 0 0 {name=MPK1
l=0.4u
w=0.6u
ng=2
m=\{k\}
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 540 0 1 {name=l_MPK1_D lab=Q}
C {lab_pin.sym} 1380 510 0 0 {name=l_MPK1_G lab=QB}
C {lab_pin.sym} 1420 480 0 1 {name=l_MPK1_S lab=J1}
C {lab_pin.sym} 1420 510 0 1 {name=l_MPK1_B lab=VB}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 620 0 0 {name=MPL1
l=1u
w=0.6u
ng=2
m=\{k\}
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 650 0 1 {name=l_MPL1_D lab=J1}
C {lab_pin.sym} 1380 620 0 0 {name=l_MPL1_G lab=PB}
C {lab_pin.sym} 1420 590 0 1 {name=l_MPL1_S lab=VB}
C {lab_pin.sym} 1420 620 0 1 {name=l_MPL1_B lab=VB}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -150 0 0 {name=MPK2
l=0.4u
w=0.6u
ng=2
m=\{k\}
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 -120 0 1 {name=l_MPK2_D lab=QB}
C {lab_pin.sym} 1580 -150 0 0 {name=l_MPK2_G lab=Q}
C {lab_pin.sym} 1620 -180 0 1 {name=l_MPK2_S lab=J2}
C {lab_pin.sym} 1620 -150 0 1 {name=l_MPK2_B lab=VB}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -40 0 0 {name=MPL2
l=1u
w=0.6u
ng=2
m=\{k\}
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 -10 0 1 {name=l_MPL2_D lab=J2}
C {lab_pin.sym} 1580 -40 0 0 {name=l_MPL2_G lab=PB}
C {lab_pin.sym} 1620 -70 0 1 {name=l_MPL2_S lab=VB}
C {lab_pin.sym} 1620 -40 0 1 {name=l_MPL2_B lab=VB}
T {Keeper current} 2000 -330 0 0 0.4 0.4 {}
T {One reference a latch (m=1), mirrored k times. It limits
the keepers only with VB above about 2.5 V. At VB = 1.2 V
the diode MPR cannot carry the current of MNR, PB sits about
30 mV above AVSS and MPL is fully on, so the keeper strength
follows VB. A reference that stays in saturation at 1.2 V
runs near 0.1 uA/um and would need keepers tens of times wider.} 2000 -300 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -150 0 0 {name=MNR
l=1u
w=2u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2020 -180 0 1 {name=l_MNR_D lab=PB}
C {lab_pin.sym} 1980 -150 0 0 {name=l_MNR_G lab=DVDD}
C {lab_pin.sym} 2020 -120 0 1 {name=l_MNR_S lab=AVSS}
C {lab_pin.sym} 2020 -150 0 1 {name=l_MNR_B lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -40 0 0 {name=MPR
l=1u
w=1.2u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2020 -10 0 1 {name=l_MPR_D lab=PB}
C {lab_pin.sym} 1980 -40 0 0 {name=l_MPR_G lab=PB}
C {lab_pin.sym} 2020 -70 0 1 {name=l_MPR_S lab=VB}
C {lab_pin.sym} 2020 -40 0 1 {name=l_MPR_B lab=VB}
T {Set pulse} 2400 -330 0 0 0.4 0.4 {}
T {Q falling fires A for five inverter delays. Only
the falling edges of Q and QB time the gates, so
the slow keeper edges never reach a switch.} 2400 -300 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 -150 0 0 {name=MQ1N
l=0.45u
w=0.6u
ng=2
m=\{k\}
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2420 -180 0 1 {name=l_MQ1N_D lab=QD1}
C {lab_pin.sym} 2380 -150 0 0 {name=l_MQ1N_G lab=Q}
C {lab_pin.sym} 2420 -120 0 1 {name=l_MQ1N_S lab=AVSS}
C {lab_pin.sym} 2420 -150 0 1 {name=l_MQ1N_B lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -40 0 0 {name=MQ1P
l=0.4u
w=0.6u
ng=2
m=\{k\}
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2420 -10 0 1 {name=l_MQ1P_D lab=QD1}
C {lab_pin.sym} 2380 -40 0 0 {name=l_MQ1P_G lab=Q}
C {lab_pin.sym} 2420 -70 0 1 {name=l_MQ1P_S lab=VB}
C {lab_pin.sym} 2420 -40 0 1 {name=l_MQ1P_B lab=VB}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 70 0 0 {name=MQ2N
l=0.45u
w=0.6u
ng=2
m=\{k\}
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2420 40 0 1 {name=l_MQ2N_D lab=QD2}
C {lab_pin.sym} 2380 70 0 0 {name=l_MQ2N_G lab=QD1}
C {lab_pin.sym} 2420 100 0 1 {name=l_MQ2N_S lab=AVSS}
C {lab_pin.sym} 2420 70 0 1 {name=l_MQ2N_B lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 180 0 0 {name=MQ2P
l=0.4u
w=0.6u
ng=2
m=\{k\}
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2420 210 0 1 {name=l_MQ2P_D lab=QD2}
C {lab_pin.sym} 2380 180 0 0 {name=l_MQ2P_G lab=QD1}
C {lab_pin.sym} 2420 150 0 1 {name=l_MQ2P_S lab=VB}
C {lab_pin.sym} 2420 180 0 1 {name=l_MQ2P_B lab=VB}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 290 0 0 {name=MQ3N
l=0.45u
w=0.6u
ng=2
m=\{k\}
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2420 260 0 1 {name=l_MQ3N_D lab=QD3}
C {lab_pin.sym} 2380 290 0 0 {name=l_MQ3N_G lab=QD2}
C {lab_pin.sym} 2420 320 0 1 {name=l_MQ3N_S lab=AVSS}
C {lab_pin.sym} 2420 290 0 1 {name=l_MQ3N_B lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 400 0 0 {name=MQ3P
l=0.4u
w=0.6u
ng=2
m=\{k\}
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2420 430 0 1 {name=l_MQ3P_D lab=QD3}
C {lab_pin.sym} 2380 400 0 0 {name=l_MQ3P_G lab=QD2}
C {lab_pin.sym} 2420 370 0 1 {name=l_MQ3P_S lab=VB}
C {lab_pin.sym} 2420 400 0 1 {name=l_MQ3P_B lab=VB}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 510 0 0 {name=MQ4N
l=0.45u
w=0.6u
ng=2
m=\{k\}
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2420 480 0 1 {name=l_MQ4N_D lab=QD4}
C {lab_pin.sym} 2380 510 0 0 {name=l_MQ4N_G lab=QD3}
C {lab_pin.sym} 2420 540 0 1 {name=l_MQ4N_S lab=AVSS}
C {lab_pin.sym} 2420 510 0 1 {name=l_MQ4N_B lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 620 0 0 {name=MQ4P
l=0.4u
w=0.6u
ng=2
m=\{k\}
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2420 650 0 1 {name=l_MQ4P_D lab=QD4}
C {lab_pin.sym} 2380 620 0 0 {name=l_MQ4P_G lab=QD3}
C {lab_pin.sym} 2420 590 0 1 {name=l_MQ4P_S lab=VB}
C {lab_pin.sym} 2420 620 0 1 {name=l_MQ4P_B lab=VB}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 -150 0 0 {name=MQ5N
l=0.45u
w=0.6u
ng=2
m=\{k\}
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2620 -180 0 1 {name=l_MQ5N_D lab=QD5}
C {lab_pin.sym} 2580 -150 0 0 {name=l_MQ5N_G lab=QD4}
C {lab_pin.sym} 2620 -120 0 1 {name=l_MQ5N_S lab=AVSS}
C {lab_pin.sym} 2620 -150 0 1 {name=l_MQ5N_B lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -40 0 0 {name=MQ5P
l=0.4u
w=0.6u
ng=2
m=\{k\}
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2620 -10 0 1 {name=l_MQ5P_D lab=QD5}
C {lab_pin.sym} 2580 -40 0 0 {name=l_MQ5P_G lab=QD4}
C {lab_pin.sym} 2620 -70 0 1 {name=l_MQ5P_S lab=VB}
C {lab_pin.sym} 2620 -40 0 1 {name=l_MQ5P_B lab=VB}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 70 0 0 {name=MS1N
l=0.45u
w=0.6u
ng=2
m=\{k\}
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2620 40 0 1 {name=l_MS1N_D lab=A}
C {lab_pin.sym} 2580 70 0 0 {name=l_MS1N_G lab=Q}
C {lab_pin.sym} 2620 100 0 1 {name=l_MS1N_S lab=AVSS}
C {lab_pin.sym} 2620 70 0 1 {name=l_MS1N_B lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 180 0 0 {name=MS2N
l=0.45u
w=0.6u
ng=2
m=\{k\}
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2620 150 0 1 {name=l_MS2N_D lab=A}
C {lab_pin.sym} 2580 180 0 0 {name=l_MS2N_G lab=QD5}
C {lab_pin.sym} 2620 210 0 1 {name=l_MS2N_S lab=AVSS}
C {lab_pin.sym} 2620 180 0 1 {name=l_MS2N_B lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 290 0 0 {name=MS1P
l=0.4u
w=6u
ng=2
m=\{k\}
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2620 320 0 1 {name=l_MS1P_D lab=V1}
C {lab_pin.sym} 2580 290 0 0 {name=l_MS1P_G lab=QD5}
C {lab_pin.sym} 2620 260 0 1 {name=l_MS1P_S lab=VB}
C {lab_pin.sym} 2620 290 0 1 {name=l_MS1P_B lab=VB}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 400 0 0 {name=MS2P
l=0.4u
w=6u
ng=2
m=\{k\}
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2620 430 0 1 {name=l_MS2P_D lab=A}
C {lab_pin.sym} 2580 400 0 0 {name=l_MS2P_G lab=Q}
C {lab_pin.sym} 2620 370 0 1 {name=l_MS2P_S lab=V1}
C {lab_pin.sym} 2620 400 0 1 {name=l_MS2P_B lab=VB}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 510 0 0 {name=MS3N
l=0.45u
w=4u
ng=2
m=\{k\}
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2620 480 0 1 {name=l_MS3N_D lab=AN}
C {lab_pin.sym} 2580 510 0 0 {name=l_MS3N_G lab=A}
C {lab_pin.sym} 2620 540 0 1 {name=l_MS3N_S lab=AVSS}
C {lab_pin.sym} 2620 510 0 1 {name=l_MS3N_B lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 620 0 0 {name=MS3P
l=0.4u
w=1u
ng=2
m=\{k\}
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2620 650 0 1 {name=l_MS3P_D lab=AN}
C {lab_pin.sym} 2580 620 0 0 {name=l_MS3P_G lab=A}
C {lab_pin.sym} 2620 590 0 1 {name=l_MS3P_S lab=VB}
C {lab_pin.sym} 2620 620 0 1 {name=l_MS3P_B lab=VB}
T {Reset pulse} 3000 -330 0 0 0.4 0.4 {}
T {Mirror of the set pulse on QB.} 3000 -300 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 -150 0 0 {name=MR1N
l=0.45u
w=0.6u
ng=2
m=\{k\}
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3020 -180 0 1 {name=l_MR1N_D lab=QBD1}
C {lab_pin.sym} 2980 -150 0 0 {name=l_MR1N_G lab=QB}
C {lab_pin.sym} 3020 -120 0 1 {name=l_MR1N_S lab=AVSS}
C {lab_pin.sym} 3020 -150 0 1 {name=l_MR1N_B lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 -40 0 0 {name=MR1P
l=0.4u
w=0.6u
ng=2
m=\{k\}
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3020 -10 0 1 {name=l_MR1P_D lab=QBD1}
C {lab_pin.sym} 2980 -40 0 0 {name=l_MR1P_G lab=QB}
C {lab_pin.sym} 3020 -70 0 1 {name=l_MR1P_S lab=VB}
C {lab_pin.sym} 3020 -40 0 1 {name=l_MR1P_B lab=VB}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 70 0 0 {name=MR2N
l=0.45u
w=0.6u
ng=2
m=\{k\}
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3020 40 0 1 {name=l_MR2N_D lab=QBD2}
C {lab_pin.sym} 2980 70 0 0 {name=l_MR2N_G lab=QBD1}
C {lab_pin.sym} 3020 100 0 1 {name=l_MR2N_S lab=AVSS}
C {lab_pin.sym} 3020 70 0 1 {name=l_MR2N_B lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 180 0 0 {name=MR2P
l=0.4u
w=0.6u
ng=2
m=\{k\}
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3020 210 0 1 {name=l_MR2P_D lab=QBD2}
C {lab_pin.sym} 2980 180 0 0 {name=l_MR2P_G lab=QBD1}
C {lab_pin.sym} 3020 150 0 1 {name=l_MR2P_S lab=VB}
C {lab_pin.sym} 3020 180 0 1 {name=l_MR2P_B lab=VB}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 290 0 0 {name=MR3N
l=0.45u
w=0.6u
ng=2
m=\{k\}
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3020 260 0 1 {name=l_MR3N_D lab=QBD3}
C {lab_pin.sym} 2980 290 0 0 {name=l_MR3N_G lab=QBD2}
C {lab_pin.sym} 3020 320 0 1 {name=l_MR3N_S lab=AVSS}
C {lab_pin.sym} 3020 290 0 1 {name=l_MR3N_B lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 400 0 0 {name=MR3P
l=0.4u
w=0.6u
ng=2
m=\{k\}
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3020 430 0 1 {name=l_MR3P_D lab=QBD3}
C {lab_pin.sym} 2980 400 0 0 {name=l_MR3P_G lab=QBD2}
C {lab_pin.sym} 3020 370 0 1 {name=l_MR3P_S lab=VB}
C {lab_pin.sym} 3020 400 0 1 {name=l_MR3P_B lab=VB}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 510 0 0 {name=MR4N
l=0.45u
w=0.6u
ng=2
m=\{k\}
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3020 480 0 1 {name=l_MR4N_D lab=QBD4}
C {lab_pin.sym} 2980 510 0 0 {name=l_MR4N_G lab=QBD3}
C {lab_pin.sym} 3020 540 0 1 {name=l_MR4N_S lab=AVSS}
C {lab_pin.sym} 3020 510 0 1 {name=l_MR4N_B lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 620 0 0 {name=MR4P
l=0.4u
w=0.6u
ng=2
m=\{k\}
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3020 650 0 1 {name=l_MR4P_D lab=QBD4}
C {lab_pin.sym} 2980 620 0 0 {name=l_MR4P_G lab=QBD3}
C {lab_pin.sym} 3020 590 0 1 {name=l_MR4P_S lab=VB}
C {lab_pin.sym} 3020 620 0 1 {name=l_MR4P_B lab=VB}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 -150 0 0 {name=MR5N
l=0.45u
w=0.6u
ng=2
m=\{k\}
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3220 -180 0 1 {name=l_MR5N_D lab=QBD5}
C {lab_pin.sym} 3180 -150 0 0 {name=l_MR5N_G lab=QBD4}
C {lab_pin.sym} 3220 -120 0 1 {name=l_MR5N_S lab=AVSS}
C {lab_pin.sym} 3220 -150 0 1 {name=l_MR5N_B lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 -40 0 0 {name=MR5P
l=0.4u
w=0.6u
ng=2
m=\{k\}
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3220 -10 0 1 {name=l_MR5P_D lab=QBD5}
C {lab_pin.sym} 3180 -40 0 0 {name=l_MR5P_G lab=QBD4}
C {lab_pin.sym} 3220 -70 0 1 {name=l_MR5P_S lab=VB}
C {lab_pin.sym} 3220 -40 0 1 {name=l_MR5P_B lab=VB}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 70 0 0 {name=MT1N
l=0.45u
w=0.6u
ng=2
m=\{k\}
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3220 40 0 1 {name=l_MT1N_D lab=B}
C {lab_pin.sym} 3180 70 0 0 {name=l_MT1N_G lab=QB}
C {lab_pin.sym} 3220 100 0 1 {name=l_MT1N_S lab=AVSS}
C {lab_pin.sym} 3220 70 0 1 {name=l_MT1N_B lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 180 0 0 {name=MT2N
l=0.45u
w=0.6u
ng=2
m=\{k\}
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3220 150 0 1 {name=l_MT2N_D lab=B}
C {lab_pin.sym} 3180 180 0 0 {name=l_MT2N_G lab=QBD5}
C {lab_pin.sym} 3220 210 0 1 {name=l_MT2N_S lab=AVSS}
C {lab_pin.sym} 3220 180 0 1 {name=l_MT2N_B lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 290 0 0 {name=MT1P
l=0.4u
w=6u
ng=2
m=\{k\}
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3220 320 0 1 {name=l_MT1P_D lab=V2}
C {lab_pin.sym} 3180 290 0 0 {name=l_MT1P_G lab=QBD5}
C {lab_pin.sym} 3220 260 0 1 {name=l_MT1P_S lab=VB}
C {lab_pin.sym} 3220 290 0 1 {name=l_MT1P_B lab=VB}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 400 0 0 {name=MT2P
l=0.4u
w=6u
ng=2
m=\{k\}
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3220 430 0 1 {name=l_MT2P_D lab=B}
C {lab_pin.sym} 3180 400 0 0 {name=l_MT2P_G lab=QB}
C {lab_pin.sym} 3220 370 0 1 {name=l_MT2P_S lab=V2}
C {lab_pin.sym} 3220 400 0 1 {name=l_MT2P_B lab=VB}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 510 0 0 {name=MT3N
l=0.45u
w=4u
ng=2
m=\{k\}
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3220 480 0 1 {name=l_MT3N_D lab=BN}
C {lab_pin.sym} 3180 510 0 0 {name=l_MT3N_G lab=B}
C {lab_pin.sym} 3220 540 0 1 {name=l_MT3N_S lab=AVSS}
C {lab_pin.sym} 3220 510 0 1 {name=l_MT3N_B lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 620 0 0 {name=MT3P
l=0.4u
w=1u
ng=2
m=\{k\}
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3220 650 0 1 {name=l_MT3P_D lab=BN}
C {lab_pin.sym} 3180 620 0 0 {name=l_MT3P_G lab=B}
C {lab_pin.sym} 3220 590 0 1 {name=l_MT3P_S lab=VB}
C {lab_pin.sym} 3220 620 0 1 {name=l_MT3P_B lab=VB}
T {Gate drivers} 3600 -330 0 0 0.4 0.4 {}
T {A pulls GP down through 3u. AN, one 4u inverter later,
pulls GN up through 6u, so the switch that turns on
moves first. This skew puts the crossing near 0.2 V
at VB = 1.2 V.} 3600 -300 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 -150 0 0 {name=MGD
l=0.45u
w=3u
ng=2
m=\{k\}
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3620 -180 0 1 {name=l_MGD_D lab=GP}
C {lab_pin.sym} 3580 -150 0 0 {name=l_MGD_G lab=A}
C {lab_pin.sym} 3620 -120 0 1 {name=l_MGD_S lab=AVSS}
C {lab_pin.sym} 3620 -150 0 1 {name=l_MGD_B lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 -40 0 0 {name=MGU
l=0.4u
w=6u
ng=2
m=\{k\}
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3620 -10 0 1 {name=l_MGU_D lab=GP}
C {lab_pin.sym} 3580 -40 0 0 {name=l_MGU_G lab=BN}
C {lab_pin.sym} 3620 -70 0 1 {name=l_MGU_S lab=VB}
C {lab_pin.sym} 3620 -40 0 1 {name=l_MGU_B lab=VB}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 70 0 0 {name=MHD
l=0.45u
w=3u
ng=2
m=\{k\}
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3620 40 0 1 {name=l_MHD_D lab=GN}
C {lab_pin.sym} 3580 70 0 0 {name=l_MHD_G lab=B}
C {lab_pin.sym} 3620 100 0 1 {name=l_MHD_S lab=AVSS}
C {lab_pin.sym} 3620 70 0 1 {name=l_MHD_B lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 180 0 0 {name=MHU
l=0.4u
w=6u
ng=2
m=\{k\}
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3620 210 0 1 {name=l_MHU_D lab=GN}
C {lab_pin.sym} 3580 180 0 0 {name=l_MHU_G lab=AN}
C {lab_pin.sym} 3620 150 0 1 {name=l_MHU_S lab=VB}
C {lab_pin.sym} 3620 180 0 1 {name=l_MHU_B lab=VB}
T {Gate keepers} 4000 -330 0 0 0.4 0.4 {}
T {Hold GP and GN between pulses. The 1.5u NMOS soaks up
the kick of the 6u driver gate on the low gate, and the
4u-long PMOS path stays weaker than every driver.} 4000 -300 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4000 -150 0 0 {name=MGKN
l=0.45u
w=1.5u
ng=2
m=\{k\}
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4020 -180 0 1 {name=l_MGKN_D lab=GP}
C {lab_pin.sym} 3980 -150 0 0 {name=l_MGKN_G lab=GN}
C {lab_pin.sym} 4020 -120 0 1 {name=l_MGKN_S lab=AVSS}
C {lab_pin.sym} 4020 -150 0 1 {name=l_MGKN_B lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 -40 0 0 {name=MGKP
l=0.4u
w=0.6u
ng=2
m=\{k\}
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 4020 -10 0 1 {name=l_MGKP_D lab=GP}
C {lab_pin.sym} 3980 -40 0 0 {name=l_MGKP_G lab=GN}
C {lab_pin.sym} 4020 -70 0 1 {name=l_MGKP_S lab=G2}
C {lab_pin.sym} 4020 -40 0 1 {name=l_MGKP_B lab=VB}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 70 0 0 {name=MGLP
l=4u
w=0.6u
ng=2
m=\{k\}
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 4020 100 0 1 {name=l_MGLP_D lab=G2}
C {lab_pin.sym} 3980 70 0 0 {name=l_MGLP_G lab=AVSS}
C {lab_pin.sym} 4020 40 0 1 {name=l_MGLP_S lab=VB}
C {lab_pin.sym} 4020 70 0 1 {name=l_MGLP_B lab=VB}
C {sg13g2_pr/sg13_hv_nmos.sym} 4000 180 0 0 {name=MHKN
l=0.45u
w=1.5u
ng=2
m=\{k\}
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4020 150 0 1 {name=l_MHKN_D lab=GN}
C {lab_pin.sym} 3980 180 0 0 {name=l_MHKN_G lab=GP}
C {lab_pin.sym} 4020 210 0 1 {name=l_MHKN_S lab=AVSS}
C {lab_pin.sym} 4020 180 0 1 {name=l_MHKN_B lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 290 0 0 {name=MHKP
l=0.4u
w=0.6u
ng=2
m=\{k\}
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 4020 320 0 1 {name=l_MHKP_D lab=GN}
C {lab_pin.sym} 3980 290 0 0 {name=l_MHKP_G lab=GP}
C {lab_pin.sym} 4020 260 0 1 {name=l_MHKP_S lab=H2}
C {lab_pin.sym} 4020 290 0 1 {name=l_MHKP_B lab=VB}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 400 0 0 {name=MHLP
l=4u
w=0.6u
ng=2
m=\{k\}
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 4020 430 0 1 {name=l_MHLP_D lab=H2}
C {lab_pin.sym} 3980 400 0 0 {name=l_MHLP_G lab=AVSS}
C {lab_pin.sym} 4020 370 0 1 {name=l_MHLP_S lab=VB}
C {lab_pin.sym} 4020 400 0 1 {name=l_MHLP_B lab=VB}
