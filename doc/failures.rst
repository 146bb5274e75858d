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
