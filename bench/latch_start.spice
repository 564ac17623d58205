* ------------------------------------------------------------------------------
* latch_start.spice  initial state of the twelve VB latches
* ------------------------------------------------------------------------------
* Each VB latch starts in the state of SEL = 0, so no latch powers up
* balanced. The first rising CLK edge writes the decoder's reset code.
.param latch_high={vb_level}
.ic v(xdut.xdrivers.xl0.q)={latch_high} v(xdut.xdrivers.xl0.qb)=0 v(xdut.gp0)={latch_high} v(xdut.gn0)=0
.ic v(xdut.xdrivers.xl1.q)={latch_high} v(xdut.xdrivers.xl1.qb)=0 v(xdut.gp1)={latch_high} v(xdut.gn1)=0
.ic v(xdut.xdrivers.xl2.q)={latch_high} v(xdut.xdrivers.xl2.qb)=0 v(xdut.gp2)={latch_high} v(xdut.gn2)=0
.ic v(xdut.xdrivers.xl3.q)={latch_high} v(xdut.xdrivers.xl3.qb)=0 v(xdut.gp3)={latch_high} v(xdut.gn3)=0
.ic v(xdut.xdrivers.xl4.q)={latch_high} v(xdut.xdrivers.xl4.qb)=0 v(xdut.gp4)={latch_high} v(xdut.gn4)=0
.ic v(xdut.xdrivers.xl5.q)={latch_high} v(xdut.xdrivers.xl5.qb)=0 v(xdut.gp5)={latch_high} v(xdut.gn5)=0
.ic v(xdut.xdrivers.xl6.q)={latch_high} v(xdut.xdrivers.xl6.qb)=0 v(xdut.gp6)={latch_high} v(xdut.gn6)=0
.ic v(xdut.xdrivers.xl7.q)={latch_high} v(xdut.xdrivers.xl7.qb)=0 v(xdut.gp7)={latch_high} v(xdut.gn7)=0
.ic v(xdut.xdrivers.xl8.q)={latch_high} v(xdut.xdrivers.xl8.qb)=0 v(xdut.gp8)={latch_high} v(xdut.gn8)=0
.ic v(xdut.xdrivers.xl9.q)={latch_high} v(xdut.xdrivers.xl9.qb)=0 v(xdut.gp9)={latch_high} v(xdut.gn9)=0
.ic v(xdut.xdrivers.xl10.q)={latch_high} v(xdut.xdrivers.xl10.qb)=0 v(xdut.gp10)={latch_high} v(xdut.gn10)=0
.ic v(xdut.xdrivers.xl11.q)={latch_high} v(xdut.xdrivers.xl11.qb)=0 v(xdut.gp11)={latch_high} v(xdut.gn11)=0
