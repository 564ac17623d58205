* ------------------------------------------------------------------------------
* dac_settling.sp  full-scale settling of the whole DAC
* ------------------------------------------------------------------------------
.include dac_frame.spice
.include ../build/stim/settling.spice

.control
save clk outp outn
tran 1n $&tran_stop
let vdiff = v(outp) - v(outn)
let clk = v(clk)
set wr_singlescale
set wr_vecnames
wrdata settling.dat clk vdiff
.endc
.end
