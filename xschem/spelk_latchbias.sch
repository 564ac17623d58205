v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------------
* spelk_latchbias.sch  gate bias of the latch pull-up limiters
* ------------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 1 {name=p1 lab=DVDD}
C {devices/iopin.sym} -400 -160 0 1 {name=p2 lab=VB}
C {devices/iopin.sym} -400 -120 0 1 {name=p3 lab=AVSS}
C {devices/opin.sym} -400 -80 0 0 {name=p4 lab=VBL}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -80 0 0 {name=MD
l=0.4u
w=6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -110 0 1 {name=l1 lab=VB}
C {devices/lab_pin.sym} -20 -80 0 0 {name=l2 lab=VBL}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l3 lab=VBL}
C {devices/lab_pin.sym} 20 -80 0 1 {name=l4 lab=VB}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 80 0 0 {name=MS
l=1.2u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 50 0 1 {name=l5 lab=VBL}
C {devices/lab_pin.sym} -20 80 0 0 {name=l6 lab=DVDD}
C {devices/lab_pin.sym} 20 110 0 1 {name=l7 lab=AVSS}
C {devices/lab_pin.sym} 20 80 0 1 {name=l8 lab=AVSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -80 0 0 {name=MC
l=4u
w=10u
ng=1
m=100
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -110 0 1 {name=l9 lab=VB}
C {devices/lab_pin.sym} 380 -80 0 0 {name=l10 lab=VBL}
C {devices/lab_pin.sym} 420 -50 0 1 {name=l11 lab=VB}
C {devices/lab_pin.sym} 420 -80 0 1 {name=l12 lab=VB}
T {MD: diode on VB at the tails' 0.4u length and half
the width of one tail copy, so each copy is limited
to twice MD's current.} 60 -160 0 0 0.25 0.25 {}
T {MS: sets the reference from DVDD, as the pass
devices set their own drive, so the current that
they overpower follows them over corner and supply,
and the bias starts with the supplies without a
start-up circuit. Up to VB = 1.32 V it pulls VBL to
0.1 to 0.2 V and the tails pass what the pair PMOS
draw; the limit binds at higher VB (57 uA a copy
at VB = 3.3 V, tt, 27 C, against 99 uA of a pass
device and pull-down, in a DC run).} 60 40 0 0 0.25 0.25 {}
T {MC: about 20 pF from VBL to VB. The tails' gates
couple to VT, which falls by up to 2 V as the pass
devices write at VB = AVDD, and 255 copies pulled
VBL down far enough to double the tail current.
With 10 pF the full-scale step wrote 2 ns late
there, and the 127 to 128 glitch read 10 pV s.
MC also lifts VBL with VB at power-up, so the tails
conduct only once MS has pulled VBL down; until then
the lifts alone raise the off gates.} 440 -160 0 0 0.25 0.25 {}
T {An IREF mirror would give a limit independent of
the corner, but the bias reaches VBP only micro-
seconds after power-up, and the gates must steer
code 128 within two clock cycles.} -400 160 0 0 0.25 0.25 {}
