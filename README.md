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
| `.ci/run`             | the CI job: installs missing packages, builds, runs `signoff run` on every configuration in signoff/ with `make test` beside it, and prints signoff/pending and the tests |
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

The datasheet, doc/datasheet.rst, gives every figure with its run and view:
the rows at each corner, the glitch of every major carry, the spectrum with
the DAC's own spur, power by supply, the reduced-swing comparison, the corner
crossings, the model and the decoder. The short table below repeats the rows
from run 28. In the extracted view the array is the extracted netlist of
section 3 and the bias, load, latches and decoder are their schematics, since
only the array is drawn. signoff prints these rows as "met on the schematic"
for that reason.

### 4.1 Rows

The table gives every row of the specification and the project's own rows
with the worst figure over the corners tt_3v3_27c, ss_3v0_m20c and
ff_3v6_85c, unless the row names fewer. Every figure is from run 28.

| Row                    | Limit              | Worst figure and view                           | Status        |
|------------------------|--------------------|-------------------------------------------------|---------------|
| function_tt, function  | 1.0 LSB at most    | 0.037 LSB, extracted                   | met           |
| dnl                    | 0.5 LSB at most    | 0.054 LSB, 20 samples, extracted            | met           |
| inl                    | 0.75 LSB at most   | 0.060 LSB, 20 samples, extracted            | met           |
| sfdr                   | 48 dB at least     | 58.88 dB, extracted                        | met           |
| glitch                 | 2.0 pV s at most   | 0.46 pV s, extracted                    | met           |
| glitch_stretch         | 1.0 pV s (stretch) | 0.46 pV s, extracted                    | met           |
| settling               | 15 ns at most      | 11.34 ns, extracted                    | met           |
| full_scale             | 0.97 to 1.03 mA    | 0.9986 to 1.0003 mA, extracted              | met           |
| power                  | 7.5 mW at most     | 5.25 mW, tt_3v3_27c, extracted            | met           |
| model_agreement        | 3.0 dB at most     | 0.015 dB, tt_3v3_27c, model and extracted | met           |
| model_sfdr_4096        | 56 dB (stretch)    | 67.86 dB, 20 samples, model               | met           |
| logic_bench            | 0 failed checks    | 0 of 84141, RTL and model        | met           |
| logic_reset            | 0 outputs          | 0, RTL                              | met           |
| flow_violations        | 0                  | 0, routed                            | met           |
| flow_slack_slow        | 0 ns at least      | 0.227 ns, routed, 5 % derate             | met           |
| flow_slack_fast        | 0 ns at least      | 0.356 ns, routed, 5 % derate             | met           |
| glitch_mismatch (own)  | 2.0 pV s at most   | 1.91 pV s, 8 samples, extracted             | met           |
| model_full_scale (own) | 0.97 to 1.03 mA    | 0.9986 to 1.0003 mA, model                | met           |
| logic_reset_gates (own)| 0 outputs          | 0, synthesised netlist        | met           |

signoff/spelk_array.toml holds dnl and inl once more on the array alone
(0.066 and 0.081 LSB over 20 samples with signoff's own extraction),
where they stay on the pending list because the bias and load of that bench
are not drawn. The model's own spur and its 127 to 128 glitch are printed
beside the transistors' and held by no row (datasheet, section 10).

### 4.2 Figures by corner

The figures of each corner, among them the slice skew, the source-node
excursion and the 128 to 129 glitch, are listed in the datasheet, section
4.2. The 127 to 128 step lags the full-scale step by about 90 to 110 ps while
the 128 to 129 step, which moves the LSB slice alone, arrives within 7 ps of
it, so the lag is skew between the binary and thermometer slices.

### 4.3 Reduced swing and corner crossings

On the final circuit the reduced swing does not lower the 127 to 128 glitch:
0.40 pV s at VB = 1.2 V (run 28) against 0.19 pV s with the gates
swinging to AVDD (run 22), because the VB latch is slow at 1.2 V and the slices
spread by about 10 ps. Over the 14 major carries it still gives less glitch on
average, 0.43 against 0.57 pV s (runs 23 and 24), most at the binary carries
(Spelk design failures, section 11). The crossings of the corners (run 21) all
lie within their rows. Both are tabled in the datasheet, sections 8 and 9.

### 4.4 CPU time

The time of one run of each bench is given below from run 26, where the
whole-DAC configuration ran eight runs at once beside the array's. Every
ngspice run takes one thread. dac_model runs its own dac_sfdr transient with
its block runs beside it, and logic_flow gives the stock flow three cores.

| Bench              | tt_3v3_27c   | ss_3v0_m20c | ff_3v6_85c |
|--------------------|--------------|-------------|------------|
| dac_fullscale      | 2 s          | 2 s         | 1 s        |
| dac_settling       | 86 s         | 95 s        | 88 s       |
| dac_glitch         | 153 s        | 162 s       | 100 s      |
| dac_power          | 439 s        | not run     | not run    |
| dac_function       | 502 s        | 546 s       | 474 s      |
| dac_sfdr           | 1360 s       | 1411 s      | 1302 s     |
| dac_model          | 1308 s       | not run     | not run    |
| dac_model_static   | 5 s          | 6 s         | 2 s        |
| logic_flow         | 82 s         | no corner   | no corner  |

A dac_linearity sample takes 11 to 14 s, a dac_glitch sample 114 s on
average, and a dac_model_spectrum sample about 5 s. The logic testbenches
take a few seconds. signoff starts the runs in the order of the rows, so in
run 26 dac_model, whose row follows the short benches, started 402 s into the
run and ended the spec checks at 1711 s; the planted faults took 223 s more,
and `.ci/run` took 33 min 48 s. In run 27 the whole-DAC configuration ran 16 runs
at once, so that dac_model started with the other long transients, and the
tests ran beside the sign-off, but the long transients shared their cores
with the short ones and the job took 30 min 25 s. From run 28 on, `.ci/run`
lowers the priority of every other ngspice run, so that each of the four
long transients keeps a core (run 28: 26 min 2 s). The same job took 30 min
42 s in run 29, so from run 30 on every other run of the job, the tests and
the array's run take the least priority (run 30: 25 min 32 s). `.ci/run`
took 26 min 48 s in run 13 and 28 min 27 s in run 19, before the model and
the decoder benches.

## 5. Runs

Runs 21 to 27 were made on the final circuit, with the model and the decoder
benches. Runs 13, 14 and 19 were made on the same analog circuit before the
model and the decoder benches existed. Runs 15, 17, 18 and 20 were made on
the drawn array with the clock trunk estimate at a 20 um latch pitch, before
it moved to the 12.5 um pitch of the drawn slices. Runs 1 to 12 were made on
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
| 21  | `signoff sim bench/crossings.toml dac_fullscale dac_glitch dac_settling --corner ss_3v0_m20c_passive_bcs,ff_3v6_85c_passive_wcs,ff_3v0_85c_low_supply --samples 0 -j 2` | the three crossings on the final circuit, extracted array; every figure within its row |
| 22  | `signoff sim signoff/spelk.toml dac_glitch --corner tt_3v3_27c --samples 0 --at vb_level=3.3`            | VB = 3.3 V on the final circuit: glitch 0.19 pV s, slice skew 2.7 ps                                         |
| 23  | `make carries` (tt_3v3_27c alone, then the other two corners with `-j 2`)                                 | dac_carries, every major carry both ways, extracted array; worst 1.11 pV s (32 to 31, ss_3v0_m20c)           |
| 24  | `signoff sim bench/records.toml dac_carries --corner tt_3v3_27c --samples 0 --at vb_level=3.3`            | dac_carries at VB = 3.3 V; mean of the 14 carries 0.57 pV s against 0.43 pV s at VB = 1.2 V                |
| 25  | `signoff sim signoff/spelk.toml dac_model --corner tt_3v3_27c`                                            | the model against the transistors, 20 min 37 s on two cores; the same figures as run 27                     |
| 26  | `.ci/run` in a fresh clone with an empty HOME, eight cores, the tests after the sign-off                    | exit 0 in 33 min 48 s, over the 30 minutes: dac_model started 402 s into the run, after the short benches; spelk.toml SIGNOFF PASS, spelk_array.toml SIGNOFF OPEN, faults 3 of 3 and 2 of 2 caught, tests 182 passed |
| 27  | `.ci/run` in a fresh clone with an empty HOME, eight cores, the tests beside the sign-off and 16 runs at once in spelk.toml | exit 0 in 30 min 25 s: dac_model started 35 s into the run, but 16 runs on eight cores slowed the long transients, which ended 1587 to 1678 s in; faults 109 s; the same figures as run 26 but for one own-spur figure (-84.7 against -84.8 dBc at ss_3v0_m20c) |
| 28  | `.ci/run` in a fresh clone with an empty HOME, eight cores, as run 27 with every ngspice run but dac_sfdr and dac_model at a lower priority | exit 0 in 26 min 2 s; the long transients ended 1276 to 1409 s in and the spec checks at 1410 s, faults 117 s; spelk.toml SIGNOFF PASS, spelk_array.toml SIGNOFF OPEN with its two pending rows, faults 3 of 3 and 2 of 2 caught, tests 182 passed, 0 failed; the figures of the datasheet and of section 4 |
| 29  | `.ci/run` in a fresh clone with an empty HOME, eight cores, as run 28 (commit 02ca45d, documents only changed) | exit 0 in 30 min 42 s: the same runs took about a fifth longer (dac_sfdr 1527 to 1636 s against 1251 to 1384 s in run 28), with the short runs at nice 10 beside them; faults 133 s |
| 30  | `.ci/run` in a fresh clone with an empty HOME, eight cores, every run but dac_sfdr and dac_model, the tests and the array's run at nice 19 | exit 0 in 25 min 32 s; dac_sfdr 1294 to 1367 s, dac_model 1328 s, spec checks 1393 s, faults 103 s; spelk.toml SIGNOFF PASS, spelk_array.toml SIGNOFF OPEN with its two pending rows, faults 3 of 3 and 2 of 2 caught, tests 182 passed, 0 failed |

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
