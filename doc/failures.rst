.. ----------------------------------------------------------------------------
.. failures.rst  design failures, their causes and fixes
.. ----------------------------------------------------------------------------

Spelk design failures
=====================

Each section names the run that showed the failure, its cause and the fix, or
says that no fix is kept.

1. Resistor bodies on a floating node
-------------------------------------

The first load and bias schematics left the rppd body on the kit symbol's
default node sub!. Inside a subcircuit that node is local and floats, and a
block run of the load (schematic, corner not recorded) drew 0.39 % more
current than with the body tied (1.5049 against 1.4991 mA). The bodies now go to AVSS, which is the substrate.

2. Bench reference leakage read as full-scale error
---------------------------------------------------

The first benches modelled the 10 uA reference with 10 Mohm of output
resistance. The IREF pin sits 1.65 to 2.4 V above AVSS, so the resistance drew
1.7 to 2.4 % extra reference current and full scale read 1.0239 mA at
ff_3v6_85c in a block run on the schematic. The benches now give the reference 100 Mohm, as a
cascoded bench source has, and the full-scale error left is the mirror's own.

3. Whole-DAC transient too slow for the corners
-----------------------------------------------

The first dac_glitch run (schematic, corner not recorded) took 5 min 50 s of
CPU for 191 ns (about 2000 devices, 76 ms a time point), which puts the 2.65 us SFDR run near an hour a
corner. Three changes brought the same deck to about 90 s with the glitch area
within 1 % of the first figure: ngspice's default reltol of 1e-3 with
trapezoidal integration in place of gear and 1e-4 (the DC figures of
dac_linearity and dac_fullscale were unchanged to six digits), a maximum step
of 1 ns, and a decoder that registers SEL once and inverts it for SELN (1198
transistors down to 728). KLU did not find the operating point of the whole DAC
with the first latch drafts. Once the latches start from .ic (section 4) it does,
gives the same figures to five digits and runs 10 to 20 % faster, so it is used.

4. Operating point of the latches
---------------------------------

With the first drafts of the latch, the operating point of the whole DAC failed
in gmin and source stepping and ended in NaN, and a run that started every node
at 0 V with ramped supplies left VBP near AVDD: its 36 um2 units give it tens of
pF, which the 10 uA reference slews by only about 0.25 V/us. The transient
benches now keep DC supplies and set the state of each VB latch and its gate
pair with .ic (bench/latch_start.spice), after which gmin stepping converges.
The first rising CLK edge then writes the decoder's reset code. The high side
of each latch starts at VB, so a run with VB raised to AVDD starts from the
same state.

5. Glitch over mismatch
-----------------------

At the corners the glitch area is 0.30 to 0.54 pV s with 0.4 to 0.7 ps of skew
between slices, but over 8 fixed-seed mismatch samples at tt_3v3_27c the skew
grows to 13 to 21 ps and one sample reads 2.46 pV s against 2.0 (row
glitch_mismatch). These figures come from the schematic in run 1 of Spelk
runs, section 4. The gate crossing of every slice scatters by 4 to 7 ps sigma
about the sample's mean, and the weight-32 slice scatters as much as the
weight-1 slice.

The cause was traced in runs of dac_glitch outside CI (`signoff sim`, 8 samples,
tt_3v3_27c, schematic) with the kit's mismatch switched off (mm_ok = 0) in
chosen devices. The figure is the rms skew of the thermometer slice against the
current-weighted mean of the binary slices, 7.7 ps with every device drawn. In
the rows that name one block or group, the kit cells and the passives keep their
own mismatch, which moves every slice alike.

+----------------------------------------------+-------------------+
| Mismatch drawn in                            | Weighted skew rms |
+==============================================+===================+
| every device                                 | 7.7 ps            |
+----------------------------------------------+-------------------+
| spelk_latch only                             | 7.7 ps            |
+----------------------------------------------+-------------------+
| every device except spelk_latch              | 0.3 ps            |
+----------------------------------------------+-------------------+
| latch pulse gates and delay chains only      | 5.2 ps            |
+----------------------------------------------+-------------------+
| latch local clock only                       | 3.4 ps            |
+----------------------------------------------+-------------------+
| latch VB-latch write stacks and keepers only | 2.0 ps            |
+----------------------------------------------+-------------------+
| latch gate drivers and keepers only          | 1.6 ps            |
+----------------------------------------------+-------------------+
| latch master latch only                      | 0.4 ps            |
+----------------------------------------------+-------------------+

The scatter therefore comes from the latch alone, not from outside it as an
earlier sensitivity run of one latch suggested. With the threshold and mobility
offsets set to zero in a copy of the kit's mismatch parameters, the width and
length offsets of the latch alone leave 4.1 ps, and the other way round 1.4 ps. The kit draws the 3 nm width and length offsets once for
an instance whatever its m, so they do not average over a weight-32 latch. A
one-sigma length offset of single devices in slice 8 moves its crossing by
3.2 ps in the pulse NOR device gated by Q, 1.6 ps in its series device, 1.5 ps
in the CKL inverter PMOS, 1.4 ps in the write stack and 1.3 ps in the inverter to
AN (4.6 ps root sum square). All but the clock inverter sit in the slow
VB-level stages between CKL and the crossing, which take 0.72 ns at VB = 1.2 V.

Three changes were tried and none was kept. Widening and lengthening the
rising-path devices (clock inverters, write stacks, pulse gates and gate drivers
1.3 to 2 times the area) left the worst sample at 2.47 pV s and slowed the
crossing by 0.6 ns. Doubling the write stacks and clock inverters, then also the
NOR's series device and the AN inverter, moved the root-sum-square sensitivity
from 4.6 to 4.4 and 5.6 ps. The third change, a driver timed by one shared
pulse, is described in section 6.

No fix is kept. The row stays missed, with its best figure and the three
attempts on the pending list. The latch is to be redrawn once the whole
specification stands, with few private stages between the shared clock and
each gate and the final edge retimed by that clock, so that the per-instance
offsets of the slow VB-level stages no longer time the gates.

With the array drawn and extracted, its slices built of single-finger tiles
(section 10) and the clock trunk estimate at the 12.5 um slice pitch, the
same 8 samples read 0.25 to 1.91 pV s (run 13, extracted), so the row is met
with 0.09 pV s to spare and has left the pending list. The latch itself is
unchanged, so its scatter remains, and the redraw is still planned.

6. Shared driver pulse that disturbs held gates
-----------------------------------------------

To take the timing out of the slices, a draft latch drove GP and GN from one
shared pulse CKP (kit delay cells, a nor2b and four buf_16 in spelk_drivers).
NMOS stacks gated by CKP and by the master outputs M and MB pulled one gate
down, and a PMOS opened by a node that the same pulse pulled down raised the
other, so every gate edge was one stage from a common net. Keepers limited by
the PB mirror and by a DVDD-gated NMOS let the same stacks win at VB = 1.2 V and
at VB = AVDD, and the VB latch and its pulse chains were removed. In runs of
dac_glitch outside CI (schematic) the glitch read 0.43, 0.40 and 0.50 pV s at
tt_3v3_27c, ss_3v0_m20c and ff_3v6_85c, the weighted skew over 8 samples fell
from 7.7 to 1.8 ps rms and the worst sample read 0.72 pV s. With VB = AVDD it
read 1.52 pV s.

The stacks fire at every clock edge, also when the code does not change. In
dac_settling the held full-scale code then moved by 0.8 LSB after every edge,
so settling read 42.8 ns against 15 ns (schematic, corner not recorded). Moving the data device next to the
gate, so that CKP reaches only the node inside a stack that does not fire, left
the same 0.8 LSB (settling 51.5 ns). Probes of that version showed the PMOS
driver kicking the held off gate by 94 mV as its enable node fell, and the held
on gate moving by about 20 mV. A top device gated by the gate about to fall, so
that the enable fired only on a change, cut the kick on the off gate to 7 mV
but left 0.74 LSB with the on gate still moving, and it cut the enable short
during a real change (5.2 pV s). The draft was not kept.

No fix is kept. A pulse-timed driver needs a transition detect ahead of the
stacks, in DVDD logic, so that a held pair sees no CKP at all. That detect has
not been built, and the latch of the first cut stays in the circuit.

7. Input edges past 1 us
------------------------

The input sources wrote their PWL times to four significant digits, so past
1 us the start and end of an edge (1020 and 1020.1 ns) printed as the same
time. ngspice warned of non-increasing PWL points, and the data edges of
dac_sfdr past 1 us were given to it with no rise time. The times are now written
to ten digits, and a test checks that every PWL time of the SFDR sources
rises. The SFDR figures of run 1 (Spelk runs, section 4) were made with the old
sources and have not been run again.

8. DC benches at the transient tolerance
----------------------------------------

With the extracted array in dac_linearity, the DC sweep at the project's
relative tolerance of 1e-3 read a DNL of 0.135 LSB with no mismatch at all,
and dac_fullscale read 1 uA flowing into the off output (tt_3v3_27c,
extracted, first drawing). A branch tolerance of 1e-3 of the 1 mA output is
a quarter LSB, and the schematic had converged closer only by chance. Both DC
benches now solve to 1e-6, which reads a DNL of 0.010 LSB with no mismatch
and the same full scale as the schematic (0.99944 mA).

9. Junction areas of the extracted array
----------------------------------------

Magic gives the junction area and perimeter of a node shared by several
devices to one of them and zero to the rest. Written as they came, the
extracted netlist left nodes with no junction on any device, and dac_glitch
at tt_3v3_27c failed its operating point on a singular matrix at a slice
source node. The kit model computes both areas from the width when as is
zero, which then also doubled the drain side. The simulated netlist now
writes no area or perimeter, and the kit model computes them per device as it
does in the schematic.

10. Slice wires that did not scale with the weight
--------------------------------------------------

The first drawing of the slices placed every device as one k-finger device
in a slot sized for 32 fingers, and ran every lane of a slice over its full
144 um. The extraction put 18.6 fF on GP0 and 16.2 fF on GN0 against about
2 fF of switch and dummy gate, 12.3 fF of it between the two gate lanes side
by side, and the source node of the weight-1 slice carried the same wire as
that of a weight-32 slice. dac_glitch read a slice skew of 162 to 203 ps
with the LSB slice late and a glitch of 2.76 to 3.02 pV s at the three corners
(extracted, with a 10 um gate stub from each latch). A k-finger device also
shares its inner diffusions, so its junctions do not scale with k, which
alone made the 127 to 128 step arrive 88 to 119 ps early on the schematic (Spelk
design review, section 3, F2). Every slice is now k copies of one tile of
single-finger devices with no shared diffusion, each lane runs over its own
slice's tiles only, the gate pins sit at the slice's outer end where its
latch sits, and the schematic writes each slice device as ng=1 with m=k.

11. Reduced swing that does not lower the 127 to 128 glitch
-----------------------------------------------------------

On the final circuit, dac_glitch at tt_3v3_27c reads 0.40 pV s at VB = 1.2 V
and 0.19 pV s with the gates swinging to AVDD (VB = 3.3 V, run 22). The VB
latch runs from VB, so at 1.2 V it is weak: QB of a weight-32 latch takes
7.3 ns to reach 90 % of VB against 2.8 ns at 3.3 V, and the gate crossings of
the slices spread by 10.4 ps against 2.7 ps. The 127 to 128 step, which moves
31 binary units against one segment of 32, turns that skew into its glitch.
Over all 14 major carries (dac_carries, runs 23 and 24) the reduced swing
still gives less glitch on average, 0.43 against 0.57 pV s, and far less at
the binary carries (1 to 2: 0.19 against 0.89 pV s), but not at 127 to 128.
No fix is made here. The latch redraw of the Spelk design review, section 3
(F9 and F10), with few private stages and a final edge retimed by the shared
clock, is the planned repair, and it stays on signoff/pending.

12. Shared master output sinking under the write
------------------------------------------------

The first cut of the redrawn latch drove the k write stacks of a slice from
the master latch's own nodes M and MB, held by a weak keeper. When CK rose,
the stacks' sources and drains fell and pulled M down through the gate
capacitance of k devices, so the heavy slices wrote slower than the light
ones. dac_glitch at tt_3v3_27c (extracted array) read gate crossings 700 ps
apart, the weight-32 slice last, and 46 pV s. The master now drives M and MB
through inverters of k copies, so the drive scales with the load, and the
crossings came within 3 ps.

13. Both switches on while the pair PMOS lifts the off gate
-----------------------------------------------------------

With the stack pulling one gate down in 100 ps and only the minimum-width
pair PMOS lifting the other, both switches of a slice stayed on for about a
nanosecond. The source node dipped by 118 mV at 127 to 128 and the glitch
read 0.88 pV s (dac_glitch, tt_3v3_27c, extracted). The PMOS cannot be made
stronger, because the write must still win with VB at 3.6 V. Source
followers from VB, gated at DVDD level, now lift the other gate to DVDD less
a threshold while the first one falls, so that lift does not depend on VB.
The source-node excursion fell to 23 mV and the glitch to 0.62 pV s.

14. A new code reaching the gates before the clock edge
-------------------------------------------------------

The stacks first shared one tail node between the two write devices. While
CK was low the tail floated at AVSS, and when the master took a new code the
write device of the high gate turned on and shared its charge with the tail.
dac_settling at tt_3v3_27c read 52.7 ns, because the output moved by 14 mV
half a period before the edge that was to move it. The slave now sets its
levels YP and YN from M and MB while CK is low, through a thin-oxide
pull-down and a follower a side, and clocked pass devices connect them to
the pair only while CK is high.

15. Charge of the pass devices kicking the on switches
------------------------------------------------------

When CK falls, the pass device of the low gate sends half its channel charge
into that gate, which is the gate of the conducting switch. A kick of 10 mV
on every on switch moves the output by about 1 LSB at full scale, and
dac_settling read 50 ns at tt_3v3_27c and ff_3v6_85c (the kick at every
falling edge left the 0.5 LSB band). Narrower pass devices could not write
the pair at VB = 3.3 V (1.2 um failed, 1.6 um wrote with a 1.08 pV s
glitch), so the pair NMOS that hold the low gate were widened from 0.5 to
2 um, which met the settling row at tt_3v3_27c, and then to 3 um for
ff_3v6_85c. The kick now stays within 1.3 mV there, where the tolerance is
1.8 mV, and dac_settling reads 6.9 ns.

16. Clock delay that depended on the code
-----------------------------------------

The write devices' drains pull on CK through their overlap, more when more
slices switch, so CK reached slice 8 13 ps later at the full-scale step than
at 127 to 128 with one buf_16 (tt_3v3_27c, extracted). The full-scale step
sets the delay of the ideal step, so that offset counts as glitch. Two
buf_16 in parallel after a buf_8 bring it to 4 ps.

17. Glitch left by the coupling between segment wires
------------------------------------------------------

After sections 12 to 16 the slices steer within 3 ps of each other, yet the
127 to 128 glitch at tt_3v3_27c read 0.637 pV s on the extracted array
against 0.172 pV s with the schematic array (same latch and deck), and the
1 LSB step lagged the full-scale step by 191 ps against 50 ps. The drawn
slices give GN about 4 % more wiring than GP (34.9 against 33.5 fF on a
weight-32 slice), but the gate lanes are not the cause: with the GN wiring
of the extracted netlist copied from GP the glitch still read 0.595 pV s
(signoff sim of dac_glitch at tt_3v3_27c on an edited copy of the netlist).
The cause was the coupling between the segment wires of the unit array.
Every row held a track for each of the 12 segments at a 0.48 um pitch, so
the wires of thermometer segments 5 to 11 ran side by side across all 16
rows. Neighbouring thermometer segments coupled by 294 to 304 fF and SEG4 to
SEG5 by 154 fF, and a segment that switched kicked the source nodes of its
neighbours. With the couplings between segment nets moved to AVDD in
another such copy, the glitch read 0.233 pV s and the lag 11 ps.

Each row now carries only the segments that have units in it, eight at
most, on tracks of its own with an AVDD shield between every two wires.
Wires and shields are 0.2 um wide at a 0.43 um pitch, and each shield is
tied to the Metal5 strap of every column it crosses. The tracks follow
rising segment order, which keeps the binary wires beside the ring's via
stack and leaves the segment 11 wire, which holds its state at mid-scale,
beside VBP. Row 8 holds nine segments, so its segment 1 unit joins the
segment 1 wire of row 9 on Metal2. The bus lines have AVDD shields between them on Metal2, tied to
the bulk strip of every row, and each bus runs only as far as its own wires
and jog. The array keeps its size of 224 x 205.34 um.

The largest coupling between two segment nets fell from 303.5 fF (SEG10 to
SEG11) to 2.2 fF (SEG4 to SEG11), as read by
``tclsh scripts/extracted_netlist.tcl --coupling`` on the simulated netlist.
The wiring of a thermometer segment now goes to AVDD, about 940 fF against
760 fF in all before. The glitch runs below were made with
``signoff sim signoff/spelk.toml dac_glitch --samples 0`` on the redrawn
latch of sections 12 to 16, and the schematic runs with a copy of the
configuration that leaves the array's layout out. The lag is the delay of
the 127 to 128 step less that of the full-scale step (step_127_128_delay_ns
and step_delay_ns). The table gives both for each corner.

+-------------+----------------------+----------------------+----------------------+
| Corner      | Extracted, before    | Extracted, shielded  | Schematic array      |
+=============+======================+======================+======================+
| tt_3v3_27c  | 0.637 pV s, +191 ps  | 0.234 pV s, +31 ps   | 0.172 pV s, +50 ps   |
+-------------+----------------------+----------------------+----------------------+
| ss_3v0_m20c | 0.822 pV s, +210 ps  | 0.137 pV s, -6 ps    | 0.092 pV s, +15 ps   |
+-------------+----------------------+----------------------+----------------------+
| ff_3v6_85c  | 0.580 pV s, +138 ps  | 0.324 pV s, +61 ps   | 0.279 pV s, +76 ps   |
+-------------+----------------------+----------------------+----------------------+

The signed areas of the shielded array are -0.177 (tt_3v3_27c), +0.097
(ss_3v0_m20c) and -0.291 pV s (ff_3v6_85c), against -0.166, +0.026 and
-0.272 pV s with the schematic array. The extracted glitch now stays within
0.062 pV s of the schematic's at the three corners. Over the first 16
fixed-seed mismatch samples (signoff sim of dac_glitch with 16 samples,
extracted array) it reads 0.09 to 1.10 pV s at tt_3v3_27c, and 0.22 to
2.06 pV s at ss_3v0_m20c against 0.85 to 2.19 pV s before (run 40).
Sample 13 at ss_3v0_m20c still misses the 2 pV s of its row, since the
pass devices of the latch set its timing there. The whole run of
signoff/spelk_array.toml passes DRC, LVS, extraction and both planted
faults, and its 20 samples of dac_linearity read as before (worst DNL
0.066 LSB and INL 0.081 LSB at tt_3v3_27c, extracted array).

18. Switch well at the source node
----------------------------------

The paper lowers the switch well to cut the body effect of the switches. A
run of dac_glitch at tt_3v3_27c with the switch bodies on their own source
node, on the schematic array, read 0.165 pV s against 0.183 pV s with the
wells at AVDD. In the drawing each slice would need a well of its own, and
its junction to the substrate would land on the source node, whose charge
the glitch budget counts; the schematic run does not hold that capacitance.
A gain of 0.02 pV s does not pay for it, so the wells stay at AVDD.

19. Operating point of mismatch samples at the slow corner
----------------------------------------------------------

With the first-cut latch, every mismatch sample of dac_glitch at ss_3v0_m20c
failed its operating point (`signoff sim` with 2 samples, extracted array).
Dynamic gmin stepping, true gmin stepping and source stepping failed, and the
transient operating point that ngspice then tries stopped with "timestep too
small" at the inner node of the bench's clock buffer. The nominal run at that
corner needed gmin stepping, and tt_3v3_27c and ff_3v6_85c ran.

The operating point exists. Started from the nominal solution as .nodeset,
sample 1 converged at once, and it failed as before without the .ic of the
latches and with the sparse solver in place of KLU. At -20 C on ss the devices
that are off leak far less than the 1e-12 S of gmin, so a node between two
off devices is held by almost nothing. The nominal solution has many such
nodes in the kit cells and the latch stacks, at 0.05 to 0.9 V, and the
per-instance offsets of a sample were enough to make gmin stepping lose them.

The project's SPICE options now place 1e13 ohm from every node to ground
(rshunt), and both samples find their operating point by gmin stepping. The
shunt moves the full scale of dac_fullscale at tt_3v3_27c by 5.5 nA of
1 mA (0.0014 LSB). A shunt of 1e12 ohm moved it by 55 nA, and one of 1e15 ohm
did not start sample 1.

With the redrawn latch and the shunt, dac_glitch finds its operating point at
ss_3v0_m20c in the nominal run and in 4 samples (glitch 0.87 to 1.70 pV s),
dac_function, dac_sfdr, dac_settling, dac_glitch and dac_power find theirs at
the three corners, and dac_powerup, which starts from zero supplies with no
.ic, runs at the three corners. A draft of the redrawn latch with 2 um pair
NMOS also started its nominal run and 2 samples at ss_3v0_m20c without the
shunt, with the same figures to 0.1 %. The shunt is kept all the same, because
nodes of the same kind sit in the kit cells of the decoder.

20. Time step lost at the VB pin
--------------------------------

In the record of 30 mismatch samples a corner (run 40), sample 23 at
ss_3v0_m20c and sample 17 at ff_3v6_85c stopped with "timestep too small" at
the nodes of the VB pin model, whose 1 nH rings with the 72 pF of the
decoupling cell at about 590 MHz. Both ran with gear integration in place of
the trapezoidal rule (0.85 and 0.33 pV s), and the nominal glitch at
tt_3v3_27c moved from 0.637 to 0.634 pV s. With gear integration in the
project's options, though, sample 13 of glitch_mismatch at tt_3v3_27c
stopped in the same way at the bench's clock buffer (run 43), so the
options keep the trapezoidal rule, under which the 16 samples of each row
run, and the two record samples stay unrun. The damped decoupling of
section 23 later took the ringing out of the network; the record has not
been run again with it, so the item stays on signoff/pending.

21. Settling slowed by the segment shields
------------------------------------------

The shields of section 17 turn the coupling between segment wires into
capacitance to AVDD. A full-scale step moves every segment node alike, so
it never charged the old coupling, but it charges the new wiring
capacitance, about 880 fF to AVDD on a thermometer segment against 80 fF
before. dac_settling at ss_3v0_m20c reads 11.21 ns with the shielded array
against 10.97 ns before (signoff sim of dac_settling, no mismatch samples,
extracted array, redrawn latch). The row's 15 ns holds, and the
10 ns aimed at was already missed. No fix is kept, since every wire already
sits at the minimum width and pitch on its track and the coupling is what
set the glitch.

22. Limited pull-up and supply pin models taken back
----------------------------------------------------

The latch's pair was given a limited pull-up: each copy fed its pair PMOS
(2/0.4 um) through a 12 um tail PMOS whose gate came from one bias cell on
VB, so that the pass devices fought a bounded current and every slice wrote
from VB = 1.08 V to 3.3 V. Every supply pin was given a pin model of 1 nH
and 1 ohm, AVSS and DVSS were split and tied at one point inside the IP
(0.2 ohm), the last clock stage returned to AVSS, the array's substrate
landed on an AVSS port with a drawn tap, and AVDD, DVDD and VB got MOS
decoupling cells behind rsil resistors (about 0.078 mm2 of gate; 144 pF
behind 2 ohm on VB, 180 pF behind 1 ohm on DVDD). Without the pin models the
limited pull-up failed the settling row at ff_3v6_85c (50.3 ns, run 49): the
CK-fall kick on the output exceeded half an LSB, as in section 15, which the
pin models' ground tie kept within it. So the two changes stand or fall
together.

With both, and the shielded lanes, every row held but the tone runs, which
stopped with "timestep too small" at the bond-wire node of the AVDD pin (run 47).
1 pF on every bond-wire node, 100 ohm across every pin inductance and the AVDD
inductance shorted only moved the stop (run 48). Gear integration in the
tone deck stopped the tone at ff_3v6_85c at 2.51 us, at a CK edge, with a
step of 1.25e-21 s (run 52), and so did reltol 3e-4 (run 59), so the
ringing of the trapezoidal rule was not the cause: the Newton iteration
fails at a CK edge. reltol 1e-4 in the tone deck ran every tone (runs 51,
53 and 55), and `.ci/run` then met every row but powerup, with
glitch_mismatch_slow at 1.84 pV s and the off gate past Vov_sw + 0.15 V
within 0.707, 1.216 and 0.471 ns of CK with VB at 1.08 V (runs 51 and 57),
at twice the tone runs' CPU time. The same job, run again alone, stopped
mismatch sample 15 of dac_glitch_short at tt_3v3_27c at 70.6 ns, 0.6 ns
after a CK edge, at the same AVDD bond-wire node, where run 51 had run it to
0.96 pV s (run 60). The figures of the two runs also differ in the fourth
digit (0.112 against 0.108 pV s at ss_3v0_m20c), so the runs with the pin
models are not repeatable, and a job that passes once can fail the next
time. Tightening every deck to reltol 1e-4 would double the CI time.

Both changes are taken back again, and the landed circuit keeps the ratioed
latch and the VB pin model alone, with the shielded lanes of section 17.
The IP's nodes reach the bench only through the five pin inductances, the
reference current source and the input buffers, so the whole IP has almost
no capacitance to the bench's ground, and each CK edge moves it by a few mV
within picoseconds; that stiff motion is the likely cause, and a 2 pF bench
element from AVSS to the bench's ground did not remove it. The change that
draws the latch column must resolve it before the pin models return. With
every pin modelled, the major carries read up to 3.56 pV s (31 to 32 at
ss_3v0_m20c) and 2.5 to 3.2 pV s near the code ends at tt and ff, because
the CK edges kick the held gates of the units that one output carries
(run 56), and the glitch at VB = 3.3 V read 6.22 pV s because the
full-scale step wrote late (run 57).

The landed circuit is not free of such stops either: in run 61 sample 6 of
glitch_mismatch_slow stopped at 70.9 ns with "timestep too small" at the
bench's clock buffer, and again in run 63, there naming VB, as gear
integration had stopped a typical sample at the clock buffer in run 43
(section 20). That row is on signoff/pending; a stop in a row that
is not would fail CI.

23. VB charge misread, and the VB pin network ringing
-----------------------------------------------------

dac_glitch read the charge of a full-scale step from the VB pin current less
its mean over the 8 ns before the step, and printed 4.1 to 4.2 pC. The period
after each update still draws charge while VB recovers through the pin
model, so those 8 ns were no reference. The bench now reads the charge
against the run's last period, 20 ns after a 1-LSB update, and prints 5.99,
5.72 and 6.38 pC at tt, ss and ff (run 64), three times the 2 pC for which
the 72 pF of spelk_vbdecap were sized.

Those 72 pF sat directly on VB, so the pin's 1 nH rang against them near
590 MHz with a Q near 4 (section 20), and sample 6 of glitch_mismatch_slow
stopped at 70.9 ns with "timestep too small" in runs 61 and 63, the node
named being the bench's clock buffer in one run and VB in the other.
spelk_vbdecap now holds 143 to 156 pF (sg13_hv NMOS, 880 fingers of
10 x 4 um) behind an rsil of 40 x 8 um, about 2 ohm with the channels, near
sqrt(L / C) of the pin and its ground return, so the network cannot ring.
That sample then ran (0.90 pV s), and dac_glitch read 0.207, 0.155 and
0.313 pV s at tt, ss and ff with VB within 9.8 to 24.0 mV (run 65). The
cell takes about 0.048 mm2 against 0.024 mm2 (decoupling_area). The same change prints the time at which the off gate passes
Vov_sw + 0.15 V, and dac_glitch now takes its steering times from the
include that dac_glitch_short uses, whose thermometer lag is weighted by the
binary slices' currents; its own copy had used their plain mean.

24. Datasheet without VB's range or the supply condition
--------------------------------------------------------

The datasheet gave VB as 1.2 V nominal and showed the DAC run with VB at
AVDD, which the first cut's latch wrote. The ratioed write of today's latch
does not: with VB at 3.0 V at ss_3v0_m20c the pair of the weight-32 slice
never flips and the output holds its start state (run 68). Nor did it say
that every bench holds AVDD, DVDD, AVSS and DVSS ideal at the pins: with
1 nH and 1 ohm on each and no decoupling, the clock edges kick the output by
up to 1.9 LSB and dac_settling reads 50.4 ns at tt_3v3_27c (run 69). The
pending list also gave the major carries of run 37, before the shielded
lanes, which make carries now reads up to 8.49 pV s (run 70). The pin table
now gives VB as 1.08 to 1.32 V, sections 4 and 8 of the datasheet state the
supply condition and the VB = AVDD limit, and the major_carries line gives
run 70's figures. The write and the pins themselves stay open (latch_write,
supply_pins).
