* ------------------------------------------------------------------------------
* dac_function.sp  34 settled codes of the whole DAC
* ------------------------------------------------------------------------------
.include dac_frame.spice
.include ../build/stim/function.spice

* DVDD taps for the race timing
rtap_top    dvdd      dvdd_half  5meg
rtap_middle dvdd_half dvdd_tenth 4meg
rtap_bottom dvdd_tenth 0         1meg

.control
save clk outp outn dvdd_half dvdd_tenth
save xdut.xdrivers.ck0 xdut.xdrivers.xl0.m xdut.xdrivers.ck8 xdut.xdrivers.xl8.m
tran 1n $&tran_stop
let vdiff = v(outp) - v(outn)
let clk = v(clk)
set wr_singlescale
set wr_vecnames
wrdata function.dat clk vdiff

* race in slices 0 and 8: the master output moves after the write tail closes
meas tran close0 when v(xdut.xdrivers.ck0)=v(dvdd_tenth) fall=1 td=$&race0_from
meas tran move0 when v(xdut.xdrivers.xl0.m)=v(dvdd_half) cross=1 td=$&race0_from
meas tran close8 when v(xdut.xdrivers.ck8)=v(dvdd_tenth) fall=1 td=$&race8_from
meas tran move8 when v(xdut.xdrivers.xl8.m)=v(dvdd_half) cross=1 td=$&race8_from
let race_margin_ps = min(move0 - close0, move8 - close8) * 1e12
print race_margin_ps
.endc
.end
