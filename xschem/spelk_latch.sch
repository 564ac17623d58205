v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------
* spelk_latch.sch  clocked cross-coupled latch driver of one switch pair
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
T {Master latch} 0 -330 0 0 0.4 0.4 {}
T {DVDD. Transparent while CK is low, so SEL and SELN
from the falling-edge register have half a period
to settle on M and MB before CK rises.} 0 -300 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=MAP
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -180 0 1 {name=l_MAP_S lab=SEL}
C {lab_pin.sym} -20 -150 0 0 {name=l_MAP_G lab=CK}
C {lab_pin.sym} 20 -120 0 1 {name=l_MAP_D lab=X}
C {lab_pin.sym} 20 -150 0 1 {name=l_MAP_B lab=DVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -40 0 0 {name=MBP
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -70 0 1 {name=l_MBP_S lab=SELN}
C {lab_pin.sym} -20 -40 0 0 {name=l_MBP_G lab=CK}
C {lab_pin.sym} 20 -10 0 1 {name=l_MBP_D lab=XB}
C {lab_pin.sym} 20 -40 0 1 {name=l_MBP_B lab=DVDD}
T {PMOS pass gates: the high side passes in full
and the keeper pulls the other side down} 40 -100 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 70 0 0 {name=MKAN
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 40 0 1 {name=l_MKAN_D lab=X}
C {lab_pin.sym} -20 70 0 0 {name=l_MKAN_G lab=XB}
C {lab_pin.sym} 20 100 0 1 {name=l_MKAN_S lab=DVSS}
C {lab_pin.sym} 20 70 0 1 {name=l_MKAN_B lab=DVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 180 0 0 {name=MKAP
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 150 0 1 {name=l_MKAP_S lab=DVDD}
C {lab_pin.sym} -20 180 0 0 {name=l_MKAP_G lab=XB}
C {lab_pin.sym} 20 210 0 1 {name=l_MKAP_D lab=X}
C {lab_pin.sym} 20 180 0 1 {name=l_MKAP_B lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 290 0 0 {name=MKBN
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 260 0 1 {name=l_MKBN_D lab=XB}
C {lab_pin.sym} -20 290 0 0 {name=l_MKBN_G lab=X}
C {lab_pin.sym} 20 320 0 1 {name=l_MKBN_S lab=DVSS}
C {lab_pin.sym} 20 290 0 1 {name=l_MKBN_B lab=DVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MKBP
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 370 0 1 {name=l_MKBP_S lab=DVDD}
C {lab_pin.sym} -20 400 0 0 {name=l_MKBP_G lab=X}
C {lab_pin.sym} 20 430 0 1 {name=l_MKBP_D lab=XB}
C {lab_pin.sym} 20 400 0 1 {name=l_MKBP_B lab=DVDD}
T {keeper pair, long so that the
register overrides it} 40 120 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 510 0 0 {name=MMN
l=0.13u
w=0.3u
ng=1
m=\{k\}
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 480 0 1 {name=l_MMN_D lab=M}
C {lab_pin.sym} -20 510 0 0 {name=l_MMN_G lab=XB}
C {lab_pin.sym} 20 540 0 1 {name=l_MMN_S lab=DVSS}
C {lab_pin.sym} 20 510 0 1 {name=l_MMN_B lab=DVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 620 0 0 {name=MMP
l=0.13u
w=0.6u
ng=1
m=\{k\}
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 590 0 1 {name=l_MMP_S lab=DVDD}
C {lab_pin.sym} -20 620 0 0 {name=l_MMP_G lab=XB}
C {lab_pin.sym} 20 650 0 1 {name=l_MMP_D lab=M}
C {lab_pin.sym} 20 620 0 1 {name=l_MMP_B lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 730 0 0 {name=MMBN
l=0.13u
w=0.3u
ng=1
m=\{k\}
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 700 0 1 {name=l_MMBN_D lab=MB}
C {lab_pin.sym} -20 730 0 0 {name=l_MMBN_G lab=X}
C {lab_pin.sym} 20 760 0 1 {name=l_MMBN_S lab=DVSS}
C {lab_pin.sym} 20 730 0 1 {name=l_MMBN_B lab=DVSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 840 0 0 {name=MMBP
l=0.13u
w=0.6u
ng=1
m=\{k\}
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 810 0 1 {name=l_MMBP_S lab=DVDD}
C {lab_pin.sym} -20 840 0 0 {name=l_MMBP_G lab=X}
C {lab_pin.sym} 20 870 0 1 {name=l_MMBP_D lab=MB}
C {lab_pin.sym} 20 840 0 1 {name=l_MMBP_B lab=DVDD}
T {output inverters, k copies: the pull-
downs and lifts kick M and MB through
their gates as CK writes the pair, so
the drive scales with the load} 40 560 0 0 0.22 0.22 {}
T {VB slave} 600 -330 0 0 0.4 0.4 {}
T {k copies (m=k) like the slice, so every node and
its drive scale with the segment weight. M and MB set
YP and YN during CK low: the side to fall is pulled to
AVSS, the other is lifted to DVDD less a threshold. CK
rising passes both onto the pair, whose nodes are the
switch gates: the falling gate turns its switch on
while the lifted one turns the other off, so the source
node stays still. The pair PMOS finish the rise to VB.} 600 -300 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -150 0 0 {name=MCP
l=0.45u
w=2u
ng=1
m=\{k\}
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -180 0 1 {name=l_MCP_D lab=GP}
C {lab_pin.sym} 580 -150 0 0 {name=l_MCP_G lab=CK}
C {lab_pin.sym} 620 -120 0 1 {name=l_MCP_S lab=YP}
C {lab_pin.sym} 620 -150 0 1 {name=l_MCP_B lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -40 0 0 {name=MCN
l=0.45u
w=2u
ng=1
m=\{k\}
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -70 0 1 {name=l_MCN_D lab=GN}
C {lab_pin.sym} 580 -40 0 0 {name=l_MCN_G lab=CK}
C {lab_pin.sym} 620 -10 0 1 {name=l_MCN_S lab=YN}
C {lab_pin.sym} 620 -40 0 1 {name=l_MCN_B lab=AVSS}
T {clocked pass devices, the only CK-timed stage;
2u writes the pair against the 0.3u PMOS with
VB at AVDD (1.2u could not). They isolate the
pair while M and MB move, so a new code never
reaches the gates before the edge.} 640 -100 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 70 0 0 {name=MDP
l=0.13u
w=2u
ng=1
m=\{k\}
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 40 0 1 {name=l_MDP_D lab=YP}
C {lab_pin.sym} 580 70 0 0 {name=l_MDP_G lab=M}
C {lab_pin.sym} 620 100 0 1 {name=l_MDP_S lab=AVSS}
C {lab_pin.sym} 620 70 0 1 {name=l_MDP_B lab=AVSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 180 0 0 {name=MDN
l=0.13u
w=2u
ng=1
m=\{k\}
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 150 0 1 {name=l_MDN_D lab=YN}
C {lab_pin.sym} 580 180 0 0 {name=l_MDN_G lab=MB}
C {lab_pin.sym} 620 210 0 1 {name=l_MDN_S lab=AVSS}
C {lab_pin.sym} 620 180 0 1 {name=l_MDN_B lab=AVSS}
T {pull-downs, thin oxide: YP and YN never
rise above DVDD less a threshold} 640 120 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 290 0 0 {name=MFP
l=0.45u
w=1u
ng=1
m=\{k\}
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 260 0 1 {name=l_MFP_D lab=VB}
C {lab_pin.sym} 580 290 0 0 {name=l_MFP_G lab=MB}
C {lab_pin.sym} 620 320 0 1 {name=l_MFP_S lab=YP}
C {lab_pin.sym} 620 290 0 1 {name=l_MFP_B lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 400 0 0 {name=MFN
l=0.45u
w=1u
ng=1
m=\{k\}
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 370 0 1 {name=l_MFN_D lab=VB}
C {lab_pin.sym} 580 400 0 0 {name=l_MFN_G lab=M}
C {lab_pin.sym} 620 430 0 1 {name=l_MFN_S lab=YN}
C {lab_pin.sym} 620 400 0 1 {name=l_MFN_B lab=AVSS}
T {lifts, source followers from VB: set by
DVDD, not VB, so they lift alike at
VB = 1.2 V and at AVDD} 640 340 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 510 0 0 {name=MHP
l=0.45u
w=3u
ng=1
m=\{k\}
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 480 0 1 {name=l_MHP_D lab=GP}
C {lab_pin.sym} 580 510 0 0 {name=l_MHP_G lab=GN}
C {lab_pin.sym} 620 540 0 1 {name=l_MHP_S lab=AVSS}
C {lab_pin.sym} 620 510 0 1 {name=l_MHP_B lab=AVSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 620 0 0 {name=MHN
l=0.45u
w=3u
ng=1
m=\{k\}
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 590 0 1 {name=l_MHN_D lab=GN}
C {lab_pin.sym} 580 620 0 0 {name=l_MHN_G lab=GP}
C {lab_pin.sym} 620 650 0 1 {name=l_MHN_S lab=AVSS}
C {lab_pin.sym} 620 620 0 1 {name=l_MHN_B lab=AVSS}
T {pair NMOS, hold the low gate through
the opposite edge. 3u: the pass devices
inject charge into the low gate as CK
falls, and a 10 mV kick on every on
switch moves full scale by 1 LSB} 640 560 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 730 0 0 {name=MLP
l=0.4u
w=0.3u
ng=1
m=\{k\}
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 700 0 1 {name=l_MLP_S lab=VB}
C {lab_pin.sym} 580 730 0 0 {name=l_MLP_G lab=GN}
C {lab_pin.sym} 620 760 0 1 {name=l_MLP_D lab=GP}
C {lab_pin.sym} 620 730 0 1 {name=l_MLP_B lab=VB}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 840 0 0 {name=MLN
l=0.4u
w=0.3u
ng=1
m=\{k\}
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 810 0 1 {name=l_MLN_S lab=VB}
C {lab_pin.sym} 580 840 0 0 {name=l_MLN_G lab=GP}
C {lab_pin.sym} 620 870 0 1 {name=l_MLN_D lab=GN}
C {lab_pin.sym} 620 840 0 1 {name=l_MLN_B lab=VB}
T {pair PMOS, minimum width: weak enough
for the write with VB at AVDD; they finish
the rise and hold the high gate at VB} 640 780 0 0 0.22 0.22 {}
