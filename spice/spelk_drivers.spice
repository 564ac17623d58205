* ------------------------------------------------------------------------------
* spelk_drivers.spice  clock buffer, clock trunk and the twelve latch drivers
* ------------------------------------------------------------------------------

.subckt spelk_drivers DVDD DVSS VB AVSS CLK SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10
+ SEL11 SELN0 SELN1 SELN2 SELN3 SELN4 SELN5 SELN6 SELN7 SELN8 SELN9 SELN10 SELN11 GP0 GP1 GP2 GP3
+ GP4 GP5 GP6 GP7 GP8 GP9 GP10 GP11 GN0 GN1 GN2 GN3 GN4 GN5 GN6 GN7 GN8 GN9 GN10 GN11

* ------------------------------------------------------------------------------
* Clock buffer
* ------------------------------------------------------------------------------
* Two buf_16 in parallel: the write tails' drains pull on CK through their
* overlap, more when more slices switch, and a stiff CK keeps that
* data-dependent delay to a few ps.
xck1  CKI  CLK  DVDD DVSS sg13g2_buf_8
xck2  CK   CKI  DVDD DVSS sg13g2_buf_16
xck3  CK   CKI  DVDD DVSS sg13g2_buf_16

* ------------------------------------------------------------------------------
* Clock trunk
* ------------------------------------------------------------------------------
* Estimated until the column is drawn. The buffer feeds the middle of the
* latch column, between slices 5 and 6, and a Metal3 trunk 1 um wide runs to
* both ends at the 12.5 um slice pitch, so the binary and thermometer latches
* see the same delay. One pitch is 12.5 squares of 0.088 ohm (1.1 ohm) and
* 2.5 fF at 0.2 fF/um, and the first step each way is half a pitch. Along a
* latch row the k write tails add at most 0.3 ps and are left out.
.param trunk_r=1.1 trunk_c=2.5f

xrt5    CK    CK5   Rparasitic R={trunk_r/2}
xrt4    CK5   CK4   Rparasitic R={trunk_r}
xrt3    CK4   CK3   Rparasitic R={trunk_r}
xrt2    CK3   CK2   Rparasitic R={trunk_r}
xrt1    CK2   CK1   Rparasitic R={trunk_r}
xrt0    CK1   CK0   Rparasitic R={trunk_r}
xrt6    CK    CK6   Rparasitic R={trunk_r/2}
xrt7    CK6   CK7   Rparasitic R={trunk_r}
xrt8    CK7   CK8   Rparasitic R={trunk_r}
xrt9    CK8   CK9   Rparasitic R={trunk_r}
xrt10   CK9   CK10  Rparasitic R={trunk_r}
xrt11   CK10  CK11  Rparasitic R={trunk_r}

xct5    CK5   DVSS  cparasitic C={trunk_c/2}
xct4    CK4   DVSS  cparasitic C={trunk_c}
xct3    CK3   DVSS  cparasitic C={trunk_c}
xct2    CK2   DVSS  cparasitic C={trunk_c}
xct1    CK1   DVSS  cparasitic C={trunk_c}
xct0    CK0   DVSS  cparasitic C={trunk_c}
xct6    CK6   DVSS  cparasitic C={trunk_c/2}
xct7    CK7   DVSS  cparasitic C={trunk_c}
xct8    CK8   DVSS  cparasitic C={trunk_c}
xct9    CK9   DVSS  cparasitic C={trunk_c}
xct10   CK10  DVSS  cparasitic C={trunk_c}
xct11   CK11  DVSS  cparasitic C={trunk_c}

* ------------------------------------------------------------------------------
* Latch drivers
* ------------------------------------------------------------------------------

* binary
xl0    DVDD DVSS VB AVSS CK0   SEL0   SELN0   GPL0   GNL0   spelk_latch k=1
xl1    DVDD DVSS VB AVSS CK1   SEL1   SELN1   GPL1   GNL1   spelk_latch k=2
xl2    DVDD DVSS VB AVSS CK2   SEL2   SELN2   GPL2   GNL2   spelk_latch k=4
xl3    DVDD DVSS VB AVSS CK3   SEL3   SELN3   GPL3   GNL3   spelk_latch k=8
xl4    DVDD DVSS VB AVSS CK4   SEL4   SELN4   GPL4   GNL4   spelk_latch k=16

* thermometer
xl5    DVDD DVSS VB AVSS CK5   SEL5   SELN5   GPL5   GNL5   spelk_latch k=32
xl6    DVDD DVSS VB AVSS CK6   SEL6   SELN6   GPL6   GNL6   spelk_latch k=32
xl7    DVDD DVSS VB AVSS CK7   SEL7   SELN7   GPL7   GNL7   spelk_latch k=32
xl8    DVDD DVSS VB AVSS CK8   SEL8   SELN8   GPL8   GNL8   spelk_latch k=32
xl9    DVDD DVSS VB AVSS CK9   SEL9   SELN9   GPL9   GNL9   spelk_latch k=32
xl10   DVDD DVSS VB AVSS CK10  SEL10  SELN10  GPL10  GNL10  spelk_latch k=32
xl11   DVDD DVSS VB AVSS CK11  SEL11  SELN11  GPL11  GNL11  spelk_latch k=32

* ------------------------------------------------------------------------------
* Gate wires
* ------------------------------------------------------------------------------
* Estimated until the column is drawn. Each latch copy abuts its slice copy,
* and its gate runs about 5 um of minimum Metal2 (2.2 ohm and 0.5 fF, split
* between the two ends). The k copies of a slice give R/k and k times the
* capacitance, so the stub scales with the weight like the rest of the slice.
.param gate_r=2.2 gate_c=0.25f

xrgp0    GPL0   GP0   Rparasitic R={gate_r/1}
xrgp1    GPL1   GP1   Rparasitic R={gate_r/2}
xrgp2    GPL2   GP2   Rparasitic R={gate_r/4}
xrgp3    GPL3   GP3   Rparasitic R={gate_r/8}
xrgp4    GPL4   GP4   Rparasitic R={gate_r/16}
xrgp5    GPL5   GP5   Rparasitic R={gate_r/32}
xrgp6    GPL6   GP6   Rparasitic R={gate_r/32}
xrgp7    GPL7   GP7   Rparasitic R={gate_r/32}
xrgp8    GPL8   GP8   Rparasitic R={gate_r/32}
xrgp9    GPL9   GP9   Rparasitic R={gate_r/32}
xrgp10   GPL10  GP10  Rparasitic R={gate_r/32}
xrgp11   GPL11  GP11  Rparasitic R={gate_r/32}

xrgn0    GNL0   GN0   Rparasitic R={gate_r/1}
xrgn1    GNL1   GN1   Rparasitic R={gate_r/2}
xrgn2    GNL2   GN2   Rparasitic R={gate_r/4}
xrgn3    GNL3   GN3   Rparasitic R={gate_r/8}
xrgn4    GNL4   GN4   Rparasitic R={gate_r/16}
xrgn5    GNL5   GN5   Rparasitic R={gate_r/32}
xrgn6    GNL6   GN6   Rparasitic R={gate_r/32}
xrgn7    GNL7   GN7   Rparasitic R={gate_r/32}
xrgn8    GNL8   GN8   Rparasitic R={gate_r/32}
xrgn9    GNL9   GN9   Rparasitic R={gate_r/32}
xrgn10   GNL10  GN10  Rparasitic R={gate_r/32}
xrgn11   GNL11  GN11  Rparasitic R={gate_r/32}

xclp0    GPL0   AVSS  cparasitic C={gate_c*1}
xclp1    GPL1   AVSS  cparasitic C={gate_c*2}
xclp2    GPL2   AVSS  cparasitic C={gate_c*4}
xclp3    GPL3   AVSS  cparasitic C={gate_c*8}
xclp4    GPL4   AVSS  cparasitic C={gate_c*16}
xclp5    GPL5   AVSS  cparasitic C={gate_c*32}
xclp6    GPL6   AVSS  cparasitic C={gate_c*32}
xclp7    GPL7   AVSS  cparasitic C={gate_c*32}
xclp8    GPL8   AVSS  cparasitic C={gate_c*32}
xclp9    GPL9   AVSS  cparasitic C={gate_c*32}
xclp10   GPL10  AVSS  cparasitic C={gate_c*32}
xclp11   GPL11  AVSS  cparasitic C={gate_c*32}

xcln0    GNL0   AVSS  cparasitic C={gate_c*1}
xcln1    GNL1   AVSS  cparasitic C={gate_c*2}
xcln2    GNL2   AVSS  cparasitic C={gate_c*4}
xcln3    GNL3   AVSS  cparasitic C={gate_c*8}
xcln4    GNL4   AVSS  cparasitic C={gate_c*16}
xcln5    GNL5   AVSS  cparasitic C={gate_c*32}
xcln6    GNL6   AVSS  cparasitic C={gate_c*32}
xcln7    GNL7   AVSS  cparasitic C={gate_c*32}
xcln8    GNL8   AVSS  cparasitic C={gate_c*32}
xcln9    GNL9   AVSS  cparasitic C={gate_c*32}
xcln10   GNL10  AVSS  cparasitic C={gate_c*32}
xcln11   GNL11  AVSS  cparasitic C={gate_c*32}

xcsp0    GP0    AVSS  cparasitic C={gate_c*1}
xcsp1    GP1    AVSS  cparasitic C={gate_c*2}
xcsp2    GP2    AVSS  cparasitic C={gate_c*4}
xcsp3    GP3    AVSS  cparasitic C={gate_c*8}
xcsp4    GP4    AVSS  cparasitic C={gate_c*16}
xcsp5    GP5    AVSS  cparasitic C={gate_c*32}
xcsp6    GP6    AVSS  cparasitic C={gate_c*32}
xcsp7    GP7    AVSS  cparasitic C={gate_c*32}
xcsp8    GP8    AVSS  cparasitic C={gate_c*32}
xcsp9    GP9    AVSS  cparasitic C={gate_c*32}
xcsp10   GP10   AVSS  cparasitic C={gate_c*32}
xcsp11   GP11   AVSS  cparasitic C={gate_c*32}

xcsn0    GN0    AVSS  cparasitic C={gate_c*1}
xcsn1    GN1    AVSS  cparasitic C={gate_c*2}
xcsn2    GN2    AVSS  cparasitic C={gate_c*4}
xcsn3    GN3    AVSS  cparasitic C={gate_c*8}
xcsn4    GN4    AVSS  cparasitic C={gate_c*16}
xcsn5    GN5    AVSS  cparasitic C={gate_c*32}
xcsn6    GN6    AVSS  cparasitic C={gate_c*32}
xcsn7    GN7    AVSS  cparasitic C={gate_c*32}
xcsn8    GN8    AVSS  cparasitic C={gate_c*32}
xcsn9    GN9    AVSS  cparasitic C={gate_c*32}
xcsn10   GN10   AVSS  cparasitic C={gate_c*32}
xcsn11   GN11   AVSS  cparasitic C={gate_c*32}

.ends spelk_drivers
