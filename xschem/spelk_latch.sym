v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------
* spelk_latch.sym  symbol of spelk_latch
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
L 4 -80 -20 80 -20 {}
L 4 80 -20 80 140 {}
L 4 80 140 -80 140 {}
L 4 -80 140 -80 -20 {}
T {@symname} -60 145 0 0 0.3 0.3 {}
T {@name k=@k} -60 -40 0 0 0.3 0.3 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=DVDD dir=inout}
L 7 -100 0 -80 0 {}
T {DVDD} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=DVSS dir=inout}
L 7 -100 20 -80 20 {}
T {DVSS} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=VB dir=inout}
L 7 -100 40 -80 40 {}
T {VB} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=AVSS dir=inout}
L 7 -100 60 -80 60 {}
T {AVSS} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=CK dir=in}
L 7 -100 80 -80 80 {}
T {CK} -75 74 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=SEL dir=in}
L 7 -100 100 -80 100 {}
T {SEL} -75 94 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=SELN dir=in}
L 7 -100 120 -80 120 {}
T {SELN} -75 114 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=GP dir=out}
L 7 80 0 100 0 {}
T {GP} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=GN dir=out}
L 7 80 20 100 20 {}
T {GN} 75 14 0 1 0.2 0.2 {}
