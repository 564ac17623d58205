* ------------------------------------------------------------------------------
* dac_power.sp  total power with 0x55 and 0xAA
* ------------------------------------------------------------------------------
.include dac_frame.spice
.include ../build/stim/power.spice

.control
save clk outp outn avdd dvdd vb vavdd#branch vdvdd#branch vvb#branch
tran 1n $&tran_stop

* 32 periods of alternating codes
let avdd_power = -v(avdd) * i(vavdd)
let dvdd_power = -v(dvdd) * i(vdvdd)
let vb_power = -v(vb) * i(vvb)
meas tran avdd_w avg avdd_power from=$&power_from to=$&power_to
meas tran dvdd_w avg dvdd_power from=$&power_from to=$&power_to
meas tran vb_w   avg vb_power   from=$&power_from to=$&power_to
let avdd_mw = avdd_w * 1e3
let dvdd_mw = dvdd_w * 1e3
let vb_mw = vb_w * 1e3
let power_mw = avdd_mw + dvdd_mw + vb_mw
print avdd_mw dvdd_mw vb_mw power_mw
.endc
.end
