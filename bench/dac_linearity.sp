* ------------------------------------------------------------------------------
* dac_linearity.sp  static transfer over all 256 codes
* ------------------------------------------------------------------------------
.include ../spice/spelk_array.spice

* The switch gates are driven from ideal DC levels (AVSS and VB) in place of
* the latch outputs, so the latch's output stage and its held levels are not
* part of this bench's figures. AVSS returns to the bench's ground through the
* 1 ohm of its pin, the part of the pin model that holds at DC.

* Solve to 1e-6: a branch tolerance of 1e-3 of the 1 mA output is a quarter LSB
.option reltol=1e-6
.param vb_level=1.2

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
vavdd  avdd 0 {vdd}
ravss  0    avss 1
iref   iref 0 10u
rref   iref 0 100meg

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------
xbias  avdd avss iref vbp vbc spelk_bias
xarray avdd avss vbp vbc gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gp8 gp9 gp10 gp11
+ gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 gn9 gn10 gn11 outp outn spelk_array
xload  outp outn avss spelk_load

* ------------------------------------------------------------------------------
* Code decoding of the swept input
* ------------------------------------------------------------------------------
vcode  code 0 0
bgp0  gp0  avss v = {vb_level} * (1 - (floor((v(code) + 0.5) / 1) - 2 * floor((v(code) + 0.5) / 2)))
bgn0  gn0  avss v = {vb_level} - v(gp0, avss)
bgp1  gp1  avss v = {vb_level} * (1 - (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4)))
bgn1  gn1  avss v = {vb_level} - v(gp1, avss)
bgp2  gp2  avss v = {vb_level} * (1 - (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8)))
bgn2  gn2  avss v = {vb_level} - v(gp2, avss)
bgp3  gp3  avss v = {vb_level} * (1 - (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16)))
bgn3  gn3  avss v = {vb_level} - v(gp3, avss)
bgp4  gp4  avss v = {vb_level} * (1 - (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32)))
bgn4  gn4  avss v = {vb_level} - v(gp4, avss)
bgp5  gp5  avss v = {vb_level} * (floor((v(code) + 0.5) / 32) > 0 ? 0 : 1)
bgn5  gn5  avss v = {vb_level} - v(gp5, avss)
bgp6  gp6  avss v = {vb_level} * (floor((v(code) + 0.5) / 32) > 1 ? 0 : 1)
bgn6  gn6  avss v = {vb_level} - v(gp6, avss)
bgp7  gp7  avss v = {vb_level} * (floor((v(code) + 0.5) / 32) > 2 ? 0 : 1)
bgn7  gn7  avss v = {vb_level} - v(gp7, avss)
bgp8  gp8  avss v = {vb_level} * (floor((v(code) + 0.5) / 32) > 3 ? 0 : 1)
bgn8  gn8  avss v = {vb_level} - v(gp8, avss)
bgp9  gp9  avss v = {vb_level} * (floor((v(code) + 0.5) / 32) > 4 ? 0 : 1)
bgn9  gn9  avss v = {vb_level} - v(gp9, avss)
bgp10 gp10 avss v = {vb_level} * (floor((v(code) + 0.5) / 32) > 5 ? 0 : 1)
bgn10 gn10 avss v = {vb_level} - v(gp10, avss)
bgp11 gp11 avss v = {vb_level} * (floor((v(code) + 0.5) / 32) > 6 ? 0 : 1)
bgn11 gn11 avss v = {vb_level} - v(gp11, avss)

.control
dc vcode 0 255 1
let vdiff = v(outp) - v(outn)
let code = v(code)
set wr_singlescale
set wr_vecnames
wrdata linearity.dat code vdiff
.endc
.end
