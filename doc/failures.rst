Design failures
===============

Each entry gives what failed, its cause and the fix.

Phase generator clock inverted
   The first phase generator buffered the clock with an inverter followed by a kit buffer, so every
   phase ran from the clock's falling edge. Cause: an odd number of inversions in the clock buffer. Fix:
   two inverters (inv_2 then inv_8).

Phase generator amplify window inverted
   The amplify tap took the chain's true output where the NAND needed its complement, so the latch closed
   at 1.45 ns and opened again at the clock fall. Fix: the tap is an inverter.

Main header gate pull-down too slow at ss cold
   A 0.3 um NMOS pulling the main header's gate down did not turn the header on in time at ss 1.08 V
   -40 C. Fix: the gate is slewed by an rppd resistor, whose spread over corners is about 1.2 times
   against a MOS pull-down's much wider spread, and a small lead segment of the header has a fast gate.

Single-finger wide header
   A single-finger 430 um PMOS header simulated at 11.9 Ohm against 4.8 Ohm with 43 fingers, which gave
   4.3% IR drop at tt. With fingers the inrush at ff rose to 17.5 mA. Fix: 43 fingers, the slewing
   resistor lengthened from 5 um to 18 um and the lead segment cut from 22 um to 12 um.

Subcircuit parameter named ln
   A header parameter named ln broke the deck because ln is a built-in function of ngspice. Fix: renamed.

Enumerated states in Icarus
   Icarus rejected a conditional expression that returned enumerated values without a cast. Fix: the
   sequencer's states are localparam codes.

Read current too low at ss cold
   With a 0.5 um over 0.5 um read stack the RBL fell only 305 mV in 0.4 ns at ss 1.08 V -40 C. Cause: the
   gm/ID tables overestimate the stack current by about 2.4 times, because RWL is still rising and the
   upper device loses gate drive to the stack node. Fix: the stack is 0.6 um over 0.9 um, and the sizing
   script carries the measured derating of 0.42.

Wordline path too slow
   The first wordline path took 0.42 ns from the enable at tt. Fix: the predecoder NAND3, its buffers, the
   row NAND3 and the driver were resized for their critical edges, which gives 0.32 ns.

Write fire ended before the write wordline
   The write drivers released the bitlines at the clock fall while the write wordline fell a decoder delay
   later, which leaves the cell with both bitlines high and a pull-down to access ratio of 1. Fix: the fire
   is qualified by the delayed clock alone and ends 0.45 ns after the clock fall.

Weak cancellation with the smallest inverters
   With 0.3 um over 0.6 um sense inverters the cancelled offset sigma was 10 mV. Cause: closing the latch
   shares charge between INL and OUTB and between INR and OUT, which brings the trip mismatch back, and the
   short sampling window does not divide it down. Fix: inverters at 0.45 um over 0.9 um, a smaller load on
   OUT and tighter gaps between the phase edges, which cut the pass-through from 0.6 to 0.25 of the trip
   shift.

Offset bisection pinned near zero
   The first offset bench tied the previous read to the sign of the trial step, so the threshold stuck near
   0 mV. Fix: two bisections per sample, one after a read of 1 and one after a read of 0, and their midpoint
   is the offset.

Mid-line asterisk in SPICE
   A size comment after a device line started with an asterisk, which ngspice does not take as a comment.
   Fix: size comments start with a semicolon.

Missing measures counted as passes
   A control-section measure that finds nothing keeps its old value, and a first version of the read checks
   went on to print bits_wrong = 0. Fix: every measure starts from a sentinel, a measure left at the sentinel
   is counted, and no figure is printed when any measure failed.

Array supply floating in the whole macro
   A run of the whole macro at tt 1.2 V 27 C that reset it, waited for READY, wrote three words and read
   two back read 0xffff for every word. At the operating point every cell sat at q = qb = 28 mV with VDD
   at 1.2 V, a write of a 1 left q between 0.4 and 0.6 V, and a read of a 0 moved RBL15 by 30 mV. Cause:
   ngspice 45 takes an instance node from the 100th terminal on for a parameter when the names match, and
   makes a new node of it. The column's supply was its 132nd port, and the macro tied it to vdd, which
   every deck defines as a parameter. The cells' sources and wells therefore went to a floating node named
   {vdd} inside the macro. The slice ties the column supply to vdd_col and was not hit. Fix: the column's
   supply and bitlines lead its port list, and a test holds every instance line under cells/ to vdd within
   the first 99 terminals. The macro then reads all four words right (Whole macro, Results at tt 1.2 V
   27 C).

Auto-zero too slow at ss 1.08 V -40 C
   In the settling bench at ss cold INR ended the precharge phase 33 mV from its trip point, and 22 of 40
   offset samples left the bisection's 40 mV bracket. Cause: at the trip point (0.55 V) the 0.3 um
   transmission gate conducts about 1 uS, because body effect lifts both thresholds above the gate drive
   that is left, and R_sw C_INL (about 8 ns) was five times the 1.5 ns precharge window of the clock-high
   phase. Attempt 1: the precharge phase opens on the chain's falling wave after the clock fall, so it lasts
   half a period at every corner. INR then ends 2.35 mV off at ss cold (within 1 mV at every other corner),
   and the cold offset sigma is 7.31 mV over 40 samples. Attempt 2: switches of 1 um and inverters of 0.9 um
   over 0.9 um settle within 0.61 mV, but the typical offset sigma rose to 8.37 mV and the plain latch's
   fell to 14.8 mV (16 samples each, ratio 0.57). Attempt 3: switches of 1.2 um, inverters of 0.9 um over
   0.6 um and C1 and C2 raised to 6.4 fF and 5.2 fF settle within 0.51 mV, but the cold offset sigma was
   8.56 mV after 18 samples. The macro carries attempt 1, which meets every offset row. The 1 mV settling
   at ss cold stays unmet with 2.35 mV as its best figure on the carried design.

Settling read at the switch edge
   The first settling bench on the phase generator read INL and INR where az crossed half the supply. It
   gave -40 to -140 mV, the same after a 1 and after a 0, and larger for wider switches. Cause: azb comes
   from an inverter inside the slice, so halfway down the az edge the NMOS gate has fallen and the PMOS gate
   has not yet risen, and the net feedthrough was read as a settling error. Fix: the bench reads the nodes
   where the az driver's input crosses half the supply, before the switch gates move.

Offset decision read as a failed measure
   The first offset bench on the phase generator took a decision value below zero as a failed measure, and
   a read of a 0 that settled at -1 mV voided 2 of 16 samples at ss cold. Fix: a measure that fails is
   marked by a sentinel of -1e9.

Sense slice wiring too long
   The first drawing of the sense slice was 4.0 um wide and 57 um tall, and its extraction added 86 fF of
   wiring (inl 3.9 fF, inr 4.4 fF, out 8.3 fF, outb 7.3 fF), coupled unevenly to the phase lines. The
   extracted slice misread one read in four at tt and ss. Fix: a 3.3 um cell pitch, mirrored halves and the
   capacitors over the latch core, which cut the wiring to 66 fF and matched the halves.

Phase lines coupled onto the sense nodes
   In the offset bench at tt the extracted slice of the second drawing read a 1 with RBL 160 mV below VREF,
   where the schematic's offset is -6.9 mV. When the latch switches closed, INL rose from 0.632 V to 0.726 V
   while NET4 fell only 42 mV. Cause: az, azb, amp and ampb each couple about 1 fF onto inl and inr, whose
   total is about 13 fF, so each phase edge moves them by up to 90 mV. A third drawing joins inl and inr
   only inside the gap between the PMOS and NMOS rows, takes them up to the capacitors through stacked
   vias, shields them with vss and places the phase spines symmetrically. It cuts the phase coupling onto
   inl and inr to at most 0.27 fF and their wiring to 3.5 fF, but its extraction still has an offset of
   +25.3 mV at tt and reads a 1 with RBL 40 mV below VREF at ss, because about 0.07 fF of difference between
   the halves' coupling to azb already moves the offset by tens of millivolts, and out and outb still carry
   5 to 6 fF. Still open. Until the extraction senses like the schematic, the register-file benches
   simulate the slice's schematic.

Sense slice offset set by its wiring load
   A fourth drawing placed out and outb on adjacent tracks between two vss tracks in the channel under the
   capacitors, and a vss Metal4 sheet under both plates. Their phase coupling became equal within 0.04 fF
   (az 0.63 and 0.59 fF, azb 0.80 and 0.83 fF), and the extracted offset in the offset bench at tt fell from
   +25.3 mV to +19.7 mV. At ss 1.08 V -40 C, in a copy of the offset bench whose bisection spans 160 mV
   either side, it gave +36.9 mV (+85.3 mV after a 1, -11.6 mV after a 0) where the schematic gives -1.9 mV
   and the third drawing -46.6 mV (+28.4 and -121.6 mV), and it misread one read of slice_reads_wrong there,
   which the third drawing passes. Its extracted netlist was then edited and simulated at tt in the same
   bench. With the phase coupling onto inl and inr made equal between the halves the offset is +62.8 mV,
   with that coupling removed it is +28.8 mV, and with every phase coupling onto inl, inr, out, outb and
   net4 removed it is +83.4 mV. Cause: the wiring load on the asymmetric input network (C1 to net4 on inl,
   C2 to out on inr) sets most of the offset, and the phase lines partly cancel it, so balancing or
   shielding the phase lines alone cannot match the schematic. The fourth drawing was not adopted. Still
   open.

Planted logic fault removed by synthesis
   The first planted fault of the sequencer sent the entry from its drain state straight to sleep. The
   wl_en and connect flops then held equal values in every state, Yosys merged them, and the SPICE
   conversion refused the netlist because clamp and iso were joined. A fault whose build fails is no catch.
   Fix: the planted fault changes the clamped state's code instead, which keeps every flop.

Unknown test of a function result in Icarus
   In Icarus 13, $isunknown of a function's result returned 1 for known values, so the reset test flagged
   every output as unknown. Fix: the reset test finds unknowns by reduction XOR on a variable.

Bitline run on a false operating point
   The model's first bitline run gave a read current of 150 uA with the far cell set to 1 and none with it
   set to 0. Cause: with every phase of the sense slice low, INL and INR float, the operating point failed,
   and ngspice fell back to a transient one that left the far cell in the other state. Fix: the slice is held
   in auto-zero in that run, and the model bench fails when the far cell does not hold its data.

Regeneration timed after the amplify instant
   The model's first sense run timed the sense output from the amplify instant, and found no crossing for a
   step of 130 mV above VREF or for any step below it. Cause: a large step flips the sense output during
   the sample phase, before the latch closes. Fix: the decision is taken where OUT and OUTB are half a supply
   apart, at the last such crossing after the sample instant.

Offset bracket too narrow for the extracted slice
   With the slice's extraction in the offset bench, the offset at ss 1.08 V -40 C was +28.4 mV after a read
   of a 1 and -121.6 mV after a read of a 0 (no mismatch), beyond the bisection's 40 mV bracket, so the
   bench stopped instead of giving a figure. Fix: the bisection spans 160 mV either side of VREF in nine
   steps, as the plain-latch bench does, which keeps the 0.6 mV resolution. With mismatch the extraction
   still leaves that span at ss cold, so its runs below used 320 mV in ten steps.

Extracted slice short of gain in the sample window
   A copy of the sign-off configuration with the slice's layout key was run outside CI. On the extraction
   the function bench reads every bit right at ss 1.08 V -40 C (access 2.76 ns), but the offset sigma at
   tt is 20.3 mV over 40 samples (mean +33.3 mV) against 4.53 mV on the schematic, and the settling bench
   ends PRE 11.8 mV from the trip point at ss cold (1.17 mV at sf cold). At ss cold a step of +50 mV and
   one of -50 mV also left NET4 only 4.6 mV apart when AMP rose (93 mV on the schematic), because the NMOS
   half of the RBL gate turned on 75 ps after AMP. Cause: the two inverters amplify the coupled step only
   from the end of PRE to AMP, three chain stages, so the gain ahead of the latch is set by gm over the
   load on each sense node, and the drawing adds 3.5 fF of wiring to INL and to INR, 4.6 fF to NET4 and
   6.2 and 5.0 fF to OUT and OUTB. With less gain ahead of it, the latch's own mismatch, which the
   auto-zero does not cancel, reaches the input. For the same 12 seeds the extracted netlist gives 23.0 mV
   with its wiring, 15.8 mV with the wiring on OUT and OUTB cut to a quarter and 3.4 mV with all of it
   removed, so the devices as drawn sense like the schematic. Taking AMP later by one, two and three
   stages gave 19.2 mV (40 samples), 12.3 mV and 8.3 mV (12 samples each) at tt, for an access at ss cold
   of 3.29, 3.38 and 3.62 ns. With AMP one stage later the function bench read every bit right at all five
   corners, but the whole macro at ss cold read four 1s of row 32 and four of the second read of row 63 as
   0s, and the offset sigma at ss cold was 30.6 mV over 11 samples. A footer of twice the width did not
   help (21.8 mV over 6 samples). None was adopted. The register file's benches simulated the slice's
   schematic until the sixth drawing below.

Schematic sized without its drawn wiring
   Every figure of the sense path came from a schematic whose sense nodes carried no wiring, while the
   drawing puts 3.5 to 6.2 fF on each. Fix: ``scripts/slice_wiring.py`` types every capacitor of the
   extraction that touches inl, inr, out, outb or net4 into ``cells/sense_slice_wiring.spice``, and the
   design runs of ``benches/design.toml`` (``make design``) simulate the schematic with that wiring inside
   it. LVS still compares ``cells/sense_slice.spice`` alone, and ``make generated`` fails when the typed
   wiring no longer matches the drawing. With the wiring of the third drawing the landed sizes give an
   offset of -78.8 mV at tt 1.2 V 27 C without mismatch (-6.9 mV without the wiring) and end PRE at ss
   1.08 V -40 C 12.1 mV below the trip point after a read of a 1 and 8.1 mV above it after a 0, close to
   the extraction's 11.8 mV.

Larger coupling capacitors slow the cold auto-zero
   C1 and C2 were raised to several times their node capacitance on the wired schematic, with the
   landed phase generator, in three attempts. Offset samples are few, so each sigma is a first figure.

   1. C1 16.4 fF and C2 12.8 fF (3.2 um and 2.82 um), landed switches. At tt the sigma was 3.0 mV over 3
      samples with a mean of -51.6 mV. At ss 1.08 V -40 C both samples run left the 160 mV bracket, and
      the settling bench ended PRE 18 to 20 mV from the trip points, with the sign of the last read.
   2. The same capacitors with auto-zero switches of 1.2 um (dummies 0.6 um). At tt 7.1 mV over 3 samples
      (mean -17.2 mV). At ss cold the means after a 1 and after a 0 were -37.5 and -11.6 mV over 2
      samples, and the settling error 8 to 12 mV.
   3. The same capacitors with switches of 2.0 um, inverters of 0.9 um over 1.8 um and a 1.2 um footer.
      The settling bench gave -3.6 to +2.4 mV at ss cold and -1.07 to -0.39 mV at sf cold. At tt the
      sigma was 5.4 mV over 4 samples with a mean of +22.1 mV, but the plain latch of the larger
      inverters gave only 8.7 mV over 6 samples, a cancellation ratio near 0.6. At ss cold 4 samples
      gave thresholds after a read of a 0 from +5.9 to +14.7 mV, and after a read of a 1 from -4.7 to
      -40.3 mV, so one sample in four kept 46 mV of memory. The function bench at ss cold read every bit
      right with an access of 3.58 ns (3.04 ns for the landed slice without wiring), because the latch
      took 1.50 ns from AMP to the rails for a read of a 1, against 0.65 ns for the landed slice.

   A sweep of the settling bench at ss cold with C1 and C2 at four times the landed size gave a worst
   error of 19.8, 11.9, 4.9 and 3.2 mV for switches of 0.3, 1.2, 2.0 and 3.0 um, and with the larger
   inverters and footer 3.6 mV at 2.0 um and 2.3 mV at 3.0 um. With C1 12.5 fF and C2 9.3 fF, 2.0 um
   switches and the larger inverters it gave 1.8 mV. No sizing reached 1 mV from both histories, and
   every one that came within 5 mV took the latch 1.4 to 2.8 ns to reach the rails for a read of a 1.
   Cause: in unity-gain feedback each inverter charges its own input capacitor and C1 or C2 through its
   gm at the trip point, 31.5 uS at ss cold with the landed inverter and footer. With about 25 fF on INL
   the time constant is near 1 ns, so half a period leaves millivolts, and wider switches and inverters
   add their own capacitance to the node that they must settle. The latch is slow for the same reason,
   because INL carries C1 in series with NET4, which stays on RBL during AMP. A trial that released the
   RBL gate at the amplify instant, so that C1 floats with NET4, did not speed the latch (1.40 ns against
   1.45 ns), and with the landed sizes it gave 11.9 mV over 6 samples at tt with a mean of -48.9 mV.

   Two further trials looked at the switch itself. Inverters from 0.9 um over 0.45 um to 0.45 um over
   1.8 um and footers from 0.3 to 1.2 um moved the trip point at ss cold only from 0.513 to
   0.566 V, because both devices of an inverter at its trip point are in weak inversion there. All of
   these lie in the dead zone of the transmission gate, which conducts 5.4 uS/um at 0.55 V against 54
   uS/um at 0.45 V and 37 uS/um at 0.65 V (``sizing/autozero.sp`` at ss cold). A pair of NMOS that
   pulls INL and INR to vss while both az and amp are high did not remove the memory either, because
   that window lasts only 0.2 ns at ss cold, and because NET4 of a slice that has just read a 0 has
   risen only to 0.81 V when the reference gate takes it, so each history starts PRE from another
   level. None of these sizings was adopted. The fix is in the entry on minimum-length switches below.

Memory of the last read at ss cold
   With the minimum-length slice the threshold after a read of a 1 at ss 1.08 V -40 C had a sigma of
   11.89 mV over 40 samples (6.17 mV after a read of a 0). Diagnostic runs of the settling bench on the
   wired schematic held nodes with ideal switches (not a circuit of the macro) from the clock fall until
   az rose. INL after a read of a 1 less the same after a 0 was -20.2 mV with nothing held, -19.2 mV with
   NET4 at VDD, +7.8 mV with INL, INR, OUT and OUTB at 0.55 V and -1.7 mV with both. A reset of PMOS of
   0.3 um to VVDD and VDD while pch and amp were high and az low removed the memory, but the auto-zero from
   VVDD left INL 14.6 mV short at the end of PRE, the thresholds of 4 samples at ss cold spread from -29.7
   to +42.8 mV and the latch took 2.5 ns to the rails, so it was not carried. Cause and fix: the
   auto-zero switch did not conduct at mid-rail (entry Minimum-length switches dead at mid-rail at ss
   cold).

Stacked capacitors for the provisional sizes
   A fifth drawing placed the two capacitors one above the other at the slice edges, each over the rows of
   its own side, for C1 2.8 um and C2 2.4 um square (about 12.5 and 9.3 fF) and auto-zero switches of 1.2
   um with 0.6 um dummies. It took every size from the schematic and was clean in DRC and LVS at the ends
   of the ranges that it accepted (capacitors 2.2 to 3.2 um square, auto-zero switches 0.3 to 2.0 um, latch
   switches and RBL gate 0.3 to 1.2 um), 6.6 um by 45.5 um at those sizes. It joined inl and inr on a
   Metal4 riser each, which cut the coupling between them from 0.77 to 0.11 fF, and brought the phase
   lines onto inl and inr within 0.05 fF of each other (azb 0.66 and 0.62 fF, amp 0.28 and 0.24 fF).
   Its sense nodes carried more wiring than the third drawing's, though (inl 4.56, inr 5.07, out 7.75,
   outb 4.90 and net4 4.77 fF, with 1.72 fF between inr and out in parallel with C2), az still coupled
   0.77 fF onto out against 0.44 fF onto outb, and the extracted slice read both 1s of slice_reads_wrong
   as 0s at ss 1.08 V -40 C. One nanosecond after AMP the output of those reads stood at 0.10 and 0.13 V,
   where the schematic gives 1.06 and 0.69 V against a threshold of 0.54 V. Cause: the provisional sizes,
   which the wired schematic also reads poorly at that corner (a mean offset of -40 mV over 3 samples),
   with C1 loading the inl and outb latch node. On this drawing's extraction, capacitors of 2.2 um square
   with switches of 0.3 or 0.6 um, and C1 and C2 of 3.2 and 2.82 um with 0.3 um switches, ended PRE at ss
   cold 9 to 28 mV from the trip points, and NET4 of the +50 and -50 mV steps was 34 to 40 mV apart at
   AMP (68 mV with AMP one chain stage later). The drawing was not adopted.

Sign-off run over its time
   The clean CI run took 59 minutes on 8 cores and about 21,300 s of CPU time, against 30 minutes and
   12,000 s. Cause: stimuli with idle and write-only cycles, a tail after the last check, and offset
   bisections of nine runs each from a 160 mV bracket. Fix: the function bench reads each row back in the
   cycle that writes the next (22 cycles in place of 39), the slice benches start on the first cycle after
   READY and stop 0.25 ns after their last check, each wake episode sleeps six cycles in place of seven, and
   the offset searches start 20 mV either side of VREF (80 mV for the plain latch) and 1.25 mV either side
   of the first history's answer, widening only from an edge that they have not tried, on the grid of the
   old bisection. The run of 83382d1 took 40.9 minutes and 14,419 s with every figure unchanged at the
   precision of the README. The offset benches then took 7,680 s, because each of their runs repeated the
   11 ns read that sets the history. Fix: each history read runs once, the node voltages just before the
   trial's clock edge are written out, and every trial starts from them in a copy of the circuit with the
   sources shifted (``scripts/type_stimulus.py --restart``). On the extracted slice six samples at tt and
   ss cold gave the same thresholds as whole runs in 2.3 times less CPU. On the earlier slice one plain
   latch sample of eight moved by one 0.625 mV cell, within the 20 uV by which any change of time steps
   moves a threshold there. The clean runs of 30ef9f3 and dddb356 took 28.1 and 26.8 minutes and 9,418 and
   9,035 s.

Minimum-length switches dead at mid-rail at ss cold
   Every sizing above kept the kit's minimum gate length of 0.13 um, where the halo implant gives the
   highest threshold. A sweep of a 1 um transmission gate at 0.55 V and ss 1.08 V -40 C gave 5.4 uS at
   l = 0.13 um, 18 uS at 0.18 um, 44 uS at 0.26 um and 68 uS at 0.5 um, and a 0.45 um over 0.9 um
   inverter pair on its footer drew 0.42 uA each at l = 0.13 um against 2.1 uA at l = 0.3 um, with a gain
   of 36 in place of 23. Fix: auto-zero switches of 1 um at l = 0.5 um (dummies 0.5 um), latch switches of
   0.5 um at l = 0.3 um, and the inverters at l = 0.3 um, with C1 16.4 fF and C2 12.8 fF and a 1 um RBL
   gate. On the schematic without wiring these sizes gave 4.67 mV at tt and 3.04 mV at ss cold over 8
   samples each (3.04 and 3.10 mV for the two histories), a plain latch of 24.3 mV, and settling within
   0.9 mV on the schematic with the third drawing's wiring.

Phase lines coupled unequally onto the sense nodes
   With the long-channel sizes and the third drawing's wiring the offset at tt was -43.4 mV without
   mismatch and 9.96 mV sigma over 4 samples (5.80 mV without the wiring). The drawing coupled az 1.34 fF
   onto out and 0.67 fF onto outb, and azb the other way round. A systematic error behind the first
   stage reaches the input through that stage's gain, which differs from sample to sample, so the mean
   became spread. Fix: a sixth drawing with the capacitors stacked over the input gates and the output
   buffer, out and outb crossing on adjacent tracks between vss shields, and inl and inr on Metal4
   risers, so each phase line couples onto the two sides within 0.1 fF (table in the sense amplifier
   reference). The mean fell to -9 mV at tt, but the sigma on the schematic with the new wiring was still
   8.52 mV at tt and 8.72 mV at ss cold over 8 samples. Runs with only the wiring to the rails gave
   6.11 mV, with only the couplings 6.88 mV, and with the phase couplings removed 7.10 mV, so the load on
   the sense nodes as a whole set the rest.

Sample window short of gain with the drawn load
   From the sample instant to AMP, three chain stages, both inverters integrate the coupled step into
   the load on OUT and OUTB, and with C2 and the drawn wiring on OUT that time-limited gain, not the
   inverters' DC gain, sets how much of the latch's own mismatch reaches the input. Fix: AMP rises seven
   stages after the sample instant. On the wired schematic AMP at five stages gave 4.77 mV at tt and
   7.03 mV at ss cold (after a read of a 1 7.47 mV), and at seven stages 4.82 and 5.83 mV, over 8 samples
   each, for an access at ss cold of 3.00 and 3.23 ns.

Equalization took the auto-zero window
   The first phase generator with the later AMP also let AMP fall seven stages after the clock fall, so
   the latch switches tied the four sense nodes together for most of PRE at ss cold and each inverter had
   about 2.6 ns of its own loop. On the extraction the two histories then differed by 6 to 29 mV from
   sample to sample at ss 1.08 V -40 C, and the sigma after a read of a 0 was 13.95 mV over 8 samples.
   Fix: AMP is the AND of the chain's twelfth and eighth stages, so it still falls three stages after
   auto-zero starts. The extraction then gave 5.12 mV at tt and 4.93 mV at ss cold (5.49 and 5.87 mV for
   the two histories) over 8 samples.

Auto-zero settling short of 1 mV on the extraction
   The settling bench on the extraction ends PRE 1.63 mV below the trip point on INL after a read of a 1
   at ss 1.08 V -40 C (0.63 mV after a read of a 0) and 1.57 mV at sf cold, although the switch pole
   there is about 0.3 ns against a 4.6 ns window (``sizing/first_cut.py``). The same figure at ss and sf
   cold, where the loops differ in speed, points at an error that the window does not shrink. On the
   wired schematic, auto-zero switches of 0.7, 1.0 and 1.5 um at l = 0.5 um and 1.0 um at l = 0.8 um gave
   worst errors of 2.06, 1.54, 1.41 and 1.52 mV, each on another history or node. The offset rows for each
   history are met, so the drawn sizes were kept. Still open (autozero_settling_cold in signoff/pending).

Coupling capacitors short of three times their node
   With the gates at l = 0.3 um, the long switches' junctions and the drawn wiring, INL and INR carry about
   12.7 fF each, so C1 and C2 are 1.2 and 0.9 times their node. On the wired schematic with the present
   phase generator, C1 4.4 um and C2 3.6 um square (29 and 19 fF) gave 3.64 mV at tt and 2.91 mV at ss cold
   over 8 samples, and both at 5.0 um (37.5 fF) 3.24 and 2.88 mV, but the means after a read of a 1 and a
   read of a 0 at ss cold were 27 and 50 mV apart (12 mV with the drawn sizes), because the auto-zero then
   settles further from the trip point. They were not adopted. Still open (coupling_ratio in signoff/pending).

Memory after a read of a 0 at ss cold
   The sign-off runs of 30ef9f3 and dddb356 on the extracted slice gave a sigma of 9.17 mV after a read of a 0 at ss
   1.08 V -40 C over 40 samples, against 8 mV (5.83 mV after a read of a 1, 7.01 mV for the midpoint).
   The two thresholds of a sample differ by -4.4 to -28.8 mV there (mean -13.5 mV), against -1.2 to
   -1.9 mV at tt, so the memory of the last read varies with the sample's mismatch at that corner, while
   the settling bench without mismatch leaves INL after the two histories only 1.0 mV apart. Letting AMP
   fall one, three or five stages after auto-zero starts, so that the four sense nodes are equalized for
   a shorter or a longer time, gave 6.64, 6.53 and 6.67 mV over 16 samples on the wired schematic, no
   change. On the same 16 samples, auto-zero switches of 1.5 um (dummies 0.75 um) gave 8.59 mV, an RBL
   gate of 0.3 um 7.16 mV, and inverters of 0.3 um over 0.6 um 10.67 mV. A later AMP would cost access at ss 1.08 V 85 C, which is 3.85 ns over the crossings. Still
   open (regfile:spec:offset_after_0_cold in signoff/pending).

Thick-oxide read stack no longer caught by the read margin
   The planted fault that draws every read stack in the thick-oxide device took model_read_margin_mv to
   27.9 mV at ss 1.08 V -40 C with the three-stage sample window. With the window seven stages long, the
   weak stack (10.5 uA against 84 uA) still develops enough RBL step by AMP, and the sign-off run of
   30ef9f3 and that of dddb356 gave a margin of 117 mV at ss cold and 140 to 142 mV at the other corners with the fault, and
   a transistor access of 3.97 ns at ss cold. The fault stayed in the configuration as a listed miss.
   Since the read wordline became a pulse (Active power over 1.0 mW on words of zeros), the weak stack
   moves RBL too little within the pulse, and the model's margin with the fault is -52 mV at ss cold
   (model bench on a patched copy), so the fault is caught again.

Replica detector of port B followed its bitline
   The first detector of the replica bitline was an inverter followed by a kit inverter, so its output
   was high while the replica stood precharged and low once it had fired. The fired flag was then set in
   every clock-low half, and AMP_B followed the chain's amplify tap alone. The function bench still read
   every bit right, because the chain's tap is later than the replica at every corner, but it printed the
   replica's firing 5.9 ns after the clock edge at tt. Fix: one skewed inverter, whose output rises as the
   replica falls, and a kit buffer.

Second read port doubled the time of the slice benches
   Port B's registers, decoder, phase generator, replica column, sense slice and second read stacks took
   the critical slice from about 1,900 to 3,000 transistors. The function bench at tt grew from about 300
   s to 510 to 600 s, and the CPU time of the sign-off run was estimated at 12,200 s and its wall-clock
   time at 33 minutes, over the 12,000 s and 30 minutes that CI is held to. Cause: ngspice's time goes
   into loading the devices, about 80% of the transient. Fix: the 53 rows that no bench accesses hold 0
   with their wordlines off and are identical, so the critical slice's column carries them as one cell a
   bitline segment with every device repeated through the kit's m, and the replica column carries its
   leaking stacks the same way. Both are exact (sleep current 6.48923 uA with and without, function bench
   at ss cold 3.3221 ns and 3.5135 ns on both ports with and without). The critical slice has 2,400
   transistors and the function bench at tt takes 490 s. The model bench's transistor read was cut to two
   reads (a 1, then a 0), the power bench measures eight read cycles after one settling cycle on each
   port mode and the wake bench reads three cycles after each wake. The whole macro keeps one instance a
   cell. A clean run with these cuts (commit 1ec34d0) still took 32.9 minutes and 11,086 s of CPU time,
   because the planted faults run after every bench, and the thick-oxide fault's five model runs (two at a
   time, about 200 s each) and the oversized-dummy fault's function run at tt (533 s) took 603 s after
   the benches' 1,290 s. Fix: the oversized-dummy fault is planted in the slice's own configuration,
   where the slice's read bench (a 1 at 100 mV above VREF) reads it wrong at all three corners in seconds,
   and the model bench runs its transistor read beside its block runs, which took a model run at tt from
   210 s to 157 s of wall-clock time. Listing the benches longest first changed nothing, because signoff
   runs them in the order of the rows. The next clean run (commit 8416426) took 33.5 minutes and 13,366 s:
   the same benches ran about 20% slower on the machine that day (function at tt 570 s against 479 s), and
   the thick-oxide fault's five model runs, now four at a time, still took about 400 s after the benches.
   Further fix: the model bench's transistor read of port A runs the critical slice without port B, which
   shares with port A's read path only the clock pin, READY and the gated rail (2.5331 ns at tt against
   2.5343 ns with port B), the wake
   bench reads two cycles after each wake, each port reading two of rows 0, 63 and the row written with
   PD, and the offset search starts its first bracket near the mean offset and its second 2.5 mV either
   side of the first answer, which lands on the same cell of the same grid in fewer trials (9.0 against
   13.6 at tt and 15.4 against 18.2 at ss cold, replayed on the 80 samples of that run). A decision
   instant one ns earlier in the offset trials was tried and dropped, because the latch had not decided
   by then at ss cold (23.3 mV sigma against 7.0 mV). The clean run of commit 44a1668 took 30.4 minutes
   and 11,942 s, still over. Last fix: the slice benches release reset 0.8 ns before the first clock edge,
   so READY rises at the second edge and the first access comes one cycle earlier in every slice bench,
   and the both-port power figure is taken over four read cycles, two periods of its data, after one
   settling cycle. Four-cycle windows of the same run differ by up to 7%, so that figure is good to a few
   percent (1.69 mW over four cycles, 1.76 mW over eight in the run of 44a1668). The clean run of aefb2af
   took 25.1 minutes and 10,202 s.

Port B idle costs 0.11 mW
   The active power row (port B idle, port A reading every cycle at tt) rose from 0.881 mW to 0.992 mW
   against 1.0 mW, where the review had estimated 0.04 mW for an idle port B. Of that, 0.06 mW is in the
   shared part, mostly port B's copy of the phase generator and its seven registers, which are clocked
   every cycle whether or not port B reads (the idle cycles of the power bench rose from 110 uW to 158
   uW), and 0.05 mW is in the 16 bits. Not mended: the row is met. Gating the copied chain's clock with
   RE_B would open the precharge phase of a first read after idle cycles at the rise of RE_B instead of
   five stages after the clock fall, which has not been simulated.

Active power over 1.0 mW on words of zeros
   The locked active power row was sized and checked only on rows 0 and 1 read alternately, a 0 and a 1,
   so each read bitline fell in every other read. Two rows of zeros read alternately, so that every read
   bitline falls in every read, drew 1.030 mW at tt on the power bench.
   Cause: the read wordline stayed on for the whole clock-high half, so a read of a 0 took its bitline and
   the sense input to ground, and the precharge restored them from VDD, about 0.09 pJ a bit at tt, where
   the sense amplifier needs a few hundred mV. Fix: the read wordline is a pulse that closes three long
   stages after the clock rise, from a short chain of its own that runs only in read cycles
   (``cells/phase_generator.spice``). On the power bench at tt the zeros then drew 0.929 mW, the locked row
   0.913 mW and both ports 1.586 mW, against 1.030, 0.960 and 1.695 mW with the level wordline. A pulse of
   three stages started by the clock alone gave 0.57 V of swing at tt but 0.26 V at sf 1.08 V -40 C,
   where a read of a 0 was wrong, and did not reach the top of the wordline at ss 1.08 V -40 C, because the
   decoder's rising edge passes three stacked NMOS and its falling edge none. Three stages and two kit
   inverters gave 0.69 V at tt and 0.47 V at sf cold. The chosen pulse gives 0.82 V and 0.56 V.
   The locked row's window used to end in the clock-low half that opened port B's first read of the
   both-port cycles, whose precharge phase added about 0.03 mW to the 0.992 mW recorded before. Each power
   window now ends on a clock rise that port A alone reads on.
   The settling bench took the wordlines of its read stacks from the read enable itself, so its reads of a
   0 no longer moved RBL with the pulse. Its wordlines now run through a predecoder and two row drivers
   with their loads and are selected at the clock rise. On that bench INL after a read of a 1 ends 1.64 mV
   from its trip point at ss 1.08 V -40 C with the pulse against 1.57 mV with the level wordline, and
   1.36 against 1.33 mV at sf cold.
   On the whole macro at ss 1.08 V -40 C port A read in 3.67 ns against 3.58 ns with the level wordline.
   With the level wordline VREF fell from 0.960 to 0.930 V through its 2 kOhm source over the four reads
   from 81 to 111 ns, which lengthened the step of a 1, and with the pulse it stayed between 0.954 and
   0.962 V (waveforms of both macro runs).

Function bench stopped at ff 1.32 V -40 C
   With the pulsed read wordline, ngspice stopped the function bench at the crossing ff 1.32 V -40 C with
   a timestep too small at 52.06 ns, on VREF, as the RBL gate of a read of a 0 opened. The level wordline
   had run through there. The same deck with reltol 0.99e-3 in place of 1e-3, or with gmin 1e-13 or trtol
   5 added, passed that instant, and with reltol 0.99e-3 it ran to the end with no wrong bit and an access
   of 1.73 ns. The slice benches keep reltol 1e-3, which sets their CPU time, so the crossing stays listed
   (function_ff_1p32V_m40C in signoff/pending).
