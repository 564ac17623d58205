.. ----------------------------------------------------------------------------
.. error_budget.rst  how the limits are shared among the blocks
.. ----------------------------------------------------------------------------

Spelk error budget
==================

Each design figure below names its view, the extracted array (run 13) or the
schematic, and its corner. Runs are named as in Spelk runs. In the
extracted view the array is extracted and the other blocks are schematics.

1. Linearity
------------

There is no trim, so INL and DNL are set by the random mismatch of the unit
sources. With a relative unit sigma of s, the endpoint INL at mid-scale has a
sigma of s sqrt(255) / 2 LSB, and the largest DNL step, at 127 to 128, trades
one thermometer segment of 32 units against the 31 binary units, so its sigma
is s sqrt(63) LSB. The budget allows s of 1.0 to 1.2 %, which gives 0.1 LSB
for both. A Vov near 0.45 V at 3.92 uA sets W/L near 1, and the unit is drawn
as one square finger of 6 um by 6 um (36 um2), far above the first sizing
target of 4 um2.

The table below compares the allocation with the design. The unit sigma comes
from a block run of 16 units over 20 fixed seeds with the kit's mismatch
models, which is not a project bench. It was made on the first cut's unit of
20 fingers of 0.3 um by 6 um, of the same area, at a corner that was not
recorded, and has not been repeated for the unit of one finger. The sigmas of
DNL and INL follow from it by the relations above. The worst DNL and INL come
from dac_linearity, 20 fixed-seed samples at tt_3v3_27c, on the extracted
array (run 13) and on the schematic (run 16).

+--------------------------------+-------------+-----------------------------+
| Item                           | Allocation  | Design                      |
+================================+=============+=============================+
| Unit sigma(I)/I                | 1.2 %       | 0.30 % (block run)          |
+--------------------------------+-------------+-----------------------------+
| sigma(DNL) at 127 to 128       | 0.1 LSB     | 0.024 LSB (from unit sigma) |
+--------------------------------+-------------+-----------------------------+
| sigma(INL) at mid-scale        | 0.1 LSB     | 0.024 LSB (from unit sigma) |
+--------------------------------+-------------+-----------------------------+
| Worst DNL, 20 samples          | 0.5 LSB     | 0.054 LSB extracted,        |
|                                |             | 0.071 LSB schematic         |
+--------------------------------+-------------+-----------------------------+
| Worst INL, 20 samples          | 0.75 LSB    | 0.060 LSB extracted,        |
|                                |             | 0.087 LSB schematic         |
+--------------------------------+-------------+-----------------------------+

2. Spectrum
-----------

The SFDR limit of 48 dB is shared among quantisation, output impedance and
glitch. Ideal 8-bit codes of the 3-cycle tone give 57.4 dB (test case
sfdr-ideal-codes). The differential output cancels the second harmonic of the
code-dependent output impedance, and the third is estimated below -100 dBc,
because a cascoded unit has an output resistance far above the 500 ohm load at
1.17 MHz. A glitch of g on every transition moves the period mean by at most
g / 20 ns, and 0.5 pV s gives 25 uV against a 0.5 V amplitude, or -86 dBc. A
single-pole settling tail is linear and filters the samples without
distortion. The spectrum is therefore expected near the quantisation limit.
The measured figure lies above it because each sample is the mean over its
period, which passes the single-pole settling of the previous code and filters
the quantisation spurs a little (test case sfdr-single-pole gives 58.9 dB for
an ideal single pole).

The table below gives the allocation and the design. The HD3 and glitch spur
figures are estimates from the relations above. The SFDR figure is the worst
corner of run 13, ff_3v6_85c, on the extracted array. The schematic of the
present circuit was not run for SFDR; the first cut read 58.77 dB (run 1,
with input edges that had no rise time past 1 us, Spelk design failures,
section 7).

+--------------------------------+-------------+-----------------------------+
| Item                           | Allocation  | Design                      |
+================================+=============+=============================+
| Quantisation (ideal codes)     | 57.4 dB     | 57.4 dB                     |
+--------------------------------+-------------+-----------------------------+
| HD3 from output impedance      | -60 dBc     | below -100 dBc (estimate)   |
+--------------------------------+-------------+-----------------------------+
| Glitch spurs                   | -65 dBc     | about -86 dBc (estimate)    |
+--------------------------------+-------------+-----------------------------+
| SFDR, worst corner             | 48 dB       | 58.88 dB extracted          |
+--------------------------------+-------------+-----------------------------+

3. Glitch
---------

The 127 to 128 transition turns thermometer segment 8 on and the five binary
segments off. A skew dt between them makes a doublet of 31 units, that is
121.5 mV times dt, and a source node that moves by dVs returns its charge
C_s dVs, which cancels between slices only as far as C_s scales with the
weight. Every slice is k copies of one tile of single-finger devices, and
the latches are built with m = k, so the charges scale (the source node of
the drawn weight-32 slice carries 57.1 fF, that of the weight-1 slice
1.76 fF). The gate crossings of all 12 slices are budgeted to lie within 8 ps
of each other.

The ideal step of the glitch row takes its tau and delay from the run's
full-scale step, so a 1-LSB step that arrives dt early or late counts as a
glitch of 1 LSB times dt, 0.36 pV s for 93 ps. A skew of the binary slices
against the thermometer slice moves the 127 to 128 step by 31 times that
skew, while the 128 to 129 step moves the LSB slice alone, so the two steps
tell skew from a delay offset of the output. The lines are set at the worst
corner and mismatch sample, and the skew line includes mismatch, because a
latch of weight k written with m = k scatters as much as the weight-1 latch
under the kit's per-instance width and length offsets.

The table below gives the lines and the design of the redrawn latch on the
extracted array, from the nominal runs and the 30 samples a corner of the
glitch mismatch record (run 40, Spelk runs, section 6.1). Skew is read from
the switch currents, where each slice steers when the difference of its two
switch currents crosses the middle of its step. The slices steer within
3.3 ps of each other at every corner, yet before the shields the 127 to 128
step lagged the full-scale step by 138 to 210 ps: neighbouring segment wires of
the drawn array coupled by up to 304 fF, and a segment that switched kicked
the source nodes of its neighbours. With AVDD shields between the segment
wires the extracted array reads within 0.062 pV s of the schematic array at
every corner (Spelk design failures, section 17). Over mismatch the
slow corner's pass devices, with DVDD 1.08 V against a threshold near
0.70 V, spread the slices by up to 21 ps.

+--------------------------------------------+-----------+--------------------------------------+
| Item                                       | Budget    | Design                               |
+============================================+===========+======================================+
| Slice skew of 6.5 ps, mismatch included    | 0.8 pV s  | 2.6 to 3.3 ps at the corners; up to  |
|                                            |           | 20.6 ps over the samples at          |
|                                            |           | ss_3v0_m20c                          |
+--------------------------------------------+-----------+--------------------------------------+
| Delay offset of a 1-LSB step against the   | 0.5 pV s  | signed area of 127 to 128 -0.31 to   |
| full-scale step                            |           | 0.17 pV s at the corners             |
+--------------------------------------------+-----------+--------------------------------------+
| Source-node charge (20 mV, 1/32 unscaled)  | 0.2 pV s  | not measured apart, excursion 12.6   |
|                                            |           | to 21.2 mV, thermometer and binary   |
|                                            |           | within 0.4 mV; sigma of their        |
|                                            |           | difference 2.4 to 3.7 mV over the    |
|                                            |           | samples                              |
+--------------------------------------------+-----------+--------------------------------------+
| Gate feedthrough after dummies             | 0.2 pV s  | not measured apart                   |
+--------------------------------------------+-----------+--------------------------------------+
| Clock and decoder feedthrough              | 0.1 pV s  | not measured apart; the held gates   |
|                                            |           | move 4.5 to 15.4 mV at an edge       |
+--------------------------------------------+-----------+--------------------------------------+
| Reserve                                    | 0.2 pV s  |                                      |
+--------------------------------------------+-----------+--------------------------------------+
| Glitch area, corners                       | 2.0 pV s  | 0.58 to 0.82 pV s                    |
+--------------------------------------------+-----------+--------------------------------------+
| Glitch area, 30 mismatch samples a corner  | 2.0 pV s  | worst 1.30 (tt_3v3_27c), 2.43        |
|                                            |           | (ss_3v0_m20c), 1.16 pV s             |
|                                            |           | (ff_3v6_85c)                         |
+--------------------------------------------+-----------+--------------------------------------+

The stretch limit of 1.0 pV s applies to the same total.

4. Settling and power
---------------------

Settling is budgeted as 1.2 ns of clock buffer and latch, then 6.24 time
constants of 546 ohm and 2.5 pF (8.5 ns) to reach 0.5 LSB, and 1 ns of tail,
10.7 ns of the 15 ns allowed. Power was budgeted as 3.4 mW from AVDD and
0.3 mW from VB and DVDD. The redrawn latch's rising gate reaches 90 % of VB
well after 1.2 ns, because its minimum-width pair PMOS finish the rise, and
its 3 um pair NMOS load the lifts while they flip, so both latch lines are
missed while the rows hold.

The table below gives the design figures of the redrawn latch on the
extracted array: settling from run 42 (`.ci/run`), the latch settling from
the nominal runs of run 40, and the power of run 42 at tt_3v3_27c.

+-----------------------------------+-------------+-------------------------------+
| Item                              | Budget      | Design                        |
+===================================+=============+===============================+
| Settling, worst corner            | 15 ns       | 10.97 ns at ss_3v0_m20c       |
+-----------------------------------+-------------+-------------------------------+
| Settling, typical                 | 10.7 ns     | 8.67 ns                       |
+-----------------------------------+-------------+-------------------------------+
| Latch settling, rising gate to    | 1.2 ns      | 2.2 to 4.2 ns                 |
| 90 % of VB                        |             |                               |
+-----------------------------------+-------------+-------------------------------+
| Power, AVDD                       | 3.4 mW      | 3.36 mW                       |
+-----------------------------------+-------------+-------------------------------+
| Power, VB and DVDD                | 0.3 mW      | 0.47 mW                       |
+-----------------------------------+-------------+-------------------------------+
| Total power, typical              | 7.5 mW      | 3.83 mW                       |
+-----------------------------------+-------------+-------------------------------+
