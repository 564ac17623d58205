* ------------------------------------------------------------------------------
* spelk_drivers.spice  clock buffer, clock trunk and the twelve latch drivers
* ------------------------------------------------------------------------------

.subckt spelk_drivers DVDD DVSS VB AVSS CLK SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10
+ SEL11 SELN0 SELN1 SELN2 SELN3 SELN4 SELN5 SELN6 SELN7 SELN8 SELN9 SELN10 SELN11 GP0 GP1 GP2 GP3
+ GP4 GP5 GP6 GP7 GP8 GP9 GP10 GP11 GN0 GN1 GN2 GN3 GN4 GN5 GN6 GN7 GN8 GN9 GN10 GN11

* ------------------------------------------------------------------------------
* Clock buffer
* ------------------------------------------------------------------------------
xck1  CKI  CLK  DVDD DVSS sg13g2_buf_4
xck2  CK   CKI  DVDD DVSS sg13g2_buf_16

* ------------------------------------------------------------------------------
* Clock trunk
* ------------------------------------------------------------------------------
* Estimated wiring until the drivers are drawn: the buffer sits at the slice 0
* end and a Metal3 trunk 1 um wide runs past the latches in slice order at the
* 12.5 um pitch of the drawn slices, each latch beside its own slice. One
* segment is 12.5 squares of 0.088 ohm (1.1 ohm) and 2.5 fF at 0.2 fF/um.
* Rparasitic is the kit's aluminium wire resistor.
.param trunk_r=1.1 trunk_c=2.5f

xrt0   CK    CK0   Rparasitic R={trunk_r}
xrt1   CK0   CK1   Rparasitic R={trunk_r}
xrt2   CK1   CK2   Rparasitic R={trunk_r}
xrt3   CK2   CK3   Rparasitic R={trunk_r}
xrt4   CK3   CK4   Rparasitic R={trunk_r}
xrt5   CK4   CK5   Rparasitic R={trunk_r}
xrt6   CK5   CK6   Rparasitic R={trunk_r}
xrt7   CK6   CK7   Rparasitic R={trunk_r}
xrt8   CK7   CK8   Rparasitic R={trunk_r}
xrt9   CK8   CK9   Rparasitic R={trunk_r}
xrt10  CK9   CK10  Rparasitic R={trunk_r}
xrt11  CK10  CK11  Rparasitic R={trunk_r}

xct0   CK0   DVSS  cparasitic C={trunk_c}
xct1   CK1   DVSS  cparasitic C={trunk_c}
xct2   CK2   DVSS  cparasitic C={trunk_c}
xct3   CK3   DVSS  cparasitic C={trunk_c}
xct4   CK4   DVSS  cparasitic C={trunk_c}
xct5   CK5   DVSS  cparasitic C={trunk_c}
xct6   CK6   DVSS  cparasitic C={trunk_c}
xct7   CK7   DVSS  cparasitic C={trunk_c}
xct8   CK8   DVSS  cparasitic C={trunk_c}
xct9   CK9   DVSS  cparasitic C={trunk_c}
xct10  CK10  DVSS  cparasitic C={trunk_c}
xct11  CK11  DVSS  cparasitic C={trunk_c}

* ------------------------------------------------------------------------------
* Latch drivers
* ------------------------------------------------------------------------------

* binary
xl0   DVDD DVSS VB AVSS CK0  SEL0  SELN0  GPL0  GNL0  spelk_latch k=1
xl1   DVDD DVSS VB AVSS CK1  SEL1  SELN1  GPL1  GNL1  spelk_latch k=2
xl2   DVDD DVSS VB AVSS CK2  SEL2  SELN2  GPL2  GNL2  spelk_latch k=4
xl3   DVDD DVSS VB AVSS CK3  SEL3  SELN3  GPL3  GNL3  spelk_latch k=8
xl4   DVDD DVSS VB AVSS CK4  SEL4  SELN4  GPL4  GNL4  spelk_latch k=16

* thermometer
xl5   DVDD DVSS VB AVSS CK5  SEL5  SELN5  GPL5  GNL5  spelk_latch k=32
xl6   DVDD DVSS VB AVSS CK6  SEL6  SELN6  GPL6  GNL6  spelk_latch k=32
xl7   DVDD DVSS VB AVSS CK7  SEL7  SELN7  GPL7  GNL7  spelk_latch k=32
xl8   DVDD DVSS VB AVSS CK8  SEL8  SELN8  GPL8  GNL8  spelk_latch k=32
xl9   DVDD DVSS VB AVSS CK9  SEL9  SELN9  GPL9  GNL9  spelk_latch k=32
xl10  DVDD DVSS VB AVSS CK10 SEL10 SELN10 GPL10 GNL10 spelk_latch k=32
xl11  DVDD DVSS VB AVSS CK11 SEL11 SELN11 GPL11 GNL11 spelk_latch k=32

* ------------------------------------------------------------------------------
* Gate wires
* ------------------------------------------------------------------------------
* Estimated until the drivers are drawn: each latch abuts the outer end of
* its slice, where the slice's gate pins sit, so a gate runs 10 um of
* minimum-width Metal2 (4.4 ohm and 2 fF, split in half at the two ends). The
* stub does not scale with the weight, so it is kept short. Inside the array
* the gate wiring is extracted.
.param gate_r=4.4 gate_c=1f

xrgp0   GPL0   GP0   Rparasitic R={gate_r}
xrgp1   GPL1   GP1   Rparasitic R={gate_r}
xrgp2   GPL2   GP2   Rparasitic R={gate_r}
xrgp3   GPL3   GP3   Rparasitic R={gate_r}
xrgp4   GPL4   GP4   Rparasitic R={gate_r}
xrgp5   GPL5   GP5   Rparasitic R={gate_r}
xrgp6   GPL6   GP6   Rparasitic R={gate_r}
xrgp7   GPL7   GP7   Rparasitic R={gate_r}
xrgp8   GPL8   GP8   Rparasitic R={gate_r}
xrgp9   GPL9   GP9   Rparasitic R={gate_r}
xrgp10  GPL10  GP10  Rparasitic R={gate_r}
xrgp11  GPL11  GP11  Rparasitic R={gate_r}

xrgn0   GNL0   GN0   Rparasitic R={gate_r}
xrgn1   GNL1   GN1   Rparasitic R={gate_r}
xrgn2   GNL2   GN2   Rparasitic R={gate_r}
xrgn3   GNL3   GN3   Rparasitic R={gate_r}
xrgn4   GNL4   GN4   Rparasitic R={gate_r}
xrgn5   GNL5   GN5   Rparasitic R={gate_r}
xrgn6   GNL6   GN6   Rparasitic R={gate_r}
xrgn7   GNL7   GN7   Rparasitic R={gate_r}
xrgn8   GNL8   GN8   Rparasitic R={gate_r}
xrgn9   GNL9   GN9   Rparasitic R={gate_r}
xrgn10  GNL10  GN10  Rparasitic R={gate_r}
xrgn11  GNL11  GN11  Rparasitic R={gate_r}

xcgp0   GPL0   AVSS  cparasitic C={gate_c}
xcgp1   GPL1   AVSS  cparasitic C={gate_c}
xcgp2   GPL2   AVSS  cparasitic C={gate_c}
xcgp3   GPL3   AVSS  cparasitic C={gate_c}
xcgp4   GPL4   AVSS  cparasitic C={gate_c}
xcgp5   GPL5   AVSS  cparasitic C={gate_c}
xcgp6   GPL6   AVSS  cparasitic C={gate_c}
xcgp7   GPL7   AVSS  cparasitic C={gate_c}
xcgp8   GPL8   AVSS  cparasitic C={gate_c}
xcgp9   GPL9   AVSS  cparasitic C={gate_c}
xcgp10  GPL10  AVSS  cparasitic C={gate_c}
xcgp11  GPL11  AVSS  cparasitic C={gate_c}

xcgn0   GNL0   AVSS  cparasitic C={gate_c}
xcgn1   GNL1   AVSS  cparasitic C={gate_c}
xcgn2   GNL2   AVSS  cparasitic C={gate_c}
xcgn3   GNL3   AVSS  cparasitic C={gate_c}
xcgn4   GNL4   AVSS  cparasitic C={gate_c}
xcgn5   GNL5   AVSS  cparasitic C={gate_c}
xcgn6   GNL6   AVSS  cparasitic C={gate_c}
xcgn7   GNL7   AVSS  cparasitic C={gate_c}
xcgn8   GNL8   AVSS  cparasitic C={gate_c}
xcgn9   GNL9   AVSS  cparasitic C={gate_c}
xcgn10  GNL10  AVSS  cparasitic C={gate_c}
xcgn11  GNL11  AVSS  cparasitic C={gate_c}

xcsp0   GP0    AVSS  cparasitic C={gate_c}
xcsp1   GP1    AVSS  cparasitic C={gate_c}
xcsp2   GP2    AVSS  cparasitic C={gate_c}
xcsp3   GP3    AVSS  cparasitic C={gate_c}
xcsp4   GP4    AVSS  cparasitic C={gate_c}
xcsp5   GP5    AVSS  cparasitic C={gate_c}
xcsp6   GP6    AVSS  cparasitic C={gate_c}
xcsp7   GP7    AVSS  cparasitic C={gate_c}
xcsp8   GP8    AVSS  cparasitic C={gate_c}
xcsp9   GP9    AVSS  cparasitic C={gate_c}
xcsp10  GP10   AVSS  cparasitic C={gate_c}
xcsp11  GP11   AVSS  cparasitic C={gate_c}

xcsn0   GN0    AVSS  cparasitic C={gate_c}
xcsn1   GN1    AVSS  cparasitic C={gate_c}
xcsn2   GN2    AVSS  cparasitic C={gate_c}
xcsn3   GN3    AVSS  cparasitic C={gate_c}
xcsn4   GN4    AVSS  cparasitic C={gate_c}
xcsn5   GN5    AVSS  cparasitic C={gate_c}
xcsn6   GN6    AVSS  cparasitic C={gate_c}
xcsn7   GN7    AVSS  cparasitic C={gate_c}
xcsn8   GN8    AVSS  cparasitic C={gate_c}
xcsn9   GN9    AVSS  cparasitic C={gate_c}
xcsn10  GN10   AVSS  cparasitic C={gate_c}
xcsn11  GN11   AVSS  cparasitic C={gate_c}

.ends spelk_drivers
