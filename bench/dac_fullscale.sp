* ------------------------------------------------------------------------------
* dac_fullscale.sp  full-scale current of bias, array and load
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
+ gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 gn9 gn10 gn11 outp_array outn_array spelk_array
vmeterp outp_array outp 0
vmetern outn_array outn 0
xload  outp outn 0 spelk_load

* gates, code 255 first
vgp0  gp0  0 0
vgp1  gp1  0 0
vgp2  gp2  0 0
vgp3  gp3  0 0
vgp4  gp4  0 0
vgp5  gp5  0 0
vgp6  gp6  0 0
vgp7  gp7  0 0
vgp8  gp8  0 0
vgp9  gp9  0 0
vgp10 gp10 0 0
vgp11 gp11 0 0
vgn0  gn0  0 {vb_level}
vgn1  gn1  0 {vb_level}
vgn2  gn2  0 {vb_level}
vgn3  gn3  0 {vb_level}
vgn4  gn4  0 {vb_level}
vgn5  gn5  0 {vb_level}
vgn6  gn6  0 {vb_level}
vgn7  gn7  0 {vb_level}
vgn8  gn8  0 {vb_level}
vgn9  gn9  0 {vb_level}
vgn10 gn10 0 {vb_level}
vgn11 gn11 0 {vb_level}

.control
op
let full_scale_ma = i(vmeterp) * 1e3
let full_scale_leak_ua = i(vmetern) * 1e6
let bias_ua = -i(vavdd) * 1e6 - (i(vmeterp) + i(vmetern)) * 1e6
let outp_top_v = v(outp)
print full_scale_ma full_scale_leak_ua bias_ua outp_top_v
.endc
.end
