* ------------------------------------------------------------------------------
* dac_carries.sp  glitch of every major carry, both ways
* ------------------------------------------------------------------------------
.include dac_frame.spice
.include ../build/stim/carries.spice

.control
save clk outp outn
save @n.xdut.xarray.xsw_gp0.nsg13_hv_pmos[ids] @n.xdut.xarray.xsw_gn0.nsg13_hv_pmos[ids]
save @n.xdut.xarray.xsw_gp1.nsg13_hv_pmos[ids] @n.xdut.xarray.xsw_gn1.nsg13_hv_pmos[ids]
save @n.xdut.xarray.xsw_gp2.nsg13_hv_pmos[ids] @n.xdut.xarray.xsw_gn2.nsg13_hv_pmos[ids]
save @n.xdut.xarray.xsw_gp3.nsg13_hv_pmos[ids] @n.xdut.xarray.xsw_gn3.nsg13_hv_pmos[ids]
save @n.xdut.xarray.xsw_gp4.nsg13_hv_pmos[ids] @n.xdut.xarray.xsw_gn4.nsg13_hv_pmos[ids]
save @n.xdut.xarray.xsw_gp5.nsg13_hv_pmos[ids] @n.xdut.xarray.xsw_gn5.nsg13_hv_pmos[ids]
save @n.xdut.xarray.xsw_gp6.nsg13_hv_pmos[ids] @n.xdut.xarray.xsw_gn6.nsg13_hv_pmos[ids]
save @n.xdut.xarray.xsw_gp7.nsg13_hv_pmos[ids] @n.xdut.xarray.xsw_gn7.nsg13_hv_pmos[ids]
save @n.xdut.xarray.xsw_gp8.nsg13_hv_pmos[ids] @n.xdut.xarray.xsw_gn8.nsg13_hv_pmos[ids]
save @n.xdut.xarray.xsw_gp9.nsg13_hv_pmos[ids] @n.xdut.xarray.xsw_gn9.nsg13_hv_pmos[ids]
save @n.xdut.xarray.xsw_gp10.nsg13_hv_pmos[ids] @n.xdut.xarray.xsw_gn10.nsg13_hv_pmos[ids]
save @n.xdut.xarray.xsw_gp11.nsg13_hv_pmos[ids] @n.xdut.xarray.xsw_gn11.nsg13_hv_pmos[ids]
tran 1n $&tran_stop
let vdiff = v(outp) - v(outn)
let clk = v(clk)
set wr_singlescale
set wr_vecnames
wrdata carries.dat clk vdiff

* steering current of each slice, for the skew of each carry
let slice0 = @n.xdut.xarray.xsw_gp0.nsg13_hv_pmos[ids] - @n.xdut.xarray.xsw_gn0.nsg13_hv_pmos[ids]
let slice1 = @n.xdut.xarray.xsw_gp1.nsg13_hv_pmos[ids] - @n.xdut.xarray.xsw_gn1.nsg13_hv_pmos[ids]
let slice2 = @n.xdut.xarray.xsw_gp2.nsg13_hv_pmos[ids] - @n.xdut.xarray.xsw_gn2.nsg13_hv_pmos[ids]
let slice3 = @n.xdut.xarray.xsw_gp3.nsg13_hv_pmos[ids] - @n.xdut.xarray.xsw_gn3.nsg13_hv_pmos[ids]
let slice4 = @n.xdut.xarray.xsw_gp4.nsg13_hv_pmos[ids] - @n.xdut.xarray.xsw_gn4.nsg13_hv_pmos[ids]
let slice5 = @n.xdut.xarray.xsw_gp5.nsg13_hv_pmos[ids] - @n.xdut.xarray.xsw_gn5.nsg13_hv_pmos[ids]
let slice6 = @n.xdut.xarray.xsw_gp6.nsg13_hv_pmos[ids] - @n.xdut.xarray.xsw_gn6.nsg13_hv_pmos[ids]
let slice7 = @n.xdut.xarray.xsw_gp7.nsg13_hv_pmos[ids] - @n.xdut.xarray.xsw_gn7.nsg13_hv_pmos[ids]
let slice8 = @n.xdut.xarray.xsw_gp8.nsg13_hv_pmos[ids] - @n.xdut.xarray.xsw_gn8.nsg13_hv_pmos[ids]
let slice9 = @n.xdut.xarray.xsw_gp9.nsg13_hv_pmos[ids] - @n.xdut.xarray.xsw_gn9.nsg13_hv_pmos[ids]
let slice10 = @n.xdut.xarray.xsw_gp10.nsg13_hv_pmos[ids] - @n.xdut.xarray.xsw_gn10.nsg13_hv_pmos[ids]
let slice11 = @n.xdut.xarray.xsw_gp11.nsg13_hv_pmos[ids] - @n.xdut.xarray.xsw_gn11.nsg13_hv_pmos[ids]
wrdata carries_currents.dat slice0 slice1 slice2 slice3 slice4 slice5 slice6 slice7 slice8 slice9 slice10 slice11
.endc
.end
