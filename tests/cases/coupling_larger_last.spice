* Simulated netlist of three slices, the largest segment coupling last
.subckt spelk_array AVDD VBP VBC GP0 GP1 GP2 GN0 GN1 GN2 OUTP OUTN
xm1 AVDD VBP xu_r01_c01.MU.D AVDD sg13_hv_pmos w=6u l=6u ng=1 m=1
xm2 AVDD VBP xu_r01_c02.MU.D AVDD sg13_hv_pmos w=6u l=6u ng=1 m=1
xm3 AVDD VBP xu_r01_c03.MU.D AVDD sg13_hv_pmos w=6u l=6u ng=1 m=1
xm4 xs0.VS VBC xu_r01_c01.MU.D AVDD sg13_hv_pmos w=2u l=0.5u ng=1 m=1
xm5 xu_r01_c02.MU.D VBC xs1.VS AVDD sg13_hv_pmos w=2u l=0.5u ng=1 m=2
xm6 xs2.VS VBC xu_r01_c03.MU.D AVDD sg13_hv_pmos w=2u l=0.5u ng=1 m=4
xsw_gp0 xs0.VS GP0 OUTP AVDD sg13_hv_pmos w=0.7u l=0.4u ng=1 m=1
c1 xu_r01_c01.MU.D xu_r01_c02.MU.D 1.5f
c2 AVDD xu_r01_c01.MU.D 100f
c3 xu_r01_c02.MU.D xu_r01_c01.MU.D 0.5f
c4 xs0.VS xs1.VS 40f
c5 xu_r01_c03.MU.D xu_r01_c02.MU.D 3.25f
.ends spelk_array
