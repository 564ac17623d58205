.. ----------------------------------------------------------------------------
.. runs.rst  runs of the Spelk DAC and their CI time
.. ----------------------------------------------------------------------------

Spelk runs
==========

1. Circuits
-----------

Every figure in the Spelk documents names one of the runs below. Runs 13 to
35 were made with the drawn array and the first cut of the latch (84 devices
a slice, the VB latch with keeper references and pulse drivers), and runs 21
to 35 also with the model and the decoder benches. Runs 15, 17, 18 and 20
were made with the clock trunk estimate at a 20 um latch pitch, before it
moved to the 12.5 um pitch of the drawn slices. Runs 1 to 12 were made on
earlier circuits (the first cut on the schematic, and the single-finger unit
with slices of k-finger devices) and are kept because the design failures
and the design review cite them. Runs 36 and later were made with the
redrawn latch (section 6).

2. Runs with the drawn array
----------------------------

The runs with the drawn array are listed below in the order in which they
were made.

.. list-table::
   :header-rows: 1
   :widths: 8 46 46

   * - Run
     - Command
     - Scope and outcome
   * - 13
     - ``.ci/run`` in a fresh clone with an empty HOME, eight cores, clock
       trunk at the 12.5 um pitch
     - Every row at its corners on the extracted array in 26 min 48 s.
       glitch_mismatch was met (1.91 pV s) while it still stood on
       signoff/pending, so spelk.toml read SIGNOFF FAIL for that row alone,
       and the row was then taken off the list.
   * - 14
     - ``signoff run signoff/spelk_array.toml`` within run 13
     - DRC, LVS, extraction, dnl and inl on the array alone, both faults
       caught, SIGNOFF OPEN with the two pending rows open
   * - 15
     - ``signoff sim signoff/spelk.toml dac_glitch dac_settling
       dac_fullscale --schematic --samples 0`` at the three corners
     - The same benches on the schematic of the array
   * - 16
     - ``signoff sim signoff/spelk.toml dac_linearity --schematic --samples
       20 --corner tt_3v3_27c``
     - dnl 0.071 LSB and inl 0.087 LSB on the schematic
   * - 17
     - ``make crossings``
     - bench/crossings.toml, three crossings on the extracted array
   * - 18
     - ``signoff sim signoff/spelk.toml dac_glitch --corner tt_3v3_27c
       --samples 0 --at vb_level=3.3``
     - VB = 3.3 V on the extracted array
   * - 19
     - ``.ci/run`` in a fresh clone with an empty HOME, eight cores
     - Exit 0 in 28 min 27 s, both configurations SIGNOFF OPEN with only
       the rows of signoff/pending open, the same figures as run 13, tests
       110 passed and 0 failed
   * - 20
     - ``signoff run signoff/spelk.toml`` and ``signoff/spelk_array.toml``
       side by side, clock trunk at a 20 um latch pitch
     - SIGNOFF OPEN with glitch 0.60 to 0.66 pV s, glitch_mismatch
       2.08 pV s (missed) and SFDR 58.92 dB at worst
   * - 21
     - ``signoff sim bench/crossings.toml dac_fullscale dac_glitch
       dac_settling --corner
       ss_3v0_m20c_passive_bcs,ff_3v6_85c_passive_wcs,ff_3v0_85c_low_supply
       --samples 0 -j 2``
     - The three crossings on the extracted array, every figure within its
       row
   * - 22
     - ``signoff sim signoff/spelk.toml dac_glitch --corner tt_3v3_27c
       --samples 0 --at vb_level=3.3``
     - VB = 3.3 V, glitch 0.19 pV s and slice skew 2.7 ps
   * - 23
     - ``make carries`` (tt_3v3_27c alone, then the other two corners with
       ``-j 2``)
     - dac_carries, every major carry both ways on the extracted array, worst
       1.11 pV s (32 to 31, ss_3v0_m20c)
   * - 24
     - ``signoff sim bench/records.toml dac_carries --corner tt_3v3_27c
       --samples 0 --at vb_level=3.3``
     - dac_carries at VB = 3.3 V, mean of the 14 carries 0.57 pV s against
       0.43 pV s at VB = 1.2 V
   * - 25
     - ``signoff sim signoff/spelk.toml dac_model --corner tt_3v3_27c``
     - The model against the transistors in 20 min 37 s on two cores, the
       same figures as run 27
   * - 26
     - ``.ci/run`` in a fresh clone with an empty HOME, eight cores, the
       tests after the sign-off
     - Exit 0 in 33 min 48 s, over the 30 minutes, because dac_model started
       402 s into the run after the short benches. spelk.toml SIGNOFF PASS,
       spelk_array.toml SIGNOFF OPEN, faults 3 of 3 and 2 of 2 caught, tests
       182 passed.
   * - 27
     - ``.ci/run`` in a fresh clone with an empty HOME, eight cores, the
       tests beside the sign-off and 16 runs at once in spelk.toml
     - Exit 0 in 30 min 25 s. dac_model started 35 s into the run, but 16
       runs on eight cores slowed the long transients, which ended 1587 to
       1678 s in. Faults took 109 s. The figures are those of run 26 but for
       one own-spur figure (-84.7 against -84.8 dBc at ss_3v0_m20c).
   * - 28
     - ``.ci/run`` in a fresh clone with an empty HOME, eight cores, as run
       27 with every ngspice run but dac_sfdr and dac_model at a lower
       priority
     - Exit 0 in 26 min 2 s. The long transients ended 1276 to 1409 s in,
       the spec checks at 1410 s, and the faults took 117 s. spelk.toml
       SIGNOFF PASS, spelk_array.toml SIGNOFF OPEN with its two pending rows,
       faults 3 of 3 and 2 of 2 caught, tests 182 passed and 0 failed. The
       figures of the datasheet and of the README come from this run.
   * - 29
     - ``.ci/run`` in a fresh clone with an empty HOME, eight cores, as run
       28 (commit 02ca45d, documents only changed)
     - Exit 0 in 30 min 42 s. The same runs took about a fifth longer
       (dac_sfdr 1527 to 1636 s against 1251 to 1384 s in run 28) with the
       short runs at nice 10 beside them. Faults took 133 s.
   * - 30
     - ``.ci/run`` in a fresh clone with an empty HOME, eight cores, every
       run but dac_sfdr and dac_model, the tests and the array's run at
       nice 19
     - Exit 0 in 25 min 32 s, dac_sfdr 1294 to 1367 s, dac_model 1328 s,
       spec checks at 1393 s and faults 103 s. spelk.toml SIGNOFF PASS,
       spelk_array.toml SIGNOFF OPEN with its two pending rows, faults 3 of 3
       and 2 of 2 caught, tests 182 passed and 0 failed.
   * - 31
     - ``make main JOBS=2``, the build present, restricted to two cores
     - 10 min 37 s, of which dac_function took about 10 min and dac_glitch
       about 2.5 min beside it. Worst transfer error 0.031 LSB, full scale
       0.9994 mA and glitch 0.40 pV s (signed -0.36 pV s) at tt_3v3_27c, the
       figures of run 28.
   * - 32
     - ``signoff sim signoff/spelk.toml dac_glitch --corner tt_3v3_27c
       --samples 2 -j 1``, then scripts/glitch_record.tcl on its run folders
     - 8 min 39 s for the nominal run and two samples. Glitch 0.31 and
       1.91 pV s, signed 0.23 and -1.90 pV s, and a source-node excursion
       difference of 1.55 and -0.46 mV (thermometer minus binary). The
       script's statistics agree with these values.
   * - 33
     - ``make test``
     - 1 min 56 s, 211 tests passed and 0 failed
   * - 34
     - ``make glitch-mismatch-record JOBS=2 RECORD_SAMPLES=2``, restricted
       to two cores, then scripts/glitch_record.tcl on its run folders by
       hand
     - The target exited with an error after 14 min 16 s. Both samples at
       ss_3v0_m20c failed their operating point ("timestep too small"), so
       signoff failed the run and the statistics were not made. By hand the
       script failed on the same folders for want of the samples' post.log.
       With tt_3v3_27c and ff_3v6_85c alone it gave the figures of section
       3.1.
   * - 35
     - ``make vb-range JOBS=2``, restricted to two cores
     - Exit 0 in 94 min 7 s. dac_glitch and dac_sfdr at tt_3v3_27c with VB
       at 1.08, 1.2 and 1.32 V, a run folder for each level, 29 to 32 min a
       level, most of it dac_sfdr. The figures are given in section 3.2.

3. Records
----------

3.1 Glitch over mismatch
~~~~~~~~~~~~~~~~~~~~~~~~

The statistics of the two samples at tt_3v3_27c and ff_3v6_85c from run 34
are listed below, made with the first-cut latch on the extracted array. The
difference is that of the source-node excursions of a thermometer slice and a
binary slice. Two samples are far too few for a sigma that means much, and
the record of 30 samples at each corner has not been run.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - tt_3v3_27c
     - ff_3v6_85c
   * - Glitch area, mean, sigma and worst (pV s)
     - 1.11, 1.14, 1.91
     - 0.87, 1.03, 1.59
   * - Signed area, mean, sigma and worst (pV s)
     - -0.83, 1.51, -1.90
     - -0.77, 1.15, -1.58
   * - Excursion difference, mean, sigma and worst (mV)
     - 0.54, 1.42, 1.55
     - 0.10, 4.71, 3.43

3.2 Range of VB
~~~~~~~~~~~~~~~

The glitch and the spectrum across the range of VB are listed below from run
35, made with the first-cut latch on the extracted array at tt_3v3_27c. The
VB stages of that latch run from VB, so it slows as VB falls.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - VB = 1.08 V
     - VB = 1.2 V
     - VB = 1.32 V
   * - Glitch 127 to 128 (pV s)
     - 0.44
     - 0.40
     - 0.35
   * - Glitch 127 to 128, signed (pV s)
     - -0.38
     - -0.36
     - -0.33
   * - Slice skew (ps)
     - 13.9
     - 10.4
     - 7.9
   * - Source-node excursion, thermometer (mV)
     - 86
     - 88
     - 99
   * - Source-node excursion, binary (mV)
     - 86
     - 89
     - 99
   * - QB of a weight-32 latch to 90 % of VB (ns)
     - 9.5
     - 7.3
     - 6.0
   * - SFDR (dB)
     - 58.99
     - 58.96
     - 58.94
   * - Own spur after the code fit (dBc)
     - -86.7
     - -84.5
     - -83.1

The glitch falls as VB rises, with the slice skew, because the VB stages of
the first-cut latch get faster, and the SFDR stays within 0.05 dB.

4. Earlier runs
---------------

The runs on earlier circuits are listed below.

.. list-table::
   :header-rows: 1
   :widths: 8 46 46

   * - Run
     - Command
     - Scope
   * - 1
     - ``.ci/run`` in a fresh clone, eight cores
     - The first cut on the schematic, every row at its corners
   * - 2
     - ``make glitch-vb-avdd``
     - First cut, dac_glitch at VB = 3.3 V
   * - 3
     - ``signoff sim`` at ff_3v6_85c with AVDD 3.0 V and DVDD 1.08 V
     - First cut, fast and hot at low supply
   * - 4
     - ``make crossings``
     - First cut, two passive crossings
   * - 5
     - ``signoff sim`` of each bench at tt_3v3_27c, four side by side
     - First cut, CPU time
   * - 6, 7
     - ``.ci/run`` in a fresh clone, eight cores
     - First cut, 18 min 39 s and 21 min 30 s
   * - 8
     - ``signoff sim signoff/spelk.toml dac_glitch --corner tt_3v3_27c``
     - Single-finger unit, k-finger slices, schematic, nominal and 8 samples
   * - 9
     - ``signoff sim signoff/spelk.toml dac_settling --corner tt_3v3_27c``
     - As run 8, settling 8.13 ns
   * - 10
     - ``signoff sim ... dac_glitch --corner tt_3v3_27c --at vb_level=3.3``
     - As run 8, VB = 3.3 V
   * - 11
     - ``signoff sim ... dac_glitch --corner ss_3v0_m20c``
     - As run 8, slow corner
   * - 12
     - ``signoff sim ... dac_glitch --corner ff_3v6_85c``
     - As run 8, fast corner

5. CPU time
-----------

5.1 Time of each bench
~~~~~~~~~~~~~~~~~~~~~~

The time of one run of each bench is given below from run 26, with the
first-cut latch, where the whole-DAC configuration ran eight runs at once
beside the array's. Every ngspice run takes one thread. dac_model runs its
own dac_sfdr transient with its block runs beside it, and logic_flow gives
the stock flow three cores.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Bench
     - tt_3v3_27c
     - ss_3v0_m20c
     - ff_3v6_85c
   * - dac_fullscale
     - 2 s
     - 2 s
     - 1 s
   * - dac_settling
     - 86 s
     - 95 s
     - 88 s
   * - dac_glitch
     - 153 s
     - 162 s
     - 100 s
   * - dac_power
     - 439 s
     - not yet run
     - not yet run
   * - dac_function
     - 502 s
     - 546 s
     - 474 s
   * - dac_sfdr
     - 1360 s
     - 1411 s
     - 1302 s
   * - dac_model
     - 1308 s
     - not yet run
     - not yet run
   * - dac_model_static
     - 5 s
     - 6 s
     - 2 s
   * - logic_flow
     - 82 s
     - no corner
     - no corner

A dac_linearity sample takes 11 to 14 s, a dac_glitch sample 114 s on
average, and a dac_model_spectrum sample about 5 s. The logic testbenches
take a few seconds.

5.2 CI time
~~~~~~~~~~~

``.ci/run`` took 26 min 48 s in run 13 and 28 min 27 s in run 19, before the
model and the decoder benches existed. signoff starts the runs in the order
of the rows, so in run 26 dac_model, whose row follows the short benches,
started 402 s into the run and ended the spec checks at 1711 s. The planted
faults took 223 s more, and the job took 33 min 48 s.

In run 27 the whole-DAC configuration ran 16 runs at once, so that dac_model
started with the other long transients, and the tests ran beside the
sign-off. The long transients then shared their cores with the short ones
and the job took 30 min 25 s. From run 28 on, ``.ci/run`` lowers the
priority of every other ngspice run, so that each of the four long
transients keeps a core (run 28, 26 min 2 s). The same job took 30 min 42 s
in run 29, so from run 30 on every other run of the job, the tests and the
array's run take the least priority (run 30, 25 min 32 s).
A later change dropped those priority settings, so the job of section 7
runs every run at the same priority.

6. Runs with the redrawn latch
------------------------------

The runs below were made with the redrawn latch of 20 devices, on the
extracted array with the other blocks as schematics. Runs 36 to 39 fed VB
from an ideal source, before the VB pin model of 1 nH and 1 ohm and the
decoupling cell were added; runs 40 and later have both. The latch's sizes
are the same in every run.

.. list-table::
   :header-rows: 1
   :widths: 8 46 46

   * - Run
     - Command
     - Scope and result
   * - 36
     - ``make crossings`` (five crossings, eight runs at once)
     - dac_fullscale, dac_glitch and dac_settling at the passive crossings,
       fast and hot at low supply, and the slow corner with DVDD 1.08 V and
       VB at 1.32 V and at 1.08 V. Every figure within its row: glitch 0.62
       to 0.93 pV s, settling 7.13 to 10.82 ns, full scale 0.9986 to
       1.0003 mA; the gates settle within 5.5 ns at VB = 1.08 V
   * - 37
     - ``make carries``
     - every major carry both ways at the three corners: worst 2.14 pV s
       (tt_3v3_27c), 3.56 pV s (ss_3v0_m20c) and 1.67 pV s (ff_3v6_85c),
       all at 31 to 32; 127 to 128 reads 0.62 to 0.85 pV s; carry skews
       2.7 to 16.9 ps
   * - 38
     - ``make glitch-vb-avdd``
     - 0.81 pV s with the gates swinging to AVDD, source node 139 mV
   * - 39
     - ``signoff sim signoff/spelk.toml dac_sfdr dac_model --corner tt_3v3_27c -j 2``
     - SFDR 58.91 dB, own spur -83.7 dBc; model 58.92 dB (agreement
       0.012 dB), model own spur -87.6 dBc, model glitch 1.10 against
       0.67 pV s
   * - 40
     - ``make glitch-mismatch-record`` (its two commands, ``-j 4``)
     - 30 fixed-seed samples of dac_glitch at each corner (section 6.1)
   * - 41
     - ``make vb-range`` at VB = 1.08 V
     - glitch 0.65 pV s, SFDR 58.89 dB; at 1.2 V the nominal figures of
       run 42 apply (0.64 pV s, 58.90 dB), and 1.32 V has not been run
   * - 42
     - ``.ci/run`` in a fresh clone with an empty HOME, eight cores, with
       runs 40 and a few single runs beside it for part of the time
     - exit 0 in 34 min 34 s, 203 CPU minutes; spelk.toml SIGNOFF OPEN with
       only powerup and glitch_mismatch_slow open, spelk_array.toml SIGNOFF
       OPEN with only its two rows open, faults 3 of 3 and 2 of 2 caught,
       tests 216 passed, 0 failed. Trapezoidal integration
   * - 43
     - ``.ci/run`` as run 42, with gear integration in the project's options
     - exit 1 in 35 min 1 s, 219 CPU minutes: sample 13 of glitch_mismatch
       at tt_3v3_27c stopped with "timestep too small" at the bench's clock
       buffer, so the options went back to the trapezoidal rule (Spelk
       design failures, section 20)
   * - 44
     - ``.ci/run`` as run 42, in a fresh clone with an empty HOME, eight
       cores, alone on the machine, on the final circuits and benches
       (commit c5817a5)
     - exit 0 in 32 min 2 s, 205 CPU minutes; the same figures as run 42;
       spelk.toml SIGNOFF OPEN with only powerup and glitch_mismatch_slow
       open, spelk_array.toml SIGNOFF OPEN with only dnl and inl open,
       faults 3 of 3 and 2 of 2 caught, tests 216 passed, 0 failed

6.1 Glitch over mismatch
~~~~~~~~~~~~~~~~~~~~~~~~

Run 40 took 30 fixed-seed samples of dac_glitch at each corner, and
scripts/glitch_record.tcl gave the statistics below from the figures that
each sample printed. Two samples stopped with "timestep too small" at the VB
pin model's nodes and printed no figure: sample 23 at ss_3v0_m20c and sample
17 at ff_3v6_85c (Spelk design failures, section 20, which also gives their
figures with gear integration). The script takes a corner's samples only
whole, so those two corners were summed over their other 29 samples, read
from a folder of links that skips the stopped sample. Run 40 used the
trapezoidal rule, which the project's options keep after run 43. The
excursion is that of the thermometer slice less that of the binary slice.

.. list-table::
   :header-rows: 1
   :widths: 16 8 12 10 10 12 10 10 12

   * - Corner
     - Samples
     - Area mean (pV s)
     - Area sigma
     - Area worst
     - Signed mean (pV s)
     - Signed sigma
     - Signed worst
     - Excursion difference worst (mV)
   * - tt_3v3_27c
     - 30
     - 0.760
     - 0.235
     - 1.302
     - -0.116
     - 0.503
     - -1.048
     - -9.10
   * - ss_3v0_m20c
     - 29
     - 1.204
     - 0.431
     - 2.426
     - 0.236
     - 0.943
     - 2.337
     - -6.49
   * - ff_3v6_85c
     - 29
     - 0.638
     - 0.238
     - 1.156
     - -0.273
     - 0.381
     - -0.997
     - -6.73

The typical corner stays within the 2 pV s of row glitch_mismatch, but not
within the 1.0 pV s aimed at, and the slow corner exceeds 2 pV s in samples
13 (2.19 pV s, one of the 16 of row glitch_mismatch_slow) and 21
(2.43 pV s). The mean of the excursion difference is below 1 mV at
every corner, and its sigma of 2.4 to 3.7 mV is of the size that the design
review's G5 expected.

7. Runs with the shielded lanes
-------------------------------

The runs below were made with the shielded segment lanes of the drawn array
(Spelk design failures, section 17), on the extracted array with the other
blocks as schematics. Runs 45, 54 and 61 to 72 ran the landed circuit: the
redrawn latch with its ratioed write and the VB pin model alone, from run 65
on with the damped VB decoupling (run 69 with a pin model on every supply and
ground pin in a copy of the bench). Runs 46 to
53 and 55 to 60 ran the latch with a limited pull-up, and all of them but
runs 49 and 50 also every supply and ground pin through 1 nH and 1 ohm, the
split grounds tied at one point in the IP, the array's substrate on an AVSS
port with its tap and damped decoupling on AVDD, DVDD and VB. The tone deck
of runs 51, 55, 58 and 60 set reltol 1e-4; runs 52, 53 and 59 name the
options they tried. Both changes were taken back after run 60 (Spelk
design failures, section 22), and the branch that holds them is kept in the
project's history.

.. list-table::
   :header-rows: 1
   :widths: 8 46 46

   * - Run
     - Command
     - Scope and result
   * - 45
     - ``signoff sim signoff/spelk.toml dac_glitch --samples 0`` at each
       corner, and with 16 samples at tt_3v3_27c and ss_3v0_m20c
     - 127 to 128 glitch 0.234, 0.137 and 0.324 pV s at tt, ss and ff,
       within 0.062 pV s of the schematic array; over 16 samples 0.09 to
       1.10 pV s at tt_3v3_27c and 0.22 to 2.06 pV s at ss_3v0_m20c
       (Spelk design failures, section 17)
   * - 46
     - ``make carries`` and ``make glitch-vb-avdd``, every pin modelled,
       trapezoidal tone deck
     - major carries up to 3.56 pV s, from the CK edges that kick the held
       gates of the units that one output carries; glitch at VB = 3.3 V
       5.77 pV s, because the full-scale step wrote 1.35 ns late
   * - 47
     - ``.ci/run`` in a fresh clone with an empty HOME, eight cores, every
       pin modelled, trapezoidal tone deck
     - 22 min 21 s, 134 CPU minutes. Every row held but dac_sfdr at
       tt_3v3_27c and ff_3v6_85c and the transistor run of dac_model, which
       stopped with "timestep too small" at the AVDD pin. Held gate within
       6.0 to 18.2 mV, VB within 14.9 to 30.1 mV, VB charge of a full-scale
       step 8.47 to 9.00 pC against a steady period
   * - 48
     - hand-written copies of the dac_sfdr deck of run 47 at ff_3v6_85c
     - 1 pF on every bond-wire node, 100 ohm across every pin inductance, and the
       AVDD inductance shorted: each only moved the stop
   * - 49
     - ``.ci/run`` as run 47, without the pin models
     - 20 min 19 s, 120 CPU minutes. The tone runs finished, but
       dac_settling read 50.3 ns at ff_3v6_85c: the CK-fall kick on the
       output exceeded half an LSB (Spelk design failures, section 15)
   * - 50
     - ``signoff sim signoff/spelk.toml dac_glitch --corner C --at
       vb_level=1.08`` at each corner, without the pin models
     - off gate past Vov_sw + 0.15 V 0.696, 1.197 and 0.465 ns after CK at
       tt, ss and ff
   * - 51
     - ``.ci/run`` in a fresh clone with an empty HOME, eight cores, with
       runs 55 to 58 beside it for most of the time
     - exit 1 in 51 min 6 s and 192 CPU minutes, slowed by the runs
       beside it. spelk.toml read SIGNOFF FAIL only because
       glitch_mismatch_slow, still on signoff/pending, was met (worst of
       16 samples 1.84 pV s at ss_3v0_m20c); every other row but powerup was
       met at every corner, SFDR 58.61 to 58.97 dB, glitch 0.108 to
       0.332 pV s, settling 7.39 to 10.98 ns, power 3.96 mW. Held gate
       within 6.0 to 18.2 mV, VB within 14.9 to 30.1 mV. spelk_array.toml
       SIGNOFF OPEN with only dnl and inl open, faults 3 of 3 and 2 of 2
       caught, tests 231 passed, 0 failed
   * - 52
     - ``signoff sim signoff/spelk.toml dac_sfdr --corner C`` at tt_3v3_27c
       and ff_3v6_85c, as run 47 with gear integration in the tone deck
     - tt_3v3_27c ran, SFDR 58.93 dB, own spur -81.1 dBc, 928 CPU
       seconds; ff_3v6_85c stopped at 2.51 us with "timestep too small" at
       the AVDD pin's bond-wire node, after 825 CPU seconds
   * - 53
     - as run 52 at ff_3v6_85c with reltol 1e-4, with the trapezoidal rule
       and with gear integration
     - trapezoidal: ran to the end, SFDR 58.61 dB, own spur -80.4 dBc, 1686
       CPU seconds (28 min alone on a core); gear: stopped by hand after 30
       CPU minutes, unfinished
   * - 54
     - ``make main`` in a fresh clone with an empty HOME, JOBS unset (three
       cores), on the landed circuit, with two runs of run 53 beside it
     - 5 min 12 s, 411 CPU seconds: dac_fullscale 14 s, dac_glitch 89 s,
       dac_function 266 s; function 0.013 LSB, full scale 0.9994 mA, glitch
       0.234 pV s at tt_3v3_27c
   * - 55
     - ``make crossings``, and ``signoff sim bench/crossings.toml dac_sfdr
       --corner ff_3v6_85c_vb_high``, beside run 51
     - every run finished. At the five crossings: glitch 0.110 to
       0.395 pV s, settling 7.80 to 11.06 ns, full scale 0.9986 to
       1.0003 mA; off gate past Vov_sw + 0.15 V 0.47 to 1.22 ns (1.216 ns
       at ss_3v0_m20c_vb_low), held gate within 5.4 to 18.3 mV, VB within
       11.3 to 33.5 mV (33.5 mV at ff_3v6_85c_passive_wcs), VB charge 6.50
       to 10.83 pC. The tone at ff_3v6_85c_vb_high, which stopped in runs
       40 and 47: SFDR 58.93 dB, own spur -79.0 dBc, 1541 CPU seconds
   * - 56
     - ``make carries JOBS=3``, beside run 51
     - worst carry 2.59 pV s at tt_3v3_27c (2 to 1), 3.56 pV s at
       ss_3v0_m20c (31 to 32) and 3.23 pV s at ff_3v6_85c (1 to 2); 127 to
       128 reads 0.24, 0.12 and 0.33 pV s
   * - 57
     - ``signoff sim signoff/spelk.toml dac_glitch --samples 0 --at
       vb_level=1.08`` at the three corners, and ``make glitch-vb-avdd``,
       beside run 51
     - with VB at 1.08 V: off gate past Vov_sw + 0.15 V 0.707, 1.216 and
       0.471 ns after CK at tt, ss and ff, glitch 0.253, 0.110 and
       0.329 pV s, held gate within 11.6, 7.1 and 20.5 mV, VB within 17.2,
       11.3 and 24.3 mV. With VB at 3.3 V at tt_3v3_27c every slice writes,
       but the off gate takes 1.82 ns, the glitch reads 6.22 pV s and a
       full-scale step draws 105 pC from VB
   * - 58
     - ``signoff sim signoff/spelk.toml BENCH --corner tt_3v3_27c -j 1``
       for each bench of the whole-DAC configuration, under
       ``/usr/bin/time``, beside run 51, limited pull-up and every pin
       modelled
     - dac_sfdr 1624 s and dac_model 1664 s with reltol 1e-4 in the tone
       deck, dac_glitch_short 60 s a sample, dac_power 219 s, dac_function
       217 s, dac_glitch and dac_settling 77 s each, dac_powerup 51 s
   * - 59
     - as run 53 with reltol 3e-4 at the three corners and at
       ff_3v6_85c_vb_high
     - tt_3v3_27c ran (58.93 dB, 1219 CPU seconds) and so did
       ff_3v6_85c_vb_high (58.93 dB, 1062 s), but ff_3v6_85c stopped at
       2.51 us at the AVDD bond-wire node again, after 983 s; ss_3v0_m20c was
       stopped by hand, so the tone deck keeps 1e-4
   * - 60
     - ``.ci/run`` as run 51, alone on the machine
     - exit 1 in 42 min 32 s and 205 CPU minutes: sample 15 of
       glitch_mismatch at tt_3v3_27c, which ran in run 51 (0.96 pV s),
       stopped at 70.6 ns with "timestep too small" at the AVDD pin's bond-wire
       node, 0.6 ns after a CK edge, so the runs with the pin models are
       not repeatable; every other row held as in run 51, and the tone runs
       took 27 to 31 minutes of one core each
   * - 61
     - ``.ci/run`` in a fresh clone with an empty HOME, eight cores, alone
       on the machine, on the landed circuit
     - exit 0 in 20 min 21 s and 121 CPU minutes, within the 25 minutes and
       150 CPU minutes aimed at. spelk.toml SIGNOFF OPEN with only powerup
       and glitch_mismatch_slow open: 15 of its 16 samples read 0.22 to
       2.08 pV s (2.08 at sample 13), and sample 6 stopped at 70.9 ns with
       "timestep too small" at the bench's clock buffer. Every row of the
       specification met: SFDR 58.59 to 58.94 dB, glitch 0.137 to
       0.324 pV s, settling 7.92 to 11.21 ns, full scale 0.9986 to
       1.0003 mA, power 3.83 mW, glitch_mismatch 0.09 to 1.09 pV s over 16
       samples at tt_3v3_27c. spelk_array.toml SIGNOFF OPEN with only dnl
       and inl open, faults 3 of 3 and 2 of 2 caught, tests 229 passed,
       0 failed
   * - 62
     - ``signoff sim signoff/spelk.toml BENCH --corner tt_3v3_27c -j 1``
       for each bench of the whole-DAC configuration, under
       ``/usr/bin/time``, on the landed circuit
     - the CPU time of each bench (section 7.2)
   * - 63
     - ``.ci/run`` as run 61, on the commit that records it
     - exit 0 in 20 min 24 s and 123 CPU minutes, with the figures of run
       61; sample 6 of glitch_mismatch_slow stopped again at 70.9 ns, the
       node named being VB
   * - 64
     - ``signoff sim signoff/spelk.toml dac_glitch --samples 0`` at the three
       corners, and at ss_3v0_m20c with ``--at vb_level=1.08``, on the
       landed circuit, with dac_glitch reading the steering times from the
       shared include, the off gate and VB's charge against a steady period
     - glitch 0.234, 0.137 and 0.324 pV s as in run 61; off gate past
       Vov_sw + 0.15 V 0.90, 1.62 and 0.54 ns after CK at tt, ss and ff, and
       2.16 ns at ss with VB at 1.08 V; VB charge of the full-scale step
       5.99, 5.72 and 6.38 pC, VB within 20.4, 13.7 and 25.4 mV
   * - 65
     - as run 64 with the damped spelk_vbdecap (143 to 156 pF behind about
       2 ohm), with dac_settling, and ``signoff sim signoff/spelk.toml
       dac_glitch_short --corner ss_3v0_m20c --samples 6``
     - glitch 0.207, 0.155 and 0.313 pV s at tt, ss and ff, settling 7.84 to
       11.15 ns, VB within 16.9, 9.8 and 24.0 mV, held gate within 7.8, 4.4
       and 15.4 mV; samples 1 to 6 at ss_3v0_m20c 0.24 to 1.36 pV s, sample 6
       (0.90 pV s), which stopped in runs 61 and 63, ran
   * - 66
     - ``.ci/run`` in a fresh clone with an empty HOME, eight cores, alone
       on the machine, on the landed circuit with the damped spelk_vbdecap
     - exit 0 in 17 min 13 s and 106 CPU minutes. spelk.toml SIGNOFF OPEN
       with only powerup and glitch_mismatch_slow open; all 16 samples of
       glitch_mismatch_slow ran, 0.24 to 2.11 pV s (2.11 at sample 13).
       Every row of the specification met: SFDR 58.58 to 58.90 dB, glitch
       0.155 to 0.313 pV s, settling 7.84 to 11.15 ns, full scale 0.9986 to
       1.0003 mA, power 3.83 mW, glitch_mismatch 0.08 to 1.08 pV s over 16
       samples at tt_3v3_27c. spelk_array.toml SIGNOFF OPEN with only dnl
       and inl open, faults 3 of 3 and 2 of 2 caught, tests 229 passed,
       0 failed
   * - 67
     - ``.ci/run`` as run 66, on the commit that records it
     - exit 0 in 17 min 30 s, with the rows of run 66 open
   * - 68
     - ``signoff sim signoff/spelk.toml dac_function`` and ``dac_settling``
       ``--corner ss_3v0_m20c --samples 0 --at vb_level=3.0``, and the
       dac_settling deck of that run folder run again with GP5 and GN5
       saved
     - the latches do not write: in the full-scale step GN5 stays below
       0.05 V and the differential output holds the start state, -0.545 V,
       through every code, so the post finds no settled level; dac_function
       stopped at 70.9 ns with "timestep too small" at vb_bond, the VB
       pin's bond-wire node
   * - 69
     - ``signoff sim signoff/spelk.toml dac_settling --corner tt_3v3_27c
       --samples 0`` in a copy of the project whose dac_harness.spice feeds
       AVDD, AVSS, DVDD and DVSS through 1 nH and 1 ohm each, with no
       decoupling of AVDD or DVDD; not a bench of the project
     - settling 50.4 ns, the bench's limit: with the output settled, each
       rising CLK edge kicks it by up to 5.1 mV (1.3 LSB) and each falling
       edge by up to 7.4 mV (1.9 LSB), over 0.5 LSB for 0.10 to 0.18 ns
   * - 70
     - ``signoff sim bench/records.toml dac_carries --corner
       tt_3v3_27c,ss_3v0_m20c,ff_3v6_85c --samples 0 -j 3 --out
       build/records/carries``, the command of ``make carries``
     - every major carry both ways at the three corners: worst 5.50 pV s
       (tt_3v3_27c), 8.49 pV s (ss_3v0_m20c) and 3.63 pV s (ff_3v6_85c), all
       at 32 to 31, 31 to 32 within 0.4 pV s of it; 127 to 128 reads 0.207,
       0.158 and 0.314 pV s; carry skews 2.6 to 16.8 ps
   * - 71
     - ``.ci/run`` in a fresh clone with an empty HOME, eight cores, alone
       on the machine, on the commit that gives VB's range and the supply
       condition in the datasheet; the circuit and benches of run 66
     - exit 0 in 25 min 48 s and 154 CPU minutes, over the 25 minutes and
       150 CPU minutes aimed at, with the rows and figures of run 66
       (glitch_mismatch_slow 2.11 pV s at sample 13, powerup
       0.483 to 0.495 LSB), faults 3 of 3 and 2 of 2, tests 229 passed.
       dac_glitch at tt_3v3_27c, run alone with ``-j 1`` after it, took
       124 s against 78 s in run 62, so the machine ran about 1.6 times
       slower than in runs 62 and 66
   * - 72
     - ``.ci/run`` as run 71, on the commit that records it
     - exit 0 in 27 min 25 s and 161 CPU minutes, with the rows and figures
       of run 71

7.1 Glitch over mismatch
~~~~~~~~~~~~~~~~~~~~~~~~

The record of 30 samples at each corner (section 6.1) has not been run
again since run 40. Run 61 gives the 16 samples of each mismatch row on
dac_glitch_short, and run 45 the 16 samples of dac_glitch at tt_3v3_27c and
ss_3v0_m20c, both on the landed circuit; run 51 gives them with the limited
pull-up and every pin modelled (1.03 and 1.84 pV s worst).

7.2 CPU time of each bench
~~~~~~~~~~~~~~~~~~~~~~~~~~

The table below gives the CPU time of one run of each bench at tt_3v3_27c
on the landed circuit, from run 62: user and system time of ``signoff sim``
and its ngspice run, which includes the extraction of the array that each
run makes. The benches with mismatch samples ran two samples, and the table
gives the time a sample. The CI's count gives the number of such runs in
one ``.ci/run``, over the three corners and the samples, and the last column
their product, which the other corners only approximate. With every pin
modelled and reltol 1e-4 in the tone deck, dac_sfdr took 1624 s and
dac_model 1664 s (run 58).

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Bench
     - CPU time at tt_3v3_27c
     - Runs in CI
     - CPU in CI, about
   * - dac_sfdr
     - 642 s
     - 3
     - 32 min
   * - dac_model (block runs and its own tone)
     - 752 s
     - 1
     - 13 min
   * - dac_glitch_short
     - 56 s a sample
     - 32
     - 30 min
   * - dac_function
     - 210 s
     - 3
     - 11 min
   * - dac_linearity
     - 11 s a sample
     - 40
     - 7 min
   * - dac_power
     - 213 s
     - 1
     - 4 min
   * - dac_glitch
     - 78 s
     - 3
     - 4 min
   * - dac_settling
     - 67 s
     - 3
     - 3 min
   * - dac_model_spectrum
     - 10 s a sample
     - 20
     - 3 min
   * - dac_powerup
     - 44 s
     - 3
     - 2 min
   * - dac_fullscale
     - 12 s
     - 3
     - 1 min
   * - dac_model_static
     - 14 s
     - 1
     - under 1 min

The benches sum to about 110 CPU minutes. The drawing checks, the logic
benches, the flow, the planted faults and the tests take the rest of the
job's CPU time (section 7, run 61).

8. Results of the circuits
--------------------------

The rows of the specification and the project's own rows are listed below
with the worst figure over the three corners, unless a row names fewer, for
each circuit that CI has signed off before today's (run 66, in the README):
the redrawn latch with shielded segment lanes and the undamped VB decoupling
(run 61), the redrawn latch before the shields (run 42), and the first
cut of the latch (run 28), which ended in SIGNOFF PASS.

.. list-table::
   :header-rows: 1
   :widths: 22 18 20 20 20

   * - Row
     - Limit
     - Shielded lanes, run 61
     - Redrawn latch, run 42
     - First-cut latch, run 28
   * - function_tt, function
     - 1.0 LSB at most
     - 0.019 LSB
     - 0.028 LSB
     - 0.037 LSB
   * - dnl
     - 0.5 LSB at most
     - 0.054 LSB, 20 samples
     - 0.054 LSB, 20 samples
     - 0.054 LSB, 20 samples
   * - inl
     - 0.75 LSB at most
     - 0.060 LSB, 20 samples
     - 0.060 LSB, 20 samples
     - 0.060 LSB, 20 samples
   * - sfdr
     - 48 dB at least
     - 58.59 dB
     - 58.58 dB
     - 58.88 dB
   * - glitch
     - 2.0 pV s at most
     - 0.32 pV s
     - 0.82 pV s
     - 0.46 pV s
   * - glitch_stretch
     - 1.0 pV s (stretch)
     - 0.32 pV s
     - 0.82 pV s
     - 0.46 pV s
   * - settling
     - 15 ns at most
     - 11.21 ns
     - 10.97 ns
     - 11.34 ns
   * - full_scale
     - 0.97 to 1.03 mA
     - 0.9986 to 1.0003 mA
     - 0.9986 to 1.0003 mA
     - 0.9986 to 1.0003 mA
   * - power
     - 7.5 mW at most
     - 3.83 mW, tt_3v3_27c
     - 3.83 mW, tt_3v3_27c
     - 5.25 mW, tt_3v3_27c
   * - model_agreement
     - 3.0 dB at most
     - 0.032 dB, tt_3v3_27c
     - 0.034 dB, tt_3v3_27c
     - 0.015 dB, tt_3v3_27c
   * - model_sfdr_4096
     - 56 dB (stretch)
     - 67.86 dB, 20 samples, model
     - 67.86 dB, 20 samples, model
     - 67.86 dB, 20 samples, model
   * - logic_bench
     - 0 failed checks
     - 0, RTL and model
     - 0, RTL and model
     - 0 of 84141, RTL and model
   * - logic_reset
     - 0 outputs
     - 0, RTL
     - 0, RTL
     - 0, RTL
   * - flow_violations
     - 0
     - 0, routed
     - 0, routed
     - 0, routed
   * - flow_slack_slow
     - 0 ns at least
     - 0.227 ns, routed, 5 % derate
     - 0.227 ns, routed, 5 % derate
     - 0.227 ns, routed, 5 % derate
   * - flow_slack_fast
     - 0 ns at least
     - 0.356 ns, routed, 5 % derate
     - 0.356 ns, routed, 5 % derate
     - 0.356 ns, routed, 5 % derate
   * - glitch_mismatch (own)
     - 2.0 pV s at most
     - 1.09 pV s, 16 samples, tt_3v3_27c
     - 1.30 pV s, 16 samples, tt_3v3_27c
     - 1.91 pV s, 8 samples, tt_3v3_27c
   * - glitch_mismatch_slow (own)
     - 2.0 pV s at most
     - 2.08 pV s, 15 of 16 samples, missed
     - 2.19 pV s, 16 samples, missed
     - no sample started
   * - powerup (own)
     - 0.25 LSB at most
     - 0.49 LSB, missed
     - 0.54 LSB, missed
     - no bench
   * - powerup_gates (own)
     - 0 codes
     - 0 at every corner
     - 0 at every corner
     - no bench
   * - model_full_scale (own)
     - 0.97 to 1.03 mA
     - 0.9986 to 1.0003 mA, model
     - 0.9986 to 1.0003 mA, model
     - 0.9986 to 1.0003 mA, model
   * - logic_reset_gates (own)
     - 0 outputs
     - 0, synthesised netlist
     - 0, synthesised netlist
     - 0, synthesised netlist
