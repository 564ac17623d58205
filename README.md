<!-- ------------------------------------------------------------------------------
README.md  Spelk 8-bit current-steering DAC on IHP SG13G2
------------------------------------------------------------------------------- -->

# Spelk

Spelk is an 8-bit segmented current-steering DAC IP for the excitation path of
a wearable bioimpedance front end, on IHP SG13G2. Three thermometer MSBs switch
seven segments of 32 units and five binary LSBs switch segments of 16, 8, 4, 2
and 1 unit, so 255 PMOS units of 3.92 uA give 1 mA differential full scale at
50 MS/s. Each segment's current is steered by a PMOS switch pair whose gates
swing only from AVSS to the pin voltage VB (1.2 V), driven by clocked latches,
with half-size dummies that cancel the gate-drain feedthrough. On-chip rppd
resistors of 500 ohm with 2 pF per side load the outputs.

## 1. Block diagram

```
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
```

## 2. Set-up

The project is built and checked with the tools below, which must be on the
PATH. The Makefile takes the kit from `$PDK_ROOT/ihp-sg13g2` (PDK_ROOT is
/opt/pdk unless it is set). The versions are those installed on the machine
that runs CI.

| Tool            | Version        | Used for                                                     |
|-----------------|----------------|--------------------------------------------------------------|
| signoff         | 1.6c           | the sign-off command, which runs every bench and judges it   |
| ngspice         | 45             | every bench                                                  |
| xschem          | 3.4.7          | netlists of the leaf cells                                   |
| Yosys           | 0.69           | synthesis of the decoder to kit cells (read_slang built in)  |
| Icarus Verilog  | 13.0           | logic benches                                                |
| OpenROAD, ORFS  | 26Q2, FLOW_HOME | stock flow of the decoder, its SPICE netlist (write_cdl)    |
| Tcl with tcllib | 8.6.16, 2.0    | measurement scripts and their tests (math::fourier, tcltest) |
| IHP SG13G2 PDK  | under PDK_ROOT | models, kit cells and rules                                  |
| Magic, Netgen   | 8.3, 1.5       | drawing, extraction and LVS of the unit array                |
| KLayout         | 0.30           | DRC and pictures of the drawn array                          |

Two commands do everything. They are listed below with the other targets of
the Makefile.

| Command               | What it does                                                                                                                                   |
|-----------------------|------------------------------------------------------------------------------------------------------------------------------------------------|
| `make main`           | builds netlists, decoder, stimuli, layout and extraction, then runs dac_function and dac_sfdr (transfer and spectrum) at tt_3v3_27c                                |
| `make test`           | runs the Tcl tests of the scripts (tests/all.tcl), which need no build                                                                         |
| `.ci/run`             | the CI job: installs missing packages, builds, runs `signoff run` on every configuration in signoff/, prints signoff/pending, then `make test` |
| `make model`          | builds, then runs dac_model_static, dac_model (the model against the transistors) and dac_model_spectrum (20 samples) at tt_3v3_27c                |
| `make signoff`        | builds, then `signoff run signoff/spelk.toml`                                                                                                  |
| `make layout`         | draws the array with Magic (build/layout/spelk_array.gds); `make extract` writes the simulated netlist of the extracted array, and `make layout-png` the picture in doc/ |
| `make glitch-vb-avdd` | dac_glitch at tt_3v3_27c with the switch gates swinging to AVDD (VB = 3.3 V)                                                                   |
| `make crossings`      | the short benches at the crossings of the corners (passives against transistors, fast and hot at low supply)                                                                  |
| `make carries`        | the glitch of every major carry in both directions at the three corners (bench/records.toml, dac_carries), a record outside CI                  |
| `make plots`          | the PNG plots of the datasheet in doc/ from a signoff run's spec folder (SPEC, default build/signoff/spelk/spec; MODEL names the model's dac_sfdr waveform, LABEL the run) |
| `make logic`          | the decoder testbenches in Icarus, logic_reset also on the synthesised netlist                                                                   |
| `make flow`           | the decoder through the stock OpenROAD flow (flow/config.mk), then its slack at the slow and fast corners                                      |

`signoff run` ends with one verdict line. Only SIGNOFF PASS means that the
design is signed off. SIGNOFF OPEN means that every check that failed is
listed in signoff/pending, and it exits 0, so CI passes while the design is
not signed off. SIGNOFF FAIL exits 1. The design stands at SIGNOFF OPEN until
the rows of signoff/pending are closed.

## 3. Drawn array

Only the unit array with its slices is drawn, by the Magic Tcl script
layout/spelk_array.tcl (`make layout`). The 255 units and a spare stand in the
16 x 16 common-centroid order of the schematic inside a ring of 68 shorted
dummy units, and each unit is one 6 um by 6 um finger. Each core row carries
the 12 segment wires on Metal3, and every unit drops one via to its own. The
12 slices stand in a column beside the array. A slice of weight k is k copies
of one tile, which holds a single-finger cascode, switch pair and half-size
dummies, so every slice net and its wiring scale with k (the gate of the
weight-1 slice carries 1.2 fF, that of a weight-32 slice 33.5 fF). AVDD is a
mesh of Metal4 and Metal5 straps. doc/spelk_array.png shows the drawing
(`make layout-png`).

The figures of the drawing are listed below, from run 14 unless stated.

| Figure                                  | Value                                            |
|-----------------------------------------|--------------------------------------------------|
| Size                                    | 224 um x 205.3 um, 0.046 mm2 (area_um2 45996)    |
| DRC (kit KLayout deck) and LVS          | 0 errors, circuits match                         |
| Wiring capacitance (signoff extraction) | 6850 fF                                          |
| Devices extracted by Magic              | 1531, and 68 shorted dummies                     |
| Devices in the simulated netlist        | 316 (255 units and the spare, 60 merged slice devices), 411 capacitors of 6859 fF |
| Worst IR drop of a unit                 | 85 uV, a hand sum in the script (C-only extraction does not show it) |

The benches simulate build/extracted/spelk_array.spice, which `make extract`
writes from Magic's flat capacitance extraction (layout/extract.tcl and
scripts/extracted_netlist.tcl). The k copies of a slice device become one
device with m = k, as in the schematic, while the units stay one device each
so that every unit keeps its own mismatch draw. Shorted dummies are left out,
and the kit model computes the junction areas of each device as it does in
the schematic (Spelk design failures, section 9).

## 4. Results

Every figure below names its run from section 5 and its view. In the
extracted view the array is the extracted netlist of section 3 and the other
blocks (bias, load, latches, decoder) are their schematics, since only the
array is drawn. signoff prints these rows as "met on the schematic" for that
reason.

### 4.1 Rows

The table gives every row of the specification with its worst figure over the
corners tt_3v3_27c, ss_3v0_m20c and ff_3v6_85c, unless the row names fewer.

| Row             | Limit              | Extracted (run 13)           | Schematic (runs 15, 16) | Status          |
|-----------------|--------------------|------------------------------|-------------------------|-----------------|
| function_tt     | 1.0 LSB at most    | 0.031 LSB, tt_3v3_27c        | not run                 | met             |
| function        | 1.0 LSB at most    | 0.037 LSB, ss_3v0_m20c       | not run                 | met             |
| dnl             | 0.5 LSB at most    | 0.054 LSB, 20 samples, tt    | 0.071 LSB               | met             |
| inl             | 0.75 LSB at most   | 0.060 LSB, 20 samples, tt    | 0.087 LSB               | met             |
| sfdr            | 48 dB at least     | 58.88 dB, ff_3v6_85c         | not run                 | met             |
| glitch          | 2.0 pV s at most   | 0.46 pV s, ss_3v0_m20c       | 0.52 pV s, ss_3v0_m20c  | met             |
| settling        | 15 ns at most      | 11.34 ns, ss_3v0_m20c        | 10.09 ns, ss_3v0_m20c   | met             |
| full_scale      | 0.97 to 1.03 mA    | 0.9986 mA, ss_3v0_m20c       | 0.9986 mA, ss_3v0_m20c  | met             |
| power           | 7.5 mW at most     | 5.26 mW, tt_3v3_27c          | not run                 | met             |
| glitch_stretch  | 1.0 pV s (stretch) | 0.46 pV s, ss_3v0_m20c       | 0.52 pV s, ss_3v0_m20c  | met             |
| glitch_mismatch | 2.0 pV s at most   | 1.91 pV s, 8 samples, tt     | not run                 | met             |
| model_agreement | 3.0 dB at most     | no model yet                 |                         | pending         |
| model_sfdr_4096 | 56 dB (stretch)    | no model yet                 |                         | not measured    |
| logic_bench     | 0 checks           | no model yet (run 21)        |                         | pending         |
| logic_reset     | 0 outputs          | 0, RTL (run 21)              |                         | met             |
| logic_reset_gates | 0 outputs        | 0, synthesised (run 21)      |                         | met             |
| flow_violations | 0                  | 0, stock flow (run 21)       |                         | met             |
| flow_slack_slow | 0 ns at least      | 0.227 ns, routed (run 21)    |                         | met             |
| flow_slack_fast | 0 ns at least      | 0.356 ns, routed (run 21)    |                         | met             |

glitch_mismatch is the project's own row: dac_glitch with 8 fixed-seed
mismatch samples. The rows dnl, inl and full_scale come from dac_linearity and
dac_fullscale, which drive the switch gates from ideal DC levels (AVSS and VB)
in place of the latch outputs, so the latch and its output stage are not part
of those figures. signoff/spelk_array.toml holds dnl and inl once more on the
array alone (run 14: 0.066 and 0.081 LSB over 20 samples with signoff's own
extraction), where they stay on the pending list because the bench's bias and
load are not drawn.

The decoder rows come from RTL and gate-level simulation in Icarus and from
the stock OpenROAD flow, not from a corner of the DAC, so they run once.
logic_reset_gates is the project's own row: the reset testbench on the
synthesised netlist, with the kit's cell models stripped of their specify
blocks, which Icarus 13 does not compile. The slacks are the worst of setup
and hold (recovery and removal included) on the routed decoder with a 5 %
derate, each corner timed in its own session. The DAC simulates the
synthesised netlist, written as SPICE by OpenROAD's write_cdl, and not the
routed one, so the flow stays off the path of every build.

### 4.2 Figures by corner

The figures of each corner are listed below, on the extracted array from
run 13.

| Bench figure                        | tt_3v3_27c | ss_3v0_m20c | ff_3v6_85c |
|-------------------------------------|------------|-------------|------------|
| function, worst error (LSB)         | 0.031      | 0.037       | 0.030      |
| race margin in a slice (ps)         | 363        | 505         | 285        |
| sfdr (dB)                           | 58.96      | 58.96       | 58.88      |
| glitch (pV s)                       | 0.40       | 0.46        | 0.39       |
| glitch, signed (pV s)               | -0.36      | -0.41       | -0.36      |
| 127 to 128 delay against full scale | +108 ps    | +106 ps     | +86 ps     |
| 128 to 129 delay against full scale | +3 ps      | -7 ps       | +3 ps      |
| glitch 128 to 129 (pV s)            | 0.052      | 0.089       | 0.046      |
| slice skew (ps)                     | 10.4       | 14.4        | 7.5        |
| source-node excursion (mV)          | 88         | 91          | 98         |
| keeper reference PB (mV)            | 33         | 30          | 38         |
| latch settling, QB to 90 % (ns)     | 7.3        | 9.2         | 6.4        |
| settling (ns)                       | 9.42       | 11.34       | 7.85       |
| full scale (mA)                     | 0.9994     | 0.9986      | 1.0003     |

The schematic (run 15, made with the clock trunk estimate at a 20 um latch
pitch, before its move to the 12.5 um slice pitch) reads a glitch of 0.50,
0.52 and 0.49 pV s, a slice skew of 7.8, 12.0 and 5.8 ps and settling of
8.25, 10.09 and 6.78 ns at the three corners. The extraction adds about
1.1 to 1.3 ns of settling, mostly through the segment wires, which carry 0.64
to 0.76 pF on each thermometer segment.

The 127 to 128 step arrives 86 to 108 ps after the full-scale step, while the
128 to 129 step, which moves the LSB slice alone, arrives within 7 ps of
it. The lag is therefore skew between the binary and thermometer slices (the
weight-1 slice crosses last), not a delay offset of a 1-LSB step: 31 units
moving about 3 ps late shift the step by 31 times as much. The fixed gate stub
from each latch to its slice does not scale with the weight (Spelk error
budget, section 3).

### 4.3 Reduced swing and corner crossings

With the switch gates swinging to AVDD in place of VB (run 18, tt_3v3_27c,
VB = 3.3 V, extracted, clock trunk at the 20 um pitch) the glitch bench reads
1.48 pV s with 7.1 ps of slice skew and 96 mV of source-node excursion,
against 0.61 pV s, 8.7 ps and 91 mV at VB = 1.2 V in the same circuit
(run 20). The reduced swing keeps
the glitch to 41 % of the full-swing figure. The comparison has not been
repeated with the trunk at the 12.5 um pitch, where VB = 1.2 V reads
0.40 pV s (run 13).

The specification's ranges also allow crossings of its corners, which were run
once on the extracted array outside CI (run 17, `make crossings`, with the
clock trunk at the 20 um pitch, before its move to the 12.5 um slice pitch).
Slow and cold is the corner ss_3v0_m20c itself.

| Crossing                                  | Glitch (pV s) | Settling (ns) | Full scale (mA) |
|-------------------------------------------|---------------|---------------|-----------------|
| ss transistors, bcs resistors and caps    | 0.66          | 8.48          | 0.9987          |
| ff transistors, wcs resistors and caps    | 0.72          | 10.63         | 1.0003          |
| ff, 85 C, AVDD 3.0 V and DVDD 1.08 V      | 0.63          | 8.04          | 0.9997          |

Every one of these lies within its row.

### 4.4 CPU time

The time of one run of each bench is given below from run 13, where both
configurations ran side by side on eight cores, with up to 16 runs at once
at the start. Every run takes one thread.

| Bench         | tt_3v3_27c   | ss_3v0_m20c | ff_3v6_85c |
|---------------|--------------|-------------|------------|
| dac_fullscale | 1 s          | 2 s         | 1 s        |
| dac_settling  | 76 s         | 96 s        | 85 s       |
| dac_glitch    | 157 s        | 160 s       | 92 s       |
| dac_power     | 402 s        | not run     | not run    |
| dac_function  | 468 s        | 492 s       | 449 s      |
| dac_sfdr      | 1325 s       | 1377 s      | 1281 s     |

One dac_linearity sample on the extracted array takes about 24 s alone at
tt_3v3_27c. On the first drawing of the slices (Spelk design failures,
section 10), dac_sfdr took 1291 s alone at ss_3v0_m20c and 1378 s at
tt_3v3_27c with other runs beside it, against 1030 to 1108 s on the
first-cut schematic (run 1). The dac_glitch transient
costs the same on the extracted and on the schematic array (73.9 against
73.7 s alone at tt_3v3_27c, 1373 and 1366 time points), so the extracted
capacitors cost little, and no solver option was changed. `.ci/run` took 26 min 48 s in run 13 and 28 min 27 s in run 19.

## 5. Runs

Runs 13, 14 and 19 were made on the present circuit. Runs 15, 17, 18 and 20
were made on the drawn array with the clock trunk estimate at a 20 um latch
pitch, before it moved to the 12.5 um pitch of the drawn slices. Runs 1 to 12 were made on
earlier circuits (the first cut and the single-finger unit with the slices of
k-finger devices) and are kept because the design failures and the design
review cite them.

| Run | Command                                                                                                   | Scope and outcome                                                                                            |
|-----|-----------------------------------------------------------------------------------------------------------|--------------------------------------------------------------------------------------------------------------|
| 13  | `.ci/run` in a fresh clone with an empty HOME, eight cores, clock trunk at the 12.5 um pitch             | every row at its corners on the extracted array; glitch_mismatch met (1.91 pV s) while it still stood on signoff/pending, so spelk.toml read SIGNOFF FAIL for that row alone and the row was then taken off the list; 26 min 48 s |
| 14  | `signoff run signoff/spelk_array.toml` within run 13                                                      | DRC, LVS, extraction, dnl and inl on the array alone, both faults caught, SIGNOFF OPEN with the two pending rows open |
| 15  | `signoff sim signoff/spelk.toml dac_glitch dac_settling dac_fullscale --schematic --samples 0` at the three corners | the same benches on the schematic of the array                                                  |
| 16  | `signoff sim signoff/spelk.toml dac_linearity --schematic --samples 20 --corner tt_3v3_27c`              | dnl 0.071 LSB, inl 0.087 LSB on the schematic                                                                |
| 17  | `make crossings`                                                                                          | bench/crossings.toml, three crossings on the extracted array                                                 |
| 18  | `signoff sim signoff/spelk.toml dac_glitch --corner tt_3v3_27c --samples 0 --at vb_level=3.3`            | VB = 3.3 V on the extracted array                                                                            |
| 20  | `signoff run signoff/spelk.toml` and `signoff/spelk_array.toml` side by side, clock trunk at a 20 um latch pitch | SIGNOFF OPEN; glitch 0.60 to 0.66 pV s, glitch_mismatch 2.08 pV s (missed), SFDR 58.92 dB at worst |
| 19  | `.ci/run` in a fresh clone with an empty HOME, eight cores                                               | 28 min 27 s, exit 0, both configurations SIGNOFF OPEN with only the rows of signoff/pending open, the same figures as run 13, tests 110 passed, 0 failed |
| 21  | `signoff sim signoff/spelk.toml logic_bench logic_reset logic_reset_gates logic_flow --corner tt_3v3_27c`, three cores | logic_bench stops, as model/spelk_dac.sv is missing; reset benches 0 unknown outputs; stock flow 0 router violations, slack 0.227 ns (slow) and 0.356 ns (fast) |

The earlier runs are listed below.

| Run | Command                                                                    | Scope                                                                       |
|-----|----------------------------------------------------------------------------|-----------------------------------------------------------------------------|
| 1   | `.ci/run` in a fresh clone, eight cores                                    | the first cut on the schematic, every row at its corners                    |
| 2   | `make glitch-vb-avdd`                                                      | first cut, dac_glitch at VB = 3.3 V                                         |
| 3   | `signoff sim` at ff_3v6_85c with AVDD 3.0 V and DVDD 1.08 V                | first cut, fast and hot at low supply                                       |
| 4   | `make crossings`                                                           | first cut, two passive crossings                                            |
| 5   | `signoff sim` of each bench at tt_3v3_27c, four side by side               | first cut, CPU time                                                         |
| 6, 7| `.ci/run` in a fresh clone, eight cores                                    | first cut, 18 min 39 s and 21 min 30 s                                      |
| 8   | `signoff sim signoff/spelk.toml dac_glitch --corner tt_3v3_27c`            | single-finger unit, k-finger slices, schematic, nominal and 8 samples       |
| 9   | `signoff sim signoff/spelk.toml dac_settling --corner tt_3v3_27c`          | as run 8, settling 8.13 ns                                                  |
| 10  | `signoff sim ... dac_glitch --corner tt_3v3_27c --at vb_level=3.3`         | as run 8, VB = 3.3 V                                                        |
| 11  | `signoff sim ... dac_glitch --corner ss_3v0_m20c`                          | as run 8, slow corner                                                       |
| 12  | `signoff sim ... dac_glitch --corner ff_3v6_85c`                           | as run 8, fast corner                                                       |
