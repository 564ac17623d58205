* ------------------------------------------------------------------------------
* dac_glitch_short.sp  127 to 128 glitch of a mismatch sample
* ------------------------------------------------------------------------------
.include dac_frame.spice
.include ../build/stim/glitch_short.spice

.control
save clk outp outn
tran 1n $&tran_stop
let vdiff = v(outp) - v(outn)
let clk = v(clk)
set wr_singlescale
set wr_vecnames
wrdata glitch_short.dat clk vdiff
.endc

.include glitch_steering.spice
.end
