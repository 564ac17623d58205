.. ----------------------------------------------------------------------------
.. error_budget.rst  how the limits are shared among the blocks
.. ----------------------------------------------------------------------------

Spelk error budget
==================

Every design figure below comes from the schematic. Runs are named as in
Spelk, section 4, and each figure gives its corner.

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
from dac_linearity in run 1, 20 fixed-seed samples at tt_3v3_27c.

+--------------------------------+-------------+-----------------------------+
| Item                           | Allocation  | Design                      |
+================================+=============+=============================+
| Unit sigma(I)/I                | 1.2 %       | 0.30 % (block run)          |
+--------------------------------+-------------+-----------------------------+
| sigma(DNL) at 127 to 128       | 0.1 LSB     | 0.024 LSB (from unit sigma) |
+--------------------------------+-------------+-----------------------------+
| sigma(INL) at mid-scale        | 0.1 LSB     | 0.024 LSB (from unit sigma) |
+--------------------------------+-------------+-----------------------------+
| Worst DNL, 20 samples          | 0.5 LSB     | 0.064 LSB (run 1)           |
+--------------------------------+-------------+-----------------------------+
| Worst INL, 20 samples          | 0.75 LSB    | 0.068 LSB (run 1)           |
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
corner of run 1, ff_3v6_85c, made with input sources whose edges past 1 us had
no rise time (Spelk design failures, section 7).

+--------------------------------+-------------+-----------------------------+
| Item                           | Allocation  | Design                      |
+================================+=============+=============================+
| Quantisation (ideal codes)     | 57.4 dB     | 57.4 dB                     |
+--------------------------------+-------------+-----------------------------+
| HD3 from output impedance      | -60 dBc     | below -100 dBc (estimate)   |
+--------------------------------+-------------+-----------------------------+
| Glitch spurs                   | -65 dBc     | about -86 dBc (estimate)    |
+--------------------------------+-------------+-----------------------------+
| SFDR, worst corner             | 48 dB       | 58.77 dB (run 1)            |
+--------------------------------+-------------+-----------------------------+

3. Glitch
---------

The 127 to 128 transition turns thermometer segment 8 on and the five binary
segments off. A skew dt between them makes a doublet of 31 units, that is
121.5 mV times dt, and a source node that moves by dVs returns its charge
C_s dVs, which cancels between slices only as far as C_s scales with the
weight. Slices and latches are built of identical fingers, so the charges
scale, and the source-node excursion of 136 to 158 mV over the corners of
run 1, far above its 20 mV line, cancels to a small residue.

The ideal step of the glitch row takes its tau and delay from the run's
full-scale step, so a 1-LSB step that arrives dt early counts as a glitch of
1 LSB times dt, 0.36 pV s for 93 ps. That offset has a line of its own. The
lines are set at the worst corner and mismatch sample, and the skew line
includes mismatch, because a latch of weight k written with m = k scatters as
much as the weight-1 latch under the kit's per-instance width and length
offsets.

The table below gives the lines and the design. The corner figures come from
run 1 (tt_3v3_27c, ss_3v0_m20c and ff_3v6_85c), the mismatch and offset figures
from runs 8, 11 and 12 (the corners, and 8 samples at tt_3v3_27c, with the
unit of one finger). Three lines
are not measured apart from the total. The skew line is missed over mismatch,
and the glitch_mismatch row with it, as described in Spelk design failures,
section 5. The offset line is missed at ss_3v0_m20c (0.53 pV s against 0.5),
although the glitch row is met there.

+--------------------------------------------+-----------+--------------------------------------+
| Item                                       | Budget    | Design                               |
+============================================+===========+======================================+
| Slice skew of 6.5 ps, mismatch included    | 0.8 pV s  | 0.4 to 0.7 ps at the corners (run 1),|
|                                            |           | 13.2 to 21.1 ps over 8 samples       |
|                                            |           | (run 8)                              |
+--------------------------------------------+-----------+--------------------------------------+
| Delay offset of a 1-LSB step against the   | 0.5 pV s  | 127 to 128 leads by 90 to 104 ps,    |
| full-scale step                            |           | signed area 0.30 to 0.53 pV s at the |
|                                            |           | corners (runs 8, 11 and 12)          |
+--------------------------------------------+-----------+--------------------------------------+
| Source-node charge (20 mV, 1/32 unscaled)  | 0.2 pV s  | not measured apart, excursion 136 to |
|                                            |           | 158 mV (run 1)                       |
+--------------------------------------------+-----------+--------------------------------------+
| Gate feedthrough after dummies             | 0.2 pV s  | not measured apart                   |
+--------------------------------------------+-----------+--------------------------------------+
| Clock and decoder feedthrough              | 0.1 pV s  | not measured apart                   |
+--------------------------------------------+-----------+--------------------------------------+
| Reserve                                    | 0.2 pV s  |                                      |
+--------------------------------------------+-----------+--------------------------------------+
| Glitch area, corners                       | 2.0 pV s  | 0.30 to 0.54 pV s (run 1)            |
+--------------------------------------------+-----------+--------------------------------------+
| Glitch area, 8 mismatch samples            | 2.0 pV s  | 0.39 to 2.45 pV s (run 8)            |
+--------------------------------------------+-----------+--------------------------------------+

The stretch limit of 1.0 pV s applies to the same total.

4. Settling and power
---------------------

Settling is budgeted as 1.2 ns of clock buffer and latch, then 6.24 time
constants of 546 ohm and 2.5 pF (8.5 ns) to reach 0.5 LSB, and 1 ns of tail,
10.7 ns of the 15 ns allowed. Power was budgeted as 3.4 mW from AVDD and
0.3 mW from VB and DVDD. The latch's keeper references and pulse drivers take
far more from VB and DVDD than that line, as the figures below show.

The table below gives the design figures. Run 1 read the settling time at the
first output point inside the band, and run 9 reads the interpolated entry
into the band. The power figures come from run 1 at tt_3v3_27c.

+-----------------------------------+-------------+-------------------------------+
| Item                              | Budget      | Design                        |
+===================================+=============+===============================+
| Settling, worst corner            | 15 ns       | 9.96 ns at ss_3v0_m20c (run 1)|
+-----------------------------------+-------------+-------------------------------+
| Settling, typical                 | 15 ns       | 8.13 ns at tt_3v3_27c (run 9) |
+-----------------------------------+-------------+-------------------------------+
| Power, AVDD                       | 3.4 mW      | 3.37 mW (run 1)               |
+-----------------------------------+-------------+-------------------------------+
| Power, VB and DVDD                | 0.3 mW      | 1.89 mW (run 1)               |
+-----------------------------------+-------------+-------------------------------+
| Total power, typical              | 7.5 mW      | 5.25 mW (run 1)               |
+-----------------------------------+-------------+-------------------------------+
