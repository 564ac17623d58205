* ------------------------------------------------------------------------------
* glitch_steering.spice  steering times of the switching slices
* ------------------------------------------------------------------------------
* Included at the end of a glitch deck, so that its control section runs after
* the deck's transient. Each slice steers when the difference of its two
* switch currents crosses the middle of its step; the OUTP current alone also
* carries the source-node charge, which both switches share.
.save @n.xdut.xarray.xsw_gp0.nsg13_hv_pmos[ids] @n.xdut.xarray.xsw_gn0.nsg13_hv_pmos[ids]
.save @n.xdut.xarray.xsw_gp1.nsg13_hv_pmos[ids] @n.xdut.xarray.xsw_gn1.nsg13_hv_pmos[ids]
.save @n.xdut.xarray.xsw_gp2.nsg13_hv_pmos[ids] @n.xdut.xarray.xsw_gn2.nsg13_hv_pmos[ids]
.save @n.xdut.xarray.xsw_gp3.nsg13_hv_pmos[ids] @n.xdut.xarray.xsw_gn3.nsg13_hv_pmos[ids]
.save @n.xdut.xarray.xsw_gp4.nsg13_hv_pmos[ids] @n.xdut.xarray.xsw_gn4.nsg13_hv_pmos[ids]
.save @n.xdut.xarray.xsw_gp8.nsg13_hv_pmos[ids] @n.xdut.xarray.xsw_gn8.nsg13_hv_pmos[ids]

.control
let steer_from = glitch_from - 9n
let late_from = glitch_to - 2n
let steer0_i = @n.xdut.xarray.xsw_gp0.nsg13_hv_pmos[ids] - @n.xdut.xarray.xsw_gn0.nsg13_hv_pmos[ids]
let steer1_i = @n.xdut.xarray.xsw_gp1.nsg13_hv_pmos[ids] - @n.xdut.xarray.xsw_gn1.nsg13_hv_pmos[ids]
let steer2_i = @n.xdut.xarray.xsw_gp2.nsg13_hv_pmos[ids] - @n.xdut.xarray.xsw_gn2.nsg13_hv_pmos[ids]
let steer3_i = @n.xdut.xarray.xsw_gp3.nsg13_hv_pmos[ids] - @n.xdut.xarray.xsw_gn3.nsg13_hv_pmos[ids]
let steer4_i = @n.xdut.xarray.xsw_gp4.nsg13_hv_pmos[ids] - @n.xdut.xarray.xsw_gn4.nsg13_hv_pmos[ids]
let steer8_i = @n.xdut.xarray.xsw_gp8.nsg13_hv_pmos[ids] - @n.xdut.xarray.xsw_gn8.nsg13_hv_pmos[ids]

* levels before and after the edge
meas tran steer0_before avg steer0_i from=$&steer_from to=$&glitch_from
meas tran steer1_before avg steer1_i from=$&steer_from to=$&glitch_from
meas tran steer2_before avg steer2_i from=$&steer_from to=$&glitch_from
meas tran steer3_before avg steer3_i from=$&steer_from to=$&glitch_from
meas tran steer4_before avg steer4_i from=$&steer_from to=$&glitch_from
meas tran steer8_before avg steer8_i from=$&steer_from to=$&glitch_from
meas tran steer0_after avg steer0_i from=$&late_from to=$&glitch_to
meas tran steer1_after avg steer1_i from=$&late_from to=$&glitch_to
meas tran steer2_after avg steer2_i from=$&late_from to=$&glitch_to
meas tran steer3_after avg steer3_i from=$&late_from to=$&glitch_to
meas tran steer4_after avg steer4_i from=$&late_from to=$&glitch_to
meas tran steer8_after avg steer8_i from=$&late_from to=$&glitch_to
let steer0_middle = (steer0_before + steer0_after) / 2
let steer1_middle = (steer1_before + steer1_after) / 2
let steer2_middle = (steer2_before + steer2_after) / 2
let steer3_middle = (steer3_before + steer3_after) / 2
let steer4_middle = (steer4_before + steer4_after) / 2
let steer8_middle = (steer8_before + steer8_after) / 2

* crossings of the middle
meas tran steer0 when steer0_i=$&steer0_middle td=$&glitch_edge
meas tran steer1 when steer1_i=$&steer1_middle td=$&glitch_edge
meas tran steer2 when steer2_i=$&steer2_middle td=$&glitch_edge
meas tran steer3 when steer3_i=$&steer3_middle td=$&glitch_edge
meas tran steer4 when steer4_i=$&steer4_middle td=$&glitch_edge
meas tran steer8 when steer8_i=$&steer8_middle td=$&glitch_edge

* Spread of all six, and the lag of the thermometer slice behind the binary
* slices weighted by their currents, which sets the sign of the 1-LSB step's
* offset
let steer_first = min(min(min(steer0, steer1), min(steer2, steer3)), min(steer4, steer8))
let steer_last = max(max(max(steer0, steer1), max(steer2, steer3)), max(steer4, steer8))
let slice_skew_ps = (steer_last - steer_first) * 1e12
let binary_mean = (steer0 + 2 * steer1 + 4 * steer2 + 8 * steer3 + 16 * steer4) / 31
let therm_lag_ps = (steer8 - binary_mean) * 1e12
print slice_skew_ps therm_lag_ps
.endc
