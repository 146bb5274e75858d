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
504fd2a.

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
     - Read data, held until the next read completes, driven low while asleep. Unknown after a wake until
       the first read of port A completes, because the output latches are on the gated rail and power up
       with random data, which the outputs show from READY on.
   * - RE_B, RA_B[5:0]
     - input
     - Read enable and address of port B, registered at the CLK rise and gated by READY like RE and RA.
       Port B may read any row in the same cycle as port A and a write, port A's row included. A read of
       the row written in the same cycle gives undefined data on either port.
   * - RD_B[15:0]
     - output
     - Read data of port B, held until the next read of port B completes, driven low while asleep.
       Unknown after a wake until the first read of port B completes, as RD.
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
       The charge that a read exchanges with VREF depends on the data read and can flow either way, so
       the reference must both source and sink it.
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
at the next edge (E1), and READY rises at the edge after (E2). The first reads are sampled at E3. RD and
RD_B are low while asleep and show the output latches' power-up data from READY until each port's first
read completes (drawn at mid-level). Port B follows the same rules as port A, and its data appear on RD_B
0.08 to 0.19 ns after port A's would.

.. list-table:: Timing, extracted slice, sign-off run of commit 504fd2a
   :header-rows: 1

   * - Parameter
     - Limit
     - tt 1.2 V 27 C
     - Worst of the five corners
     - Worst over the crossings
   * - Access, CLK rise to RD at half supply, 20 fF
     - at most 4.0 ns
     - 2.55 ns
     - 3.33 ns (ss 1.08 V -40 C)
     - 3.87 ns (ss 1.08 V 85 C); no figure at ff 1.32 V -40 C, where the simulator stopped
   * - Access of port B, CLK rise to RD_B at half supply, 20 fF
     - at most 4.0 ns (project row)
     - 2.67 ns
     - 3.52 ns (ss 1.08 V -40 C)
     - missed at ss 1.08 V 85 C, where RD_B is still switching at the 4.0 ns strobe; 3.52 ns at the
       others (ss 1.08 V -40 C)
   * - Wake, PD fall to READY
     - at most 30 ns
     - 19.85 ns
     - 19.96 ns (ss 1.08 V -40 C)
     - 19.96 ns (ss 1.08 V -40 C)
   * - Access of the reads launched on READY, port A and port B
     - at most 4.0 ns
     - 2.55 ns and 2.66 ns
     - 3.32 ns and 3.52 ns (ss 1.08 V -40 C)
     - 3.86 ns on port A (ss 1.08 V 85 C), where 2 of port B's 6 reads are wrong; port B 3.52 ns
       elsewhere

.. image:: access_crossings.png

The access over the crossings (``doc/plots/datasheet_plots.py`` from the tables of ``doc/crossings.rst``,
extracted slice, port A, ``make crossings`` on the tree of commit 504fd2a) falls with supply and rises with
temperature, and is longest for slow NMOS at 1.08 V. The point of ff 1.32 V -40 C is missing, because
ngspice stopped the function bench there with a timestep too small. The same deck with reltol 0.99e-3 in
place of 1e-3 read every bit right with an access of 1.73 ns.

Function
--------

A checkerboard and its inverse written to rows 0, 1, 7, 8, 31, 32, 62 and 63 of the critical column, each
row read back on port A while the next is written and on port B in the same cycle, read with no wrong bit
on either port at every corner (extracted slice, sign-off run of 504fd2a). Port B reads the row written two
cycles before, which holds the complement of port A's data and is port A's neighbour in half the cycles,
then both ports read one row, and port B reads beside the writes of a 1 and a 0 to another row
(``doc/read_port_b.rst``). Over the crossings port A read the same pattern with no wrong bit wherever the
bench ran, and port B read 14 of 17 bits wrong at ss 1.08 V 85 C and none elsewhere. Data written before
sleep read back unchanged on the first reads after wake on both ports at every corner. The whole macro (``make macro``, 16 columns of 64 cells,
extracted slice) writes 0xa5c3 to row 63, 0x5a3c to row 0 and 0x0ff0 to row 32 (the last during reads of
rows 63 and 0) and reads every word back right on both ports at tt 1.2 V 27 C and ss 1.08 V -40 C, with an
access of 2.58 and 3.67 ns on port A and 2.69 and 3.57 ns on port B (``doc/macro.rst``).

Power
-----

Each read wordline is a pulse that closes three delay stages after the clock rise, so a read of a 0 takes
its bitline down by 0.82 V at tt and 0.56 to 0.98 V over the corners and crossings, not to ground, and the
precharge restores only that swing. The active power therefore changes little with the data read. Each figure below
names the data that the power bench reads.

.. list-table:: Extracted slice, sign-off run of commit 504fd2a
   :header-rows: 1

   * - Parameter
     - Limit
     - Figure
   * - Active power, a read every cycle at 100 MHz on port A, port B idle, tt 1.2 V 27 C. Rows 0 and 1
       read alternately, a 0 and a 1 in the critical column, so each read bitline falls in every other read
     - at most 1.0 mW
     - 0.913 mW
   * - The same with two rows of zeros read alternately, so every read bitline falls in every read
     - at most 1.0 mW (project row)
     - 0.929 mW
   * - Active power, a read every cycle on both ports, tt. Port A reads rows 0 and 1 alternately and port B
       the other of the two
     - 1.0 mW (project stretch row)
     - 1.59 mW (over four read cycles)
   * - Idle, clock running with no access, tt
     -
     - 159 uW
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
   * - Peak current of the critical slice's VDD pin from the fall of PD to 25 ns after it, ff 1.32 V 85 C
     -
     - 6.8 mA (4.6 mA at tt)

With port B idle, its copy of the phase generator and its registers are still clocked in every cycle. The
power of both ports reading misses the project's stretch row. Its largest item is the sense slices'
precharge crowbar, which flows for the whole clock-low half.

The peak current at wake is that of the slice's VDD pin, which feeds the header's inrush into the gated
rail, while the output gates sit on the column's supply. At READY every output of both ports switches from
low to the data that its output latch powered up with and charges its pin load, on top of that figure.

A clock stopped low with RE high holds the sense inverters at their trip points and draws about 0.41 mA at
tt until the clock runs again.

Sense offset
------------

The offset figures come from the offset bench: one extracted slice on the macro's phase generator, whose
phase lines carry inverter-input stand-ins for the other 15 slices, with RBL driven through 1 kOhm. They
describe that bench. In the macro one phase generator drives 16 slices, whose auto-zero switches, dummies
and latch switches load AZ and AMP more than the stand-ins, so AZ falls about 0.2 ns later at ss 1.08 V
-40 C, after RBLG has risen (waveforms of ``make macro``). The macro's offset has not been simulated on
these benches, so its mean, sigma, memory and threshold are not known.

.. list-table:: Offset bench, extracted slice, 40 fixed-seed mismatch samples, sign-off run of commit 504fd2a
   :header-rows: 1

   * - Parameter
     - Limit
     - tt 1.2 V 27 C
     - ss 1.08 V -40 C
   * - Offset sigma after cancellation
     - at most 8 mV (stretch 4 mV)
     - 4.44 mV
     - 7.10 mV
   * - Offset mean
     -
     - -12.2 mV
     - -18.0 mV
   * - Memory of the previous read (after a 1 less after a 0), range over 40 samples
     -
     - -1.9 to -1.3 mV
     - -26.9 to -7.5 mV
   * - Offset sigma after a 1 and after a 0
     - at most 8 mV each (project rows)
     - 4.46 mV and 4.43 mV
     - 6.28 mV and 8.80 mV (missed)
   * - Plain latch sensing, same devices
     -
     - 21.5 mV
     -
   * - Cancellation ratio
     - at most 0.4
     - 0.207
     -

.. image:: offset_distribution.png

The distributions (``doc/plots/datasheet_plots.py`` from ``doc/plots/offset_samples.csv``, which
``doc/plots/collect_offsets.py`` copied out of that run) show the cancelled offset at both corners and the
plain latch at tt. At ss cold a read remembers the one before it by an amount that varies with each
sample's mismatch (``doc/failures.rst``, Memory after a read of a 0 at ss cold). The fixed seeds draw one
sample set for a given netlist, and the phase generator's added devices changed it, so these figures come
from another set of 40 samples than those before the read wordline became a pulse.

Read model and failure probability
----------------------------------

The model (``doc/model.rst``) predicts access from the phase generator's instants, the bitline step, the
latch's regeneration and the output path, each from a block simulation at the same corner, and agrees with a
transistor read of the far rows within 1.0 to 9.2% at the five corners (model bench, extracted slice,
sign-off run of 504fd2a). Its read margin beyond the mean offset and three times the kT/C estimate is 139.1
to 144.1 mV at the five corners, against the 48 mV that six sigma of the offset limit take. The mean
offsets in that margin come from the offset bench's own deck run without mismatch, one slice with the
stand-in phase loads, so they are the bench's and not the macro's. The kT/C term is an estimate from
``.noise``, 0.62 to 0.78 mV rms referred to the input.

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
     - 3.33 ns at ss 1.08 V -40 C, 3.29 ns at fs 1.08 V 85 C, 2.55 ns at tt (port A)
     - AMP rises seven chain stages after the sample instant, so that the inverters' gain covers the drawn
       load on the sense nodes.
   * - Stretch offset sigma, at most 4 mV
     - 4.44 mV at tt, 7.10 mV at ss cold (offset bench)
     - The residual has not been broken down by source. At ss cold the memory of the last read varies
       from sample to sample.
   * - Offset sigma after a read of a 0 at ss 1.08 V -40 C, at most 8 mV (project row)
     - 8.80 mV over 40 samples (offset bench, extracted slice, sign-off run of 504fd2a)
     - The memory of the previous read varies with each sample's mismatch at that corner
       (``doc/failures.rst``).
   * - Auto-zero settling within 1 mV
     - 1.64 mV on INL after a read of a 1 at ss 1.08 V -40 C (settling bench), 1.07 to 1.64 mV at eight of
       the crossings
     - The present read's RBL starts to fall before PRE ends and couples onto NET4 and INL
       (``doc/sense_amplifier.rst``). Every other settle figure is within 0.83 mV.
   * - C1 and C2 several times their nodes
     - 1.2 and 0.9 times
     - Larger capacitors lowered the sigma but moved the two histories apart at ss cold.
   * - Port B at the crossing ss 1.08 V 85 C
     - 14 of 17 bits wrong in the function bench, 2 of 6 in the wake bench
     - RD_B is still switching at the 4.0 ns strobe. Port A reads every bit right there in 3.87 ns.
   * - Function bench at the crossing ff 1.32 V -40 C
     - no figure
     - ngspice stopped with a timestep too small. The same deck with reltol 0.99e-3 read every bit right.
   * - Active power with both ports reading, at most 1.0 mW (project stretch row)
     - 1.59 mW at tt
     - The precharge crowbar of 32 slices flows for the whole clock-low half. It has not been cut.
