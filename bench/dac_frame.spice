* ------------------------------------------------------------------------------
* dac_frame.spice  steady supplies, reference and latch start of the DAC
* ------------------------------------------------------------------------------
.include dac_harness.spice
.include latch_start.spice

.param vb_level=1.2

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
vavdd   avdd          0  {vdd}
vdvdd   dvdd          0  {dvdd}
vvb     vb_source     0  {vb_level}
vbench  bench_supply  0  {dvdd}
iref    iref          0  10u
rref    iref          0  100meg
