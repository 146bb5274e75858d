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
the chain and closes on its rising wave. The settling bench measured 4.67 ns at ss 1.08 V -40 C, 4.72 ns
at sf 1.08 V -40 C and 4.77 ns at tt (schematic, ``signoff sim benches/targets.toml settling``).

Note that a clock held low with RE high keeps both inverters at their trip points, which draws the
crowbar current of 16 slices (about 0.6 mA at tt) until the clock runs again. The clock must be stopped
high, or with RE low.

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
     - Present, ss cold
     - Present, sf cold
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

The cause of the first cut's miss is the switch. At ss 1.08 V -40 C the trip point lies near half the
supply, where the NMOS of the gate has its source about 0.55 V above the substrate and the PMOS its
source about 0.53 V below its well. Both thresholds rise with body effect above the gate drive that is
left, so the gate conducts 0.9 uS (about 1.1 MOhm, a narrow 0.3 um gate conducts less than the 1 um
table predicts). R_sw C_INL was then about 9 ns against a PRE window of 1.5 ns in the clock-high phase,
and INR ended PRE 33 mV from its trip point. Widening the switch alone within that window does not help,
because C_INL grows with it.

The fix has two parts.

- PRE opens at the clock fall before the read, as the architecture allows when 1.6 ns is not enough,
  which gives half a period at every corner and leaves the access path unchanged.
- The switch is 1.2 um and the inverters are 0.9 um NMOS over 0.6 um PMOS. The wider NMOS pulls the trip
  point down to 0.52 V at ss cold, where the switch NMOS has more gate drive, and raises gm. The switch
  then conducts 0.27 of gm. The sizing script takes a quarter of gm as its constraint, because the
  settling runs met 1 mV with 0.22 gm and above and missed it with 0.19 gm and below.

C1 and C2 grew to 6.4 fF and 5.2 fF, so that the larger switches' injection mismatch referred to NET4 stays
within the offset limit. The PMOS stays small because the plain latch's mismatch, which the cancellation
ratio is taken against, falls with inverter area.

Settling results
----------------

The settling bench (``make settling`` for ss and sf cold, the other corners by ``signoff sim
benches/targets.toml settling --corner NAME``) reads a 1 and then a 0 in one slice and a 0 and then a 1 in
another, driven by the macro's phase generator and header, and compares INL and INR at the end of PRE (as
the az driver starts to switch) with a third slice held in auto-zero. Schematic figures, in mV:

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
     - -0.51
     - -0.51
     - 0.06
     - -0.01
     - 4.67 ns
     - 1.02 ns
   * - sf 1.08 V -40 C
     - -0.45
     - -0.52
     - -0.37
     - -0.51
     - 4.72 ns
     - 0.47 ns
   * - tt 1.2 V 27 C
     - -0.49
     - -0.54
     - -0.47
     - -0.54
     - 4.77 ns
     - 0.25 ns
   * - ff 1.32 V 85 C
     - -0.25
     - -0.24
     - -0.25
     - -0.24
     - 4.82 ns
     - 0.14 ns
   * - fs 1.08 V 85 C
     - -0.51
     - -0.54
     - -0.49
     - -0.54
     - 4.69 ns
     - 0.32 ns

Every figure is within 1 mV. The common -0.5 mV is the same after a 1 and after a 0, so it is not
memory of the last read. The first cut at ss cold gave -13.5, 33.0, 21.9 and -18.3 mV.

The longer PRE costs energy. A read spends 186 fJ of the gated supply in one slice at tt and 624 fJ at ff
1.32 V 85 C (the same runs), most of it the crowbar current of the two inverters through the footer.
