v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------------
* spelk_avdddecap.sym  MOS decoupling of the AVDD pin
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
L 4 -40 -30 40 -30 {}
L 4 40 -30 40 30 {}
L 4 40 30 -40 30 {}
L 4 -40 30 -40 -30 {}
L 7 0 -50 0 -30 {}
B 5 -2.5 -52.5 2.5 -47.5 {name=AVDD dir=inout}
T {AVDD} -6 -25 1 0 0.2 0.2 {}
L 7 0 50 0 30 {}
B 5 -2.5 47.5 2.5 52.5 {name=AVSS dir=inout}
T {AVSS} -6 25 3 1 0.2 0.2 {}
T {@symname} -40 -50 0 0 0.25 0.25 {}
T {@name} 45 -50 0 0 0.25 0.25 {}
