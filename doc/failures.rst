.. ----------------------------------------------------------------------------
.. failures.rst  design failures, their causes and fixes
.. ----------------------------------------------------------------------------

Spelk design failures
=====================

Each entry names the run that showed the failure, its cause and the fix.

1. Resistor bodies on a floating node
-------------------------------------

The first load and bias schematics left the rppd body on the kit symbol's
default node sub!. Inside a subcircuit that node is local and floats, and a
block run of the load drew 0.39 % more current than with the body tied (1.5049
against 1.4991 mA). The bodies now go to AVSS, which is the substrate.

2. Bench reference leakage read as full-scale error
---------------------------------------------------

The first benches modelled the 10 uA reference with 10 Mohm of output
resistance. The IREF pin sits 1.65 to 2.4 V above AVSS, so the resistance drew
1.7 to 2.4 % extra reference current and full scale read 1.0239 mA at
ff_3v6_85c on a block run. The benches now give the reference 100 Mohm, as a
cascoded bench source has, and the full-scale error left is the mirror's own.

3. Whole-DAC transient too slow for the corners
-----------------------------------------------

The first dac_glitch run took 5 min 50 s of CPU for 191 ns (about 2000
devices, 76 ms a time point), which puts the 2.65 us SFDR run near an hour a
corner. Three changes brought the same deck to about 90 s with the glitch area
within 1 % of the first figure: ngspice's default reltol of 1e-3 with
trapezoidal integration in place of gear and 1e-4 (the DC figures of
dac_linearity and dac_fullscale were unchanged to six digits), a maximum step
of 1 ns, and a decoder that registers SEL once and inverts it for SELN (1198
transistors down to 728). KLU did not find the operating point of the whole DAC
with the first latch drafts. Once the latches start from .ic (entry 4) it does,
gives the same figures to five digits and runs 10 to 20 % faster, so it is used.

4. Operating point of the latches
---------------------------------

With the first drafts of the latch, the operating point of the whole DAC failed
in gmin and source stepping and ended in NaN, and a run that started every node
at 0 V with ramped supplies left VBP near AVDD: its 36 um2 units give it tens of
pF, which the 10 uA reference slews by only about 0.25 V/us. The transient
benches now keep DC supplies and set the state of each VB latch and its gate
pair with .ic (bench/latch_start.spice), after which gmin stepping converges.
The first rising CLK edge then writes the decoder's reset code.

5. Glitch over mismatch
-----------------------

At the corners the glitch area is 0.30 to 0.54 pV s with 0.4 to 0.7 ps of skew
between slices, but over 8 fixed-seed mismatch samples at tt_3v3_27c the skew
grows to 13 to 21 ps and one sample reads 2.46 pV s against 2.0 (row
glitch_mismatch). The gate crossing of every slice scatters by 7 to 11 ps
sigma, and the weight-32 slice scatters as much as the weight-1 slice. The
latch of weight k is k copies (m = k) of one design, and the kit scales the
threshold mismatch of such a device with m but draws its 3 nm width and length
offsets once for the instance, so those offsets do not average over a large
weight. Widening and lengthening the rising-path devices of the latch (clock
inverters, write stacks, pulse gates and gate drivers) left the scatter
unchanged and slowed the crossing by 0.6 ns, so it was not kept. A one-sigma
sensitivity run of one latch and slice puts 8.1 ps on the latch's own devices
at weight 1 and 5.0 ps at weight 32, so part of the scatter comes from outside
the latch. The cause is not found yet, and the row stands in signoff/pending.
