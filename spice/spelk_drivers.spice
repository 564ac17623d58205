* ------------------------------------------------------------------------------
* spelk_drivers.spice  clock buffer and the twelve latch drivers
* ------------------------------------------------------------------------------

.subckt spelk_drivers DVDD DVSS VB AVSS CLK SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10
+ SEL11 SELN0 SELN1 SELN2 SELN3 SELN4 SELN5 SELN6 SELN7 SELN8 SELN9 SELN10 SELN11 GP0 GP1 GP2 GP3
+ GP4 GP5 GP6 GP7 GP8 GP9 GP10 GP11 GN0 GN1 GN2 GN3 GN4 GN5 GN6 GN7 GN8 GN9 GN10 GN11

* ------------------------------------------------------------------------------
* Clock buffer
* ------------------------------------------------------------------------------
xck1  CKI  CLK  DVDD DVSS sg13g2_buf_4
xck2  CK   CKI  DVDD DVSS sg13g2_buf_16
xcw   CK   DVSS cparasitic C=50f

* ------------------------------------------------------------------------------
* Latch drivers
* ------------------------------------------------------------------------------

* binary
xl0   DVDD DVSS VB AVSS CK SEL0  SELN0  GP0  GN0  spelk_latch k=1
xl1   DVDD DVSS VB AVSS CK SEL1  SELN1  GP1  GN1  spelk_latch k=2
xl2   DVDD DVSS VB AVSS CK SEL2  SELN2  GP2  GN2  spelk_latch k=4
xl3   DVDD DVSS VB AVSS CK SEL3  SELN3  GP3  GN3  spelk_latch k=8
xl4   DVDD DVSS VB AVSS CK SEL4  SELN4  GP4  GN4  spelk_latch k=16

* thermometer
xl5   DVDD DVSS VB AVSS CK SEL5  SELN5  GP5  GN5  spelk_latch k=32
xl6   DVDD DVSS VB AVSS CK SEL6  SELN6  GP6  GN6  spelk_latch k=32
xl7   DVDD DVSS VB AVSS CK SEL7  SELN7  GP7  GN7  spelk_latch k=32
xl8   DVDD DVSS VB AVSS CK SEL8  SELN8  GP8  GN8  spelk_latch k=32
xl9   DVDD DVSS VB AVSS CK SEL9  SELN9  GP9  GN9  spelk_latch k=32
xl10  DVDD DVSS VB AVSS CK SEL10 SELN10 GP10 GN10 spelk_latch k=32
xl11  DVDD DVSS VB AVSS CK SEL11 SELN11 GP11 GN11 spelk_latch k=32

.ends spelk_drivers
