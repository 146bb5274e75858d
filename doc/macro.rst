Whole macro
===========

The whole macro netlist holds 16 columns of 64 cells, a write driver for each bit, a sense slice, output
latch and isolation gate for each bit on each read port, the 192 wordline drivers, the replica bitline and
one copy of the shared periphery (sequencer, header, input registers, the two phase generators and the
predecoders). Every cell of the macro is its own instance, where the critical slice carries the rows that
no bench accesses as one lumped instance a bitline segment. It is typed out by the netlist script from the
same blocks as the critical slice, so the two differ only in how many columns and rows are built. The sign-off
simulates the slice. The macro is simulated outside CI by a make target, with the same leaf cells as the
sign-off configuration.

Running it
----------

The target takes the corner from signoff, and CORNER picks it (default tt_1p20V_27C)::

    make macro CORNER=tt_1p20V_27C

This runs ``signoff sim benches/targets.toml macro --corner CORNER`` and leaves the deck and log under
build/signoff/macro_CORNER/.

Testbench
---------

Every input pin is driven through 200 Ohm with 0.1 ns edges, and each RD pin is loaded with 20 fF. VREF is
VDD - 130 mV through 2 kOhm. The clock runs at 100 MHz, and inputs change at the clock fall before the rise
that samples them.

The macro is started as a user starts it. VDD rises from 0 V to the corner supply in 10 ns with RST_N held
low and PD low, and no initial condition is set on any node. RST_N is released at 22 ns, and the sequencer
wakes the macro at the next two clock rises. The array has no reset. Cells power up at random in silicon,
and in the schematic every cell comes up with q high, because qb carries the extra gate of the read stack
and rises more slowly. An operating point solved at full supply does not give legal states. In an
operating-point analysis of the macro at tt 1.2 V 27 C with RST_N low, 80 of the 1024 cells were left with
q and qb less than 1 V apart.

.. list-table:: Access sequence (clock rises from 21 ns, every 10 ns)
   :header-rows: 1

   * - Clock rise
     - Write
     - Read, port A
     - Read, port B
   * - 21 to 51 ns
     - none (reset release and wake)
     - none
     - none
   * - 61 ns
     - row 63, 0xa5c3
     -
     -
   * - 71 ns
     - row 0, 0x5a3c
     -
     -
   * - 81 ns
     - row 32, 0x0ff0
     - row 63
     - row 0
   * - 91 ns
     -
     - row 0
     - row 32
   * - 101 ns
     -
     - row 32
     - row 63
   * - 111 ns
     -
     - row 63
     - row 63

The words put a 0 and a 1 in every bit across rows 0 and 63, so that no bit can pass by its power-up
value. The reads at 81 ns share their cycle with the write of row 32, which pulls the write WBL of bits 0,
1, 13 and 15 low under port A's read of a 1, the case in which the coupling from WBL pulls a read bitline
toward VREF, and WBLB of bits 4 to 11 low beside port B's RBL_B, under its read of a 1 in bits 4, 5, 9 and 11. In each cycle from 81 ns on the two ports
read different words, and at 111 ns the same one.

Checks
------

Each RD pin is strobed 4.0 ns and 9.5 ns after the clock rise that launched the read. A bit is wrong when
either strobe lies on the wrong side of half the supply, and the word read is assembled from the 4.0 ns
strobes. The access time is taken from the CLK pin's rise to RD crossing half the supply, for the bits that
had to change. Every measure starts from a sentinel, a measure left at the sentinel is counted in
measure_failures, and no figure is printed when any measure failed. Words are printed in decimal.

.. list-table:: Figures printed
   :header-rows: 1

   * - Figure
     - Meaning
   * - word_written_rowN, word_read_rowN
     - Word written to row N and word read from it (row63_again for the second read of row 63)
   * - word_written_b_rowN, word_read_b_rowN
     - The same for port B
   * - macro_bits_wrong, macro_bits_wrong_b
     - Bits wrong over the four reads of 16 bits on each port
   * - macro_access_ns, macro_access_ns_b
     - Longest access over the bits that changed, on each port
   * - ready_ns
     - RST_N release to READY at half the supply
   * - measure_failures
     - Measures that found nothing

Results
-------

The figures come from transistor-level blocks with estimated wire loads and the extracted sense slice, which
the macro's leaf cells take from ``benches/targets.toml`` like the sign-off, on the netlists of commit
504fd2a. The runs at tt_1p20V_27C and ss_1p08V_m40C ran one thread each beside other runs, and took 22 and
21 minutes of wall-clock time. No measure failed in either. Both corners read back
every word that was written, on both ports. The macro has not been run with port B at sf 1.08 V -40 C, ff
1.32 V 85 C or fs 1.08 V 85 C.

.. list-table:: Words written and read (the same at both corners and on both ports)
   :header-rows: 1

   * - Row
     - Written
     - Read by port A and by port B at tt and ss cold
   * - 63
     - 0xa5c3 (42435)
     - 0xa5c3 (42435)
   * - 0
     - 0x5a3c (23100)
     - 0x5a3c (23100)
   * - 32
     - 0x0ff0 (4080)
     - 0x0ff0 (4080)
   * - 63, second read
     - 0xa5c3 (42435)
     - 0xa5c3 (42435)

.. list-table:: Figures
   :header-rows: 1

   * - Figure
     - tt 1.2 V 27 C
     - ss 1.08 V -40 C
   * - macro_bits_wrong
     - 0 of 64
     - 0 of 64
   * - macro_bits_wrong_b
     - 0 of 64
     - 0 of 64
   * - macro_access_ns
     - 2.58 ns
     - 3.67 ns
   * - macro_access_ns_b
     - 2.69 ns
     - 3.57 ns
   * - ready_ns
     - 19.16 ns
     - 19.26 ns

The macro's access at ss cold is 0.34 ns longer on port A than the critical slice's in the function bench
(3.33 ns), and on port B 0.05 ns longer than the slice's (3.52 ns), both within the 4.0 ns limit. In the
macro the bits of a word cross half the supply together, so the difference lies in the shared path (clock,
phase generator and decoder with their full loads, which the slice bench lumps), not in one bit's column.
The longest read is port A's read of row 63 at 111 ns, a 1 after a 0 in bits 0, 1, 13 and 15. In the
waveforms of that run VREF stayed between 0.954 and 0.962 V over the reads from 81 ns, against its 0.95 V
source, and AZ crossed half the supply 1.77 ns after the clock rise, 60 ps after RBLG rose.
