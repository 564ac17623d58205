.. ----------------------------------------------------------------------------
.. error_budget.rst  how the limits are shared among the blocks
.. ----------------------------------------------------------------------------

Spelk error budget
==================

1. Linearity
------------

There is no trim, so INL and DNL are set by the random mismatch of the unit
sources. With a relative unit sigma of s, the endpoint INL at mid-scale has a
sigma of s sqrt(255) / 2 LSB, and the largest DNL step, at 127 to 128, trades
one thermometer segment of 32 units against the 31 binary units, so its sigma is
s sqrt(63) LSB. The plan allowed s of 1.0 to 1.2 %, which gives 0.1 LSB for
both. The unit is 20 fingers of 0.3 um by 6 um (36 um2), larger than the plan's
4 um2 because a Vov of 0.45 V at 3.92 uA needs L = 6 um at the narrowest finger.

The figures below compare the allocation with the design. The unit sigma comes
from a block run of 16 units over 20 fixed seeds with the kit's mismatch models,
which is not a project bench. The DNL and INL come from dac_linearity in the
signoff run, 20 fixed-seed samples at tt_3v3_27c on the schematic.

+--------------------------------+-------------+--------------------+
| Item                           | Allocation  | Design             |
+================================+=============+====================+
| Unit sigma(I)/I                | 1.2 %       | 0.30 % (block run) |
+--------------------------------+-------------+--------------------+
| sigma(DNL) at 127 to 128       | 0.1 LSB     | 0.024 LSB          |
+--------------------------------+-------------+--------------------+
| sigma(INL) at mid-scale        | 0.1 LSB     | 0.024 LSB          |
+--------------------------------+-------------+--------------------+
| Worst DNL, 20 samples          | 0.5 LSB     | 0.064 LSB          |
+--------------------------------+-------------+--------------------+
| Worst INL, 20 samples          | 0.75 LSB    | 0.068 LSB          |
+--------------------------------+-------------+--------------------+

2. Spectrum
-----------

The SFDR limit of 48 dB is shared among quantisation, output impedance and
glitch. Ideal 8-bit codes of the 3-cycle tone give 57.4 dB (tests/measure.test,
case sfdr-ideal-codes). The differential output cancels the second harmonic of
the code-dependent output impedance, and the third is below -100 dBc, because a
cascoded unit has an output resistance far above the 500 ohm load at
1.17 MHz. A glitch of g on every transition moves the period mean by at most
g / 20 ns, and 0.5 pV s gives 25 uV against a 0.5 V amplitude, or -86 dBc. A
single-pole settling tail is linear and filters the samples without distortion.
The spectrum is therefore expected near the quantisation limit. The measured
figure lies above it because each sample is the mean over its period, which
passes the single-pole settling of the previous code and filters the
quantisation spurs a little (tests/post.test, case sfdr-single-pole, gives 58.9
dB for an ideal single pole).

+--------------------------------+-------------+--------------------+
| Item                           | Allocation  | Design             |
+================================+=============+====================+
| Quantisation (ideal codes)     | 57.4 dB     | 57.4 dB            |
+--------------------------------+-------------+--------------------+
| HD3 from output impedance      | -60 dBc     | below -100 dBc     |
+--------------------------------+-------------+--------------------+
| Glitch spurs                   | -65 dBc     | about -86 dBc      |
+--------------------------------+-------------+--------------------+
| SFDR, worst corner             | 48 dB       | 58.77 dB           |
+--------------------------------+-------------+--------------------+

3. Glitch
---------

The 127 to 128 transition turns thermometer segment 8 on and the five binary
segments off. A skew dt between them makes a doublet of 31 units, that is
121.5 mV times dt, and a source node that moves by dVs returns its charge C_s
dVs, which cancels between slices only as far as C_s scales with the weight.
Slices and latches are built of identical fingers, so the charges scale, and the
source-node excursion of 136 to 158 mV (far above the plan's 20 mV) cancels to a
small residue. Mismatch skew has its own line since the second review. The
design figures are from dac_glitch in the signoff run, on the schematic. The
mismatch row misses its limit in one sample of eight, as the second review
predicted, and stands in signoff/pending. Runs with the mismatch switched off
block by block put all of that scatter in the latch (doc/failures.rst, entry 5).

+-----------------------------------+-------------+-------------------------+
| Item                              | Budget      | Design                  |
+===================================+=============+=========================+
| Slice skew, nominal               | 8 ps        | 0.4 to 0.7 ps           |
+-----------------------------------+-------------+-------------------------+
| Slice skew from mismatch          | 5 ps sigma  | 13 to 21 ps, 8 samples  |
+-----------------------------------+-------------+-------------------------+
| Source-node excursion             | 20 mV       | 136 to 158 mV           |
+-----------------------------------+-------------+-------------------------+
| Glitch area, corners              | 2.0 pV s    | 0.30 to 0.54 pV s       |
+-----------------------------------+-------------+-------------------------+
| Glitch area, 8 mismatch samples   | 2.0 pV s    | 0.40 to 2.46 pV s       |
+-----------------------------------+-------------+-------------------------+

4. Settling and power
---------------------

Settling is budgeted as 1.2 ns of clock buffer and latch, then 6.24 time
constants of 546 ohm and 2.5 pF (8.5 ns) to reach 0.5 LSB, and 1 ns of tail,
10.7 ns of the 15 ns allowed. Power was budgeted as 3.4 mW from AVDD and 0.3 mW
from VB and DVDD. The latch's keeper references and pulse drivers take far more
from VB and DVDD than that line, as the figures below show. The settling and
power figures are from dac_settling and dac_power in the signoff run, on the
schematic.

+-----------------------------------+-------------+-------------------------+
| Item                              | Budget      | Design                  |
+===================================+=============+=========================+
| Settling, worst corner            | 15 ns       | 9.96 ns                 |
+-----------------------------------+-------------+-------------------------+
| Power, AVDD                       | 3.4 mW      | 3.37 mW                 |
+-----------------------------------+-------------+-------------------------+
| Power, VB and DVDD                | 0.3 mW      | 1.89 mW                 |
+-----------------------------------+-------------+-------------------------+
| Total power, typical              | 7.5 mW      | 5.25 mW                 |
+-----------------------------------+-------------+-------------------------+
