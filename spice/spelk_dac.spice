* ------------------------------------------------------------------------------
* spelk_dac.spice  Spelk 8-bit current-steering DAC, whole IP
* ------------------------------------------------------------------------------
.subckt spelk_dac AVDD AVSS DVDD DVSS VB IREF CLK RST_N
+ DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 OUTP OUTN

* ------------------------------------------------------------------------------
* Logic and drivers
* ------------------------------------------------------------------------------
xdecoder  DVDD DVSS CLK RST_N DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11
+ SELN0 SELN1 SELN2 SELN3 SELN4 SELN5 SELN6 SELN7 SELN8 SELN9 SELN10
+ SELN11 spelk_decoder

xdrivers  DVDD DVSS VB AVSS CLK
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11
+ SELN0 SELN1 SELN2 SELN3 SELN4 SELN5 SELN6 SELN7 SELN8 SELN9 SELN10
+ SELN11
+ GP0 GP1 GP2 GP3 GP4 GP5 GP6 GP7 GP8 GP9 GP10 GP11
+ GN0 GN1 GN2 GN3 GN4 GN5 GN6 GN7 GN8 GN9 GN10 GN11 spelk_drivers

* ------------------------------------------------------------------------------
* Current path
* ------------------------------------------------------------------------------
xbias     AVDD AVSS IREF VBP VBC spelk_bias

xarray    AVDD VBP VBC
+ GP0 GP1 GP2 GP3 GP4 GP5 GP6 GP7 GP8 GP9 GP10 GP11
+ GN0 GN1 GN2 GN3 GN4 GN5 GN6 GN7 GN8 GN9 GN10 GN11 OUTP OUTN spelk_array

xload     OUTP OUTN AVSS spelk_load

* ------------------------------------------------------------------------------
* VB decoupling
* ------------------------------------------------------------------------------
xvbdecap  VB AVSS spelk_vbdecap

* output routing to the pins
xwire_outp OUTP AVSS cparasitic C=100f
xwire_outn OUTN AVSS cparasitic C=100f
.ends spelk_dac
