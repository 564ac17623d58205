* ------------------------------------------------------------------------------
* spelk_dac.spice  Spelk 8-bit current-steering DAC, whole IP
* ------------------------------------------------------------------------------
.subckt spelk_dac AVDD AVSS DVDD DVSS VB IREF CLK RST_N
+ DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 OUTP OUTN

* ------------------------------------------------------------------------------
* Grounds
* ------------------------------------------------------------------------------
* The p-substrate is AVSS. DVSS is tied to it at one point, a TopMetal1 strap
* of about ten squares between the two ground pads (0.2 ohm), and the NMOS of
* the DVDD domain (decoder kit cells, clock buffer, master latches) sit in the
* substrate without isolated p-wells. The kit cells tap the substrate to their
* own VSS rail, so DVSS reaches AVSS through every tap in any case, and LVS of
* the drawn latch column sees one ground only with the tie in the schematic.
* Isolated p-wells would need an n-isolation ring and its two junctions
* around the decoder and around each master latch of the column; the tie keeps
* the column a plain row of wells and gives the clock edges one ground.
xground_tie DVSS AVSS Rparasitic R=0.2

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

xarray    AVDD AVSS VBP VBC
+ GP0 GP1 GP2 GP3 GP4 GP5 GP6 GP7 GP8 GP9 GP10 GP11
+ GN0 GN1 GN2 GN3 GN4 GN5 GN6 GN7 GN8 GN9 GN10 GN11 OUTP OUTN spelk_array

xload     OUTP OUTN AVSS spelk_load

* ------------------------------------------------------------------------------
* Decoupling
* ------------------------------------------------------------------------------
* Each cell is a MOS capacitor behind a silicided poly resistor (rsil) near
* sqrt(L / C) of its pin loop (the pin and the two ground pins in parallel,
* 1.5 nH), so that the loops keep a Q of 0.8 to 1.2 and cannot ring. Figures
* are from AC runs of the cells alone at the corners' supplies.
*
*   cell             device        C (pF)       series R (ohm)  gate area    drawn
*   spelk_avdddecap  sg13_hv_nmos  31.1 to 33.5  6.7 to 7.1      7200 um2     0.010 mm2
*   spelk_dvdddecap  sg13_lv_nmos  176 to 189    0.97 to 1.05    14400 um2    0.020 mm2
*   spelk_vbdecap    sg13_hv_nmos  143 to 156    1.9 to 2.1      35200 um2    0.048 mm2
*
xavdddecap AVDD AVSS spelk_avdddecap
xdvdddecap DVDD AVSS spelk_dvdddecap
xvbdecap   VB   AVSS spelk_vbdecap

* output routing to the pins
xwire_outp OUTP AVSS cparasitic C=100f
xwire_outn OUTN AVSS cparasitic C=100f
.ends spelk_dac
