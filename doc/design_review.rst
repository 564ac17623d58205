.. ----------------------------------------------------------------------------
.. design_review.rst  faults found in the plan and their fixes
.. ----------------------------------------------------------------------------

Spelk design review
===================

1. Plan review
--------------

The plan was reviewed before any circuit was drawn, by reviewers who saw only the
requirements and the plan. Each fault below was shown by a worked case. The table
gives the case, its severity, the change made to the plan and the test or run
that shows the change at work.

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
     - tests/post.test: glitch-clean-large-lsb (step 10 % above one LSB reads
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
     - make glitch-vb-avdd, recorded in the datasheet.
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
       row on the array alone, and its layout key in signoff/spelk.toml.
     - Not built yet: the array is not drawn. It stands in signoff/pending.

2. Second review
----------------

A second reading of the plan found two more cases. Both held for the plan, and
the table below gives what the circuit now does about them.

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
       other. The same sizes write at VB = 1.2 V and at VB = AVDD.
     - dac_glitch at every corner (slice_skew_ps, vs_therm_mv) and make
       glitch-vb-avdd. The source node still moves by far more than the
       plan's 20 mV, which stands in signoff/pending.
   * - S2
     - The glitch row ran without mismatch, although half of its budget is
       skew between slices; with 0.2 um2 latch fingers about one die in
       eight would exceed 2 pV s.
     - medium
     - A fixed-seed mismatch run of dac_glitch is held to 2 pV s, and the
       error budget carries mismatch skew on a line of its own. The latch
       devices on the timing path are 1.8 to 2.4 um2 a unit. The row is still
       missed in one sample of eight after three attempts, because the kit's
       width and length offsets do not average over a weight-32 latch
       (doc/failures.rst, entries 5 and 6).
     - Row glitch_mismatch of signoff/spelk.toml, 8 samples at tt_3v3_27c,
       listed in signoff/pending with its three attempts.
