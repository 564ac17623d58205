v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------
* spelk_slice.sym  symbol of spelk_slice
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
L 4 80 -20 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -20 {}
T {@symname} -60 105 0 0 0.3 0.3 {}
T {@name k=@k} -60 -40 0 0 0.3 0.3 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=AVDD dir=inout}
L 7 -100 0 -80 0 {}
T {AVDD} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=SEG dir=inout}
L 7 -100 20 -80 20 {}
T {SEG} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=VBC dir=in}
L 7 -100 40 -80 40 {}
T {VBC} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=GP dir=in}
L 7 -100 60 -80 60 {}
T {GP} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=GN dir=in}
L 7 -100 80 -80 80 {}
T {GN} -75 74 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=OUTP dir=inout}
L 7 80 0 100 0 {}
T {OUTP} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=OUTN dir=inout}
L 7 80 20 100 20 {}
T {OUTN} 75 14 0 1 0.2 0.2 {}
