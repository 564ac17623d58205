* Simulated netlist with a coupling that is not a number
.subckt spelk_array AVDD VBP VBC GP0 GP1 GN0 GN1 OUTP OUTN
xm1 xs0.VS VBC SEGA AVDD sg13_hv_pmos w=2u l=0.5u ng=1 m=1
xm2 xs1.VS VBC SEGB AVDD sg13_hv_pmos w=2u l=0.5u ng=1 m=2
c1 SEGA SEGB 1.5ff
.ends spelk_array
