* ------------------------------------------------------------------------------
* dac_harness.spice  VB pin model, input buffers and the DAC
* ------------------------------------------------------------------------------
.include ../spice/spelk_dac.spice
.include ../spice/spelk_drivers.spice
.include ../spice/spelk_array.spice

* ------------------------------------------------------------------------------
* VB pin
* ------------------------------------------------------------------------------
* Bond wire and package pin between the source vb_source and the IP's pad vb
rvb_pin  vb_source  vb_bond  1
lvb_pin  vb_bond    vb       1n

* ------------------------------------------------------------------------------
* Input buffers
* ------------------------------------------------------------------------------
xbuffer_clk  clk   clk_drive bench_supply 0 sg13g2_buf_4
xbuffer_rst  rst_n rst_drive bench_supply 0 sg13g2_buf_1
xbuffer_din0 din0 din_drive0 bench_supply 0 sg13g2_buf_1
xbuffer_din1 din1 din_drive1 bench_supply 0 sg13g2_buf_1
xbuffer_din2 din2 din_drive2 bench_supply 0 sg13g2_buf_1
xbuffer_din3 din3 din_drive3 bench_supply 0 sg13g2_buf_1
xbuffer_din4 din4 din_drive4 bench_supply 0 sg13g2_buf_1
xbuffer_din5 din5 din_drive5 bench_supply 0 sg13g2_buf_1
xbuffer_din6 din6 din_drive6 bench_supply 0 sg13g2_buf_1
xbuffer_din7 din7 din_drive7 bench_supply 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------
xdut avdd 0 dvdd 0 vb iref clk rst_n din0 din1 din2 din3 din4 din5 din6 din7
+ outp outn spelk_dac
