* ------------------------------------------------------------------------------
* dac_glitch.sp  127 to 128 glitch of the whole DAC
* ------------------------------------------------------------------------------
.include dac_frame.spice
.include ../build/stim/glitch.spice

.control
save clk outp outn vb xdut.xarray.xs8.vs xdut.xarray.xs4.vs
save xdut.gp0 xdut.gn0 xdut.gp1 xdut.gn1 xdut.gp2 xdut.gn2 xdut.gp3 xdut.gn3
save xdut.gp4 xdut.gn4 xdut.gp5 xdut.gp8 xdut.gn8
save @n.xdut.xarray.xsw_gp0.nsg13_hv_pmos[ids] @n.xdut.xarray.xsw_gn0.nsg13_hv_pmos[ids]
save @n.xdut.xarray.xsw_gp1.nsg13_hv_pmos[ids] @n.xdut.xarray.xsw_gn1.nsg13_hv_pmos[ids]
save @n.xdut.xarray.xsw_gp2.nsg13_hv_pmos[ids] @n.xdut.xarray.xsw_gn2.nsg13_hv_pmos[ids]
save @n.xdut.xarray.xsw_gp3.nsg13_hv_pmos[ids] @n.xdut.xarray.xsw_gn3.nsg13_hv_pmos[ids]
save @n.xdut.xarray.xsw_gp4.nsg13_hv_pmos[ids] @n.xdut.xarray.xsw_gn4.nsg13_hv_pmos[ids]
save @n.xdut.xarray.xsw_gp8.nsg13_hv_pmos[ids] @n.xdut.xarray.xsw_gn8.nsg13_hv_pmos[ids]
save @n.xdut.xarray.xsw_gp5.nsg13_hv_pmos[vth]
save lvb_pin#branch
tran 1n $&tran_stop
let vdiff = v(outp) - v(outn)
let clk = v(clk)
set wr_singlescale
set wr_vecnames
wrdata glitch.dat clk vdiff

* source nodes around the 127 to 128 edge
meas tran vs_therm_pp  pp v(xdut.xarray.xs8.vs) from=$&glitch_from to=$&glitch_to
meas tran vs_binary_pp pp v(xdut.xarray.xs4.vs) from=$&glitch_from to=$&glitch_to
let vs_therm_mv = vs_therm_pp * 1e3
let vs_binary_mv = vs_binary_pp * 1e3
let vs_difference_mv = vs_therm_mv - vs_binary_mv
print vs_therm_mv vs_binary_mv vs_difference_mv

* gate crossings of the six switching slices and the highest crossing level
meas tran cross0 when v(xdut.gp0)=v(xdut.gn0) td=$&glitch_edge
meas tran cross1 when v(xdut.gp1)=v(xdut.gn1) td=$&glitch_edge
meas tran cross2 when v(xdut.gp2)=v(xdut.gn2) td=$&glitch_edge
meas tran cross3 when v(xdut.gp3)=v(xdut.gn3) td=$&glitch_edge
meas tran cross4 when v(xdut.gp4)=v(xdut.gn4) td=$&glitch_edge
meas tran cross8 when v(xdut.gp8)=v(xdut.gn8) td=$&glitch_edge
meas tran level0 find v(xdut.gp0) at=cross0
meas tran level1 find v(xdut.gp1) at=cross1
meas tran level2 find v(xdut.gp2) at=cross2
meas tran level3 find v(xdut.gp3) at=cross3
meas tran level4 find v(xdut.gp4) at=cross4
meas tran level8 find v(xdut.gp8) at=cross8
let cross_level_v = max(max(max(level0, level1), max(level2, level3)), max(level4, level8))

* Half-current level: the gate level at which both switches of a slice carry
* half its current with the source node where one switch holds it. Read on
* the on switch of slice 5, which holds its state across the edge.
let held_from = glitch_from - 9n
meas tran vs_held avg v(xdut.xarray.xs8.vs) from=$&held_from to=$&glitch_from
meas tran vs_on avg v(xdut.xarray.xs4.vs) from=$&held_from to=$&glitch_from
meas tran vth_on avg @n.xdut.xarray.xsw_gp5.nsg13_hv_pmos[vth] from=$&held_from to=$&glitch_from
let half_level_v = (vs_on - abs(vth_on)) * (1 - 1 / sqrt(2))
print cross_level_v half_level_v

* held gate of slice 5, low through the edge
meas tran held_max max v(xdut.gp5) from=$&glitch_from to=$&glitch_to
meas tran held_min min v(xdut.gp5) from=$&glitch_from to=$&glitch_to
let held_gate_mv = max(abs(held_max), abs(held_min)) * 1e3
print held_gate_mv

* Skew of the switch currents. Each slice steers when the difference of its
* two switch currents crosses the middle of its step; the OUTP current alone
* also carries the source-node charge, which both switches share.
let late_from = glitch_to - 2n
let steer0_i = @n.xdut.xarray.xsw_gp0.nsg13_hv_pmos[ids] - @n.xdut.xarray.xsw_gn0.nsg13_hv_pmos[ids]
let steer1_i = @n.xdut.xarray.xsw_gp1.nsg13_hv_pmos[ids] - @n.xdut.xarray.xsw_gn1.nsg13_hv_pmos[ids]
let steer2_i = @n.xdut.xarray.xsw_gp2.nsg13_hv_pmos[ids] - @n.xdut.xarray.xsw_gn2.nsg13_hv_pmos[ids]
let steer3_i = @n.xdut.xarray.xsw_gp3.nsg13_hv_pmos[ids] - @n.xdut.xarray.xsw_gn3.nsg13_hv_pmos[ids]
let steer4_i = @n.xdut.xarray.xsw_gp4.nsg13_hv_pmos[ids] - @n.xdut.xarray.xsw_gn4.nsg13_hv_pmos[ids]
let steer8_i = @n.xdut.xarray.xsw_gp8.nsg13_hv_pmos[ids] - @n.xdut.xarray.xsw_gn8.nsg13_hv_pmos[ids]
meas tran steer0_before avg steer0_i from=$&held_from to=$&glitch_from
meas tran steer1_before avg steer1_i from=$&held_from to=$&glitch_from
meas tran steer2_before avg steer2_i from=$&held_from to=$&glitch_from
meas tran steer3_before avg steer3_i from=$&held_from to=$&glitch_from
meas tran steer4_before avg steer4_i from=$&held_from to=$&glitch_from
meas tran steer8_before avg steer8_i from=$&held_from to=$&glitch_from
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
meas tran steer0 when steer0_i=$&steer0_middle td=$&glitch_edge
meas tran steer1 when steer1_i=$&steer1_middle td=$&glitch_edge
meas tran steer2 when steer2_i=$&steer2_middle td=$&glitch_edge
meas tran steer3 when steer3_i=$&steer3_middle td=$&glitch_edge
meas tran steer4 when steer4_i=$&steer4_middle td=$&glitch_edge
meas tran steer8 when steer8_i=$&steer8_middle td=$&glitch_edge
let steer_first = min(min(min(steer0, steer1), min(steer2, steer3)), min(steer4, steer8))
let steer_last = max(max(max(steer0, steer1), max(steer2, steer3)), max(steer4, steer8))
let slice_skew_ps = (steer_last - steer_first) * 1e12
let binary_mean = (steer0 + steer1 + steer2 + steer3 + steer4) / 5
let therm_lag_ps = (steer8 - binary_mean) * 1e12
print slice_skew_ps therm_lag_ps

* gates of slice 8 settled: the rising gate within 10 % of VB
meas tran vb_v avg v(vb) from=$&held_from to=$&glitch_from
meas tran clk_high max v(clk) from=$&held_from to=$&glitch_from
let clk_half = clk_high / 2
let gate_level = 0.9 * vb_v
meas tran clk_edge when v(clk)=$&clk_half rise=1 td=$&glitch_from
meas tran gate_settled when v(xdut.gn8)=$&gate_level rise=1 td=$&glitch_from
let latch_settle_ns = (gate_settled - clk_edge) * 1e9
print latch_settle_ns

* VB pin at the full-scale step
let vb_idle_from = fullscale_from - 8n
meas tran vb_idle   avg v(vb)          from=$&vb_idle_from to=$&fullscale_from
meas tran vb_high   max v(vb)          from=$&fullscale_from to=$&fullscale_to
meas tran vb_low    min v(vb)          from=$&fullscale_from to=$&fullscale_to
meas tran pin_idle  avg i(lvb_pin)     from=$&vb_idle_from to=$&fullscale_from
meas tran pin_total integ i(lvb_pin)   from=$&fullscale_from to=$&fullscale_to
let vb_excursion_mv = max(vb_high - vb_idle, vb_idle - vb_low) * 1e3
let vb_charge_pc = (pin_total - pin_idle * (fullscale_to - fullscale_from)) * 1e12
print vb_excursion_mv vb_charge_pc
.endc
.end
