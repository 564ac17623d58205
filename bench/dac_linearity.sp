* ------------------------------------------------------------------------------
* dac_linearity.sp  static transfer over all 256 codes
* ------------------------------------------------------------------------------
.include ../spice/spelk_array.spice

* The switch gates are driven from ideal DC levels (AVSS and VB) in place of
* the latch outputs, so the latch's output stage and its held levels are not
* part of this bench's figures.

* Solve to 1e-6: a branch tolerance of 1e-3 of the 1 mA output is a quarter LSB
.option reltol=1e-6
.param vb_level=1.2

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
vavdd  avdd 0 {vdd}
iref   iref 0 10u
rref   iref 0 100meg

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------
xbias  avdd 0 iref vbp vbc spelk_bias
xarray avdd vbp vbc gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gp8 gp9 gp10 gp11
+ gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 gn9 gn10 gn11 outp outn spelk_array
xload  outp outn 0 spelk_load

* ------------------------------------------------------------------------------
* Code decoding of the swept input
* ------------------------------------------------------------------------------
vcode  code 0 0
bgp0  gp0  0 v = {vb_level} * (1 - (floor((v(code) + 0.5) / 1) - 2 * floor((v(code) + 0.5) / 2)))
bgn0  gn0  0 v = {vb_level} - v(gp0)
bgp1  gp1  0 v = {vb_level} * (1 - (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4)))
bgn1  gn1  0 v = {vb_level} - v(gp1)
bgp2  gp2  0 v = {vb_level} * (1 - (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8)))
bgn2  gn2  0 v = {vb_level} - v(gp2)
bgp3  gp3  0 v = {vb_level} * (1 - (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16)))
bgn3  gn3  0 v = {vb_level} - v(gp3)
bgp4  gp4  0 v = {vb_level} * (1 - (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32)))
bgn4  gn4  0 v = {vb_level} - v(gp4)
bgp5  gp5  0 v = {vb_level} * (floor((v(code) + 0.5) / 32) > 0 ? 0 : 1)
bgn5  gn5  0 v = {vb_level} - v(gp5)
bgp6  gp6  0 v = {vb_level} * (floor((v(code) + 0.5) / 32) > 1 ? 0 : 1)
bgn6  gn6  0 v = {vb_level} - v(gp6)
bgp7  gp7  0 v = {vb_level} * (floor((v(code) + 0.5) / 32) > 2 ? 0 : 1)
bgn7  gn7  0 v = {vb_level} - v(gp7)
bgp8  gp8  0 v = {vb_level} * (floor((v(code) + 0.5) / 32) > 3 ? 0 : 1)
bgn8  gn8  0 v = {vb_level} - v(gp8)
bgp9  gp9  0 v = {vb_level} * (floor((v(code) + 0.5) / 32) > 4 ? 0 : 1)
bgn9  gn9  0 v = {vb_level} - v(gp9)
bgp10 gp10 0 v = {vb_level} * (floor((v(code) + 0.5) / 32) > 5 ? 0 : 1)
bgn10 gn10 0 v = {vb_level} - v(gp10)
bgp11 gp11 0 v = {vb_level} * (floor((v(code) + 0.5) / 32) > 6 ? 0 : 1)
bgn11 gn11 0 v = {vb_level} - v(gp11)

.control
dc vcode 0 255 1
let vdiff = v(outp) - v(outn)
let code = v(code)
set wr_singlescale
set wr_vecnames
wrdata linearity.dat code vdiff
.endc
.end
