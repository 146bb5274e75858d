Read port B
===========

Port B reads any row in the same cycle as port A and a write. It has its own enable and address
(RE_B, RA_B[5:0]) and its own data pins (RD_B[15:0]), and it uses the same cell stack, the same drawn
sense slice and a copy of port A's phase generator. Its amplify phase is timed again by a replica
bitline.

Cell and column
---------------

The cell is the 8T cell with a second read stack, two NMOS onto RBL_B gated by RWL_B
(``cells/bitcell.spice``). The second stack has port A's sizes (0.6 um access device over a 0.9 um data
device), so both ports develop the same bitline swing. Its data gate adds 0.9 um of gate to QB, which
the write at sf cold still flips (function bench).

The column (``scripts/type_column.py``) assumes a 10T cell 4.1 um wide and 2.5 um high, with eight Metal2
tracks across it (VDD, RBL, VSS, WBL, WBLB, VSS, RBL_B and VSS) over the two read stacks. RBL_B has a
VSS shield on each side and lies at the far side of the cell from RBL, next to the VDD track of the
next column. Its estimated loads are 0.20 fF/um to ground, 1 fF to WBLB through one shield, as RBL
has to WBL, and 0.1 fF to RBL, which also stands for the next column's RBL_B. With the junctions of 64
stacks RBL_B carries about the load of RBL. Read-to-read coupling takes about 2 mV from a
read of a 1 at ss cold, against the 5 mV that the margin table of ``doc/sense_amplifier.rst`` holds it
to. Each wordline runs over 16 cells of 4.1 um.

The sense slice keeps its drawing, 6.6 um wide, and sits within the 8.2 um of two 10T columns. Port A's
16 slices and port B's 16 are placed in two rows above and two rows below the array, each slice two
columns wide.

Periphery
---------

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Block
     - Port B's copy
   * - Enable and address
     - RE_B is gated by READY and held in a latch that is transparent while the clock is low, like RE.
       RA_B[5:0] is registered at the clock rise in kit flip-flops.
   * - Phase generator
     - A second instance of ``cells/phase_generator.spice`` with RE_B's latch and no write. It gives
       PRE_B, the sample and reference phases, the RBL_B precharge release, RWL_B's enable and the chain's
       own amplify tap and output latch window.
   * - Decoder
     - Three predecoders and 64 wordline drivers for RWL_B, each with its sleep clamp
       (``cells/wordline_driver.spice``).
   * - Sense slices
     - 16 more instances of the drawn slice, each with a kit output latch and an isolation gate onto
       RD_B, which is driven low in sleep like RD.

Replica bitline
---------------

``cells/replica_bitline.spice`` holds a replica column of 64 read stacks on a bitline with RBL_B's wire
load, its precharge (the slice's 1 um PMOS and its NOR with ISO, so it is held high in sleep), a
detector, and the logic that sets AMP_B and the output latch window. The two stacks farthest from the
detector are fired by the replica wordline (k = 2). The other 62 keep their wordline gate off and their
data gate on, as cells holding 0, the leakiest data. The replica wordline is driven by a wordline driver
at the far end of the decoder, through a predecoder whose output follows RWL_B's enable and a row's load
of 15 cells, so it rises with the real RWL_B in every port-B read and in no other cycle. Like RWL, RWL_B
and the replica wordline are pulses that close three delay stages after the clock rise.

The detector is a skewed inverter (0.9 um NMOS under a 0.3 um PMOS), sized to trip below half the
supply, followed by a kit buffer. Its output sets a fired flag, a NOR latch that is cleared in the clock-low half once the
chain's amplify window has closed. AMP_B is high between reads, and in a read it rises when both the
chain's amplify tap and the fired flag are high and falls with the chain. The output latches of port B
open in the chain's window only once the flag is set, so a replica that never fires (power-up, sleep, a
stuck replica) leaves RD_B holding its data. The precharge restores the replica at the clock fall,
which resets the detector without ending AMP_B.

With k = 2 the replica falls about twice as fast as a real cell, so a real read of a 0 has moved its
bitline about half as far as the replica when the detector trips. In the function bench the bitline of a
read of a 0 (row 8, a near row) is 401 to 590 mV below VREF when the replica fires, over the five corners.
A cell with a third less current than the mean would have moved two thirds as far from VDD, which leaves
it at least 220 mV below VREF (sf 1.08 V -40 C), well beyond the read margin. A read of a 1 is held by the chain's tap, as on
port A, because AMP_B never comes before it. The replica's own mismatch divides by the square root of k
and the real cell's does not. The replica can only delay port B: where cells are fast against gates, the
chain's tap comes later and sets AMP_B.

Timing at the corners
---------------------

The function bench prints port B's phases in a read of a 0 that follows a read, from the clock pin's
rise, and the bitline's distance below VREF when the replica fires and when AMP_B rises.

.. list-table:: Port B's phases from the clock pin's rise, function bench, sign-off run of commit 504fd2a
   :header-rows: 1

   * - Corner
     - PRE_B ends
     - Replica fires
     - Chain's amplify tap
     - AMP_B
     - Set by
     - RBL_B below VREF when the replica fires
     - RBL_B below VREF at AMP_B
   * - tt 1.2 V 27 C
     - 1.14 ns
     - 1.08 ns
     - 2.03 ns
     - 2.20 ns
     - chain
     - 573 mV
     - 538 mV
   * - ss 1.08 V -40 C
     - 1.50 ns
     - 1.76 ns
     - 2.53 ns
     - 2.78 ns
     - chain
     - 429 mV
     - 361 mV
   * - ff 1.32 V 85 C
     - 0.95 ns
     - 0.80 ns
     - 1.78 ns
     - 1.91 ns
     - chain
     - 590 mV
     - 631 mV
   * - sf 1.08 V -40 C
     - 1.27 ns
     - 1.41 ns
     - 2.19 ns
     - 2.40 ns
     - chain
     - 401 mV
     - 332 mV
   * - fs 1.08 V 85 C
     - 1.46 ns
     - 1.38 ns
     - 2.62 ns
     - 2.84 ns
     - chain
     - 546 mV
     - 509 mV

The replica fires inside PRE_B at tt, ff and fs, as the review of the plan expected (E1 of
``doc/design_review.rst``), and 0.8 to 1.2 ns before the chain's tap at every corner, so the chain sets
AMP_B at all five corners. AMP_B follows the tap by 0.13 to 0.25 ns, the delay of the gate that joins the
flag and of its driver. The replica would set AMP_B only where the cells were much slower against the gates than
at any of the five corners.

Results
-------

.. list-table:: Port B, extracted slice, sign-off run of commit 504fd2a
   :header-rows: 1

   * - Corner
     - Bits wrong (function)
     - Access (function)
     - Access of the reads launched on READY (wake)
     - Bits wrong (wake)
     - Port A's access (function), for comparison
   * - tt 1.2 V 27 C
     - 0 of 17
     - 2.67 ns
     - 2.66 ns
     - 0 of 6
     - 2.55 ns
   * - ss 1.08 V -40 C
     - 0 of 17
     - 3.52 ns
     - 3.52 ns
     - 0 of 6
     - 3.33 ns
   * - ff 1.32 V 85 C
     - 0 of 17
     - 2.24 ns
     - 2.24 ns
     - 0 of 6
     - 2.16 ns
   * - sf 1.08 V -40 C
     - 0 of 17
     - 2.98 ns
     - 2.97 ns
     - 0 of 6
     - 2.82 ns
   * - fs 1.08 V 85 C
     - 0 of 17
     - 3.43 ns
     - 3.43 ns
     - 0 of 6
     - 3.29 ns

Port B is 0.08 to 0.19 ns slower than port A, about the delay of the gate that joins the replica's flag
into AMP_B and of the AND gate in its output-latch window. Its rows (port_b_function_tt,
port_b_function_corners, port_b_access_ns, port_b_wake_bits_wrong and port_b_wake_access_ns) are the
project's own and are met at every corner. At the crossing ss 1.08 V 85 C, outside the sign-off's
corners, port B reads 14 of 17 bits wrong in the function bench and 2 of 6 in the wake bench, because
RD_B is still switching at the 4.0 ns strobe (``make crossings``, ``signoff/pending``).

The function bench's pattern has port B read, in the cycle that port A reads the row written before,
the row written two cycles before. That row holds the complement of port A's data, and in half the
cycles it is port A's neighbour (rows 0 and 1, 7 and 8, 31 and 32, 62 and 63), so a 0 on one port's
bitline falls beside a floating 1 on the other's. It also holds the data being written in that cycle, so
port B's reads of a 1 see WBLB fall. The last three cycles have both ports read one row beside a write
of row 40, and port B read alone beside the writes of a 1 and of a 0 to row 40 while RD holds.

With both ports reading every cycle, port A on rows 0 and 1 alternately and port B on the other of the
two, the macro draws 1.59 mW at tt (power bench over four read cycles, project stretch row
active_power_both_ports_mw against 1.0 mW), against about 1.25 mW in the plan. With port B idle and port A
reading the same rows it draws 0.913 mW, the locked active power row. The precharge crowbar of the sense slices, which flows for the
whole clock-low half, is the first item to cut. Asleep at ff 1.32 V 85 C the macro draws 6.49 uA from
VDD with port B's stacks, decoder, clamps and slices counted (sleep bench), against 4.74 uA with one
port. The whole macro reads every word right on both ports at tt and ss cold (``doc/macro.rst``).
