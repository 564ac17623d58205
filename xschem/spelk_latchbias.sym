v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------------
* spelk_latchbias.sym  symbol of spelk_latchbias
* ------------------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
T {@symname} -60 45 0 0 0.25 0.25 {}
T {@name} -60 -60 0 0 0.25 0.25 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=DVDD dir=inout}
L 7 -80 -20 -60 -20 {}
T {DVDD} -55 -26 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=VB dir=inout}
L 7 -80 0 -60 0 {}
T {VB} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=AVSS dir=inout}
L 7 -80 20 -60 20 {}
T {AVSS} -55 14 0 0 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=VBL dir=out}
L 7 60 0 80 0 {}
T {VBL} 55 -6 0 1 0.2 0.2 {}
