.subckt spelk_array AVDD VBP VBC GP1 GN1 OUTP
.ends spelk_array
