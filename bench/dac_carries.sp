* ------------------------------------------------------------------------------
* dac_carries.sp  glitch of every major carry, both ways
* ------------------------------------------------------------------------------
.include dac_frame.spice
.include ../build/stim/carries.spice

.control
save clk outp outn
tran 1n $&tran_stop
let vdiff = v(outp) - v(outn)
let clk = v(clk)
set wr_singlescale
set wr_vecnames
wrdata carries.dat clk vdiff
.endc
.end
