.. ----------------------------------------------------------------------------
.. design_review.rst  faults found in review and their fixes
.. ----------------------------------------------------------------------------

Spelk design review
===================

1. Plan review
--------------

The architecture was reviewed before any circuit was drawn, by reviewers who
saw only the requirements and the proposed architecture. Each fault below was
shown by a worked case. The table gives the case, its severity, the change made
to the architecture and the test or run that shows the change at work.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss_3v0_m20c the load is 546 ohm, so the real 127 to 128 step is
       4.28 mV. A reference fixed at 3.92 mV leaves 0.36 mV over the window
       and reads about 6.4 pV s with no glitch at all.
     - high
     - The ideal single-pole step runs between the settled 127 and 128 levels
       of the same run, with tau and delay from that run's full-scale step.
     - Test cases glitch-clean-large-lsb (a step 10 % above one LSB reads
       below 0.05 pV s) and glitch-doublet (a 1 pV s doublet reads 1 pV s).
   * - R2
     - Gates crossing just below Vov_sw leave each switch at about 2 % of its
       current, so the source node rises about 0.2 V and returns about
       6 pV s per thermometer segment.
     - high
     - The gates cross near (1 - 1/sqrt 2) Vov_sw, where each switch carries
       half the current.
     - dac_glitch prints vs_therm_mv and vs_binary_mv, the source-node
       excursion of slices 8 and 4, at every corner.
   * - R3
     - A 200 fF segment wire on each switch source node does not scale with
       the weight, so the charges of the thermometer and binary slices do not
       cancel at 127 to 128 (7.5 to 50 pV s).
     - high
     - Each cascode sits in its slice, so the segment wires end on cascode
       sources. Slices are k fingers of one design.
     - The same excursion, with 200 fF cap_cpara loads on every segment wire
       of the schematic.
   * - R4
     - A VB-level clock buffer takes 2 to 4 ns, and the falling-edge decoder
       register would race the latch by about -0.3 ns at ff_3v6_85c.
     - high
     - One DVDD clock buffer clocks DVDD master latches (transparent while
       CLK is low) and VB latches (transparent while CLK is high).
     - dac_function prints race_margin_ps and dac_glitch prints
       slice_skew_ps at every corner.
   * - R5
     - A ratioed VB latch cannot be written at VB = AVDD, so the comparison
       run would record nothing.
     - medium
     - The VB latch is written without a ratio against its keepers, and the
       same sizes serve VB = 1.2 V and VB = AVDD.
     - make glitch-vb-avdd, recorded in Spelk datasheet, section 8.
   * - R6
     - Gate pads of one fixed size do not track the switch channel
       capacitance over Vs and corner (about 6 pV s at typical).
     - medium
     - No pads. Slices and latches of weight k are k fingers of one design.
     - slice_skew_ps of dac_glitch at every corner.
   * - R7
     - A configuration of kind models runs no DRC or LVS, so a drawn array
       listed only there would never be checked.
     - medium
     - The drawn array gets its own configuration of kind analog with the DNL
       row on the array alone, and every row of the main configuration runs on
       the extracted array.
     - Not built yet, because the array is not drawn. It stands on the
       pending list.

2. Second review
----------------

A second reading of the architecture found two more cases. Both held, and the
table below gives what the circuit now does about them.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A VB latch ratioed against plain PMOS keepers needs a write stack of
       about 50 times the keeper's beta at VB = AVDD = 3.0 V, and then gives
       a 1 ns rising gate edge at VB = 1.2 V, so both switches stay on and Vs
       sinks by about 0.1 V.
     - high
     - The keepers carry a mirrored copy of a DVDD-gated NMOS reference, a
       quarter of the write stack's current, so the write ratio is set by
       DVDD whatever VB is. Only the NMOS-pulled falling edges of the VB
       latch time the gates: each fires a pulse into a VB-powered driver, and
       the gate that turns its switch on moves one inverter ahead of the
       other. The same sizes write at VB = 1.2 V and at VB = AVDD. At
       VB = 1.2 V the reference carries little current, so the keepers
       follow VB there (item F3 below).
     - dac_glitch at every corner (slice_skew_ps, vs_therm_mv) and make
       glitch-vb-avdd. The source node still moves by far more than the
       20 mV budget line, which stands on the pending list.
   * - S2
     - The glitch row ran without mismatch, although half of its budget is
       skew between slices; with 0.2 um2 latch fingers about one die in
       eight would exceed 2 pV s.
     - medium
     - A fixed-seed mismatch run of dac_glitch is held to 2 pV s, and the
       error budget carries mismatch skew on a line of its own. The write
       stacks of the VB latch are 1.8 um2 a unit and the PMOS of the pulse
       gates 2.4 um2, but the NMOS of the pulse gates and the pulse delay
       chains are 0.6 um by 0.45 um (0.27 um2). The row is still missed in
       one sample of eight after three attempts, because the kit's width and
       length offsets do not average over a weight-32 latch (Spelk design
       failures, sections 5 and 6).
     - Row glitch_mismatch, 8 samples at tt_3v3_27c. Missed on the schematic
       after three attempts (2.46 pV s). Met on the extracted array with
       slices of single-finger tiles and the clock trunk at the slice pitch:
       0.25 to 1.91 pV s (run 13).

3. Review of the first cut
--------------------------

The first cut was reviewed as netlists and waveforms, its figures were
measured again by scripts outside the project, and it was set up from its
README. The findings F1 to F10 concern the circuit and its documents. The
items P1 to P4 came from a further review of the revised architecture. F9 and
F10 wait for the latch to be redrawn, once the whole specification stands.
Runs are named as in Spelk runs.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The README gave a block diagram and results only. It named no tool and
       no command, and did not say that only a verdict of SIGNOFF PASS is a
       sign-off.
     - high
     - A set-up section lists the tools and their versions, the two commands
       that do everything (make main, and make test or the CI job) and the
       meaning of each verdict line. make test no longer needs a build.
     - Spelk, section 2. A set-up from the README on a clean machine has not
       been repeated.
   * - F2
     - At tt_3v3_27c the signed glitch area equals the absolute area. The
       127 to 128 step arrives about 90 ps before the full-scale step whose
       tau and delay the ideal step takes, so the figure is mostly a delay
       offset, which adds to a skew of one sign and subtracts from the other.
     - high
     - The definition of glitch_pvs is kept. dac_glitch also prints the signed
       area, each 1-LSB step's own single-pole delay and tau, and a 128 to 129
       step, which moves the LSB slice alone, with its own areas and fit. The
       offset has a budget line of its own (Spelk error budget, section 3).
     - Test cases glitch-step-offsets and glitch-128-129-doublet. Runs 8, 11
       and 12 (the three corners, schematic): the 127 to 128 step arrives 90
       to 104 ps early, with a signed area equal to its absolute area (0.397 of
       0.398 pV s at tt_3v3_27c), and the gate crossings lie within 0.7 ps.
       Scratch runs of dac_glitch with every slice device as k single-finger
       copies removed the early arrival (0.3 ps at tt_3v3_27c, schematic), so it came
       from k-finger devices, whose shared diffusions do not scale. With
       slices of k
       single-finger copies and the extracted array (run 13) the 127 to 128
       step lags by 86 to 108 ps, the 128 to 129 step does not, and the lag
       is skew of the weight-1 slice (Spelk datasheet, section 6.2).
   * - F3
     - Node PB of spelk_latch sits within 50 mV of AVSS at tt and ss, so the
       keeper strength follows VB and the claim of item S1 does not hold. QB
       of a weight-32 latch reaches 90 % about 6 ns after CK at tt and
       14.5 ns at ss.
     - high
     - The keeper reference is made to work at VB = 1.2 V and at AVDD, or
       the circuit's behaviour is stated, and the benches print PB and the
       latch's internal settling time.
     - Not fixed. A reference that holds its current at 1.2 V needed keepers
       about 45 times wider and was not kept, and the schematic note now says
       that the keepers follow VB. dac_glitch prints pb_v and
       latch_settle_ns: 30 to 38 mV and 6.4 to 9.2 ns at the three corners
       (run 13, extracted). Listed on the pending list until the latch
       redraw.
   * - F4
     - The latch clock is one lumped 50 fF and the gate nets carry no load,
       so the printed slice skew of 0.4 to 0.7 ps cannot show routing skew.
     - medium
     - Clock net RC ladder in slice order and estimated gate-net loads in
       spelk_drivers. The gate wiring inside the array is extracted, and each
       latch adds a 10 um stub to its slice's outer end.
     - Run 13 (extracted): slice skew 7.5 to 14.4 ps at the three corners,
       the binary slices last, against the 8 ps line, which stays on the
       pending list. The first drawing of the slices read 162 to 203 ps
       (Spelk design failures, section 10).
   * - F5
     - An SFDR loop that starts at bin 2, a Nyquist bin left out, an SFDR
       record one period early and a glitch window of half a period all passed
       the tests. Inf was read as a number, and a run cut before its last
       clock edge failed with a bare Tcl error. The settling time was the next
       output point after the band, 0.25 ns high on the falling edge at tt.
     - medium
     - A known-answer case for each, which fails on its mutation. The entry
       into the band is interpolated, Inf, NaN and numbers beyond double range
       are refused, a cut run fails with a plain message, and the Nyquist bin
       counts with its whole power.
     - Test cases sfdr-first-bin, sfdr-nyquist, sfdr-record-window,
       glitch-late-in-period, table-inf, table-overflow, post-inf,
       post-cut-before-last-edge and settling-interpolated, each applied once
       against its mutation. Run 9 (tt_3v3_27c, schematic): settling 8.13 ns.
   * - F6
     - A unit of 20 fingers of 0.3 um by 6 um is a strip about 130 um long,
       which makes a core about 2 mm wide and about 5100 extracted unit
       devices in every bench.
     - high
     - Unit redrawn as one 6u x 6u finger, bias diode 3 fingers of 5.1u.
     - dac_fullscale and dac_linearity on the schematic before drawing
       (tt_3v3_27c): full scale 0.9994 mA, DNL 0.071 and INL 0.087 LSB over
       20 samples, against 1.0020 mA, 0.064 and 0.068 LSB before. The drawn
       array is 224 um by 205 um (run 14).
   * - F7
     - The design review, the error budget and the pending list cited files
       and entry numbers and a plan that is not in the project. S2 gave 1.8 to
       2.4 um2 for pulse-stage gates of 0.27 um2, and the failure notes on
       glitch over mismatch and on the shared driver pulse gave no fix.
     - medium
     - Documents are cited by title and section. S2 gives the device areas
       of the latch, and the two failure notes state that no fix is kept.
     - No test. The documents were read against the rule.
   * - F8
     - dac_linearity and dac_fullscale drive the switch gates from ideal DC
       levels, which their rows do not say.
     - low
     - The decks and Spelk, section 4, say so. The rows' descriptions are
       fixed by the locked limits, and the gates are not yet driven from the
       latch's output stage.
     - No run. A statement only.
   * - F9
     - At tt the gate that holds its switch on is pulled to -0.12 V by the
       opposite edge through the overlaps of driver and keeper, and Vs dips
       98 mV, then overshoots 48 mV. The gates cross at 0.21 V against a
       half-current level of 0.11 V, so each switch carries 21 % at the
       crossing.
     - medium
     - None yet. It waits for the latch redraw, in which a device that stays
       on through the opposite edge holds the low gate and the crossing is
       lowered.
     - None until the latch is redrawn.
   * - F10
     - VB delivers 23.4 pC at a full-scale edge with 33 mA peaks and 70 uA
       static, against about 1 pC of switch and dummy gate charge. A real pin
       with its bond wire would droop, and every timing stage of the latch
       runs from VB.
     - medium
     - None yet. It waits for the latch redraw, with VB decoupled on chip by
       kit MIM, fed through a source resistance in the benches, and the
       latch's VB charge cut.
     - None until the latch is redrawn.
   * - P1
     - Every gate finger extracts as a device, so slices grow from about 60
       devices to about 1300, the DAC to 3500 to 4500, the SFDR transient to
       about 30 CPU minutes and 20 DNL samples to 80 to 130 CPU minutes.
     - medium
     - layout/spelk_array.tcl draws the array, and the simulated extraction
       merges parallel slice fingers. One extracted SFDR run is timed before
       its CI line is kept.
     - The array extracts to 1531 devices, and the simulated netlist holds
       316 (run 14). One extracted SFDR run took 1291 s alone at
       ss_3v0_m20c, and run 13 took 1281 to 1377 s a corner (Spelk runs,
       section 5.1).
   * - P2
     - The glitch lines summed to exactly 2.0 pV s, and the worst sample of
       the first cut (2.46 pV s) implies 17 to 23 ps of skew. Latches of
       weight k written with m = k scatter like the weight-1 latch under the
       kit's per-instance offsets.
     - high
     - The lines are set from the worst corner and sample, with a 0.2 pV s
       reserve and a 6.5 ps skew line (Spelk error budget, section 3).
     - Run 8 (tt_3v3_27c, schematic): slice skew 13.2 to 21.1 ps over
       8 samples, so the skew line is missed, and glitch_mismatch reads
       2.45 pV s. Run 13 (extracted): 10.1 to 30.0 ps, and glitch_mismatch
       is met at 1.91 pV s.
   * - P3
     - A 90 ps early arrival of the 1-LSB step is also what 2.9 ps of skew between
       thermometer and binary slices gives, so the offset need not come from
       the output.
     - medium
     - A 128 to 129 step, which moves the LSB slice alone, is added to
       dac_glitch to tell the two apart.
     - Runs 8, 11 and 12 (the three corners, schematic): the 128 to 129 step
       lies between 45 ps late and 11 ps early, so the early arrival is not a property
       of every 1-LSB step. Run 13 (extracted): the 128 to 129 step arrives
       within 7 ps while the 127 to 128 step lags by 86 to 108 ps, so
       the offset is skew.
   * - P4
     - A model with ideal currents and no glitch meets the 3 dB agreement
       row, because the rounding of the codes sets both SFDR figures.
     - medium
     - The model is also compared on the residual spur after the code fit and
       on the 127 to 128 glitch area.
     - Run 28 (dac_model, tt_3v3_27c): SFDR 58.95 against 58.96 dB, own spur
       -99.5 against -84.5 dBc, glitch 0.20 against 0.40 pV s. Neither of the
       last two agrees, so the model's own spur and glitch are printed, held
       by no row, and listed on signoff/pending (Spelk datasheet, section
       10).

4. Review of the drawn array and the revised latch
--------------------------------------------------

The drawn array, the model and the datasheet were reviewed three ways: as a
designer reads netlists, layout and waveforms, with one run that fed VB
through a pin, by measuring every figure again from the files of a
clean-clone CI run, and as a new user and customer. Every figure of the
README and the datasheet was reproduced. A further review read the revised
latch architecture. Items G1 to G9 come from the first review and L1 to L5
from the second. The circuit fixes of G1 to G5 and L1 to L5 are made by the
latch redraw, and the last column names the bench, row or make target that
shows each fix, with its figure from the runs of Spelk runs, section 6, on the
extracted array. G8, G9 and the power-down part of L4 wait for a later change
that adds the power-down mode and the design-in sections of the datasheet.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - spelk_latch has 84 devices a slice, 1008 of the simulated devices of
       the DAC. VB and DVDD draw 0.96 and 0.94 mW, and QB reaches 90 % 6.4 to
       9.2 ns after CK. The reduced swing gives 0.40 pV s at 127 to 128
       against 0.19 pV s at VB = AVDD, with 10.4 against 2.7 ps of slice
       skew (Spelk design failures, section 11).
     - high
     - The latch is redrawn as a clocked cross-coupled pair of 20 devices. A
       DVDD master latch, transparent while CK is low, sets a pull-down and a
       lift on each side of the VB slave, and CK-gated pass devices write
       the pair, whose PMOS sources sit at VB (Spelk design failures,
       sections 12 to 16).
     - dac_power: VB and DVDD 0.19 and 0.28 mW, 3.83 mW in all (budget line
       latch_power). dac_glitch: slice skew 2.6 to 3.3 ps, glitch 0.58 to
       0.82 pV s. make glitch-vb-avdd: 0.81 pV s at VB = AVDD against
       0.64 pV s at 1.2 V.
   * - G2
     - At ss_3v0_m20c every mismatch sample of dac_glitch fails its
       operating point (20 of 20, and 2 of 2 in a second run), in gmin and
       source stepping and then with "timestep too small" at the bench's
       clock buffer. At tt_3v3_27c the 8 signed areas spread with a sigma
       near 1.2 pV s, so about one die in ten would exceed 2.0 pV s.
     - high
     - A shunt of 1e13 ohm on every node holds the nodes between two off
       devices, so every sample starts (Spelk design failures, section 19).
       glitch_mismatch takes 16 samples at tt_3v3_27c and
       glitch_mismatch_slow 16 at ss_3v0_m20c, and a record of 30 samples at
       each corner gives the mean, sigma and worst of the signed area.
     - Row glitch_mismatch (1.30 pV s at worst), row glitch_mismatch_slow
       (2.19 pV s, pending with three attempts), and make
       glitch-mismatch-record, whose statistics come from
       scripts/glitch_record.tcl (tests in glitch_record.test).
   * - G3
     - VB is an ideal source and the IP has no decoupling. Fed through 1 nH
       and 0.5 ohm, VB moves from 1.095 to 1.309 V at the full-scale edge
       (29.5 pC, 30 mA peak), and the 127 to 128 glitch moves from 0.40 to
       0.25 pV s, so the row's figure depends on a pin that no bench models.
     - high
     - VB is a pin fed through 1 nH and 1 ohm in the benches, and the new
       leaf cell spelk_vbdecap decouples it on chip with 72 pF of sg13_hv
       NMOS capacitance, in inversion from 1.0 V up (now 143 to 156 pF
       behind about 2 ohm; Spelk design failures, section 23).
     - dac_glitch: VB moves 13.7 to 25.4 mV at the full-scale edge, within
       30 mV, with 4.1 to 4.2 pC drawn (budget line vb_charge, against
       2 pC).
   * - G4
     - The printed skew comes from gate crossings and says that the binary
       slices are last, the opposite sign to the lag of the output. The
       clock trunk feeds the binary latches first. The carries 31 to 32 and
       32 to 31 read 0.83 to 1.11 pV s against 0.43 to 0.48 pV s at 127 to
       128, the same kind of step on another thermometer slice.
     - medium
     - Skew is read from the switch currents, as the time at which the
       difference of the two switch currents of each slice crosses the
       middle of its step; the OUTP current alone also carries the
       source-node charge that both switches share. The clock buffer feeds
       the middle of the latch column, and dac_carries prints the skew of
       each carry.
     - dac_glitch (slice_skew_ps, 2.6 to 3.3 ps) at every corner, and make
       carries (2.7 to 16.9 ps; budget line major_carries).
   * - G5
     - The source-node charge cancels only through scaling. Over mismatch the
       thermometer and binary excursions differ by up to 11 mV (about
       0.3 pV s), a budget line that is never measured. The switch wells at
       AVDD add about 0.3 V of body effect.
     - medium
     - The difference of the two excursions is printed for every sample. A
       switch well tied to the source node read 0.165 against 0.183 pV s on
       the schematic array and is not kept, because its well would add its
       junction to the source node (Spelk design failures, section 18).
     - dac_glitch (vs_therm_mv and vs_binary_mv), and make
       glitch-mismatch-record for the mean, sigma and worst of their
       difference at each corner.
   * - G6
     - make main runs for 25 min 47 s and prints nothing until both of its
       benches end. The last 80 lines of the README are a story of CI
       priorities and a log of 30 runs, and it says that the design stands
       at SIGNOFF OPEN while spelk.toml reads SIGNOFF PASS.
     - medium
     - make main runs dac_function, dac_fullscale and dac_glitch at
       tt_3v3_27c side by side and prints their figures, and make sfdr runs
       the spectrum alone. The README is a product page with the blocks and
       their files, the set-up, the results and the verdicts, and the runs
       and the CI time have a page of their own (Spelk runs).
     - make main, timed in Spelk, section 2. The README was read against the
       finding, and a set-up from it on a clean machine has not been made.
   * - G7
     - make plots fails unless a full sign-off has run, and it writes over
       the committed plots.
     - low
     - make plots draws each figure from the runs present into build/plots
       and names every figure that has no run folder or file. A file that
       exists and is garbled still fails it. make plots-doc renews the plots
       in doc/ from one full sign-off run, and only when all four figures
       are there.
     - The plots tests plots-command-line-missing, plots-command-line-partial,
       plots-command-line-next-spec, plots-command-line-complete and
       plots-command-line-garbled-after-missing.
   * - G8
     - The model has SEL[11:0] ports only, its module name differs from its
       file, its parameters come from a file that only a 22-minute run
       writes, and its ideal constants disagree with the circuit (a 500 ohm
       load, and a tau of 546 ohm by 2.5 pF).
     - medium
     - None yet. A wrapper with the pins of the IP and parameter files for
       each corner, committed with their generator, wait for a later change.
     - None until that change.
   * - G9
     - The datasheet has no absolute maximum ratings, recommended operating
       conditions, DIN setup and hold, CLK duty cycle, RST_N timing, input
       capacitance, VB requirements, IREF compliance, output load limits,
       timing diagram, outline or pin placement, and says nothing on
       instantiating the model or the netlist. There is no top-level symbol
       or include list.
     - medium
     - None yet. The design-in sections, a top-level symbol and an include
       list wait for a later change. That reset needs CLK running is stated
       now (Spelk datasheet, section 3.2).
     - None until that change.
   * - L1
     - Write stacks of a fixed size cannot write a pair that scales with k
       at k = 32. A fixed pair before an inverter scaled with k sees 2C to
       33C, so a 30 ps edge becomes 0.5 ns, and 0.3 ns of thermometer lag is
       about 36 pV s.
     - high
     - The whole slave, stacks and pair, scales with k: k copies in the
       drawing, m = k in the schematic and the merged extraction. Only CK and
       the master's outputs, settled half a period before the edge, are
       shared, and the master's output inverters scale with k too. The
       pair PMOS stay at minimum size, since wider and longer ones raised the
       worst glitch over mismatch (budget line glitch_mismatch_slow).
     - dac_glitch (slice_skew_ps) at every corner, rows glitch_mismatch and
       glitch_mismatch_slow, and make glitch-mismatch-record.
   * - L2
     - An inverter between the pair and the gate turns the CK-timed fall into
       a rising gate, so the switch that turns off moves first, and the gates
       cross near 0.6 V against a half-current level of 0.10 V.
     - high
     - The two nodes of the pair are the switch gates, with no inverter
       between. The node that the write stack pulls down is the gate of the
       switch that turns on, so it falls first, while a follower from VB
       lifts the other gate to DVDD less a threshold and the pair PMOS finish
       its rise.
     - dac_glitch, which prints the gate crossing beside the half-current
       level at every corner (0.107 to 0.191 V against 0.099 to 0.107 V,
       budget line gate_crossing), and make crossings with DVDD 1.08 V and
       VB 1.32 V at the slow corner, the weakest write.
   * - L3
     - The plan had dropped the specification's record at VB = AVDD, and a
       VB stage in thin oxide would see 3.6 V there.
     - high
     - The record is restored. Every device on VB is sg13_hv, and the write
       is sized against the pair at VB = 3.6 V; pass devices of 1.2 um could
       not write at 3.3 V.
     - make glitch-vb-avdd (0.81 pV s).
   * - L4
     - RST_N resets only the decoder, so with CLK stopped the pairs start
       from their mismatch and the output can sit at any code. A power-down
       that parks the reference diode leaves 10 uA flowing.
     - medium
     - The datasheet states that reset needs CLK running (Spelk datasheet,
       sections 2 and 3.2). A bench ramps the supplies in both orders with no
       .ic, RST_N held low and CLK running, and must read code 128 within
       two clock cycles of the supplies settling at every corner. The
       power-down current, reference included, waits for the change that
       adds the power-down mode.
     - Row powerup_gates: the gates steer code 128 in both orders at every
       corner. Row powerup on the output stays pending, because the 10 uA
       reference starts the bias in about 5 us. The power-down part has none
       until that change.
   * - L5
     - 67 pF of MIM for 30 mV at 2 pC would cover 97 % of the array, and the
       bottom plate of MIM is the Metal5 of the AVDD mesh.
     - medium
     - VB is decoupled by sg13_hv MOS capacitors beside the latch column,
       17,600 um2 of gate and about 0.024 mm2 drawn, more than the
       0.015 mm2 of the plan, which counted gate area only.
     - The whole-DAC benches through the VB pin model, dac_glitch and
       dac_power among them.

5. Review of the redrawn latch and the revised latch plan
---------------------------------------------------------

The redrawn latch was reviewed as a designer reads netlists and waveforms,
with dac_glitch runs that probed the gates, the switch currents and the
ground pins on the extracted array and on edited copies of it, by measuring
figures again, and as a new user. A further review read the revised
sections of the plan. Items R1 to R7 come from the first review and Q1 to Q5
from the second. The last column names the bench, row or make target that
shows each fix, with its figure from Spelk runs, section 7, on the extracted
array. The limited pull-up of R1, R2 and Q1 to Q3 and the supply pin models
of R4, R5 and Q4 were built, met every row together (run 51) and were then
taken back, because the settling row failed at ff_3v6_85c without the pin
models and the runs with them lost their time step at the AVDD pin, the
tone runs under the project's tolerance and, on a second run of the same
job, a mismatch sample (run 60; Spelk design failures, section 22). Those
items stay open.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The write is a ratio: the pass devices overpower pair PMOS of
       0.3/0.4 um, so the gates fall in 0.2 to 0.4 ns and rise in 1.8 to
       3.2 ns, the lifts reach only 0.39 V at ss_3v0_m20c, the major carries
       leave tails of up to 3.56 pV s, and with VB at 3.0 V no slice writes.
     - high
     - Built and taken back: each latch copy fed its pair PMOS (2/0.4 um)
       through a tail PMOS biased from VB, so the pass devices fought a
       limited current (Spelk design failures, section 22).
     - Not fixed; pending latch_write. dac_glitch prints off_gate_ns:
       0.90, 1.62 and 0.54 ns at tt, ss and ff, and 2.16 ns at ss with VB at
       1.08 V (run 64). The limited pull-up read
       off-gate times of 0.707, 1.216 and 0.471 ns at tt, ss and ff with VB
       at 1.08 V and every pin modelled (run 57), but dac_settling 50.3 ns
       at ff without the pin models (run 49).
   * - R2
     - glitch_mismatch_slow reads 0.85 to 2.19 pV s over 16 samples at
       ss_3v0_m20c, and the signed glitch follows the lag of the
       thermometer slice behind the weighted mean of the binary slices
       (r = -0.94), not the total spread.
     - high
     - The mismatch rows' short deck prints therm_lag_ps against the
       current-weighted binary mean. The shielded lanes bring the slow
       corner to 2.06 pV s, and the limited pull-up, taken back, to
       1.84 pV s (run 51).
     - Row glitch_mismatch_slow, pending with three attempts; row
       glitch_mismatch met (16 samples each, run 61).
   * - R3
     - Most of the extracted glitch is the coupling between the array's
       segment lanes (about 300 fF between thermometer lanes): 0.637 pV s
       extracted against 0.172 pV s with the schematic array at
       tt_3v3_27c.
     - high
     - Each row carries only its own segments on tracks with an AVDD shield
       between every two wires, and the bus lines are shielded too. The
       largest coupling between two segment nets falls from 303.5 to
       2.2 fF (Spelk design failures, section 17, which now names the cause).
     - dac_glitch with today's latch: 0.234 pV s extracted against
       0.172 pV s with the schematic array at tt_3v3_27c, within 0.062 pV s
       at every corner; signoff/spelk_array.toml passes DRC and LVS.
   * - R4
     - AVSS and DVSS are one ideal node in the benches. With 1 nH and 1 ohm
       on each ground, AVSS moves against DVSS by -149 / +108 mV at every CK
       edge, the held gate by 63 mV and VB by 59 mV.
     - high
     - Built: every pin through 1 nH and 1 ohm, AVSS and DVSS apart and
       tied at one point in the IP, the last clock stage on AVSS, the
       array's substrate on an AVSS port, and damped decoupling on AVDD,
       DVDD and VB. Taken back, because the runs lost their time step at the
       AVDD pin: the tone runs under gear and reltol 3e-4 too, and with
       reltol 1e-4 a mismatch sample on a second run of the job (Spelk
       design failures, section 22).
     - Not fixed; pending supply_pins. With the pins, held gate 6.0 to
       18.2 mV and VB 14.9 to 30.1 mV (run 47).
   * - R5
     - VB's charge is read against a window that still holds the previous
       update's recharge: 4.1 pC printed against 5.9 to 6.8 pC over a
       steady period.
     - medium
     - dac_glitch reads the charge against the run's last steady period,
       and spelk_vbdecap holds 143 to 156 pF behind about 2 ohm of rsil for
       it (Spelk design failures, section 23).
     - dac_glitch vb_charge_pc: 5.72 to 6.38 pC at the three corners (run
       64); the cell's area stands on signoff/pending (decoupling_area).
       With the pin models and
       the limited pull-up it read 8.47 to 9.00 pC (run 47).
   * - R6
     - make main runs 6 min 25 s on two cores, prints nothing for 5.5
       minutes and then about 60 internal keys; the datasheet still gives
       the first cut's figures and claims SIGNOFF PASS.
     - medium
     - make main prints each bench as it starts and ends, then the rows
       only (scripts/main.tcl). The datasheet's status section states
       which circuit its figures come from and the sign-off state today.
       The include list waits for the model and datasheet change.
     - make main: 5 min 12 s on three cores in a fresh clone (run 54);
       tests/main.test.
   * - R7
     - CI takes 33 min 54 s and 208 CPU minutes against 30 minutes, of
       which the 35 dac_glitch runs take over 40 %.
     - medium
     - The mismatch rows run a short deck, dac_glitch_short, that holds the
       full-scale step and 127 to 128 in 151 ns against 231 ns with the
       steering times only (28 % fewer Newton iterations).
     - Run 66: 17 min 13 s and 106 CPU minutes on eight cores, within
       25 minutes and 150 CPU minutes (Spelk runs, section 7); 25 min 48 s
       and 27 min 25 s in runs 71 and 72, on a machine that ran each bench
       about 1.6 times slower (pending ci_time).
   * - Q1
     - Rise and fall within a factor of two would cross at VB / 2 and leave
       both switches off for about half a nanosecond at ss_3v0_m20c.
     - high
     - The low crossing stays; the limited pull-up bounded the rise by the
       off gate's time, not by equal edges, and was taken back (R1).
     - dac_glitch: crossing as before (pending gate_crossing).
   * - Q2
     - Cutting the pull-ups for the whole CK-high phase leaves about 25
       units on the wrong side of a full-scale step, and a PMOS from VB
       gated from DVDD logic cannot turn off at VB = AVDD.
     - high
     - The pull-up was limited, not cut, and taken back (R1).
     - Pending latch_write.
   * - Q3
     - With VB at 3.6 V at ff the pair and the decoupling carry more than
       the kit's 3.3 V rating, and the draft let thin oxide see VB.
     - medium
     - Every device that VB reaches stays sg13_hv at a rated length; the
       limited pull-up, which wrote at VB = 3.3 V, was taken back (R1).
     - Pending latch_write.
   * - Q4
     - The p-substrate is AVSS and Magic merges all substrate into one
       node, so drawn master NMOS on DVSS would short to AVSS in LVS.
     - medium
     - Chosen with the pin models: DVSS ties to AVSS at one modelled point
       inside the IP and the DVDD-domain NMOS sit in the substrate, and the
       array's substrate lands on an AVSS port with its tap. Taken back with
       the pin models (Spelk design failures, section 22).
     - Not fixed; pending supply_pins.
   * - Q5
     - 208 CPU minutes on 8 cores is 26 minutes even when packed perfectly,
       and the added pin models risk "timestep too small".
     - medium
     - The CPU time of each bench is recorded (Spelk runs, section 7.2),
       with the VB pin model only, since the other pin models were taken
       back.
     - Runs 61 and 62. With every pin modelled the tone deck needed reltol
       1e-4 and the job 205 CPU minutes (run 60).
