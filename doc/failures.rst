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
alone made the 127 to 128 step lead by 88 to 119 ps on the schematic (Spelk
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
run, and the two record samples stay unrun. No fix is kept; the item stays
on signoff/pending.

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

22. Write that fought the full pull-up of the pair
--------------------------------------------------

The redrawn latch wrote its pair as a ratio: the pass devices overpowered
pair PMOS of 0.3/0.4 um, which then had to finish the rise of the off gate on
their own. At ss_3v0_m20c with VB at 1.08 V they carry about 2 uA, and the
off gate passed Vov_sw + 0.15 V (0.49 V) only 3.2 ns after CK, so the off
switches leaked into the next cycle and the major carries left tails of up to
3.56 pV s. A wider PMOS could not be written at VB = 3.3 V.

Each latch copy now feeds its pair PMOS through one tail PMOS whose gate,
VBL, comes from a shared bias cell (spelk_latchbias), so the pass devices
fight the tail's current and not the PMOS. Section 24 gives the sizes that
the other rows allowed.

23. Limiter bias that let the tails outrun the pass devices
-----------------------------------------------------------

The first limiter mirrored a 2 um diode into 8 um tails, four times its
current. At VB = 3.3 V (tt_3v3_27c) a tail then carries 115 uA against the
99 uA of a pass device and its pull-down (DC run of the devices), and no
slice wrote in dac_glitch: the held gate read 3.3 V and the output did not
step. The diode now has half the width of a tail copy, which limits a copy
to 57 uA there.

With that ratio the 127 to 128 step wrote at VB = 3.3 V but the full-scale
step did not: the falling gates stopped near 2.3 V for the whole CK-high
phase. The tails' gates couple to VT, which falls by up to 2 V as the pass
devices write at that VB, and the 255 copies pulled VBL down by 0.24 V,
which doubled the tail current. A capacitor of about 10 pF from VBL to VB
(MC, sg13_hv PMOS) let the full-scale step write, but 2 ns later than the
127 to 128 step, and since the ideal step takes its delay from the
full-scale step, the glitch at VB = 3.3 V read 10.0 pV s. At about 20 pF the
two delays lie 0.3 ns apart and the glitch reads 3.27 pV s (dac_glitch,
tt_3v3_27c, VB 3.3 V, extracted array).

24. Pair sizes against the held gate at the fast corner
-------------------------------------------------------

With the limiter, the off gate still took 1.31 to 1.56 ns at ss_3v0_m20c
with VB at 1.08 V, and 3 um pair PMOS with 2 um pair NMOS brought it to
1.17 ns, but the held gate then moved 20.5 mV at ff_3v6_85c against its
20 mV line. At 2.5 um pair NMOS and 3 um pair PMOS, dac_settling read
50.3 ns at ff_3v6_85c: as CK falls, the low gate is kicked by its pass
device and by the dip of the high gate through the wide pair PMOS, and the
output spike reached 2.17 mV against the 1.79 mV of half an LSB (the failure
of section 15 again). The pair NMOS at 3 um alone left 1.82 mV, and the pair
PMOS at 2 um alone 2.06 mV; both together give 1.72 mV and 7.2 ns (scratch
copies of the dac_settling deck at ff_3v6_85c, extracted array).

The lost speed is taken back on the side of the limiter and the lifts: the
tail is 12 um wide, the pair PMOS wells sit on VT, which removes the body
bias of the tail's drop, the pull-downs are 3 um, and the lifts 1.2 um.
Wider lifts (1.5 um) reached the cut-off level in 1.17 ns but crossed the
gates at 0.132 V, above the 0.12 V of the half-current range. These sizes
hold the settling row only with the pin models of section 25: with the
grounds tied to the bench's ground and VB's pin alone, dac_settling read
50.3 ns at ff_3v6_85c again (run 49), so the latch and the pin models stand
or fall together.

25. Ground bounce with every pin modelled
-----------------------------------------

The benches fed VB alone through a pin model and tied AVSS and DVSS to the
bench's ground. With 1 nH and 1 ohm on every supply and ground pin and the two
grounds apart up to the bench's ground, the 127 to 128 glitch of dac_glitch at
tt_3v3_27c rose from 0.637 to 0.764 pV s, the held gate of slice 5 moved by
48.2 mV against 7.8 mV, and VB by 49.6 mV against 20.4 mV (`signoff sim`,
extracted array, same circuit in both runs). The two buf_16 of the clock
buffer draw their edge current from DVDD through the pins, and CK, referred to
DVSS, times pass devices whose sources sit on AVSS, so every clock edge moved
the grounds against each other.

DVSS is now tied to AVSS inside the IP at one point (0.2 ohm), the last stage
of the clock buffer returns to AVSS, and each supply has its own decoupling
cell (section 26). The same run then reads 0.613 pV s, a held gate
of 10.8 mV and VB within 11.9 mV.

26. Damping that made the decoupling soft
-----------------------------------------

The first damped decoupling put about sqrt(L / C) in series with each MOS
capacitor: 72 pF behind 4 ohm on VB, 60 pF behind 3 ohm on DVDD and 32 pF
behind 7 ohm on AVDD. At tt_3v3_27c the held gate stayed within 13.8 mV and
VB within 23.3 mV, but at ff_3v6_85c they moved by 27.3 and 48.6 mV
(dac_glitch, `signoff sim`, extracted array). The faster edges at ff draw
about 10 mA from VB within 0.3 ns, and the series resistance alone drops
40 mV of it, while the DVDD current that the decoupling could not supply
reached the ground pins and lifted AVSS by 14.5 mV under the held gate.

The capacitance was doubled and the series resistance sized against the loop
of 1.5 nH (the supply pin and the two ground pins in parallel), counting the
pins' own 1.5 ohm: 144 pF behind 2 ohm on VB and 180 pF of thin oxide behind
1 ohm on DVDD. The loops keep a Q of 0.9 to 1.2. At ff_3v6_85c the held gate
then moves by 18.7 mV and VB by 16.8 mV; with 120 pF on DVDD the held gate
still read 20.0 mV. Of the 18.7 mV, 14 to 15 mV are the latch's own coupling
from CK, which the held gate shows with ideal grounds too.

27. VB charge read against a period that still recharged
--------------------------------------------------------

dac_glitch read the charge of a full-scale step from the VB pin current less
its mean over the 8 ns before the step, and printed 4.1 pC. Read against the
whole period before the step, whose edge rewrites code 0, it gave 3.75 pC at
tt_3v3_27c with the first damped decoupling. The pin current per period of
a run at ff_3v6_85c shows why: the period after each update still draws 0.2
to 0.8 pC while VB recovers, against 0.02 pC in the run's last period. The
bench now reads the charge against that last period, 20 ns after a 1-LSB
update, and prints 5.72 pC (ss_3v0_m20c), 5.98 pC (tt_3v3_27c) and 6.37 pC
(ff_3v6_85c). spelk_vbdecap holds 143 to 156 pF for it, twice the 72 pF sized
for 2 pC.

28. Extracted substrate on the global ground
--------------------------------------------

scripts/extracted_netlist.tcl mapped the extracted substrate of the array to
node 0, which was AVSS only while the benches had no ground pin. spelk_array
now has an AVSS port, in its netlist writer, its committed netlist and its
extraction alike, and the substrate lands there. LVS of the drawn array then
fails, because the layout has no shape labelled AVSS: the array has no
substrate tap (`signoff extract signoff/spelk_array.toml`, "the port AVSS has
no label on a drawn shape of the top cell"). A copy of the layout with one
substrate tap, labelled AVSS as a port on Metal1 below the bus, matches.
layout/spelk_array.tcl now draws that tap, and the array passes LVS with its
AVSS port. The guard ring around the core that latch-up asks for comes with
the drawing of the rest of the core.

29. Time step lost at the AVDD pin
----------------------------------

With every pin modelled and damped as in section 26, dac_glitch, dac_settling
and dac_function ran at the three corners, dac_power and dac_powerup at
tt_3v3_27c, and dac_sfdr at tt_3v3_27c (58.90 dB), but the 128-sample tone
at ff_3v6_85c with DVDD at 1.08 V and VB at 1.32 V stopped at 1.45 us with
"timestep too small" at the node between the resistance and the inductance
of the AVDD pin (`signoff sim ... --at dvdd=1.08 --at vb_level=1.32`,
extracted array). The waveforms move by a few mV only, and the step is lost
0.5 ns after a clock edge while DVDD takes its edge current. With ideal
resistors in place of the rsil bodies the same deck stopped earlier, at
0.57 us, so the resistor model is not the cause.

Three attempts on the AVDD pin did not give a design that runs everywhere.
With 0.58 ohm of rsil in spelk_avdddecap (2.5 ohm with its channels) that
tone ran to the end (58.82 dB), and so did dac_sfdr at ss_3v0_m20c
(58.96 dB) and the two record samples of section 20, as hand-written copies
of the decks that `signoff sim` writes with seeds 23 and 17 and the kit's
mismatch libraries (0.873 pV s at ss_3v0_m20c, 0.347 pV s at ff_3v6_85c);
but dac_function at ss_3v0_m20c stopped at 0.43 us and dac_sfdr at
ff_3v6_85c at 1.99 us, both at the same node. Adding 8 pF of cap_cmim
directly on AVDD beside the damped capacitor, and separately a bench element
of 2 pF behind 10 ohm from AVSS to the bench's ground (the die on the
package's paddle), both stopped dac_sfdr at ff_3v6_85c at 2.51 us. The IP's
nodes reach the bench only through the five pin inductances, the reference
current source and the input buffers, so the whole IP has almost no
capacitance to the bench's ground, and every clock edge moves it by a few
mV within picoseconds; under the trapezoidal rule that stiff motion is the
likely cause. spelk_avdddecap keeps its 5 ohm, with which dac_sfdr runs at
tt_3v3_27c (58.90 dB) and ff_3v6_85c (58.58 dB) and dac_function at the
three corners; dac_sfdr at ss_3v0_m20c was not run with it then. Section 30
gives how the tone runs and that crossing came to run everywhere.

30. Tone runs that lost their time step at the CK edges
-------------------------------------------------------

With the pair sizes of section 24, the substrate tap of section 28 and the
5 ohm of section 29, `.ci/run` held every row but dac_sfdr at tt_3v3_27c and
ff_3v6_85c and the transistor run of dac_model, which stopped with
"timestep too small" at the lead node of the AVDD pin (run 47). In the quiet
part of each period the pin nodes alternated by about 0.2 mV from one time
point to the next, which looked like the ringing of the trapezoidal rule on
inductors whose L/R time constant (0.1 to 0.5 ns) is shorter than the deck's
1 ns step. 1 pF on every lead node, 100 ohm across every pin inductance and
the AVDD inductance shorted each only moved the stop (run 48), and gear
integration in the tone deck ran tt_3v3_27c (58.93 dB) but stopped
ff_3v6_85c at 2.51 us, at a rising CK edge and again at the AVDD lead node,
with a step of 1.25e-21 s (run 52). So the ringing was not the cause: the
Newton iteration fails at a CK edge under either rule, at the time where the
8 pF and bench-element attempts of section 29 stopped too.

The tone deck, bench/dac_sfdr.sp, which the transistor run of dac_model
expands as well, now sets reltol 1e-4 in place of the project's 1e-3. With
the trapezoidal rule it ran the tone at ff_3v6_85c to the end, 58.61 dB with
an own spur of -80.4 dBc, in 1686 CPU seconds (run 53), against 928 s for
the tone at tt_3v3_27c with gear (run 52). The other decks keep 1e-3, under
which they run. With reltol 3e-4 the tone at ff_3v6_85c stopped at 2.51 us
again (run 59), so the deck keeps 1e-4. Its tone runs take about 27 CPU
minutes each, and the four of them, three corners and dac_model's, hold the
CI time above the 25 minutes aimed at (signoff/pending, ci_time).
