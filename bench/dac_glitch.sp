* ------------------------------------------------------------------------------
* dac_glitch.sp  127 to 128 glitch of the whole DAC
* ------------------------------------------------------------------------------
.include dac_frame.spice
.include ../build/stim/glitch.spice

.control
save clk outp outn vb xdut.xarray.xs8.vs xdut.xarray.xs4.vs
save xdut.gp0 xdut.gn0 xdut.gp1 xdut.gn1 xdut.gp2 xdut.gn2 xdut.gp3 xdut.gn3
save xdut.gp4 xdut.gn4 xdut.gp5 xdut.gp8 xdut.gn8 xdut.xdrivers.ck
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

* gates of slice 8 settled: the rising gate within 10 % of VB
meas tran vb_v avg v(vb) from=$&held_from to=$&glitch_from
meas tran clk_high max v(clk) from=$&held_from to=$&glitch_from
let clk_half = clk_high / 2
let gate_level = 0.9 * vb_v
meas tran clk_edge when v(clk)=$&clk_half rise=1 td=$&glitch_from
meas tran gate_settled when v(xdut.gn8)=$&gate_level rise=1 td=$&glitch_from
let latch_settle_ns = (gate_settled - clk_edge) * 1e9
print latch_settle_ns

* Off gates past the switch cut-off, Vov_sw + 0.15 V, timed from the latches'
* own CK: slice 8 turns on and the five binary slices turn off.
let off_level = vs_on - abs(vth_on) + 0.15
let ck_half = clk_high / 2
meas tran ck_rise when v(xdut.xdrivers.ck)=$&ck_half rise=1 td=$&glitch_from
meas tran off0 when v(xdut.gp0)=$&off_level rise=1 td=$&glitch_from
meas tran off1 when v(xdut.gp1)=$&off_level rise=1 td=$&glitch_from
meas tran off2 when v(xdut.gp2)=$&off_level rise=1 td=$&glitch_from
meas tran off3 when v(xdut.gp3)=$&off_level rise=1 td=$&glitch_from
meas tran off4 when v(xdut.gp4)=$&off_level rise=1 td=$&glitch_from
meas tran off8 when v(xdut.gn8)=$&off_level rise=1 td=$&glitch_from
let off_binary = max(max(max(off0, off1), max(off2, off3)), off4)
let off_binary_ns = (off_binary - ck_rise) * 1e9
let off_therm_ns = (off8 - ck_rise) * 1e9
let off_gate_ns = max(off_binary_ns, off_therm_ns)
print off_level off_binary_ns off_therm_ns off_gate_ns

* VB pin at the full-scale step
* The charge is read against the run's last period, whose edge rewrites the
* code of 20 ns before. VB still recharges through the period after each
* update, so a period next to an update is no reference.
let vb_idle_from = fullscale_from - 8n
let steady_from = tran_stop - 22n
let steady_to = tran_stop - 2n
meas tran vb_idle     avg v(vb)          from=$&vb_idle_from to=$&fullscale_from
meas tran vb_high     max v(vb)          from=$&fullscale_from to=$&fullscale_to
meas tran vb_low      min v(vb)          from=$&fullscale_from to=$&fullscale_to
meas tran pin_steady  integ i(lvb_pin)   from=$&steady_from to=$&steady_to
meas tran pin_total   integ i(lvb_pin)   from=$&fullscale_from to=$&fullscale_to
let vb_excursion_mv = max(vb_high - vb_idle, vb_idle - vb_low) * 1e3
let vb_charge_pc = (pin_total - pin_steady) * 1e12
print vb_excursion_mv vb_charge_pc
.endc

.include glitch_steering.spice
.end
