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

The column (``scripts/type_column.py``) assumes a 10T cell 4.1 um wide and 2.5 um high, nine Metal2
tracks across the cell: VDD, RBL, VSS, WBL, WBLB, VSS, RBL_B, VSS, and the stacks below. RBL_B has a
VSS shield on each side and lies at the far side of the cell from RBL, next to the VDD track of the
next column. Its estimated loads are 0.20 fF/um to ground, 1 fF to WBLB through one shield, as RBL
has to WBL, and 0.1 fF to RBL, which also stands for the next column's RBL_B. With the junctions and
gates of 64 stacks RBL_B carries the same load as RBL. Read-to-read coupling takes about 2 mV from a
read of a 1 at ss cold, against the 5 mV that the margin table of ``doc/sense_amplifier.rst`` holds it
to. The wordlines are 16 cells of 4.1 um long.

The sense slice keeps its drawing, 6.6 um wide, and sits within the 8.2 um of two 10T columns. Port A's
16 slices and port B's 16 are placed in two rows above and two rows below the array, each slice serving
every second column of its side.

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
of 15 cells, so it rises with the real RWL_B in every port-B read and in no other cycle.

The detector is a skewed inverter (0.9 um NMOS under a 0.3 um PMOS), which trips near 0.4 VDD, followed by
a kit buffer. Its output sets a fired flag, a NOR latch that is cleared in the clock-low half once the
chain's amplify window has closed. AMP_B is high between reads, and in a read it rises when both the
chain's amplify tap and the fired flag are high and falls with the chain. The output latches of port B
open in the chain's window only once the flag is set, so a replica that never fires (power-up, sleep, a
stuck replica) leaves RD_B holding its data. The precharge restores the replica at the clock fall,
which resets the detector without ending AMP_B.

With k = 2 the replica falls about twice as fast as a real cell, so it crosses 0.4 VDD when a real read
of a 0 has moved its bitline about 0.3 VDD, over 300 mV at 1.08 V. A cell with a third less current than
the mean is then still more than 60 mV beyond VREF, which sits 130 mV below VDD. The replica's own
mismatch divides by the square root of k and the real cell's does not. The replica can only delay port
B: where cells are fast against gates the chain's tap comes later and sets AMP_B.

Timing at the corners
---------------------

The function bench prints port B's phases in a read of a 0 that follows a read, from the clock pin's
rise, and the bitline's distance below VREF when the replica fires and when AMP_B rises.

@TIMING@

Results
-------

@RESULTS@
