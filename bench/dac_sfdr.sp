* ------------------------------------------------------------------------------
* dac_sfdr.sp  SFDR at 1.171875 MHz of the whole DAC
* ------------------------------------------------------------------------------
.include dac_frame.spice
* time step at CK edges, pin models
.option reltol=1e-4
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
