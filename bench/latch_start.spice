* ------------------------------------------------------------------------------
* latch_start.spice  initial state of the twelve latches
* ------------------------------------------------------------------------------
* Each latch starts in the state of SEL = 0 (GP high, GN low), so no pair
* powers up balanced. The first rising CLK edge writes the decoder's reset code.
.param latch_high={vb_level}
.ic v(xdut.xdrivers.xl0.x)=0 v(xdut.xdrivers.xl0.xb)={dvdd} v(xdut.xdrivers.xl0.m)=0 v(xdut.xdrivers.xl0.mb)={dvdd} v(xdut.xdrivers.gpl0)={latch_high} v(xdut.xdrivers.gnl0)=0 v(xdut.gp0)={latch_high} v(xdut.gn0)=0
.ic v(xdut.xdrivers.xl1.x)=0 v(xdut.xdrivers.xl1.xb)={dvdd} v(xdut.xdrivers.xl1.m)=0 v(xdut.xdrivers.xl1.mb)={dvdd} v(xdut.xdrivers.gpl1)={latch_high} v(xdut.xdrivers.gnl1)=0 v(xdut.gp1)={latch_high} v(xdut.gn1)=0
.ic v(xdut.xdrivers.xl2.x)=0 v(xdut.xdrivers.xl2.xb)={dvdd} v(xdut.xdrivers.xl2.m)=0 v(xdut.xdrivers.xl2.mb)={dvdd} v(xdut.xdrivers.gpl2)={latch_high} v(xdut.xdrivers.gnl2)=0 v(xdut.gp2)={latch_high} v(xdut.gn2)=0
.ic v(xdut.xdrivers.xl3.x)=0 v(xdut.xdrivers.xl3.xb)={dvdd} v(xdut.xdrivers.xl3.m)=0 v(xdut.xdrivers.xl3.mb)={dvdd} v(xdut.xdrivers.gpl3)={latch_high} v(xdut.xdrivers.gnl3)=0 v(xdut.gp3)={latch_high} v(xdut.gn3)=0
.ic v(xdut.xdrivers.xl4.x)=0 v(xdut.xdrivers.xl4.xb)={dvdd} v(xdut.xdrivers.xl4.m)=0 v(xdut.xdrivers.xl4.mb)={dvdd} v(xdut.xdrivers.gpl4)={latch_high} v(xdut.xdrivers.gnl4)=0 v(xdut.gp4)={latch_high} v(xdut.gn4)=0
.ic v(xdut.xdrivers.xl5.x)=0 v(xdut.xdrivers.xl5.xb)={dvdd} v(xdut.xdrivers.xl5.m)=0 v(xdut.xdrivers.xl5.mb)={dvdd} v(xdut.xdrivers.gpl5)={latch_high} v(xdut.xdrivers.gnl5)=0 v(xdut.gp5)={latch_high} v(xdut.gn5)=0
.ic v(xdut.xdrivers.xl6.x)=0 v(xdut.xdrivers.xl6.xb)={dvdd} v(xdut.xdrivers.xl6.m)=0 v(xdut.xdrivers.xl6.mb)={dvdd} v(xdut.xdrivers.gpl6)={latch_high} v(xdut.xdrivers.gnl6)=0 v(xdut.gp6)={latch_high} v(xdut.gn6)=0
.ic v(xdut.xdrivers.xl7.x)=0 v(xdut.xdrivers.xl7.xb)={dvdd} v(xdut.xdrivers.xl7.m)=0 v(xdut.xdrivers.xl7.mb)={dvdd} v(xdut.xdrivers.gpl7)={latch_high} v(xdut.xdrivers.gnl7)=0 v(xdut.gp7)={latch_high} v(xdut.gn7)=0
.ic v(xdut.xdrivers.xl8.x)=0 v(xdut.xdrivers.xl8.xb)={dvdd} v(xdut.xdrivers.xl8.m)=0 v(xdut.xdrivers.xl8.mb)={dvdd} v(xdut.xdrivers.gpl8)={latch_high} v(xdut.xdrivers.gnl8)=0 v(xdut.gp8)={latch_high} v(xdut.gn8)=0
.ic v(xdut.xdrivers.xl9.x)=0 v(xdut.xdrivers.xl9.xb)={dvdd} v(xdut.xdrivers.xl9.m)=0 v(xdut.xdrivers.xl9.mb)={dvdd} v(xdut.xdrivers.gpl9)={latch_high} v(xdut.xdrivers.gnl9)=0 v(xdut.gp9)={latch_high} v(xdut.gn9)=0
.ic v(xdut.xdrivers.xl10.x)=0 v(xdut.xdrivers.xl10.xb)={dvdd} v(xdut.xdrivers.xl10.m)=0 v(xdut.xdrivers.xl10.mb)={dvdd} v(xdut.xdrivers.gpl10)={latch_high} v(xdut.xdrivers.gnl10)=0 v(xdut.gp10)={latch_high} v(xdut.gn10)=0
.ic v(xdut.xdrivers.xl11.x)=0 v(xdut.xdrivers.xl11.xb)={dvdd} v(xdut.xdrivers.xl11.m)=0 v(xdut.xdrivers.xl11.mb)={dvdd} v(xdut.xdrivers.gpl11)={latch_high} v(xdut.xdrivers.gnl11)=0 v(xdut.gp11)={latch_high} v(xdut.gn11)=0
