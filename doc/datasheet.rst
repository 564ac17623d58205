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
The switch gates are the two nodes of a clocked cross-coupled latch whose
PMOS sources sit at the pin voltage VB (1.2 V), so they swing from AVSS to VB.
A DVDD master latch sets the latch's pull-downs and lifts while CLK is low,
and clocked pass devices write the pair on the rising edge: one gate falls
while the other is lifted, and the gates cross near the point where both
switches carry half the current, which keeps the switch source node still.
VB is decoupled on chip by 143 to 156 pF of sg13_hv MOS capacitance behind
about 2 ohm of rsil, which damps the VB pin network. The dummies,
gated by the opposite phase, cancel the gate to drain feedthrough of the
switches. There is no trim, so every figure in this datasheet is untrimmed.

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
                                          12 segment wires ---------->   VB pair of weight k]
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
| VB         | supply | 1.08 to 1.32 V,    | High level of the switch gate drive. Not to  |
|            |        | 1.2 V nominal      | be tied to AVDD: at ss_3v0_m20c the latches  |
|            |        |                    | do not write with VB at 3.0 V (section 8)    |
+------------+--------+--------------------+----------------------------------------------+
| IREF       | input  | about AVDD - 1.3 V | Bias reference, 10 uA drawn out of the pin   |
+------------+--------+--------------------+----------------------------------------------+
| CLK        | input  | DVDD CMOS          | Sample clock of 50 MHz, the output moves on  |
|            |        |                    | its rising edge                              |
+------------+--------+--------------------+----------------------------------------------+
| RST_N      | input  | DVDD CMOS          | Asynchronous reset of the decoder to code    |
|            |        |                    | 128, asserted low. The output follows within |
|            |        |                    | one cycle of CLK, which must run             |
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
transparent while CLK is low and the pass devices of the VB pairs conduct
while CLK is high, so every switch moves on the next rising edge and the
latency is one clock cycle. The only same-edge race lies inside a slice,
where the master's output must move only after the pass devices have closed.
Its margin is given in section 4.2.

RST_N resets the decoder registers to code 128. The latches are not reset
by it. They follow the decoder through the clock within one cycle, so reset
needs CLK running, and with CLK stopped the output keeps whatever code the
latches hold. The reset of the decoder is checked in section 11.

4. Specifications
-----------------

Every figure names its run (section 13) and its view. In the extracted view
the array is the netlist extracted from the drawing, with its wiring
capacitance, and the bias, latches, decoder and load are schematics, since
only the array is drawn. signoff therefore prints these rows as met on the
schematic. The rows run in configuration signoff/spelk.toml at its three
corners: tt_3v3_27c, ss_3v0_m20c (AVDD 3.0 V, DVDD 1.08 V, -20 C, worst-case
passives) and ff_3v6_85c (AVDD 3.6 V, DVDD 1.32 V, 85 C, best-case passives).
Rows over mismatch take fixed-seed samples at tt_3v3_27c.

Every figure is taken with AVDD, DVDD, AVSS and DVSS ideal at the IP's pins.
VB reaches the IP through 1 nH and 1 ohm in the runs of today's circuit, and
came from an ideal source in run 28. The IP does not decouple AVDD or DVDD,
so the chip must hold all four stiff at the pins: with 1 nH and 1 ohm on
each of them and no decoupling, the clock edges kick the differential output
by up to 1.9 LSB for 0.1 to 0.2 ns, a full-scale step never stays within
0.5 LSB, and the settling row fails (run 69, today's circuit at
tt_3v3_27c).

Unless a row says otherwise, every figure of sections 4 to 12 comes from run
28, the CI run of the first cut of the latch (84 devices a slice). The
circuit has since been changed twice: the latch was redrawn as a clocked
cross-coupled pair, and the array's segment wires were shielded. Sections 1
to 3 describe today's circuit, but the figures of sections 4 to 12 describe
the first cut. The rows of today's circuit, from run 66 of Spelk runs, are
listed in the README, section 4, and its records in Spelk runs, sections 6
and 7. A full rework of this datasheet is still to come.

4.1 Rows of the specification
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table below gives each row with its least, typical and greatest figure.
Over the corners the typical figure is that of tt_3v3_27c. Over mismatch
samples only the least and greatest are given.

.. list-table::
   :header-rows: 1
   :widths: 27 9 9 9 7 15 24

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Bench and view
   * - Transfer error of settled codes through the decoder
     - 0.030
     - 0.031
     - 0.037
     - LSB
     - 1.0 at most
     - dac_function, three corners, extracted
   * - Endpoint DNL, 20 samples
     - 0.013
     -
     - 0.054
     - LSB
     - 0.5 at most
     - dac_linearity, samples 1 to 20, extracted
   * - Endpoint INL, 20 samples
     - 0.014
     -
     - 0.060
     - LSB
     - 0.75 at most
     - dac_linearity, samples 1 to 20, extracted
   * - SFDR at 1.171875 MHz, 128 samples
     - 58.88
     - 58.96
     - 58.96
     - dB
     - 48 at least
     - dac_sfdr, three corners, extracted
   * - Glitch area of 127 to 128
     - 0.39
     - 0.40
     - 0.46
     - pV s
     - 2.0 at most, 1.0 stretch
     - dac_glitch, three corners, extracted
   * - Glitch area of 127 to 128, 8 samples (own row)
     - 0.25
     -
     - 1.91
     - pV s
     - 2.0 at most
     - dac_glitch, samples 1 to 8, extracted
   * - Settling of a full-scale step to 0.5 LSB
     - 7.85
     - 9.42
     - 11.34
     - ns
     - 15 at most
     - dac_settling, three corners, extracted
   * - Full-scale current
     - 0.9986
     - 0.9994
     - 1.0003
     - mA
     - 0.97 to 1.03
     - dac_fullscale, three corners, extracted
   * - Total power
     -
     - 5.25
     -
     - mW
     - 7.5 at most
     - dac_power, tt_3v3_27c, extracted
   * - Model SFDR against transistor SFDR
     -
     - 0.015
     -
     - dB
     - 3.0 at most
     - dac_model, tt_3v3_27c, model and extracted
   * - Model SFDR, 4096 samples at 97 cycles, 20 samples
     - 67.86
     -
     - 67.93
     - dB
     - 56 at least, stretch
     - dac_model_spectrum, samples 1 to 20, model
   * - Model full-scale current (own row)
     - 0.9986
     - 0.9994
     - 1.0003
     - mA
     - 0.97 to 1.03
     - dac_model_static, three corners, model
   * - Failed checks of the decoder testbench
     -
     - 0
     -
     - checks
     - 0
     - logic_bench, RTL and model
   * - Unknown decoder outputs after reset
     -
     - 0
     -
     - outputs
     - 0
     - logic_reset, RTL
   * - Unknown outputs after reset, synthesised netlist (own row)
     -
     - 0
     -
     - outputs
     - 0
     - logic_reset_gates, kit cells
   * - Router violations of the decoder
     -
     - 0
     -
     -
     - 0
     - logic_flow, routed
   * - Worst setup or hold slack, slow corner, 5 % derate
     -
     - 0.227
     -
     - ns
     - 0 at least
     - logic_flow, routed
   * - Worst setup or hold slack, fast corner, 5 % derate
     -
     - 0.356
     -
     - ns
     - 0 at least
     - logic_flow, routed

The transfer error comes from dac_function, which drives the whole DAC
through its decoder with 34 codes that cross every major carry. DNL, INL and
full scale come from dac_linearity and dac_fullscale, which drive the switch
gates from ideal DC levels (AVSS and VB) in place of the latches, so the
latches are not part of those figures. signoff/spelk_array.toml holds DNL and
INL once more on the array alone with signoff's own extraction (0.066 and
0.081 LSB over 20 samples, run 28), where they stay on the pending list
because the bias and load of that bench are not drawn.

4.2 Figures by corner
~~~~~~~~~~~~~~~~~~~~~

The figures of each corner are listed below, from run 28 on the extracted
view.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt_3v3_27c
     - ss_3v0_m20c
     - ff_3v6_85c
   * - Transfer error (LSB)
     - 0.031
     - 0.037
     - 0.030
   * - SFDR (dB)
     - 58.96
     - 58.96
     - 58.88
   * - Own spur after the code fit (dBc)
     - -84.5
     - -84.8
     - -84.3
   * - Glitch 127 to 128 (pV s)
     - 0.40
     - 0.46
     - 0.39
   * - Glitch 127 to 128, signed (pV s)
     - -0.36
     - -0.41
     - -0.36
   * - Glitch 128 to 129 (pV s)
     - 0.052
     - 0.089
     - 0.046
   * - Slice skew (ps)
     - 10.4
     - 14.4
     - 7.5
   * - Source-node excursion (mV)
     - 88
     - 91
     - 98
   * - Settling (ns)
     - 9.42
     - 11.34
     - 7.85
   * - Full scale (mA)
     - 0.9994
     - 0.9986
     - 1.0003
   * - Model full scale (mA)
     - 0.9994
     - 0.9986
     - 1.0003

5. Static performance
---------------------

Figure 1 shows the transfer of the sample with the worst DNL, with its DNL
and INL against the endpoint line. The largest steps sit at the carries into
the thermometer segments (codes 32, 64, 96 and so on), where 31 binary units
give way to one segment of 32.

.. figure:: spelk_transfer.png

   Figure 1. Transfer, DNL and INL, run 28, configuration spelk,
   dac_linearity at tt_3v3_27c, the worst DNL of 20 samples, extracted view.

6. Dynamic performance
----------------------

6.1 Spectrum
~~~~~~~~~~~~

The SFDR is taken from 128 period means of a 3-cycle tone at 1.171875 MHz,
so glitches and incomplete settling reach the spectrum. The 8-bit rounding of
the test codes alone limits it to 57.4 dB, and the settling tail of each
previous code filters those spurs to about 58.9 dB. The DAC's own spur is
therefore read from what remains after a least-squares fit of the period
means to the present and previous codes, and section 4.2 gives it beside the
SFDR. Figure 2 shows the spectrum at tt_3v3_27c in dB below a full-scale sine
of 0.5 V peak, with the model fed with the same codes.

.. figure:: spelk_spectrum.png

   Figure 2. Output spectrum, run 28, configuration spelk, dac_sfdr at
   tt_3v3_27c, extracted view, and the model of dac_model at tt_3v3_27c.

6.2 Glitch
~~~~~~~~~~

The glitch area is the absolute area between the differential output and an
ideal single-pole step over one period from the clock edge. The ideal step
runs between the settled levels of the two codes of the same run, with the
time constant and delay of that run's full-scale step, so a step that arrives
late or early against the full-scale step counts as glitch. Figure 3 shows the
127 to 128 step with its ideal step and the difference that is integrated.

.. figure:: spelk_glitch.png

   Figure 3. The 127 to 128 step, run 28, configuration spelk, dac_glitch at
   tt_3v3_27c, nominal, extracted view, with its ideal single-pole step.

The 127 to 128 step turns one thermometer segment on and the five binary
segments off. It lags the full-scale step by about 90 to 110 ps while the 128
to 129 step, which moves the LSB slice alone, arrives within 7 ps of it. The
lag is therefore skew between the binary and thermometer slices, not a delay
of a 1-LSB step.

The glitch of every major carry in both directions is listed below. It comes
from bench dac_carries (bench/records.toml, ``make carries``), which runs the
whole DAC through the full-scale step and then each carry up and back, on the
extracted view (run 23, nominal at each corner). Its 127 to 128 figure
differs from that of dac_glitch by a few hundredths of a pV s, because the
code before 127 differs. Only 127 to 128 is bound by the specification.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Step (pV s)
     - tt_3v3_27c
     - ss_3v0_m20c
     - ff_3v6_85c
   * - 1 to 2
     - 0.19
     - 0.34
     - 0.16
   * - 2 to 1
     - 0.13
     - 0.21
     - 0.13
   * - 3 to 4
     - 0.27
     - 0.16
     - 0.18
   * - 4 to 3
     - 0.11
     - 0.12
     - 0.11
   * - 7 to 8
     - 0.31
     - 0.29
     - 0.29
   * - 8 to 7
     - 0.28
     - 0.35
     - 0.26
   * - 15 to 16
     - 0.47
     - 0.52
     - 0.43
   * - 16 to 15
     - 0.55
     - 0.72
     - 0.53
   * - 31 to 32
     - 0.83
     - 1.01
     - 0.74
   * - 32 to 31
     - 0.97
     - 1.11
     - 0.92
   * - 63 to 64
     - 0.52
     - 0.63
     - 0.44
   * - 64 to 63
     - 0.74
     - 0.83
     - 0.71
   * - 127 to 128
     - 0.43
     - 0.48
     - 0.41
   * - 128 to 127
     - 0.22
     - 0.27
     - 0.25

The carries at 31 to 32 and 32 to 31 are the largest, up to 1.11 pV s at
ss_3v0_m20c, where the weight-16 binary slice and a thermometer slice switch
against each other.

6.3 Settling
~~~~~~~~~~~~

A full-scale step settles to within 0.5 LSB of its final level
7.85 to 11.34 ns after the clock edge (section 4.1). The
extraction adds about 1.1 to 1.3 ns to the schematic figure, mostly through
the segment wires. Figure 4 shows both steps at tt_3v3_27c with the 0.5 LSB
band.

.. figure:: spelk_settling.png

   Figure 4. Full-scale settling, run 28, configuration spelk, dac_settling
   at tt_3v3_27c, nominal, extracted view.

7. Power
--------

The power drawn from each supply is listed below, from run 28, dac_power at
tt_3v3_27c, extracted view. The bench alternates the codes 85 and 170 for 32
clock cycles, so every bit toggles at every edge.

.. list-table::
   :header-rows: 1
   :widths: 30 30

   * - Supply
     - Power (mW)
   * - AVDD
     - 3.36
   * - VB
     - 0.96
   * - DVDD
     - 0.94
   * - Total
     - 5.25

VB and DVDD draw far more than the 0.3 mW allowed for them in the Spelk error
budget, section 4, through the keeper references and pulse drivers of the
latch. The total stays within the specification's 7.5 mW.

8. Reduced gate swing
---------------------

The glitch benches were run with the switch gates swinging to AVDD in place of
VB, to show what the reduced swing gives, on the first cut at tt_3v3_27c,
extracted view. The figures at VB = 1.2 V are those of run 28 (dac_glitch)
and run 23 (dac_carries).

VB = AVDD is a record at tt_3v3_27c alone, not an operating point, and VB
must stay within 1.08 to 1.32 V (section 2). Today's latch writes its pair
through pass devices against pair PMOS that run from VB, and at ss_3v0_m20c
with VB at 3.0 V the latches fail to write: in a full-scale step the pair of
the weight-32 slice never flips (its low gate stays below 0.05 V), and the
differential output holds the latches' start state, -0.545 V, through
every code (run 68).

.. list-table::
   :header-rows: 1
   :widths: 46 27 27

   * - Figure
     - VB = 1.2 V
     - VB = AVDD = 3.3 V
   * - Glitch 127 to 128, dac_glitch (pV s)
     - 0.40
     - 0.19 (run 22)
   * - Slice skew (ps)
     - 10.4
     - 2.7 (run 22)
   * - Source-node excursion (mV)
     - 88
     - 76 (run 22)
   * - QB of a weight-32 latch to 90 % of VB (ns)
     - 7.3
     - 2.8 (run 22)
   * - Mean glitch of the 14 major carries (pV s)
     - 0.43
     - 0.57 (run 24)
   * - Glitch 1 to 2 and 2 to 1 (pV s)
     - 0.19 and 0.13
     - 0.89 and 0.61 (run 24)
   * - Worst major carry (pV s)
     - 0.97 (32 to 31)
     - 0.89 (32 to 31, run 24)

The reduced swing lowers the glitch of the carries on average, most at the
binary carries, where the full swing kicks the output by 0.6 to 0.9 pV s. It
does not lower the 127 to 128 glitch of this circuit: the VB latch runs from
VB, and at 1.2 V it is slow enough that the slices spread by about 10 ps, which
the 127 to 128 step turns into its glitch. The latch redraw (section 12) is
meant to take this skew out. An earlier circuit, with the clock trunk estimate
at a 20 um latch pitch, read 0.61 pV s at VB = 1.2 V against 1.48 pV s at
VB = AVDD (runs 20 and 18).

9. Corner crossings
-------------------

The supply, temperature and process ranges allow crossings of the three
corners. The short benches were run once at each crossing, outside CI, on the
first cut, extracted view (run 21, bench/crossings.toml, nominal).
Slow and cold is the corner ss_3v0_m20c itself. The figures are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Crossing
     - Glitch (pV s)
     - Settling (ns)
     - Full scale (mA)
   * - ss transistors, best-case passives
     - 0.51
     - 8.48
     - 0.9987
   * - ff transistors, worst-case passives
     - 0.43
     - 10.62
     - 1.0003
   * - ff, 85 C, AVDD 3.0 V, DVDD 1.08 V
     - 0.43
     - 8.09
     - 0.9997

Every crossing lies within its row.

10. Model
---------

The real-number model (model/spelk_dac.sv) turns the select lines of the
decoder into the differential output voltage. Each segment is one current,
the sum of its units, because the units of a segment always switch together.
A segment steered to a side adds its current and its output conductance to
that side's load. At each rising clock edge a changed segment moves after the
common delay plus its own skew, the output follows a single pole between
events, and each switching slice adds its impulse. The model writes the same
time, clock and output table as ngspice, so the same Tcl measurements read
both. Its parameters come from block runs at the corner of the bench:

- a static run of bias, array and load, each segment steered to OUTP alone
  with the outputs held at 0 V and 0.5 V and the switch gates at ideal DC
  levels as in dac_fullscale, for the segment currents, conductances and
  loads;
- a transient of the whole DAC on the glitch codes, then 129 to 0 and 0 to
  96, for the time constant and delay of the full-scale step, the skew of
  each slice from its gate crossing in each direction, and a unit impulse in
  each direction fitted to the other transitions. The 127 to 128 transition
  stays out of the fit, so the model's glitch there is a prediction.

The model is compared with the transistors below, from run 28 (dac_model at
tt_3v3_27c, model against the extracted view).

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - Model
     - Transistors
     - Difference
   * - SFDR, 128 samples (dB)
     - 58.95
     - 58.96
     - 0.015
   * - Own spur after the code fit (dBc)
     - -99.5
     - -84.5
     - 14.9
   * - Glitch 127 to 128 (pV s)
     - 0.20
     - 0.40
     - 0.20

The 128-sample SFDR is set by the rounding of the test codes, so a model with
ideal currents would agree on it too. The two other figures are printed and
held by no row. The transistors' own spur is their second harmonic, which
the model, with one time constant and one delay for every step, does not
make. Settling that depends on the code is the likely source, which has not
been shown by a run. The
model predicts half of the 127 to 128 glitch, because the gate crossing that
sets a slice's skew does not time its current. Neither figure can yet stand
for the circuit's, and both are listed in section 12.

The 4096-sample spectrum at 97 cycles (1.1841 MHz) takes the segment
currents, conductances and loads of each of 20 fixed-seed mismatch samples
from its own static run, with ideal dynamics: a time constant of 546 ohm by
2.5 pF, one delay, no skew and no impulse. The whole-DAC transient that would
give the dynamics of each sample costs about 3 CPU minutes a sample. Its SFDR
lies between 67.86 and 67.93 dB over the samples (run 28), which
meets the stretch row of 56 dB for the static part of the DAC.

11. Decoder logic
-----------------

The decoder is checked by three testbenches in Icarus Verilog and by the
kit's stock OpenROAD flow, with the figures of section 4.1 (run 28).

- logic_bench drives every code, each major carry both ways, 0 to 255 and
  back and 512 seeded random codes through the RTL into the model. It checks
  each SEL and SELN output against a separately written decode with one cycle
  of latency, that every output moves once and on the falling edge (so the
  binary bits are retimed with the thermometer bits), reset to code 128, and
  the model's settled level against the endpoint line. It makes 84141
  checks.
- logic_reset starts from unknown registers and fails on any output that is
  unknown after RST_N, each output bit tested on its own, since Icarus 13
  returns 1 from $isunknown on some concatenations of known values.
  logic_reset_gates runs it on the synthesised netlist with the kit's cell
  models, whose specify blocks are removed at run time because Icarus 13
  does not compile them.
- logic_flow runs the stock flow (flow/config.mk, flow/spelk_decoder.sdc at
  50 MHz) on a 100 um core, then times the routed design with the slow
  (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty, each corner loaded alone,
  with a 5 % derate. The slacks are the worst of setup and hold, recovery and
  removal included.

The DAC simulates the synthesised netlist, written as SPICE by OpenROAD's
write_cdl, and not the routed one, so that the flow stays off the path of
every build.

12. Unmet rows and known limits
-------------------------------

With the first cut of the latch every row of configuration
signoff/spelk.toml was met, and its run ended in SIGNOFF PASS (run 28). With
today's circuit it ends in SIGNOFF OPEN (run 66): every row of the
specification is met, and only the project's own rows powerup and
glitch_mismatch_slow and the budget lines listed in signoff/pending are
open. Configuration
signoff/spelk_array.toml ends in SIGNOFF OPEN, because its two rows are
judged on the schematic. The first cut's items below stayed on
signoff/pending, each with its best figure and reason; today's list is
signoff/pending itself.

.. list-table::
   :header-rows: 1
   :widths: 24 30 46

   * - Item
     - Best figure
     - Reason
   * - dnl and inl of the array alone (configuration spelk_array)
     - 0.066 and 0.081 LSB over 20 samples at tt_3v3_27c, extracted
       (run 28)
     - The bench feeds the drawn array from the bias and loads it with the
       load, which are not drawn, so signoff judges the rows on the
       schematic.
   * - Own spur of the model
     - model -99.5 dBc, transistors -84.5 dBc (run 28)
     - The model makes no second harmonic, having one time constant and one
       delay for every step, so no row is held on the gap.
   * - Glitch of the model
     - model 0.20 pV s, transistors 0.40 pV s (run 28)
     - The skews of the model come from gate crossings, which do not time
       the current of each slice.
   * - Dynamics of the 4096-sample model
     - ideal time constant and delay, no skew, no impulse
     - A whole-DAC transient for each sample does not fit the CI time.

The rows are met, but the design misses these lines of the Spelk error
budget, which wait for the latch redraw:

- The switch source node moves 88 to 98 mV at 127 to 128 against a
  20 mV line. The excursion scales with the slice weight, so its charge cancels.
- The gate crossings of the slices spread by 7.5 to 14.4 ps against an
  8 ps line, the binary slices last, because the fixed gate stub from each
  latch does not scale with the weight.
- VB and DVDD draw 0.96 and 0.94 mW against a 0.3 mW line (section 7).
- The node QB of a weight-32 latch reaches 90 % of VB 6.4 to 9.2 ns after
  the clock edge against a 1.2 ns line. The switches themselves move in time.
- The keeper reference of the first cut's latch sat 30 to 38 mV above
  AVSS at VB = 1.2 V, so the keeper strength followed VB. The latch of today
  has no keeper reference.
- The held gate is kicked below AVSS by the opposite edge, and VB delivers
  about 23 pC at a full-scale edge from an ideal source (Spelk design review,
  section 3).
- The full-scale budget counts no error of the reference current, and a
  bench reference of 10 Mohm alone moved full scale by 1.7 to 2.4 %.

13. Runs
--------

The runs cited here are listed below with their numbers in Spelk runs.
Figures 1 to 4 are generated from the run folders of run 28 by
scripts/plots.tcl (``make plots-doc``), which takes its measurements from the
same procedures as the bench figures.

.. list-table::
   :header-rows: 1
   :widths: 8 46 46

   * - Run
     - Command
     - Scope
   * - 18, 20
     - ``signoff sim`` of dac_glitch at VB = 3.3 V, and ``signoff run``
     - An earlier circuit, clock trunk estimate at a 20 um latch pitch
   * - 21
     - ``signoff sim bench/crossings.toml dac_fullscale dac_glitch
       dac_settling`` at the three crossings
     - Crossings on the first cut, extracted view
   * - 22
     - ``signoff sim signoff/spelk.toml dac_glitch --corner tt_3v3_27c
       --samples 0 --at vb_level=3.3``
     - VB = AVDD on the first cut, extracted view
   * - 23
     - ``make carries``
     - dac_carries at the three corners, extracted view
   * - 24
     - ``signoff sim bench/records.toml dac_carries --corner tt_3v3_27c
       --samples 0 --at vb_level=3.3``
     - dac_carries at VB = AVDD, extracted view
   * - 28
     - ``.ci/run`` in a fresh clone with an empty HOME, eight cores
     - Every row of both configurations on the first cut, the model and
       the decoder
   * - 68
     - ``signoff sim signoff/spelk.toml dac_settling --corner ss_3v0_m20c
       --samples 0 --at vb_level=3.0``
     - VB at 3.0 V on today's circuit, extracted view
   * - 69
     - ``signoff sim signoff/spelk.toml dac_settling --corner tt_3v3_27c
       --samples 0`` with 1 nH and 1 ohm on every supply and ground pin
     - Supply pin models on today's circuit, extracted view
