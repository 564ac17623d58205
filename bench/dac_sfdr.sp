* ------------------------------------------------------------------------------
* dac_sfdr.sp  SFDR at 1.171875 MHz of the whole DAC
* ------------------------------------------------------------------------------
.include dac_frame.spice
.include ../build/stim/sfdr.spice

.control
save clk outp outn
tran 1n $&tran_stop
let vdiff = v(outp) - v(outn)
let clk = v(clk)
set wr_singlescale
set wr_vecnames
wrdata sfdr.dat clk vdiff
.endc
.end
