.. ----------------------------------------------------------------------------
.. datasheet.rst  Spelk DAC datasheet
.. ----------------------------------------------------------------------------

Spelk 8-bit current-steering DAC
================================

1. Design
---------

Spelk is an 8-bit segmented current-steering DAC for the excitation path of a
wearable bioimpedance front end, built on IHP SG13G2. The three MSBs select
seven thermometer segments of 32 units and the five LSBs select binary
segments of 16, 8, 4, 2 and 1 unit, so 255 PMOS unit sources of 3.92 uA give
1 mA of differential full scale. Every segment steers its current into OUTP
or OUTN through a PMOS switch pair, and on-chip rppd resistors of 500 ohm with
2 pF per side return it to AVSS.

The unit sources stand in a 16 by 16 common-centroid array with a spare and a
ring of dummies. The cascode, switch pair and half-size dummies of a segment
of weight k form a slice of k copies of one tile, and the latch that drives
it is built at the same weight, so every slice node scales with its current.
The switch gates swing from AVSS to the pin voltage VB (1.2 V) and cross near
the point where both switches carry half the current, which keeps the switch
source node still. The dummies, gated by the opposite phase, cancel the gate
to drain feedthrough of the switches. There is no trim, so every figure in
this datasheet is untrimmed.

The main characteristics are listed below.

+-------------------------+--------------------------------------------------+
| Characteristic          | Value                                            |
+=========================+==================================================+
| Resolution              | 8 bits, 3 thermometer and 5 binary               |
+-------------------------+--------------------------------------------------+
| Sample rate             | 50 MS/s                                          |
+-------------------------+--------------------------------------------------+
| Full scale              | 1 mA differential                                |
+-------------------------+--------------------------------------------------+
| LSB                     | 3.92 uA, 3.92 mV differential                    |
+-------------------------+--------------------------------------------------+
| Load                    | rppd 500 ohm and cap_cmim 2 pF per side, on chip |
+-------------------------+--------------------------------------------------+
| Analog supply AVDD      | 3.0 to 3.6 V                                     |
+-------------------------+--------------------------------------------------+
| Digital supply DVDD     | 1.08 to 1.32 V                                   |
+-------------------------+--------------------------------------------------+
| Temperature             | -20 to 85 C                                      |
+-------------------------+--------------------------------------------------+
| Drawn array with slices | 224 um x 205.3 um, 0.046 mm2                     |
+-------------------------+--------------------------------------------------+

The blocks and their signals are shown below.

::

    DIN[7:0] ->[input reg ^]->[3:7 thermometer, 5 binary]->[output reg v]-> SEL, SELN
    CLK ------------+-------------------------------+---->[clock buffer]---+   |
                    |         spelk_decoder (kit cells)                    v   v
    IREF -> [spelk_bias] -> VBP -> [255 spelk_unit, common centroid]   [12 spelk_latch:
                            VBC ------------------------------------>   DVDD master,
                                          12 segment wires ---------->   VB latch, drivers]
                                                                           |  GP, GN
                                                 [12 spelk_slice: cascode, switch pair, dummies]
                                                           |                  |
                                                         OUTP               OUTN
                                                   [spelk_load: rppd 500 ohm || cmim 2 pF] x 2

Only the unit array with its slices is drawn. The bias, the latches, the
decoder and the load are schematics, and the decoder is synthesised to kit
standard cells.

2. Pins
-------

The pins of the IP are listed below.

+------------+--------+--------------------+----------------------------------------------+
| Pin        | Type   | Level              | Function                                     |
+============+========+====================+==============================================+
| AVDD, AVSS | supply | 3.0 to 3.6 V       | Analog supply and ground of the unit         |
|            |        |                    | sources, bias, VB latch stages and load      |
|            |        |                    | return                                       |
+------------+--------+--------------------+----------------------------------------------+
| DVDD, DVSS | supply | 1.08 to 1.32 V     | Digital supply and ground of the decoder,    |
|            |        |                    | clock buffer and master latches              |
+------------+--------+--------------------+----------------------------------------------+
| VB         | supply | 1.2 V nominal      | High level of the switch gate drive          |
+------------+--------+--------------------+----------------------------------------------+
| IREF       | input  | about AVDD - 1.3 V | Bias reference, 10 uA drawn out of the pin   |
+------------+--------+--------------------+----------------------------------------------+
| CLK        | input  | DVDD CMOS          | Sample clock of 50 MHz, the output moves on  |
|            |        |                    | its rising edge                              |
+------------+--------+--------------------+----------------------------------------------+
| RST_N      | input  | DVDD CMOS          | Asynchronous reset to code 128, asserted low |
+------------+--------+--------------------+----------------------------------------------+
| DIN[7:0]   | input  | DVDD CMOS          | Input code in offset binary, sampled on the  |
|            |        |                    | rising edge of CLK                           |
+------------+--------+--------------------+----------------------------------------------+
| OUTP, OUTN | output | 0 to 0.55 V        | Differential current output into the on-chip |
|            |        |                    | loads                                        |
+------------+--------+--------------------+----------------------------------------------+

3. Operation
------------

3.1 Coding
~~~~~~~~~~

Code k steers k units to OUTP and 255 - k units to OUTN. With the nominal
load, OUTP then sits at k x 1.96 mV and OUTN at (255 - k) x 1.96 mV, and the
differential output runs from -0.5 V at code 0 to +0.5 V at code 255 in steps
of 3.92 mV.

3.2 Timing and reset
~~~~~~~~~~~~~~~~~~~~

DIN is sampled on the rising edge of CLK and decoded, and the decoder
outputs are registered on the following falling edge. The master latches are
transparent while CLK is low and the VB latches while CLK is high, so every
switch moves on the next rising edge and the latency is one clock cycle. The
only same-edge race lies inside a slice, where the master latch must outlast
the closing of the VB latch. Its margin is given in section 4.2.

RST_N forces the decoder registers to code 128 and the latches follow within
one cycle. The reset has no bench yet (section 11).

4. Specifications
-----------------

Every figure names its run (section 13) and its view. In the extracted view
the array is the netlist extracted from the drawing, with its wiring
capacitance, and the other blocks are schematics, so signoff prints these
rows as met on the schematic. All runs use the configuration
signoff/spelk.toml and its three corners: tt_3v3_27c, ss_3v0_m20c (AVDD
3.0 V, DVDD 1.08 V, -20 C, worst-case passives) and ff_3v6_85c (AVDD 3.6 V,
DVDD 1.32 V, 85 C, best-case passives). Rows over mismatch take fixed-seed
samples at tt_3v3_27c. The figures below come from run 13 and will be
replaced by those of the final run [[FIGURE final_run]].

4.1 Rows of the specification
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table below gives each row with its least, typical and greatest figure.
Over the corners the typical figure is that of tt_3v3_27c, and over mismatch
samples only the least and greatest are given. Every figure of this table is
from configuration spelk on the extracted view, except the rows of the model
and of the decoder logic.

+----------------------------+----------------------------+---------------------------------+--------+---------+--------------+----------------------------+
| Parameter                  | Min                        | Typ                             | Max    | Unit    | Limit        | Run                        |
+============================+============================+=================================+========+=========+==============+============================+
| Transfer error of settled  | 0.030                      | 0.031                           | 0.037  | LSB     | 1.0 at most  | run 13, dac_function,      |
| codes with the decoder     |                            |                                 |        |         |              | three corners              |
+----------------------------+----------------------------+---------------------------------+--------+---------+--------------+----------------------------+
| Endpoint DNL, 20 samples   | [[FIGURE dnl_least]]       |                                 | 0.054  | LSB     | 0.5 at most  | run 13, dac_linearity,     |
|                            |                            |                                 |        |         |              | tt_3v3_27c samples 1 to 20 |
+----------------------------+----------------------------+---------------------------------+--------+---------+--------------+----------------------------+
| Endpoint INL, 20 samples   | [[FIGURE inl_least]]       |                                 | 0.060  | LSB     | 0.75 at most | run 13, dac_linearity,     |
|                            |                            |                                 |        |         |              | tt_3v3_27c samples 1 to 20 |
+----------------------------+----------------------------+---------------------------------+--------+---------+--------------+----------------------------+
| SFDR at 1.171875 MHz, 128  | 58.88                      | 58.96                           | 58.96  | dB      | 48 at least  | run 13, dac_sfdr, three    |
| samples                    |                            |                                 |        |         |              | corners                    |
+----------------------------+----------------------------+---------------------------------+--------+---------+--------------+----------------------------+
| Glitch area of 127 to 128  | 0.39                       | 0.40                            | 0.46   | pV s    | 2.0 at most, | run 13, dac_glitch, three  |
|                            |                            |                                 |        |         | 1.0 stretch  | corners                    |
+----------------------------+----------------------------+---------------------------------+--------+---------+--------------+----------------------------+
| Glitch area of 127 to 128, | 0.25                       |                                 | 1.91   | pV s    | 2.0 at most  | run 13, dac_glitch,        |
| 8 samples                  |                            |                                 |        |         |              | tt_3v3_27c samples 1 to 8  |
+----------------------------+----------------------------+---------------------------------+--------+---------+--------------+----------------------------+
| Settling of a full-scale   | 7.85                       | 9.42                            | 11.34  | ns      | 15 at most   | run 13, dac_settling,      |
| step to 0.5 LSB            |                            |                                 |        |         |              | three corners              |
+----------------------------+----------------------------+---------------------------------+--------+---------+--------------+----------------------------+
| Full-scale current         | 0.9986                     | 0.9994                          | 1.0003 | mA      | 0.97 to 1.03 | run 13, dac_fullscale,     |
|                            |                            |                                 |        |         |              | three corners              |
+----------------------------+----------------------------+---------------------------------+--------+---------+--------------+----------------------------+
| Total power                |                            | 5.26                            |        | mW      | 7.5 at most  | run 13, dac_power,         |
|                            |                            |                                 |        |         |              | tt_3v3_27c                 |
+----------------------------+----------------------------+---------------------------------+--------+---------+--------------+----------------------------+
| Model SFDR against         |                            | [[FIGURE model_agreement_db]]   |        | dB      | 3.0 at most  | dac_model, tt_3v3_27c,     |
| transistor SFDR            |                            |                                 |        |         |              | model                      |
+----------------------------+----------------------------+---------------------------------+--------+---------+--------------+----------------------------+
| Model SFDR, 4096 samples   |                            | [[FIGURE model_sfdr_4096]]      |        | dB      | 56 at least, | dac_model_spectrum, model  |
| at 97 cycles, with         |                            |                                 |        |         | stretch      |                            |
| mismatch                   |                            |                                 |        |         |              |                            |
+----------------------------+----------------------------+---------------------------------+--------+---------+--------------+----------------------------+
| Failed checks of the       |                            | [[FIGURE logic_bench_failures]] |        | checks  | 0            | logic_bench, RTL and model |
| decoder bench              |                            |                                 |        |         |              |                            |
+----------------------------+----------------------------+---------------------------------+--------+---------+--------------+----------------------------+
| Unknown decoder outputs    |                            | [[FIGURE logic_reset_unknown]]  |        | outputs | 0            | logic_reset, RTL           |
| after reset                |                            |                                 |        |         |              |                            |
+----------------------------+----------------------------+---------------------------------+--------+---------+--------------+----------------------------+
| Router violations of the   |                            | [[FIGURE flow_violations]]      |        |         | 0            | logic_flow                 |
| decoder                    |                            |                                 |        |         |              |                            |
+----------------------------+----------------------------+---------------------------------+--------+---------+--------------+----------------------------+
| Worst slack, slow corner,  | [[FIGURE flow_slack_slow]] |                                 |        | ns      | 0 at least   | logic_flow                 |
| 5 % derate                 |                            |                                 |        |         |              |                            |
+----------------------------+----------------------------+---------------------------------+--------+---------+--------------+----------------------------+
| Worst slack, fast corner,  | [[FIGURE flow_slack_fast]] |                                 |        | ns      | 0 at least   | logic_flow                 |
| 5 % derate                 |                            |                                 |        |         |              |                            |
+----------------------------+----------------------------+---------------------------------+--------+---------+--------------+----------------------------+

The transfer error comes from dac_function, which drives the whole DAC
through its decoder with 34 codes that cross every major carry. DNL, INL and
full scale come from dac_linearity and dac_fullscale, which drive the switch
gates from ideal DC levels (AVSS and VB) in place of the latches, so the
latches are not part of those figures. The SFDR sample of a period is the
mean of the differential output over that period, so glitches and incomplete
settling reach the spectrum.

4.2 Figures by corner
~~~~~~~~~~~~~~~~~~~~~

The figures of each corner are listed below, from run 13 on the extracted view.

+----------------------------------+------------+-------------+------------+
| Figure                           | tt_3v3_27c | ss_3v0_m20c | ff_3v6_85c |
+==================================+============+=============+============+
| Transfer error (LSB)             | 0.031      | 0.037       | 0.030      |
+----------------------------------+------------+-------------+------------+
| Race margin in a slice (ps)      | 363        | 505         | 285        |
+----------------------------------+------------+-------------+------------+
| SFDR (dB)                        | 58.96      | 58.96       | 58.88      |
+----------------------------------+------------+-------------+------------+
| Glitch 127 to 128 (pV s)         | 0.40       | 0.46        | 0.39       |
+----------------------------------+------------+-------------+------------+
| Glitch 127 to 128, signed (pV s) | -0.36      | -0.41       | -0.36      |
+----------------------------------+------------+-------------+------------+
| Glitch 128 to 129 (pV s)         | 0.052      | 0.089       | 0.046      |
+----------------------------------+------------+-------------+------------+
| Slice skew (ps)                  | 10.4       | 14.4        | 7.5        |
+----------------------------------+------------+-------------+------------+
| Source-node excursion (mV)       | 88         | 91          | 98         |
+----------------------------------+------------+-------------+------------+
| Settling (ns)                    | 9.42       | 11.34       | 7.85       |
+----------------------------------+------------+-------------+------------+
| Full scale (mA)                  | 0.9994     | 0.9986      | 1.0003     |
+----------------------------------+------------+-------------+------------+

5. Static performance
---------------------

Figure 1 shows the transfer of the worst DNL sample with its DNL and INL
against the endpoint line. In that sample the largest steps sit at the
carries into the thermometer segments (codes 32, 64, 96 and so on), where 31
binary units give way to one segment of 32.

.. figure:: spelk_transfer.png

   Figure 1. Transfer, DNL and INL of run 20, configuration spelk, dac_linearity
   at tt_3v3_27c, sample 1 (the worst DNL of 20 samples), extracted view.

6. Dynamic performance
----------------------

6.1 Spectrum
~~~~~~~~~~~~

The SFDR is taken from 128 period means of a 3-cycle tone at 1.171875 MHz.
The 8-bit rounding of the test codes alone limits it to 57.4 dB, and the
settling tail of each previous code filters the spurs to about 58.9 dB. The
DAC's own spur is therefore read from what remains after a fit of the output
to the present and previous codes. The table below gives both, from the
configuration spelk, dac_sfdr, nominal at each corner, extracted view.

+----------------------+------------------------+------------------------+------------------------+-------------------------+
| Figure               | tt_3v3_27c             | ss_3v0_m20c            | ff_3v6_85c             | Run                     |
+======================+========================+========================+========================+=========================+
| SFDR (dB)            | 58.96                  | 58.96                  | 58.88                  | run 13                  |
+----------------------+------------------------+------------------------+------------------------+-------------------------+
| DAC's own spur (dBc) | [[FIGURE own_spur_tt]] | [[FIGURE own_spur_ss]] | [[FIGURE own_spur_ff]] | [[FIGURE own_spur_run]] |
+----------------------+------------------------+------------------------+------------------------+-------------------------+

Figure 2 shows the spectrum at tt_3v3_27c in dB below a full-scale sine of
0.5 V peak. The spectrum of the model, fed with the same codes, is plotted
beside it once the model has run [[FIGURE model_spectrum_run]].

.. figure:: spelk_spectrum.png

   Figure 2. Output spectrum of run 20, configuration spelk, dac_sfdr at
   tt_3v3_27c, nominal, extracted view, without the model.

6.2 Glitch
~~~~~~~~~~

The glitch area is the absolute area between the differential output and an
ideal single-pole step over one period from the clock edge. The ideal step
runs between the settled levels of the two codes of the same run, with the
time constant and delay of that run's full-scale step, so a step that arrives
late or early against the full-scale step counts as glitch. Figure 3 shows the
127 to 128 step with its ideal step and the difference that is integrated.

.. figure:: spelk_glitch.png

   Figure 3. The 127 to 128 step of run 20, configuration spelk, dac_glitch at
   tt_3v3_27c, nominal, extracted view, with its ideal single-pole step.

The 127 to 128 step turns one thermometer segment on and the five binary
segments off. It lags the full-scale step by 86 to 108 ps at the corners
while the 128 to 129 step, which moves the LSB slice alone, arrives within
7 ps of it (run 13). The lag is therefore skew between the binary and
thermometer slices, not a delay of a 1-LSB step. The glitch of every major
carry, in both directions, is given below on the extracted view. Only the 127
to 128 row has been run (run 13, configuration spelk, dac_glitch, nominal at
each corner).

+-------------+------------------------------+------------------------------+------------------------------+
| Step (pV s) | tt_3v3_27c                   | ss_3v0_m20c                  | ff_3v6_85c                   |
+=============+==============================+==============================+==============================+
| 1 to 2      | [[FIGURE glitch_1_2_tt]]     | [[FIGURE glitch_1_2_ss]]     | [[FIGURE glitch_1_2_ff]]     |
+-------------+------------------------------+------------------------------+------------------------------+
| 2 to 1      | [[FIGURE glitch_2_1_tt]]     | [[FIGURE glitch_2_1_ss]]     | [[FIGURE glitch_2_1_ff]]     |
+-------------+------------------------------+------------------------------+------------------------------+
| 3 to 4      | [[FIGURE glitch_3_4_tt]]     | [[FIGURE glitch_3_4_ss]]     | [[FIGURE glitch_3_4_ff]]     |
+-------------+------------------------------+------------------------------+------------------------------+
| 4 to 3      | [[FIGURE glitch_4_3_tt]]     | [[FIGURE glitch_4_3_ss]]     | [[FIGURE glitch_4_3_ff]]     |
+-------------+------------------------------+------------------------------+------------------------------+
| 7 to 8      | [[FIGURE glitch_7_8_tt]]     | [[FIGURE glitch_7_8_ss]]     | [[FIGURE glitch_7_8_ff]]     |
+-------------+------------------------------+------------------------------+------------------------------+
| 8 to 7      | [[FIGURE glitch_8_7_tt]]     | [[FIGURE glitch_8_7_ss]]     | [[FIGURE glitch_8_7_ff]]     |
+-------------+------------------------------+------------------------------+------------------------------+
| 15 to 16    | [[FIGURE glitch_15_16_tt]]   | [[FIGURE glitch_15_16_ss]]   | [[FIGURE glitch_15_16_ff]]   |
+-------------+------------------------------+------------------------------+------------------------------+
| 16 to 15    | [[FIGURE glitch_16_15_tt]]   | [[FIGURE glitch_16_15_ss]]   | [[FIGURE glitch_16_15_ff]]   |
+-------------+------------------------------+------------------------------+------------------------------+
| 31 to 32    | [[FIGURE glitch_31_32_tt]]   | [[FIGURE glitch_31_32_ss]]   | [[FIGURE glitch_31_32_ff]]   |
+-------------+------------------------------+------------------------------+------------------------------+
| 32 to 31    | [[FIGURE glitch_32_31_tt]]   | [[FIGURE glitch_32_31_ss]]   | [[FIGURE glitch_32_31_ff]]   |
+-------------+------------------------------+------------------------------+------------------------------+
| 63 to 64    | [[FIGURE glitch_63_64_tt]]   | [[FIGURE glitch_63_64_ss]]   | [[FIGURE glitch_63_64_ff]]   |
+-------------+------------------------------+------------------------------+------------------------------+
| 64 to 63    | [[FIGURE glitch_64_63_tt]]   | [[FIGURE glitch_64_63_ss]]   | [[FIGURE glitch_64_63_ff]]   |
+-------------+------------------------------+------------------------------+------------------------------+
| 127 to 128  | 0.40                         | 0.46                         | 0.39                         |
+-------------+------------------------------+------------------------------+------------------------------+
| 128 to 127  | [[FIGURE glitch_128_127_tt]] | [[FIGURE glitch_128_127_ss]] | [[FIGURE glitch_128_127_ff]] |
+-------------+------------------------------+------------------------------+------------------------------+

6.3 Settling
~~~~~~~~~~~~

A full-scale step settles to within 0.5 LSB of its final level 7.85 to
11.34 ns after the clock edge (run 13, configuration spelk, dac_settling, the
three corners, extracted view). The extraction adds about 1.1 to 1.3 ns to
the schematic figure, mostly through the segment wires. Figure 4 shows both
steps at tt_3v3_27c with the 0.5 LSB band.

.. figure:: spelk_settling.png

   Figure 4. Full-scale settling of run 20, configuration spelk, dac_settling
   at tt_3v3_27c, nominal, extracted view.

7. Power
--------

The power drawn from each supply is listed below, from run 13, configuration
spelk, dac_power at tt_3v3_27c, nominal, extracted view. The bench
alternates the codes 85 and 170 for 32 clock cycles, so every bit toggles at
every edge.

+--------+------------+
| Supply | Power (mW) |
+========+============+
| AVDD   | 3.36       |
+--------+------------+
| VB     | 0.96       |
+--------+------------+
| DVDD   | 0.94       |
+--------+------------+
| Total  | 5.26       |
+--------+------------+

VB and DVDD draw far more than the 0.3 mW allowed for them in the Spelk error
budget, section 4, through the keeper references and pulse drivers of the
latch. The total stays within the specification's 7.5 mW.

8. Reduced gate swing
---------------------

The glitch bench was run once with the switch gates swinging to AVDD in
place of VB, to show what the reduced swing gives. Both runs below are
dac_glitch of configuration spelk at tt_3v3_27c, nominal, extracted view,
with the clock trunk estimate at a 20 um latch pitch.

+----------------------------+---------------------+----------------------------+
| Figure                     | VB = 1.2 V (run 20) | VB = AVDD = 3.3 V (run 18) |
+============================+=====================+============================+
| Glitch 127 to 128 (pV s)   | 0.61                | 1.48                       |
+----------------------------+---------------------+----------------------------+
| Slice skew (ps)            | 8.7                 | 7.1                        |
+----------------------------+---------------------+----------------------------+
| Source-node excursion (mV) | 91                  | 96                         |
+----------------------------+---------------------+----------------------------+

The reduced swing keeps the glitch to 41 % of the full-swing figure. The
comparison has not been repeated with the clock trunk at the 12.5 um pitch of
the drawn slices, where VB = 1.2 V reads 0.40 pV s (run 13).

9. Corner crossings
-------------------

The supply, temperature and process ranges allow crossings of the three
corners. The short benches were run once at each crossing, outside CI, on the
extracted view with the clock trunk estimate at a 20 um latch pitch (run 17,
configuration crossings, nominal). Slow and cold is the corner ss_3v0_m20c
itself. The figures are listed below.

+-------------------------------------+---------------+---------------+-----------------+
| Crossing                            | Glitch (pV s) | Settling (ns) | Full scale (mA) |
+=====================================+===============+===============+=================+
| ss transistors, best-case passives  | 0.66          | 8.48          | 0.9987          |
+-------------------------------------+---------------+---------------+-----------------+
| ff transistors, worst-case passives | 0.72          | 10.63         | 1.0003          |
+-------------------------------------+---------------+---------------+-----------------+
| ff, 85 C, AVDD 3.0 V, DVDD 1.08 V   | 0.63          | 8.04          | 0.9997          |
+-------------------------------------+---------------+---------------+-----------------+

Every crossing lies within its row.

10. Model
---------

The real-number SystemVerilog model takes its unit currents, output
impedance, glitch and settling from block runs at the same corner. It is
compared with the transistors on the 128-sample SFDR, on the DAC's own spur
and on the 127 to 128 glitch, as listed below. The model has not run yet.
Its agreement row and its 4096-sample spectrum with mismatch are given in
section 4.1.

+--------------------------------------+--------------------------------+----------------------------+------------------------------------+
| Figure                               | Model                          | Transistors                | Run                                |
+======================================+================================+============================+====================================+
| SFDR, 128 samples, tt_3v3_27c (dB)   | [[FIGURE model_sfdr_tt]]       | 58.96                      | [[FIGURE model_run]], run 13       |
+--------------------------------------+--------------------------------+----------------------------+------------------------------------+
| DAC's own spur, tt_3v3_27c (dBc)     | [[FIGURE model_own_spur_tt]]   | [[FIGURE own_spur_tt]]     | [[FIGURE model_run]]               |
+--------------------------------------+--------------------------------+----------------------------+------------------------------------+
| Glitch 127 to 128, tt_3v3_27c (pV s) | [[FIGURE model_glitch_tt]]     | 0.40                       | [[FIGURE model_run]], run 13       |
+--------------------------------------+--------------------------------+----------------------------+------------------------------------+

11. Decoder logic
-----------------

The decoder is checked by a self-checking bench around the model, by a reset
bench in Icarus Verilog that fails on any unknown output, and by the kit's
stock OpenROAD flow with a 5 % derate at the slow and fast corners. None of
these has run yet. Their rows are given in section 4.1.

12. Unmet rows and known limits
-------------------------------

The design stands at SIGNOFF OPEN. The rows below are not met, and each
gives its best figure and the reason.

+----------------------------+--------------------------------+----------------------------------------------+
| Row                        | Best figure                    | Reason                                       |
+============================+================================+==============================================+
| model_agreement            | none                           | The model is not built, so dac_model has no  |
|                            |                                | bench.                                       |
+----------------------------+--------------------------------+----------------------------------------------+
| model_sfdr_4096 (stretch)  | none                           | The 4096-sample model spectrum waits for the |
|                            |                                | model.                                       |
+----------------------------+--------------------------------+----------------------------------------------+
| logic_bench                | none                           | The self-checking decoder bench needs the    |
|                            |                                | model.                                       |
+----------------------------+--------------------------------+----------------------------------------------+
| logic_reset                | none                           | The Icarus reset bench of the decoder is not |
|                            |                                | built.                                       |
+----------------------------+--------------------------------+----------------------------------------------+
| flow_violations,           | none                           | The decoder has not been through the stock   |
| flow_slack_slow,           |                                | OpenROAD flow.                               |
| flow_slack_fast            |                                |                                              |
+----------------------------+--------------------------------+----------------------------------------------+
| dnl and inl of the array   | 0.066 and 0.081 LSB over 20    | The bench feeds the drawn array from the     |
| alone (configuration       | samples at tt_3v3_27c,         | bias and loads it with the load, which are   |
| spelk_array)               | extracted (run 14)             | not drawn, so signoff judges the rows on the |
|                            |                                | schematic.                                   |
+----------------------------+--------------------------------+----------------------------------------------+

The rows are met, but the design misses these lines of the Spelk error
budget:

- The switch source node moves 88 to 98 mV at 127 to 128 against a 20 mV
  line. The excursion scales with the slice weight, so its charge cancels.
- The gate crossings of the slices spread by 7.5 to 14.4 ps against an 8 ps
  line, the binary slices last, because the fixed gate stub from each latch
  does not scale with the weight.
- VB and DVDD draw 0.96 and 0.94 mW against a 0.3 mW line (section 7).
- The node QB of a weight-32 latch reaches 90 % of VB 6.4 to 9.2 ns after the
  clock edge against a 1.2 ns line. The switches themselves move in time.
- The keeper reference of the latch sits 30 to 38 mV above AVSS at
  VB = 1.2 V, so the keeper strength follows VB.
- The held gate is kicked below AVSS by the opposite edge, and VB delivers
  about 23 pC at a full-scale edge from an ideal source (Spelk design
  review, section 3). Both wait for the latch redraw.
- The full-scale budget counts no error of the reference current, and a
  bench reference of 10 Mohm alone moved full scale by 1.7 to 2.4 %.

13. Runs
--------

The runs cited here are listed below. Their commands and outcomes are
recorded in Spelk, section 5.

+------------------------+------------------------------------------+------------------------------------------+
| Run                    | Command                                  | Scope                                    |
+========================+==========================================+==========================================+
| 13                     | .ci/run in a fresh clone with an empty   | Every row at its corners on the          |
|                        | HOME                                     | extracted view, clock trunk at the 12.5  |
|                        |                                          | um slice pitch                           |
+------------------------+------------------------------------------+------------------------------------------+
| 14                     | signoff run signoff/spelk_array.toml     | DRC, LVS, extraction, DNL and INL of the |
|                        |                                          | array alone                              |
+------------------------+------------------------------------------+------------------------------------------+
| 17                     | make crossings                           | Three crossings on the extracted view,   |
|                        |                                          | clock trunk at a 20 um pitch             |
+------------------------+------------------------------------------+------------------------------------------+
| 18                     | signoff sim signoff/spelk.toml           | dac_glitch at tt_3v3_27c with VB = 3.3   |
|                        | dac_glitch --at vb_level=3.3             | V, clock trunk at a 20 um pitch          |
+------------------------+------------------------------------------+------------------------------------------+
| 20                     | signoff run signoff/spelk.toml           | Every row at its corners, clock trunk at |
|                        |                                          | a 20 um pitch                            |
+------------------------+------------------------------------------+------------------------------------------+
| [[FIGURE final_run]]   | [[FIGURE final_run_command]]             | The figures of the final circuit and the |
|                        |                                          | plots of section 5 and 6                 |
+------------------------+------------------------------------------+------------------------------------------+

Figures 1 to 4 are generated from the run folders of a signoff run by
scripts/plots.tcl (``make plots``), which takes its measurements from the same
procedures as the bench figures. The present plots come from run 20, made
before the clock trunk moved to the 12.5 um pitch, and will be generated anew
from the final run [[FIGURE plots_run]].
