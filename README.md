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
| Tcl with tcllib | 8.6.16, 2.0    | measurement scripts and their tests (math::fourier, tcltest) |
| IHP SG13G2 PDK  | under PDK_ROOT | models, kit cells and rules                                  |
| Magic, Netgen   | 8.3, 1.5       | drawing, extraction and LVS of the unit array                |
| KLayout         | 0.30           | DRC and pictures of the drawn array                          |

Two commands do everything. They are listed below with the other targets of
the Makefile.

| Command               | What it does                                                                                                                                   |
|-----------------------|------------------------------------------------------------------------------------------------------------------------------------------------|
| `make main`           | builds netlists, decoder and stimuli, then runs dac_function and dac_sfdr (transfer and spectrum) at tt_3v3_27c                                |
| `make test`           | runs the Tcl tests of the scripts (tests/all.tcl), which need no build                                                                         |
| `.ci/run`             | the CI job: installs missing packages, builds, runs `signoff run` on every configuration in signoff/, prints signoff/pending, then `make test` |
| `make signoff`        | builds, then `signoff run signoff/spelk.toml`                                                                                                  |
| `make glitch-vb-avdd` | dac_glitch at tt_3v3_27c with the switch gates swinging to AVDD (VB = 3.3 V)                                                                   |
| `make crossings`      | the short benches with the passives at the other extreme from the transistors                                                                  |

`signoff run` ends with one verdict line. Only SIGNOFF PASS means that the
design is signed off. SIGNOFF OPEN means that every check that failed is
listed in signoff/pending, and it exits 0, so CI passes while the design is
not signed off. SIGNOFF FAIL exits 1. The design stands at SIGNOFF OPEN until
the rows of signoff/pending are closed.

## 3. Results

Every figure below names its run from section 4 and the view that it was
simulated on. No layout is drawn yet, so the rows that the specification holds
on the extracted array are met on the schematic only. The figures of run 1
come from the first cut and will be replaced by figures of the extracted array.

### 3.1 Rows

The table gives every row of the specification with its worst figure over the
corners tt_3v3_27c, ss_3v0_m20c and ff_3v6_85c, unless the row names fewer.

| Row             | Limit              | Worst figure | Where                  | View      | Run  | Status          |
|-----------------|--------------------|--------------|------------------------|-----------|------|-----------------|
| function_tt     | 1.0 LSB at most    | 0.0030 LSB   | tt_3v3_27c             | schematic | 1    | met             |
| function        | 1.0 LSB at most    | 0.0050 LSB   | ss_3v0_m20c            | schematic | 1    | met             |
| dnl             | 0.5 LSB at most    | 0.064 LSB    | 20 samples, tt_3v3_27c | schematic | 1    | met             |
| inl             | 0.75 LSB at most   | 0.068 LSB    | 20 samples, tt_3v3_27c | schematic | 1    | met             |
| sfdr            | 48 dB at least     | 58.77 dB     | ff_3v6_85c             | schematic | 1    | met             |
| glitch          | 2.0 pV s at most   | 0.54 pV s    | ss_3v0_m20c            | schematic | 1    | met             |
| settling        | 15 ns at most      | 9.96 ns      | ss_3v0_m20c            | schematic | 1    | met             |
| full_scale      | 0.97 to 1.03 mA    | 1.0024 mA    | ff_3v6_85c             | schematic | 1    | met             |
| power           | 7.5 mW at most     | 5.25 mW      | tt_3v3_27c             | schematic | 1    | met             |
| glitch_stretch  | 1.0 pV s (stretch) | 0.54 pV s    | ss_3v0_m20c            | schematic | 1    | met             |
| glitch_mismatch | 2.0 pV s at most   | 2.46 pV s    | 8 samples, tt_3v3_27c  | schematic | 1    | missed, pending |
| model_agreement | 3.0 dB at most     | none         | no model yet           | none      | none | pending         |
| model_sfdr_4096 | 56 dB (stretch)    | none         | no model yet           | none      | none | not measured    |
| logic_bench     | 0 checks           | none         | no bench yet           | none      | none | pending         |
| logic_reset     | 0 outputs          | none         | no bench yet           | none      | none | pending         |
| flow_violations | 0                  | none         | no flow yet            | none      | none | pending         |
| flow_slack_slow | 0 ns at least      | none         | no flow yet            | none      | none | pending         |
| flow_slack_fast | 0 ns at least      | none         | no flow yet            | none      | none | pending         |

glitch_mismatch is the project's own row: dac_glitch with 8 fixed-seed
mismatch samples. The rows dnl, inl and full_scale come from dac_linearity and
dac_fullscale, which drive the switch gates from ideal DC levels (AVSS and VB)
in place of the latch outputs, so the latch and its output stage are not part
of those figures.

### 3.2 Figures by corner

The figures of each corner are listed below.

| Bench figure                | tt_3v3_27c | ss_3v0_m20c | ff_3v6_85c | View      | Run |
|-----------------------------|------------|-------------|------------|-----------|-----|
| function, worst error (LSB) | 0.0030     | 0.0050      | 0.0028     | schematic | 1   |
| race margin in a slice (ps) | 357        | 495         | 280        | schematic | 1   |
| sfdr (dB)                   | 58.96      | 58.97       | 58.77      | schematic | 1   |
| glitch (pV s)               | 0.40       | 0.54        | 0.30       | schematic | 1   |
| slice skew (ps)             | 0.7        | 0.4         | 0.7        | schematic | 1   |
| source-node excursion (mV)  | 146        | 136         | 156        | schematic | 1   |
| settling (ns)               | 8.37       | 9.96        | 7.44       | schematic | 1   |
| full scale (mA)             | 1.0020     | 1.0017      | 1.0024     | schematic | 1   |

The SFDR figures of run 1 were made with input sources whose data edges past
1 us had no rise time (Spelk design failures, section 7). Run 1 read the
settling time at the first output point inside the band. The
scripts now interpolate the entry into the band, which reads 8.13 ns at
tt_3v3_27c (run 9, schematic, with the unit of one 6 um by 6 um finger).

### 3.3 Reduced swing and corner crossings

With the switch gates swinging to AVDD in place of VB (run 2, tt_3v3_27c,
VB = 3.3 V, schematic) the glitch bench read 0.54 pV s with 4.1 ps of slice
skew and 112 mV of source-node excursion, against 0.40 pV s, 0.7 ps and
146 mV at VB = 1.2 V (run 1). Run 10 repeats it with the latches started at
VB and reads 0.55 pV s, 4.1 ps and 112 mV.

The specification's ranges also allow crossings of its corners, which were run
once outside CI on the schematic. Slow and cold is the corner ss_3v0_m20c
itself. Fast and hot at low supply (run 3) gave a glitch of 0.33 pV s with
0.9 ps of skew, settling of 7.36 ns and full scale of 1.0018 mA. Passives
against transistors (run 4: ss transistors with bcs resistors and capacitors,
ff transistors with wcs ones) gave glitches of 0.38 and 0.37 pV s, settling of
7.45 and 9.87 ns and full scale of 1.0017 and 1.0024 mA. Every one of these
lies within its row.

### 3.4 Glitch steps

dac_glitch measures a full-scale step, the 127 to 128 step and the 128 to 129
step, which moves the LSB slice alone. Each 1-LSB step is held against the
ideal single-pole step with the tau and delay of the full-scale step, as the
glitch row defines it, and is also fitted with a single pole of its own. A
step that arrives early reads a positive signed area when it rises. The table
gives the figures on the schematic with the unit of one 6 um by 6 um finger,
at VB = 1.2 V unless a column says otherwise.

| Figure (dac_glitch)        | tt, nominal | tt, 8 samples   | ss_3v0_m20c | ff_3v6_85c | tt, VB 3.3 V |
|----------------------------|-------------|-----------------|-------------|------------|--------------|
| Run                        | 8           | 8               | 11          | 12         | 10           |
| glitch_pvs                 | 0.398       | 0.393 to 2.448  | 0.528       | 0.299      | 0.551        |
| glitch_signed_pvs          | 0.397       | -1.336 to 2.444 | 0.527       | 0.298      | -0.199       |
| step_127_128_delay_ns      | 0.978       | 0.572 to 1.378  | 1.472       | 0.742      | 0.818        |
| glitch_128_129_pvs         | 0.153       | 0.040 to 0.159  | 0.078       | 0.041      | 0.132        |
| glitch_128_129_signed_pvs  | -0.133      | -0.039 to 0.157 | -0.010      | 0.025      | -0.115       |
| step_128_129_delay_ns      | 1.116       | 1.040 to 1.100  | 1.581       | 0.821      | 0.822        |
| step_delay_ns (full scale) | 1.071       | 1.068 to 1.087  | 1.575       | 0.832      | 0.795        |
| step_tau_ns (full scale)   | 1.106       | 1.104 to 1.117  | 1.322       | 0.906      | 1.114        |
| slice_skew_ps              | 0.7         | 13.2 to 21.1    | 0.4         | 0.7        | 4.1          |

At VB = 1.2 V the 127 to 128 step arrives 90 to 104 ps before the full-scale
step at the three corners, so its signed area equals its absolute area, while
the 128 to 129 step arrives between 45 ps after it (tt_3v3_27c) and 11 ps
before it (ff_3v6_85c). The gate crossings of the six switching slices lie
within 0.7 ps of each other in the same runs, so the lead of the 127 to 128
step does not come from the gate timing alone. Its cause is still open.

### 3.5 CPU time

The CPU time of one run of each bench at tt_3v3_27c is given below, from run 5.

| Bench         | CPU per run  |
|---------------|--------------|
| dac_fullscale | 1 s          |
| dac_linearity | 5 s a sample |
| dac_settling  | 66 s         |
| dac_glitch    | 77 s         |
| dac_function  | 349 s        |
| dac_power     | 359 s        |
| dac_sfdr      | 1050 s       |

In run 1, with eight runs side by side, dac_sfdr took 1030 to 1108 s over the
three corners. Run 1 took 19 min 7 s in all, runs 6 and 7 took 18 min 39 s and
21 min 30 s, and the spec and fault checks of `signoff run` took 18 min 58 s,
18 min 29 s and 21 min 20 s of these. The glitch bench has since grown by two
periods for the 128 to 129 step (231 ns in place of 191 ns).

## 4. Runs

The runs that made the figures of section 3 are listed below. Runs 1 to 7 were
made on the first cut. Runs 8 to 12 were made with the unit of one 6 um by
6 um finger and the present measurement scripts. Every run simulated the
schematic.

| Run | Command                                                                                                   | Scope and outcome                                                                                            |
|-----|-----------------------------------------------------------------------------------------------------------|--------------------------------------------------------------------------------------------------------------|
| 1   | `.ci/run` in a fresh clone, eight cores                                                                   | every row at its corners, SIGNOFF OPEN with only the rows of signoff/pending open, tests 77 passed, 0 failed |
| 2   | `make glitch-vb-avdd`                                                                                     | dac_glitch, tt_3v3_27c, VB = 3.3 V                                                                           |
| 3   | `signoff sim` of dac_glitch, dac_settling and dac_fullscale at ff_3v6_85c with AVDD 3.0 V and DVDD 1.08 V | fast and hot at low supply                                                                                   |
| 4   | `make crossings`                                                                                          | bench/crossings.toml, two passive crossings                                                                  |
| 5   | `signoff sim` of each bench at tt_3v3_27c, four runs side by side on eight cores                          | CPU time with the KLU solver                                                                                 |
| 6   | `.ci/run` in a fresh clone, eight cores                                                                   | SIGNOFF OPEN with only the rows of signoff/pending open, tests 77 passed, 0 failed                           |
| 7   | `.ci/run` in a fresh clone, eight cores                                                                   | as run 6                                                                                                     |
| 8   | `signoff sim signoff/spelk.toml dac_glitch --corner tt_3v3_27c`                                           | nominal and 8 mismatch samples, glitch_mismatch missed (2.448 pV s)                                          |
| 9   | `signoff sim -j 1 --samples 0 signoff/spelk.toml dac_settling --corner tt_3v3_27c`                        | settling 8.13 ns (rise 8.09 ns, fall 8.13 ns)                                                                |
| 10  | `signoff sim -j 1 signoff/spelk.toml dac_glitch --corner tt_3v3_27c --samples 0 --at vb_level=3.3`        | VB = 3.3 V with the latches started at VB                                                                    |
| 11  | `signoff sim -j 1 --samples 0 signoff/spelk.toml dac_glitch --corner ss_3v0_m20c`                         | dac_glitch at the slow corner                                                                                |
| 12  | `signoff sim -j 1 --samples 0 signoff/spelk.toml dac_glitch --corner ff_3v6_85c`                          | dac_glitch at the fast corner                                                                                |
