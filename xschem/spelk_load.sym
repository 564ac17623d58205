v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------------
* spelk_load.sym  resistive output load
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
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -40 {}
L 7 -60 -20 -40 -20 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=OUTP dir=inout}
T {OUTP} -35 -26 0 0 0.2 0.2 {}
L 7 -60 20 -40 20 {}
B 5 -62.5 17.5 -57.5 22.5 {name=OUTN dir=inout}
T {OUTN} -35 14 0 0 0.2 0.2 {}
L 7 0 60 0 40 {}
B 5 -2.5 57.5 2.5 62.5 {name=AVSS dir=inout}
T {AVSS} -6 35 3 1 0.2 0.2 {}
T {@symname} -40 -60 0 0 0.25 0.25 {}
T {@name} 45 -60 0 0 0.25 0.25 {}
