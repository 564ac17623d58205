v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------------
* spelk_bias.sym  cascoded PMOS mirror bias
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
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 50 {}
L 4 60 50 -60 50 {}
L 4 -60 50 -60 -50 {}
L 7 0 -70 0 -50 {}
B 5 -2.5 -72.5 2.5 -67.5 {name=AVDD dir=inout}
T {AVDD} -6 -45 1 0 0.2 0.2 {}
L 7 0 70 0 50 {}
B 5 -2.5 67.5 2.5 72.5 {name=AVSS dir=inout}
T {AVSS} -6 45 3 1 0.2 0.2 {}
L 7 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=IREF dir=inout}
T {IREF} -55 -6 0 0 0.2 0.2 {}
L 7 80 -20 60 -20 {}
B 5 77.5 -22.5 82.5 -17.5 {name=VBP dir=out}
T {VBP} 55 -26 0 1 0.2 0.2 {}
L 7 80 20 60 20 {}
B 5 77.5 17.5 82.5 22.5 {name=VBC dir=out}
T {VBC} 55 14 0 1 0.2 0.2 {}
T {@symname} -60 -70 0 0 0.25 0.25 {}
T {@name} 65 -70 0 0 0.25 0.25 {}
