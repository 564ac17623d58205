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

## 2. Results

The table gives every row of the specification with its worst figure. All
figures come from one `signoff run signoff/spelk.toml` in the clean-clone CI
run below, on the schematic, at tt_3v3_27c, ss_3v0_m20c and ff_3v6_85c unless the row names fewer
corners. No layout is drawn yet, so the rows that the specification holds on the
extracted array are met on the schematic only.

| Row              | Limit              | Worst figure  | Where                   | Status            |
|------------------|--------------------|---------------|-------------------------|-------------------|
| function_tt      | 1.0 LSB at most    | 0.0030 LSB    | tt_3v3_27c              | met (schematic)   |
| function         | 1.0 LSB at most    | 0.0050 LSB    | ss_3v0_m20c             | met (schematic)   |
| dnl              | 0.5 LSB at most    | 0.064 LSB     | 20 samples, tt_3v3_27c  | met (schematic)   |
| inl              | 0.75 LSB at most   | 0.068 LSB     | 20 samples, tt_3v3_27c  | met (schematic)   |
| sfdr             | 48 dB at least     | 58.77 dB      | ff_3v6_85c              | met (schematic)   |
| glitch           | 2.0 pV s at most   | 0.54 pV s     | ss_3v0_m20c             | met (schematic)   |
| settling         | 15 ns at most      | 9.96 ns       | ss_3v0_m20c             | met (schematic)   |
| full_scale       | 0.97 to 1.03 mA    | 1.0024 mA     | ff_3v6_85c              | met (schematic)   |
| power            | 7.5 mW at most     | 5.25 mW       | tt_3v3_27c              | met (schematic)   |
| glitch_stretch   | 1.0 pV s (stretch) | 0.54 pV s     | ss_3v0_m20c             | met (schematic)   |
| glitch_mismatch  | 2.0 pV s at most   | 2.46 pV s     | 8 samples, tt_3v3_27c   | missed, pending   |
| model_agreement  | 3.0 dB at most     | none          | no model yet            | pending           |
| model_sfdr_4096  | 56 dB (stretch)    | none          | no model yet            | not measured      |
| logic_bench      | 0 checks           | none          | no bench yet            | pending           |
| logic_reset      | 0 outputs          | none          | no bench yet            | pending           |
| flow_violations  | 0                  | none          | no flow yet             | pending           |
| flow_slack_slow  | 0 ns at least      | none          | no flow yet             | pending           |
| flow_slack_fast  | 0 ns at least      | none          | no flow yet             | pending           |

glitch_mismatch is the project's own row: dac_glitch with 8 fixed-seed mismatch
samples. The figures of the corners per row are listed below, from the same run.

| Bench figure                 | tt_3v3_27c | ss_3v0_m20c | ff_3v6_85c |
|------------------------------|------------|-------------|------------|
| function, worst error (LSB)  | 0.0030     | 0.0050      | 0.0028     |
| race margin in a slice (ps)  | 357        | 495         | 280        |
| sfdr (dB)                    | 58.96      | 58.97       | 58.77      |
| glitch (pV s)                | 0.40       | 0.54        | 0.30       |
| slice skew (ps)              | 0.7        | 0.4         | 0.7        |
| source-node excursion (mV)   | 146        | 136         | 156        |
| settling (ns)                | 8.37       | 9.96        | 7.44       |
| full scale (mA)              | 1.0020     | 1.0017      | 1.0024     |

With the switch gates swinging to AVDD in place of VB (`make glitch-vb-avdd`,
tt_3v3_27c, VB = 3.3 V, schematic) the same glitch bench reads 0.54 pV s with
4.1 ps of slice skew and 112 mV of source-node excursion, against 0.40 pV s,
0.7 ps and 146 mV at VB = 1.2 V.

The specification's ranges also allow crossings of its corners, which were run
once outside CI on the schematic. Slow and cold is the corner ss_3v0_m20c
itself. Fast and hot at low supply (`signoff sim` at ff_3v6_85c with AVDD 3.0 V
and DVDD 1.08 V) gave a glitch of 0.33 pV s with 0.9 ps of skew, settling of
7.36 ns and full scale of 1.0018 mA. Passives against transistors (`make
crossings`, bench/crossings.toml: ss transistors with bcs resistors and
capacitors, ff transistors with wcs ones) gave glitches of 0.38 and 0.37 pV s,
settling of 7.45 and 9.87 ns and full scale of 1.0017 and 1.0024 mA. Every one
of these lies within its row.

The CPU time of one run of each bench at tt_3v3_27c is given below, from
`signoff sim` runs with the KLU solver and four runs side by side on eight
cores.

| Bench          | CPU per run     |
|----------------|-----------------|
| dac_fullscale  | 1 s             |
| dac_linearity  | 5 s a sample    |
| dac_settling   | 66 s            |
| dac_glitch     | 77 s            |
| dac_function   | 349 s           |
| dac_power      | 359 s           |
| dac_sfdr       | 1050 s          |

dac_sfdr was timed in an earlier clean-clone CI run of the same circuit, at eight
runs side by side, where it took 1030 to 1108 s over the three corners. Two
later runs of `.ci/run` on the same circuit (a fresh clone with a copy of
shared/ beside it, an empty HOME, eight cores) took 18 min 39 s and 21 min 30 s,
of which the spec and fault checks of `signoff run` took 18 min 29 s and
21 min 20 s.
Both ended in SIGNOFF OPEN with only the rows of signoff/pending open, and the
tests closed with 77 passed, 0 failed.
