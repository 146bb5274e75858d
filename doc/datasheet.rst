muntin-regfile datasheet
========================

muntin-regfile is a 64-word by 16-bit register file with one write port and two read ports on IHP SG13G2
(sg13_lv devices), for the always-on domain of a low-power microcontroller. A read takes at most 4.0 ns
from the clock edge on either port, and the first read after a wake from power-down is correct within 30
ns of the release. The array is built from 10T cells on the always-on supply, with one read stack for
each port. Each single-ended read bitline is sensed by an offset-canceling sense amplifier that
auto-zeroes on every access, so sleep loses no calibration state. Port B's amplify phase is timed by a
replica bitline as well as by its delay chain. A PMOS header gates the periphery in sleep and a clocked sequencer wakes it in two clock edges.

Every figure below names its source and its run. Figures of the register file come from transistor-level
blocks with estimated wire loads and the extracted sense slice (named "extracted slice" below), which every
bench simulates, or from the model. The sign-off run is that of ``make ci`` on a clean clone of commit
aefb2af.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - CLK
     - input
     - Clock, rising edge, 100 MHz, high phase at least 4.5 ns. Must run from the fall of PD until READY,
       and for two rising edges after READY falls.
   * - RE, RA[5:0]
     - input
     - Read enable and address, registered at the CLK rise. RE should be valid at the CLK fall before that
       rise, because the sense amplifier's precharge phase opens on the clock-low phase of a read.
   * - WE, WA[5:0], WD[15:0]
     - input
     - Write enable, address and data, registered at the CLK rise. A read and a write of the same row in
       one cycle give undefined read data and a correct write.
   * - RD[15:0]
     - output
     - Read data, held until the next read completes, driven low while asleep.
   * - RE_B, RA_B[5:0]
     - input
     - Read enable and address of port B, registered at the CLK rise and gated by READY like RE and RA.
       Port B may read any row in the same cycle as port A and a write, port A's row included. A read of
       the row written in the same cycle gives undefined data on either port.
   * - RD_B[15:0]
     - output
     - Read data of port B, held until the next read of port B completes, driven low while asleep.
   * - PD
     - input
     - Power-down request, registered at the CLK rise like the other inputs. Any pulse width is allowed.
   * - RST_N
     - input
     - Asynchronous active-low reset of the always-on sequencer into its sleep state. Held low while VDD
       comes up. Needs no clock.
   * - READY
     - output
     - High while accesses are accepted. RE and WE are gated by READY, so an access presented while READY
       is low is refused.
   * - VREF
     - analog input
     - Sense reference, VDD - 130 mV, through a source resistance of at most 2 kOhm. Decoupled on chip.
       Each read takes about 42 fC from the 16 slices' NET4 and C1 into VREF, whatever the data (estimate
       from the extracted capacitances, sense amplifier reference), so about 84 fC in a cycle where both
       ports read.
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V.

Operating range
---------------

VDD 1.08 to 1.32 V, junction temperature -40 to 85 C, clock up to 100 MHz. The corners of the sign-off are
tt 1.2 V 27 C, ss 1.08 V -40 C, ff 1.32 V 85 C, sf 1.08 V -40 C and fs 1.08 V 85 C. The crossings of
``doc/crossings.rst`` add every process at both supplies and both temperatures, and passives set against the
transistors.

Timing
------

.. image:: timing_diagram.png

The diagram (``doc/plots/timing_diagram.py``) shows the order of events that the sequencer follows, not a
simulation. A read and a write are presented at a clock fall and sampled at the next rise, and RD changes
within the access time. When PD is sampled high at edge N, READY falls and the access sampled at N still
completes. The wordline clamps close at N+1. At N+2 the isolation closes, both headers turn off and the
gated rail is discharged. When PD falls, the weak header turns on without a clock, the main header follows
at the next edge (E1), and READY rises at the edge after (E2). The first reads are sampled at E3. Port B
follows the same rules as port A, and its data appear on RD_B 0.09 to 0.19 ns after port A's would.

.. list-table:: Timing, extracted slice, sign-off run of commit aefb2af
   :header-rows: 1

   * - Parameter
     - Limit
     - tt 1.2 V 27 C
     - Worst of the five corners
     - Worst over the crossings
   * - Access, CLK rise to RD at half supply, 20 fF
     - at most 4.0 ns
     - 2.54 ns
     - 3.32 ns (ss 1.08 V -40 C)
     - 3.85 ns (ss 1.08 V 85 C), one port, before port B was built
   * - Access of port B, CLK rise to RD_B at half supply, 20 fF
     - at most 4.0 ns (project row)
     - 2.66 ns
     - 3.51 ns (ss 1.08 V -40 C)
     - not run at the crossings
   * - Wake, PD fall to READY
     - at most 30 ns
     - 19.85 ns
     - 19.96 ns (ss 1.08 V -40 C)
     - within the limit at every crossing (one port, slice's schematic before the long-channel sizes)
   * - Access of the reads launched on READY, port A and port B
     - at most 4.0 ns
     - 2.54 ns and 2.66 ns
     - 3.32 ns and 3.50 ns (ss 1.08 V -40 C)
     - not run on this slice at the crossings

.. image:: access_crossings.png

The access over the crossings (``doc/plots/datasheet_plots.py`` from the tables of ``doc/crossings.rst``,
extracted slice, one read port) falls with supply and rises with temperature, and is longest for slow
NMOS at 1.08 V. The crossings have not been run since port B was added.

Function
--------

A checkerboard and its inverse written to rows 0, 1, 7, 8, 31, 32, 62 and 63 of the critical column, each
row read back on port A while the next is written and on port B in the same cycle, read with no wrong bit
on either port at every corner (extracted slice, sign-off run of aefb2af). Port B reads the row written two
cycles before, which holds the complement of port A's data and is port A's neighbour in half the cycles,
then both ports read one row, and port B reads beside the writes of a 1 and a 0 to another row
(``doc/read_port_b.rst``). With one port, the same pattern read with no wrong bit at every crossing
(``make crossings``, before port B was added). Data written before sleep read back unchanged on the first
reads after wake on both ports at every corner. The whole macro (``make macro``, 16 columns of 64 cells,
extracted slice) writes 0xa5c3 to row 63, 0x5a3c to row 0 and 0x0ff0 to row 32 (the last during reads of
rows 63 and 0) and reads every word back right on both ports at tt 1.2 V 27 C and ss 1.08 V -40 C, with an
access of 2.58 and 3.58 ns on port A and 2.68 and 3.54 ns on port B (``doc/macro.rst``).

Power
-----

.. list-table:: Extracted slice, sign-off run of commit aefb2af
   :header-rows: 1

   * - Parameter
     - Limit
     - Figure
   * - Active power, a read every cycle at 100 MHz on port A, port B idle, tt 1.2 V 27 C
     - at most 1.0 mW
     - 0.992 mW
   * - Active power, a read every cycle on both ports, tt
     - 1.0 mW (project stretch row)
     - 1.69 mW (over four read cycles)
   * - Idle, clock running with no access, tt
     -
     - 158 uW
   * - Clock stopped low, no access, tt
     -
     - 0.34 uA
   * - Sleep, array retaining, ff 1.32 V 85 C, VDD pin
     - at most 25 uA
     - 6.49 uA
   * - Sleep, ff 1.32 V 85 C, VREF pin
     -
     - 2.06 uA
   * - Sleep, ff 1.32 V 85 C, all pins
     -
     - 8.55 uA
   * - Peak VDD current at wake, ff 1.32 V 85 C
     -
     - 6.7 mA

Port B idle costs 0.11 mW of the active power row, mostly its copy of the phase generator and its
registers, which are clocked every cycle (``doc/failures.rst``). The power of both ports reading misses
the project's stretch row. Its largest item is the sense slices' precharge crowbar, which flows for the
whole clock-low half.

A clock stopped low with RE high holds the sense inverters at their trip points and draws about 0.41 mA at
tt until the clock runs again.

Sense offset
------------

.. list-table:: Extracted slice, 40 fixed-seed mismatch samples, sign-off run of commit aefb2af
   :header-rows: 1

   * - Parameter
     - Limit
     - tt 1.2 V 27 C
     - ss 1.08 V -40 C
   * - Offset sigma after cancellation
     - at most 8 mV (stretch 4 mV)
     - 4.15 mV
     - 7.01 mV
   * - Offset mean
     -
     - -15.4 mV
     - -22.5 mV
   * - Memory of the previous read (after a 1 less after a 0), range over 40 samples
     -
     - -1.9 to -1.2 mV
     - -28.8 to -4.4 mV
   * - Offset sigma after a 1 and after a 0
     - at most 8 mV each (project rows)
     - 4.15 mV and 4.16 mV
     - 5.83 mV and 9.17 mV (missed)
   * - Plain latch sensing, same devices
     -
     - 16.2 mV
     -
   * - Cancellation ratio
     - at most 0.4
     - 0.256
     -

.. image:: offset_distribution.png

The distributions (``doc/plots/datasheet_plots.py`` from ``doc/plots/offset_samples.csv``, which
``doc/plots/collect_offsets.py`` copied out of that run) show the cancelled offset at both corners and the
plain latch at tt. At ss cold a read remembers the one before it by an amount that varies with each
sample's mismatch (``doc/failures.rst``, Memory after a read of a 0 at ss cold).

Read model and failure probability
----------------------------------

The model (``doc/model.rst``) predicts access from the phase generator's instants, the bitline step, the
latch's regeneration and the output path, each from a block simulation at the same corner, and agrees with a
transistor read of the far rows within 1.4 to 9.2% at the five corners (model bench, extracted slice,
sign-off run of aefb2af). Its read margin beyond the mean offset and three times the kT/C estimate is 139.1
to 144.1 mV at the five corners, against the 48 mV that six sigma of the offset limit take. The kT/C term
is an estimate from ``.noise``, 0.62 to 0.78 mV rms referred to the input.

.. image:: failure_probability.png

The failure probability of a read against the sense time (``doc/plots/datasheet_plots.py`` from
``doc/million.json``, model with 16 offset samples a corner, ``make million``, last run on the slice's
schematic before the long-channel sizes and not run again on this slice) falls below 1e-20 within
0.25 ns of sense time at every corner. The supply enters through the corner (1.08, 1.2 and 1.32 V). At ss
1.08 V -40 C it levels at 1.8e-23, set by the read of a 1 against an offset sigma of 13.1 mV (the worse of
the two memories over 16 samples). Markers give each corner's own sense time, and curves below 1e-30 are not
drawn. A million reads drawn at each corner's own sense time gave no failure, with a least margin of 70.9 mV
at ss cold and 103.5 to 113.0 mV elsewhere. At the shortened sense time where the model predicts 1e-4, the
draws gave 110 to 117 failures (``doc/million.rst``).

Sequencer
---------

The wake sequencer passes its self-checking Icarus bench and its reset test from unknown flip-flops on the RTL
and on the gate-level netlist with no failure (``doc/sequencer.rst``). Through the kit's stock OpenROAD flow
at the slow and fast corners with a 5% derate it has 1.03 ns of setup slack, 0.14 ns of hold slack and no
routing violation (``doc/sequencer_flow.rst``).

Views
-----

.. list-table::
   :header-rows: 1

   * - View
     - Source
   * - Transistor netlist of the whole macro
     - ``cells/regfile.spice``, typed out by ``scripts/type_netlists.py`` from the blocks under ``cells/``
   * - Critical slice and block netlists
     - ``cells/``
   * - Sequencer RTL and gate-level netlist
     - ``rtl/wake_sequencer.sv``, and ``build/rtl/`` from ``make rtl``
   * - Sequencer placed and routed
     - ``make flow`` under ``build/flow``
   * - Sense slice layout
     - ``layout/sense_slice.py`` (``make layout`` writes the GDS under ``build/layout``), picture in
       ``doc/sense_slice_layout.png``
   * - Read model
     - ``model/regfile_model.py``

No Liberty, LEF or abstract of the whole macro is shipped, and only the sense slice is drawn.

Not met
-------

.. list-table::
   :header-rows: 1

   * - Item
     - Figure
     - Reason
   * - Stretch access, at most 2.5 ns
     - 3.32 ns at ss 1.08 V -40 C, 3.29 ns at fs 1.08 V 85 C, 2.54 ns at tt (port A)
     - AMP rises seven chain stages after the sample instant, so that the inverters' gain covers the drawn
       load on the sense nodes.
   * - Stretch offset sigma, at most 4 mV
     - 4.15 mV at tt, 7.01 mV at ss cold
     - The residual has not been broken down by source. At ss cold the memory of the last read varies
       from sample to sample.
   * - Offset sigma after a read of a 0 at ss 1.08 V -40 C, at most 8 mV (project row)
     - 9.17 mV over 40 samples (extracted slice, sign-off run of aefb2af)
     - The memory of the previous read varies with each sample's mismatch at that corner
       (``doc/failures.rst``).
   * - Auto-zero settling within 1 mV
     - 1.63 mV on INL after a read of a 1 at ss 1.08 V -40 C, 1.29 to 2.27 mV over the crossings
     - The same figure at every corner points at the present read's RBL coupled onto NET4 rather than at
       the loop (``doc/sense_amplifier.rst``). Every other settle figure is within 0.74 mV.
   * - C1 and C2 several times their nodes
     - 1.2 and 0.9 times
     - Larger capacitors lowered the sigma but moved the two histories apart at ss cold.
   * - Planted thick-oxide read-stack fault caught by the model's read margin
     - 117 mV at ss cold with the fault, against 48 mV
     - The seven-stage sample window tolerates the weaker stack. The fault stays in as a listed miss.
   * - Active power with both ports reading, at most 1.0 mW (project stretch row)
     - 1.69 mW at tt
     - The precharge crowbar of 32 slices flows for the whole clock-low half. It has not been cut.
