Sense amplifier
===============

Each read bitline is sensed by a single-ended offset-canceling sense amplifier (after "A Single-Ended
Offset-Canceling Sense Amplifier Enabling Wide-Voltage Operations", Shen et al., IEEE TCAS-II, 2023,
Section III). Two inverters (INL to OUT and INR to OUTB) share a footer. C1 couples NET4 to INL and C2
couples OUT to INR. NET4 is connected either to VREF through the reference gate or to RBL through the RBL
gate.

Phases
------

A read runs through three phases, all taken from the phase generator's delay chain and qualified by the
registered read enable.

.. list-table::
   :header-rows: 1
   :widths: 18 40 42

   * - Phase
     - Window
     - Slice state
   * - Precharge (PRE)
     - From about five chain stages after the clock fall that precedes the read, to about five stages
       after the clock rise that samples it
     - RBL gate off, then reference gate on (NET4 at VREF). Both auto-zero switches on, so each inverter
       is held at its own trip point and C1 and C2 store it. The latch switches stay closed for the
       first three stages, which equalizes INL, OUT, INR and OUTB and erases the last read.
   * - Sample (SMP)
     - From the end of PRE to the eighth stage after the clock rise
     - Auto-zero switches open, then the reference gate, then the RBL gate turns on. The RBL step
       against VREF is coupled through C1, amplified by the first inverter, coupled through C2 and
       amplified again.
   * - Amplify (AMP)
     - From the eighth stage after the clock rise to the eighth stage after the clock fall
     - Latch switches closed, the pair regenerates to the rails, and the output latch takes SAO from the
       ninth stage until the clock fall.

The precharge window is half a clock period at every corner, because it opens on the falling wave of
the chain and closes on its rising wave. The settling bench measured 4.68 ns at ss 1.08 V -40 C, 4.72 ns
at sf 1.08 V -40 C and 4.77 ns at tt (schematic, ``signoff sim benches/targets.toml settling``).

Note that a clock held low with RE high keeps both inverters at their trip points, which draws the
crowbar current of 16 slices until the clock runs again, about 0.35 mA at tt (22 uA a slice in an
operating-point run of one slice held in auto-zero). The clock must be stopped high, or with RE low. RE
should be valid at the clock fall, because an RE that arrives later shortens the auto-zero. That case has
not been simulated.

Auto-zero settling at the cold corners
--------------------------------------

During PRE each inverter and its auto-zero switch form a loop. INL is a capacitive node (C1 to NET4,
which sits at VREF, the inverter gates and the switch junctions) that is charged only through the switch.
OUT is driven by the inverter with transconductance gm and output conductance go. Two poles set the
settling, the switch pole g_sw / C_INL and the inverter's unity-gain frequency gm / C_OUT. When the
switch pole falls below the inverter's bandwidth the loop rings and the last millivolts take many
nanoseconds. The INR loop settles behind the INL loop, because every late move of OUT is coupled to INR
through C2.

The sizing bench ``sizing/autozero.sp`` (``make sizing``) gives the trip point, gm and go of one inverter
at its trip point with the other inverter on the shared footer, and the conductance of a transmission
gate swept in common mode. The input node capacitance was taken from an AC run of the slice with the
switches open (a run outside the project's benches).

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure, schematic
     - First cut, ss cold
     - First cut, sf cold
     - Run 3, ss cold
     - Run 3, sf cold
   * - Trip point
     - 0.551 V
     - 0.593 V
     - 0.522 V
     - 0.553 V
   * - Inverter gm with the footer
     - 31.5 uS
     - 80.7 uS
     - 39.6 uS
     - 97.8 uS
   * - Inverter go
     - 1.39 uS
     - 4.04 uS
     - 1.86 uS
     - 5.17 uS
   * - Switch conductance per um at the trip point
     - 5.45 uS/um
     - 59.9 uS/um
     - 8.90 uS/um
     - 38.7 uS/um
   * - Switch width and conductance
     - 0.3 um, 1.6 uS
     - 0.3 um, 18 uS
     - 1.2 um, 10.7 uS
     - 1.2 um, 46 uS
   * - g_sw / gm
     - 0.05
     - 0.22
     - 0.27
     - 0.48
   * - C_INL at ss cold
     - 7.8 fF
     -
     - 13 fF
     -
   * - PRE window
     - 1.5 ns
     - 1.5 ns
     - 4.67 ns
     - 4.72 ns

The first-cut sizes are 0.3 um switches and 0.45 um over 0.9 um inverters with a 0.6 um footer. The
figures of the first cut hold for the carried design too, whose PRE window is the present one.

The cause of the first cut's miss is the switch. At ss 1.08 V -40 C the trip point lies near half the
supply, where the NMOS of the gate has its source about 0.55 V above the substrate and the PMOS its
source about 0.53 V below its well. Both thresholds rise with body effect above the gate drive that is
left, so the 0.3 um gate conducts about 1 uS (about 1 MOhm, a narrow gate conducts less than the 1 um
table predicts). R_sw C_INL was then about 8 ns against a PRE window of 1.5 ns in the clock-high phase,
and INR ended PRE 33 mV from its trip point. Widening the switch alone within that window does not help,
because C_INL grows with it.

Fix and attempts
----------------

PRE now opens at the clock fall before the read, as the architecture allows when 1.6 ns is not enough.
This gives half a period at every corner and leaves the access path unchanged. It is the fix that the
macro carries, with the first-cut sizes. Three sizings were run against the settling requirement and the
offset rows (schematic, fixed-seed mismatch). Each is also recorded in the design failures.

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - Run
     - Settling at ss cold, worst
     - Offset sigma, tt
     - Offset sigma, ss cold
     - Plain latch sigma, tt
   * - First-cut sizes, PRE in the clock-high phase
     - 33.0 mV
     - 4.96 mV (40)
     - not measured
     - 29.9 mV (40)
   * - 1. First-cut sizes, PRE from the clock fall (carried)
     - 2.35 mV
     - 5.50 mV (16)
     - 7.31 mV (40)
     - 24.7 mV (16)
   * - 2. Switches 1 um, inverters 0.9 um over 0.9 um, footer 1.2 um
     - 0.61 mV
     - 8.37 mV (16)
     - not run
     - 14.8 mV (16)
   * - 3. Switches 1.2 um, inverters 0.9 um over 0.6 um, footer 1.2 um, C1 6.4 fF, C2 5.2 fF
     - 0.51 mV
     - 6.80 mV (18)
     - 8.56 mV (18)
     - 18.5 mV (14)

The number of mismatch samples is given in brackets. Runs 2 and 3 were stopped once their figures
showed the offset rows lost, so their sample counts are short. The wider switches settle because the
wider NMOS pulls the trip point down to 0.52 V, where the switch NMOS has more gate drive, and raises gm,
so g_sw reaches 0.27 of gm. The sizing script carries this as its constraint (a quarter of gm, from
runs that met 1 mV at 0.22 gm and above and missed it at 0.19 gm and below). With the carried inverters it
asks for a 1.45 um switch (``make sizing``), and with those of run 3 for 1.15 um.
The wider switches inject more random charge onto INL and INR, though, and the larger inverters lower
the plain latch's mismatch. Run 2 misses the typical offset limit and the cancellation ratio (0.57), and
run 3 misses the cold offset limit. The macro therefore keeps the first-cut sizes, which meet every
offset row, and the auto-zero at ss 1.08 V -40 C stays 2.35 mV short of the 1 mV requirement after the
three recorded attempts.

Settling results
----------------

The settling bench (``make settling`` for ss and sf cold, the other corners by ``signoff sim
benches/targets.toml settling --corner NAME``) reads a 1 and then a 0 in one slice and a 0 and then a 1 in
another, driven by the macro's phase generator and header, and compares INL and INR at the end of PRE (as
the az driver starts to switch) with a third slice held in auto-zero. Schematic figures of the carried
design, in mV:

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Corner
     - INL after 1
     - INR after 1
     - INL after 0
     - INR after 0
     - PRE window
     - Latch, read of 1
   * - ss 1.08 V -40 C
     - -2.26
     - -1.89
     - 0.82
     - 2.35
     - 4.68 ns
     - 0.65 ns
   * - sf 1.08 V -40 C
     - -0.51
     - -0.24
     - -0.19
     - -0.24
     - 4.72 ns
     - 0.30 ns
   * - tt 1.2 V 27 C
     - -0.22
     - -0.24
     - -0.22
     - -0.24
     - 4.77 ns
     - 0.15 ns
   * - ff 1.32 V 85 C
     - -0.08
     - -0.06
     - -0.08
     - -0.06
     - 4.82 ns
     - 0.10 ns
   * - fs 1.08 V 85 C
     - -0.23
     - -0.26
     - -0.24
     - -0.25
     - 4.70 ns
     - 0.18 ns

The settling bench has since gained two slices on RBL steps of +50 and -50 mV, which load the phase lines, and at ss cold it now gives a worst error of 2.45 mV (INR after a 0) and a NET4 difference of 93.5 mV at AMP (schematic, ``make settling``). Every figure but those at ss cold is within 1 mV. At ss cold the error depends on the last read, so it is
memory. The offset bench shows the same memory there: over 40 samples the offset after a read of a 1
has a sigma of 13.2 mV and after a read of a 0 7.1 mV, against 7.31 mV for their midpoint, which the
offset row takes. The first cut at ss cold gave -13.5, 33.0, 21.9 and -18.3 mV.

The longer PRE costs energy. A read spends 145 to 158 fJ of the gated supply in one slice at tt and 475
to 501 fJ at ff 1.32 V 85 C (the same runs), most of it the crowbar current of the two inverters
through the footer.

Settling requirement
--------------------

INL and INR must end PRE within 1 mV of their trip points from either previous read, at ss and sf 1.08 V
-40 C as at the other corners. An error left there is stored on C1 or C2 and reaches the input as an
offset that depends on the last read (the error divided by the coupling ratio, about twice the error).
At 1 mV that memory stays near a quarter of the 8 mV offset limit, so the thresholds after a read of a 1
and after a read of a 0 stay within the limit each, not only their midpoint. The offset rows
``offset_after_1_tt``, ``offset_after_1_cold``, ``offset_after_0_tt`` and ``offset_after_0_cold`` of
``signoff/regfile.toml`` hold each threshold to 8 mV sigma over the 40 samples of the offset bench.

Drawn wiring
------------

The schematic ``cells/sense_slice.spice`` carries no wiring, so LVS can compare it with the drawing.
``cells/sense_slice_wiring.spice`` holds every capacitor of the slice's extraction with a terminal on a
sense node, typed out by ``scripts/slice_wiring.py`` (``make wiring``), and names the drawing that it was
typed from. ``make wired`` puts that wiring inside a copy of the schematic, which the design runs of
``benches/design.toml`` simulate (``make design BENCH=settling CORNER=ss_1p08V_m40C``). ``make generated``
fails when the typed wiring no longer matches the drawing. The wiring of the present drawing, with the
capacitors stacked and the switches and inverters long, in fF, with the couplings above 0.3 fF:

.. list-table::
   :header-rows: 1
   :widths: 14 14 72

   * - Node
     - Wiring
     - Largest couplings
   * - INL
     - 4.66
     - vss 2.10, azb 0.67, net4 0.37, out 0.33
   * - INR
     - 4.46
     - vss 1.56, vvdd 0.72, azb 0.70, out 0.56, outb 0.34
   * - OUT
     - 6.59
     - vss 2.54, vvdd 0.83, azb 0.62, outb 0.60, inr 0.56, az 0.40, foot 0.37, inl 0.33, amp 0.30
   * - OUTB
     - 5.60
     - vss 2.10, vvdd 0.70, azb 0.65, out 0.60, az 0.37, inr 0.34, foot 0.31, amp 0.30
   * - NET4
     - 2.27
     - vss 0.92, inl 0.37

The third drawing, at the sizes before the long-channel switches and inverters, put 3.54 fF on INL,
3.51 fF on INR, 6.20 fF on OUT, 5.01 fF on OUTB and 4.52 fF on NET4, with az 1.34 fF onto OUT against
0.67 fF onto OUTB and azb 1.25 fF onto OUTB against 0.79 fF onto OUT. The figures below are from that wiring.

On the wired schematic those sizes gave an offset of -78.8 mV at tt 1.2 V 27 C without mismatch
(-6.9 mV without the wiring), and the settling bench ends PRE at ss 1.08 V -40 C 12.1 mV below the trip
point after a read of a 1 and 8.1 mV above it after a 0 (the extraction gives 11.8 mV). The settling
bench also prints net4_split_mv, the difference of NET4 between a slice on an RBL step of +50 mV and one
on -50 mV when AMP crosses half the supply. NET4 must follow RBL before AMP, so this figure should be
near 100 mV. The wired schematic gives 74.5 mV at ss cold with the landed RBL gate.

The larger coupling capacitors of the present sizes were first tried on that wiring. Those attempts, none
of which settled within 1 mV at ss cold, are in the design failures (Larger coupling capacitors slow the
cold auto-zero).

Auto-zero loop at ss 1.08 V -40 C
---------------------------------

With the switch closed, INL (capacitance C_in, mostly C1) is charged from OUT through the switch
conductance g_sw, and OUT is driven by the inverter's gm into C_out with output conductance go. The loop
has the poles w_in = g_sw / C_in and w_o = go / C_out and a gain of gm / go. While w_in is below four
times gm / C_out the loop is underdamped and its error decays at (w_in + w_o) / 2, so the settling time
constant is about 2 C_in / g_sw and does not depend on gm. At ss cold the trip point of every inverter
that was tried lies between 0.51 and 0.57 V, where the transmission gate conducts least (5.4 uS/um at
0.55 V, 54 uS/um at 0.45 V, 37 uS/um at 0.65 V). A gate of width W adds about 1.5 fF/um of junction to
the node that it must settle, so w_in cannot exceed about 3.6 per ns however wide the gate is, and with
C1 at 16 fF (about 25 fF on INL) a 1.2 um gate gives a time constant near 8 ns against the 4.7 ns of PRE. Meeting 1 mV at
that corner with capacitors several times the node therefore needs a switch that conducts at mid-rail
there, not a wider one.

Memory at ss 1.08 V -40 C
-------------------------

The memory comes from the state in which each read leaves the slice, not from the settling alone. In three
diagnostic runs of the settling bench on the wired schematic at ss cold, ideal switches (not a circuit of
the macro) held nodes of the slice from the clock fall before the second read until az rose. The table
gives INL and INR at the end of PRE after a read of a 1 less the same after a read of a 0.

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Held from the clock fall until az rises
     - INL, 1 less 0
     - INR, 1 less 0
   * - Nothing (landed slice)
     - -20.2 mV
     - -2.5 mV
   * - NET4 at VDD
     - -19.2 mV
     - -3.2 mV
   * - INL, INR, OUT and OUTB at 0.55 V
     - +7.8 mV
     - -7.3 mV
   * - NET4 at VDD, and INL, INR, OUT and OUTB at 0.55 V
     - -1.7 mV
     - -1.0 mV

Only with both the latch nodes and NET4 set to levels that do not depend on the last read does the
difference fall to about 2 mV, even though the auto-zero is still unsettled. A reset of that kind,
built from switches that conduct at their end levels, is the step that these runs point to.

A first such reset was tried on the wired schematic and not carried. PMOS of 0.3 um pulled INL, INR, OUT
and OUTB to VVDD and NET4 to VDD while pch and amp were high and az low, and the footer was off for that
time. In the offset bench the thresholds after a read of a 1 and after a read of a 0 then agreed to the
grid in every sample, so the memory was gone. The auto-zero from VVDD left INL 14.6 mV below its trip point
at the end of PRE at ss cold, though, the thresholds of 4 samples there spread from -29.7 to +42.8 mV,
two samples at tt both gave -65.3 mV, and the latch took 2.5 ns to the rails for a read of a 1.
