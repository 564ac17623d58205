<!-- ------------------------------------------------------------------------------
README.md  Spelk 8-bit current-steering DAC on IHP SG13G2
------------------------------------------------------------------------------- -->

# Spelk

Spelk is an 8-bit segmented current-steering DAC IP on IHP SG13G2 for the
excitation path of a wearable bioimpedance front end, with 1 mA of
differential full scale at 50 MS/s. Three thermometer MSBs switch seven
segments of 32 units and five binary LSBs switch segments of 16, 8, 4, 2 and
1 unit, so 255 PMOS units of 3.92 uA make the full scale. Each segment steers
its current through a PMOS switch pair into OUTP or OUTN, where on-chip rppd
resistors of 500 ohm with 2 pF per side return it to AVSS. The switch gates
are the two nodes of a clocked cross-coupled latch whose PMOS sources sit at
the pin voltage VB (1.08 to 1.32 V), which is decoupled on chip, and half-size dummies
cancel the gate-drain feedthrough of the switches.

## 1. Block diagram

```
DIN[7:0] ->[input reg ^]->[3:7 thermometer, 5 binary]->[output reg v]-> SEL, SELN
CLK -------+--> registers of spelk_decoder (kit cells)                        |
           +--> [clock buffer] --> middle of the latch column ----+           |
                                                                  v           v
VB ---+------------------------------------------------> [12 spelk_latch: DVDD master latch,
      |                                                   VB slave: pass devices, lifts, pair]
 [spelk_vbdecap: sg13_hv MOS capacitors]                            | GP, GN
                                                                    v
IREF -> [spelk_bias] -> VBP -> [255 spelk_unit] -- 12 segment wires --> [12 spelk_slice:
                        VBC ------------------------------------------>  cascode, switch
                                                                         pair, dummies]
                                                                         |            |
                                                                       OUTP         OUTN
                                                    [spelk_load: rppd 500 ohm || cmim 2 pF] x 2
```

The slave of each latch, its pass devices, lifts and pair, scales with the
weight k of the slice, and the clock buffer feeds the middle of the latch
column so that the thermometer and binary latches see the same clock delay. RST_N
resets the decoder to code 128 and the latches follow through the clock
within one cycle, so reset needs CLK running. The blocks and their files are
listed below.

| Block          | Source                                   | Content                                                 |
|----------------|------------------------------------------|---------------------------------------------------------|
| spelk_decoder  | rtl/spelk_decoder.sv                     | input register, 3-to-7 decoder, falling-edge output register |
| spelk_bias     | xschem/spelk_bias.sch                    | cascoded PMOS diode on IREF, VBP and VBC                |
| spelk_unit     | xschem/spelk_unit.sch                    | PMOS unit source, one 6 um x 6 um finger                |
| spelk_slice    | xschem/spelk_slice.sch                   | cascode, switch pair and dummies of weight k            |
| spelk_latch    | xschem/spelk_latch.sch                   | DVDD master latch and VB slave of weight k              |
| spelk_vbdecap  | xschem/spelk_vbdecap.sch                 | damped on-chip decoupling of VB, 144 pF behind 2 ohm    |
| spelk_load     | xschem/spelk_load.sch                    | rppd and cap_cmim of each output                        |
| spelk_array    | spice/spelk_array.spice, layout/spelk_array.tcl | 255 units, spare, dummies and the 12 slices, drawn |
| spelk_drivers  | spice/spelk_drivers.spice                | the 12 latches and the clock buffer                     |
| spelk_dac      | spice/spelk_dac.spice                    | the whole IP                                            |
| model          | model/spelk_dac.sv                       | real-number model of the DAC                            |
| benches        | bench/, signoff/spelk.toml               | ngspice decks, SystemVerilog benches, sign-off rows     |

## 2. Set-up

The tools below must be on the PATH, in the versions of the machine that runs
CI. The kit is taken from `$PDK_ROOT/ihp-sg13g2` (PDK_ROOT is /opt/pdk unless
it is set).

| Tool            | Version         | Used for                                                    |
|-----------------|-----------------|-------------------------------------------------------------|
| signoff         | 1.6c            | the sign-off command, which runs every bench and judges it  |
| ngspice         | 45              | every bench                                                 |
| xschem          | 3.4.7           | netlists of the leaf cells                                  |
| Yosys           | 0.69            | synthesis of the decoder to kit cells (read_slang built in) |
| Icarus Verilog  | 13.0            | logic benches                                               |
| OpenROAD, ORFS  | 26Q2, FLOW_HOME | stock flow of the decoder and its SPICE netlist (write_cdl) |
| Tcl with tcllib | 8.6.16, 2.0     | measurement scripts and their tests (math::fourier, tcltest) |
| gnuplot-nox     | 6.0             | plots of the datasheet                                      |
| IHP SG13G2 PDK  | under PDK_ROOT  | models, kit cells and rules                                 |
| Magic, Netgen   | 8.3, 1.5        | drawing, extraction and LVS of the unit array               |
| KLayout         | 0.30            | DRC and pictures of the drawn array                         |

Set-up and the daily commands, from the project's root:

```
export PDK_ROOT=/opt/pdk FLOW_HOME=/opt/orfs/flow
make all     # netlists, decoder, stimuli, drawn array and its extraction (1 min)
make main    # dac_function, dac_fullscale, dac_glitch at tt_3v3_27c (5 min, 3 cores)
make test    # Tcl tests of the scripts, no build needed (2 min)
.ci/run      # the CI job: packages, build, every configuration in signoff/, make test
```

`.ci/run` takes 17 to 28 minutes on eight cores (Spelk runs, section 7).
The other targets are listed below.

| Command                       | What it does                                                                  |
|-------------------------------|-------------------------------------------------------------------------------|
| `make signoff`, `make sfdr`   | `signoff run signoff/spelk.toml`; dac_sfdr alone at tt_3v3_27c                |
| `make model`                  | the model against the transistors, its transfer and its 4096-point spectrum   |
| `make logic`, `make flow`     | the decoder testbenches in Icarus, and the decoder through the stock flow     |
| `make layout`, `make extract` | the drawn array and its simulated netlist; `make layout-png` its picture      |
| `make plots`, `make plots-doc` | the datasheet's plots into build/plots, or into doc/ from a full sign-off run |
| `make vb-range`, `make glitch-vb-avdd` | records: VB at 1.08, 1.2 and 1.32 V, and VB at AVDD                  |
| `make glitch-mismatch-record`, `make carries`, `make crossings` | records: glitch over mismatch, major carries, corner crossings |

signoff is the sign-off tool that the project needs; it is installed on the
machine and is not part of the project. Only SIGNOFF PASS, as the last line
of `signoff run`, is signed off. SIGNOFF OPEN lists every failed check in
signoff/pending and exits 0, so CI passes while the configuration is not
signed off, and SIGNOFF FAIL exits 1. signoff/spelk.toml, which holds every
row of the specification, ends in SIGNOFF OPEN with only two of the
project's own rows open (section 4); signoff/spelk_array.toml, the drawn
array alone, ends in SIGNOFF OPEN with dnl and inl open, judged on the
schematic because the bias and load of that bench are not drawn.

## 3. Drawn array

Only the unit array with its slices is drawn (layout/spelk_array.tcl, Magic
Tcl): 255 single-finger units and a spare in a 16 x 16 common-centroid order
within a ring of dummies, and the 12 slices of k copies of one tile beside
it, 224 um x 205.3 um (0.046 mm2, no DRC error, LVS match). Each row of units
carries only the segment wires of its own units, with an AVDD shield between
every two wires, so no two segment nets couple by more than 2.2 fF (Spelk
design failures, section 17). The benches simulate its extraction with each
slice's copies merged to m = k.

## 4. Results

The rows of the specification and the project's own rows are listed below
with the worst figure over tt_3v3_27c, ss_3v0_m20c and ff_3v6_85c, unless a
row names fewer. The figures are from `.ci/run` (run 66 of Spelk runs) on the
extracted array with the other blocks as schematics.

| Row                        | Limit              | Run 66                             |
|----------------------------|--------------------|------------------------------------|
| function_tt, function      | 1.0 LSB at most    | 0.019 LSB                          |
| dnl                        | 0.5 LSB at most    | 0.054 LSB, 20 samples              |
| inl                        | 0.75 LSB at most   | 0.060 LSB, 20 samples              |
| sfdr                       | 48 dB at least     | 58.58 dB                           |
| glitch                     | 2.0 pV s at most   | 0.31 pV s                          |
| glitch_stretch             | 1.0 pV s (stretch) | 0.31 pV s                          |
| settling                   | 15 ns at most      | 11.15 ns                           |
| full_scale                 | 0.97 to 1.03 mA    | 0.9986 to 1.0003 mA                |
| power                      | 7.5 mW at most     | 3.83 mW, tt_3v3_27c                |
| model_agreement            | 3.0 dB at most     | 0.023 dB, tt_3v3_27c               |
| model_sfdr_4096            | 56 dB (stretch)    | 67.86 dB, 20 samples, model        |
| logic_bench                | 0 failed checks    | 0, RTL and model                   |
| logic_reset                | 0 outputs          | 0, RTL                             |
| flow_violations            | 0                  | 0, routed                          |
| flow_slack_slow            | 0 ns at least      | 0.227 ns, routed, 5 % derate       |
| flow_slack_fast            | 0 ns at least      | 0.356 ns, routed, 5 % derate       |
| glitch_mismatch (own)      | 2.0 pV s at most   | 1.08 pV s, 16 samples, tt_3v3_27c  |
| glitch_mismatch_slow (own) | 2.0 pV s at most   | 2.11 pV s, 16 samples, missed      |
| powerup (own)              | 0.25 LSB at most   | 0.49 LSB, missed                   |
| powerup_gates (own)        | 0 codes            | 0 at every corner                  |
| model_full_scale (own)     | 0.97 to 1.03 mA    | 0.9986 to 1.0003 mA, model         |
| logic_reset_gates (own)    | 0 outputs          | 0, synthesised netlist             |

Every row of the specification is met. The two own rows that are missed
stand in signoff/pending with their reasons: the slow corner's glitch over
mismatch (the pass devices' drive at -20 C) and the output two cycles after
power-up (the bias starts in about 5 us). dac_linearity and dac_fullscale
drive the gates from ideal DC levels, so the latches take no part in dnl,
inl and full_scale. Every figure is taken with AVDD, DVDD, AVSS and DVSS
ideal at the pins, which the chip must hold stiff (Spelk datasheet,
section 4).

## 5. Runs

Every run and its CI time, the records and the figures of earlier circuits
are listed in Spelk runs (doc/runs.rst); the design failures and their
fixes in Spelk design failures (doc/failures.rst).
