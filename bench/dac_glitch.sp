* ------------------------------------------------------------------------------
* dac_glitch.sp  127 to 128 glitch of the whole DAC
* ------------------------------------------------------------------------------
.include dac_frame.spice
.include ../build/stim/glitch.spice

.control
save clk outp outn xdut.xarray.xs8.vs xdut.xarray.xs4.vs xdut.gp0 xdut.gn0 xdut.gp1 xdut.gn1
save xdut.gp2 xdut.gn2 xdut.gp3 xdut.gn3 xdut.gp4 xdut.gn4 xdut.gp8 xdut.gn8
save vb xdut.xdrivers.xl5.pb xdut.xdrivers.xl8.qb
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

* gate crossings of the six switching slices
meas tran cross0 when v(xdut.gp0)=v(xdut.gn0) td=$&glitch_edge
meas tran cross1 when v(xdut.gp1)=v(xdut.gn1) td=$&glitch_edge
meas tran cross2 when v(xdut.gp2)=v(xdut.gn2) td=$&glitch_edge
meas tran cross3 when v(xdut.gp3)=v(xdut.gn3) td=$&glitch_edge
meas tran cross4 when v(xdut.gp4)=v(xdut.gn4) td=$&glitch_edge
meas tran cross8 when v(xdut.gp8)=v(xdut.gn8) td=$&glitch_edge
let cross_first = min(min(min(cross0, cross1), min(cross2, cross3)), min(cross4, cross8))
let cross_last = max(max(max(cross0, cross1), max(cross2, cross3)), max(cross4, cross8))
let slice_skew_ps = (cross_last - cross_first) * 1e12
print vs_therm_mv vs_binary_mv slice_skew_ps

* keeper reference and VB latch of the thermometer slices
let held_from = glitch_from - 9n
meas tran pb_v avg v(xdut.xdrivers.xl5.pb) from=$&held_from to=$&glitch_from
meas tran vb_v avg v(vb) from=$&held_from to=$&glitch_from
meas tran clk_high max v(clk) from=$&held_from to=$&glitch_from
let clk_half = clk_high / 2
let qb_level = 0.9 * vb_v
meas tran clk_edge when v(clk)=$&clk_half rise=1 td=$&glitch_from
meas tran qb_settled when v(xdut.xdrivers.xl8.qb)=$&qb_level rise=1 td=$&glitch_from
let latch_settle_ns = (qb_settled - clk_edge) * 1e9
print pb_v latch_settle_ns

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
