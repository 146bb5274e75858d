Sense amplifier
===============

Each read bitline is sensed by a single-ended offset-canceling sense amplifier (after "A Single-Ended
Offset-Canceling Sense Amplifier Enabling Wide-Voltage Operations", Shen et al., IEEE TCAS-II, 2023,
Section III). Two inverters (INL to OUT and INR to OUTB) share a footer. C1 couples NET4 to INL and C2
couples OUT to INR. NET4 is connected either to VREF through the reference gate or to RBL through the RBL
gate. Every figure below names its run. Figures of the register file's benches come from the extracted
slice, which every bench of ``signoff/regfile.toml``, ``benches/targets.toml`` and
``benches/crossings.toml`` simulates.

Devices
-------

.. list-table::
   :header-rows: 1
   :widths: 30 22 48

   * - Devices
     - Size (w / l)
     - Reason
   * - Inverters xinv1, xinv2
     - 0.45 / 0.3 um (n), 0.9 / 0.3 um (p)
     - The kit's halo implant gives the highest threshold at the minimum length. At 0.3 um a pair draws
       2.1 uA each at its trip point at ss 1.08 V -40 C against 0.42 uA at 0.13 um, with a gain of 36
       against 23. The width stays near the minimum so that the plain latch keeps its mismatch for the
       cancellation ratio.
   * - Auto-zero switches xaz1, xaz2
     - 1 / 0.5 um, n and p
     - Conduct at mid-rail at ss cold, 68 uS for the pair at 0.55 V against 5.4 uS for a 1 um gate of
       0.13 um (below).
   * - Dummies xaz1d, xaz2d
     - 0.5 / 0.5 um
     - Half the switch on the INL or INR side, gated in antiphase, take up its channel charge.
   * - Latch switches xls1, xls2
     - 0.5 / 0.3 um, n and p
     - Long for the same reason. They close on a pair that the sample phase has already driven apart.
   * - C1, C2 (cap_cmim)
     - 3.2 and 2.82 um square, 16.4 and 12.8 fF
     - Four times the first cut, against the drawn wiring (ratios below).
   * - RBL gate
     - 1 / 0.13 um, n and p
     - NET4 with C1 behind it follows RBL within a third of the window before AMP at ss cold.
   * - Footer
     - 0.6 / 0.13 um
     - Stays in triode and bounds the crowbar current.
   * - az inverter
     - 0.6 / 1.2 um
     - Drives the gates of the long switches.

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
     - From five chain stages after the clock fall that precedes the read, to five stages after the
       clock rise that samples it
     - RBL gate off, then reference gate on (NET4 at VREF). Both auto-zero switches on, so each inverter
       is held at its own trip point and C1 and C2 store it. The latch switches stay closed for the
       first three stages, which equalizes INL, OUT, INR and OUTB.
   * - Sample (SMP)
     - From the end of PRE to the twelfth stage after the clock rise
     - Auto-zero switches open, then the reference gate, then the RBL gate turns on, in the slice benches.
       The RBL step against VREF is coupled through C1, amplified by the first inverter, coupled through
       C2 and amplified again.
   * - Amplify (AMP)
     - From the twelfth stage after the clock rise to the eighth stage after the clock fall
     - Latch switches closed, the pair regenerates to the rails, and the output latch takes SAO from the
       thirteenth stage until the clock fall.

AMP is the AND of the chain's twelfth and eighth stages. It rises seven stages after the sample instant,
because both inverters integrate the coupled step into the load on OUT and OUTB, and that time-limited
gain, not the inverters' DC gain, sets how much of the latch's own mismatch reaches the input. It falls
three stages after auto-zero starts, so that the equalization does not take the auto-zero's window.

The slice benches load the phase lines with one slice and inverter-input stand-ins for the other 15. In
the macro one phase generator drives 16 slices, whose auto-zero switches and dummies (3 um of 0.5 um gate
a slice) and latch switches load AZ and AMP several times more. At ss 1.08 V -40 C in ``make macro`` AZ
crosses half supply 1.77 ns after the clock rise, about 0.2 ns later than in the slice benches, 0.22 ns
after REFG and 60 ps after RBLG rises, so there the RBL gate opens while the auto-zero switches still
conduct. The offset figures of this page and the README come from the offset bench and have not been
simulated with that order.

The read wordline is a pulse that closes three delay stages after the clock rise, so a read of a 0 moves
RBL by 0.56 V (sf 1.08 V -40 C) to 0.92 V (ff 1.32 V 85 C) at the five corners and then leaves it
floating until the precharge (function bench). NET4 follows RBL through the RBL gate until AMP.

The precharge window is half a clock period at every corner, because it opens on the falling wave of
the chain and closes on its rising wave. The settling bench on the extraction measured 4.60 ns at ss
1.08 V -40 C, 4.67 ns at sf 1.08 V -40 C, 4.72 ns at tt, 4.79 ns at ff 1.32 V 85 C and 4.63 ns at fs
1.08 V 85 C (``signoff sim benches/targets.toml settling --corner NAME``).

Note that a clock held low with RE high keeps both inverters at their trip points, which draws the
crowbar current of 16 slices until the clock runs again, about 0.41 mA at tt (25.6 uA a slice in an
operating-point run of the extracted slice held in auto-zero). The clock must be stopped high, or with RE
low.
RE should be valid at the clock fall, because an RE that arrives later shortens the auto-zero. That case
has not been simulated.

A read of a 1 leaves INL, and with it C1, NET4 and the floating RBL, to be pulled up by the latch. At ss
cold this raises RBL about 110 mV above VDD until the precharge returns at the clock fall, and the latch
current decays from 3.4 uA at 4.5 ns after the clock rise to 1 uA at the clock fall (settling bench on
the extraction). The read stacks on RBL see that level on their drains.

Auto-zero at the cold corners
-----------------------------

During PRE each inverter and its auto-zero switch form a loop. INL is charged only through the switch
(conductance g_sw into C_INL, mostly C1), and OUT is driven by the inverter's gm into C_OUT with output
conductance go. The loop has the poles g_sw / C_INL and go / C_OUT and a gain of gm / go. While the
switch pole is low the loop is underdamped and its error decays at half the sum of the two poles, so
the switch's conductance at the trip point sets the settling.

At ss 1.08 V -40 C the trip point lies near half the supply, where the NMOS of a transmission gate has
its source about 0.55 V above the substrate and the PMOS its source 0.53 V below its well. At the
minimum length both thresholds then exceed the gate drive that is left. The kit's halo implant raises
the threshold of short gates, so a longer gate conducts more at the same width. ``sizing/autozero.sp``
(``make sizing``) sweeps a 1 um gate in common mode at both lengths:

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Corner
     - Trip point
     - Inverter gm
     - Gate at l = 0.5 um
     - Gate at l = 0.13 um
   * - ss 1.08 V -40 C
     - 0.516 V
     - 64.9 uS
     - 92.8 uS/um
     - 10.3 uS/um
   * - sf 1.08 V -40 C
     - 0.536 V
     - 97.3 uS
     - 112.7 uS/um
     - 34.8 uS/um

With the 1 um auto-zero gate, about 28 fF on INL (C1, gates, junctions and drawn wiring) gives a switch
pole of 0.30 ns at ss cold against the 4.6 ns window, about 15 time constants (``sizing/first_cut.py``).

Settling requirement
--------------------

INL and INR must end PRE within 1 mV of their trip points from either previous read, at ss and sf 1.08 V
-40 C as at the other corners. An error left there is stored on C1 or C2 and reaches the input as an
offset that depends on the last read (the error divided by the coupling ratio, about twice the error).
At 1 mV that memory stays near a quarter of the 8 mV offset limit, so the thresholds after a read of a 1
and after a read of a 0 stay within the limit each, not only their midpoint. The offset rows
``offset_after_1_tt``, ``offset_after_1_cold``, ``offset_after_0_tt`` and ``offset_after_0_cold`` of
``signoff/regfile.toml`` hold each threshold to 8 mV sigma over the 40 samples of the offset bench.

Settling results
----------------

The settling bench reads a 1 and then a 0 in one slice and a 0 and then a 1 in another, driven by the
macro's phase generator and header, and compares INL and INR at the end of PRE (as the az driver starts
to switch) with a third slice held in auto-zero. The read stacks sit on wordlines that run from the read
enable through a predecoder and row drivers with their loads, selected at the clock rise. Extracted slice,
``signoff sim benches/targets.toml settling`` at each corner on the tree of commit 504fd2a, in mV:

.. list-table::
   :header-rows: 1
   :widths: 22 12 12 12 12 15 15

   * - Corner
     - INL after 1
     - INR after 1
     - INL after 0
     - INR after 0
     - NET4 split
     - Latch, read of 1
   * - ss 1.08 V -40 C
     - -1.64
     - -0.19
     - -0.83
     - -0.21
     - 98.5 mV
     - 1.11 ns
   * - sf 1.08 V -40 C, typical passives
     - -1.36
     - -0.36
     - -0.34
     - -0.32
     - 98.8 mV
     - 0.74 ns
   * - tt 1.2 V 27 C
     - -0.86
     - -0.43
     - -0.39
     - -0.39
     - 99.0 mV
     - 0.58 ns
   * - ff 1.32 V 85 C
     - 0.02
     - -0.28
     - -0.25
     - -0.30
     - 99.2 mV
     - 0.48 ns
   * - fs 1.08 V 85 C
     - -0.70
     - -0.42
     - -0.37
     - -0.38
     - 98.9 mV
     - 0.75 ns

NET4 split is the difference of NET4 between a slice on an RBL step of +50 mV and one on -50 mV when AMP
crosses half the supply. Only INL after a read of a 1 misses 1 mV, at ss and sf cold here and at eight of
the crossings (``doc/crossings.rst``). The slice on which it is measured reads a 0 in the second read, whose
wordline rises before PRE ends. In the waveforms of the run at ss cold INL moves 1.4 mV in the last
0.15 ns of PRE, while that read's RBL falls from 0.79 to 0.51 V, so the error is that RBL coupled onto NET4
and INL rather than the memory of the last read. It stays open
(``autozero_settling_cold`` in ``signoff/pending``). The offset rows for each history are met except the
threshold after a read of a 0 at ss cold.

Coupling ratios
---------------

The step that reaches INL is C1 / (C1 + C_INL) of the NET4 step, and the step that reaches INR is
C2 / (C2 + C_INR) of the OUT step, where C_INL and C_INR hold the inverter gates, the switch and dummy
junctions and the drawn wiring. ``sizing/first_cut.py`` estimates both nodes at 12.7 and 12.6 fF, so C1
is 1.2 times its node and C2 0.9 times. Larger capacitors were tried on the wired schematic (design
failures, Coupling capacitors short of three times their node): at 37.5 fF each the offset sigma fell to
3.2 mV at tt and 2.9 mV at ss cold over 8 samples, but the two histories' means at ss cold moved 50 mV
apart. The present capacitors are kept, and the ratio stays open (``coupling_ratio`` in
``signoff/pending``).

Drawn wiring
------------

The schematic ``cells/sense_slice.spice`` carries no wiring, so LVS can compare it with the drawing.
``cells/sense_slice_wiring.spice`` holds every capacitor of the slice's extraction with a terminal on a
sense node, typed out by ``scripts/slice_wiring.py`` (``make wiring``), and names the drawing that it was
typed from. ``make wired`` puts that wiring inside a copy of the schematic, which the design runs of
``benches/design.toml`` simulate (``make design BENCH=settling CORNER=ss_1p08V_m40C``). ``make generated``
fails when the typed wiring no longer matches the drawing. The wiring of the present drawing, in fF,
with the couplings above 0.3 fF:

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

Each phase line couples onto OUT and OUTB within 0.03 fF (az 0.40 and 0.37, azb 0.62 and 0.65, amp 0.30
and 0.30) and onto INL and INR within 0.1 fF (az 0.19 and 0.22, azb 0.67 and 0.70, amp 0.27 and 0.17).
INL and INR share 0.09 fF. On the wired schematic the offset at tt was -9 mV without mismatch.

Read margin
-----------

Margin for a read at the worst corner of each term, in mV of the step at NET4. The charge-sharing row
takes the drawn NET4 (2.27 fF), C1 in series with INL (7.2 fF) and the gates' junctions (about 1.3 fF)
against the 62 fF of RBL, so NET4 takes 15% of the step when the RBL gate opens.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Term
     - Read of a 1
     - Read of a 0
   * - RBL beyond VREF at the sample instant
     - 130
     - at least 300, where the wordline's pulse leaves RBL 349 mV below VREF at AMP (sf 1.08 V -40 C,
       function bench)
   * - Loss to leakage droop of 63 cells (fs hot)
     - 10
     - 0
   * - Loss to charge sharing into NET4
     - 19
     - 45
   * - Loss to the selected cell's stack node after a flip
     - 6
     - 0
   * - Loss to RBL gate turn-on
     - 6
     - 6
   * - Loss to mean offset after dummies, measured
     - see below
     - see below
   * - Loss to write coupling with the shield
     - 5
     - 5
   * - Loss to read-to-read coupling from RBL_B, held to 5
     - 2
     - 0
   * - Remaining signal before the mean offset
     - 82
     - at least 244
   * - Needed: 6 sigma of the offset limit plus 3 times kT/C
     - 52
     - 52

The read-to-read row is the RBL_B of port B falling about 1.08 V at ss cold, in the same column or the
next, while this RBL floats holding a 1. The column's estimated loads put 0.1 fF between the two lines,
because RBL_B runs between two VSS shields at the far side of the cell from RBL and beside the next
column's VDD line, which gives 0.1 / 62 x 1.08 V, about 2 mV. A read of a 0 only gains from it. The same
row holds for port B's slice, whose RBL_B sees port A's RBL through the same 0.1 fF, and RBL_B meets WBLB
through one shield as RBL meets WBL.

The mean offset on the offset bench (one extracted slice with stand-in phase loads) lies between -10 and
-26 mV by corner and history (README), below VREF, so on that bench it adds to the margin of a read of a 1
and takes at most 26 mV from that of a 0. The macro's mean offset has not been simulated. The
model's own read margin (``model_read_margin_mv``) is given in the README.

Energy
------

A read spends, in the gated supply of one slice from the clock fall before it to the clock fall after it
(settling bench on the extraction, the runs of the settling table above):

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Corner
     - Read of a 0
     - Read of a 1
   * - tt 1.2 V 27 C
     - 210 fJ
     - 243 fJ
   * - ss 1.08 V -40 C
     - 72 fJ
     - 91 fJ
   * - sf 1.08 V -40 C
     - 101 fJ
     - 123 fJ
   * - ff 1.32 V 85 C
     - 521 fJ
     - 582 fJ
   * - fs 1.08 V 85 C
     - 148 fJ
     - 174 fJ

Most of it is the crowbar current of the two inverters during PRE. The bitline's own restore is drawn
from VDD and depends on the data. The power bench gives the whole macro's figure for each kind of data
(README).

VREF charge
-----------

NET4 follows RBL during a read, so it leaves the read at a level that depends on the data, returns
toward VDD with RBL in the precharge and is then taken to VREF with C1 held at the trip point behind it.
The charge that the slices exchange with VREF in a read therefore depends on the data read and can flow
in either direction, so the reference must both source and sink it. No bench prints that charge.
