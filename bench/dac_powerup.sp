* ------------------------------------------------------------------------------
* dac_powerup.sp  code 128 after power-up in both supply orders
* ------------------------------------------------------------------------------
.include dac_harness.spice

* ------------------------------------------------------------------------------
* Ramped supplies and reference
* ------------------------------------------------------------------------------
* Each group ramps over 10 ns. The second group starts 5 ns after the first
* ends, and the control section swaps the groups for the second order.
.param vb_level=1.2
.param ramp=10n avdd_on=1n digital_on=16n

vavdd   avdd          0  pwl(0 0 {avdd_on} 0 {avdd_on + ramp} {vdd})
vdvdd   dvdd          0  pwl(0 0 {digital_on} 0 {digital_on + ramp} {dvdd})
vvb     vb_source     0  pwl(0 0 {digital_on} 0 {digital_on + ramp} {vb_level})
iref    iref          0  pwl(0 0 {avdd_on} 0 {avdd_on + ramp} 10u)
rref    iref          0  100meg

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------
* The driving chip is powered throughout, CLK runs at 50 MHz from the start,
* RST_N stays low and DIN stays at 0, so only the reset can give code 128.
vbench  bench_supply  0  {dvdd}
vclk    clk_source    0  pulse(0 {dvdd} 10n 100p 100p 9.9n 20n)
rclk    clk_source    clk_drive  50
rrst    rst_drive     0  50
rdin0   din_drive0    0  50
rdin1   din_drive1    0  50
rdin2   din_drive2    0  50
rdin3   din_drive3    0  50
rdin4   din_drive4    0  50
rdin5   din_drive5    0  50
rdin6   din_drive6    0  50
rdin7   din_drive7    0  50

* Supplies settle at 26 ns, and the output is read two clock cycles later
.csparam read_at = {max(avdd_on, digital_on) + ramp + 40n}

.control
save outp outn xdut.vbp
save xdut.gp0 xdut.gn0 xdut.gp1 xdut.gn1 xdut.gp2 xdut.gn2 xdut.gp3 xdut.gn3
save xdut.gp4 xdut.gn4 xdut.gp5 xdut.gn5 xdut.gp6 xdut.gn6 xdut.gp7 xdut.gn7
save xdut.gp8 xdut.gn8 xdut.gp9 xdut.gn9 xdut.gp10 xdut.gn10 xdut.gp11 xdut.gn11

* AVDD first, then DVDD and VB
tran 1n 67n
let vdiff = v(outp) - v(outn)
let gate_code = 1 * (v(xdut.gn0) gt v(xdut.gp0)) + 2 * (v(xdut.gn1) gt v(xdut.gp1)) + 4 * (v(xdut.gn2) gt v(xdut.gp2)) + 8 * (v(xdut.gn3) gt v(xdut.gp3))
let gate_code = gate_code + 16 * (v(xdut.gn4) gt v(xdut.gp4)) + 32 * (v(xdut.gn5) gt v(xdut.gp5)) + 32 * (v(xdut.gn6) gt v(xdut.gp6)) + 32 * (v(xdut.gn7) gt v(xdut.gp7))
let gate_code = gate_code + 32 * (v(xdut.gn8) gt v(xdut.gp8)) + 32 * (v(xdut.gn9) gt v(xdut.gp9)) + 32 * (v(xdut.gn10) gt v(xdut.gp10)) + 32 * (v(xdut.gn11) gt v(xdut.gp11))
meas tran vdiff_avdd_first find vdiff at=$&read_at
meas tran gates_avdd_first find gate_code at=$&read_at
meas tran vbp_avdd_first find v(xdut.vbp) at=$&read_at
set vdiff_first = $&vdiff_avdd_first
set gates_first = $&gates_avdd_first
set vbp_first = $&vbp_avdd_first

* DVDD and VB first, then AVDD
alterparam avdd_on = 16n
alterparam digital_on = 1n
reset
tran 1n 67n
let vdiff = v(outp) - v(outn)
let gate_code = 1 * (v(xdut.gn0) gt v(xdut.gp0)) + 2 * (v(xdut.gn1) gt v(xdut.gp1)) + 4 * (v(xdut.gn2) gt v(xdut.gp2)) + 8 * (v(xdut.gn3) gt v(xdut.gp3))
let gate_code = gate_code + 16 * (v(xdut.gn4) gt v(xdut.gp4)) + 32 * (v(xdut.gn5) gt v(xdut.gp5)) + 32 * (v(xdut.gn6) gt v(xdut.gp6)) + 32 * (v(xdut.gn7) gt v(xdut.gp7))
let gate_code = gate_code + 32 * (v(xdut.gn8) gt v(xdut.gp8)) + 32 * (v(xdut.gn9) gt v(xdut.gp9)) + 32 * (v(xdut.gn10) gt v(xdut.gp10)) + 32 * (v(xdut.gn11) gt v(xdut.gp11))
meas tran vdiff_avdd_last find vdiff at=$&read_at
meas tran gates_avdd_last find gate_code at=$&read_at
meas tran vbp_avdd_last find v(xdut.vbp) at=$&read_at

* Code 128 sits half an LSB above the midpoint. The gates give the code that
* the switches steer, whatever the bias has reached.
let lsb = 3.92m
let error_avdd_first = abs($vdiff_first / lsb - 0.5)
let error_avdd_last = abs(vdiff_avdd_last / lsb - 0.5)
let powerup_error_lsb = max(error_avdd_first, error_avdd_last)
let powerup_code_avdd_first = floor($vdiff_first / lsb + 128)
let powerup_code_avdd_last = floor(vdiff_avdd_last / lsb + 128)
let powerup_gate_code_avdd_first = $gates_first
let powerup_gate_code_avdd_last = gates_avdd_last
let powerup_vbp_avdd_first = $vbp_first
let powerup_vbp_avdd_last = vbp_avdd_last
print powerup_error_lsb powerup_code_avdd_first powerup_code_avdd_last
let powerup_gate_error = max(abs(powerup_gate_code_avdd_first - 128), abs(powerup_gate_code_avdd_last - 128))
print powerup_gate_code_avdd_first powerup_gate_code_avdd_last powerup_gate_error
print powerup_vbp_avdd_first powerup_vbp_avdd_last
.endc
.end
