Wake sequencer bench
====================

The wake sequencer is verified in Icarus Verilog by a self-checking bench and a reset test. Both run on the
RTL (``rtl/wake_sequencer.sv``) and on the gate-level netlist that ``make rtl`` writes
(``build/rtl/wake_sequencer.v``), the latter with the kit's cell models (``sg13g2_stdcell.v`` and
``sg13g2_udp.v``). The bench runs the design beside a behavioural model of the sleep and wake table
(``rtl/wake_sequencer_model.sv``), which is written from the table and shares no code with the RTL.

Running it
----------

One command compiles and runs both benches on both views and prints one line a run and the sum of the
failures::

    python3 benches/sequencer.py

``make sequencer`` builds the netlist first and exits non-zero when a check fails. In the sign-off
configuration the command is the bench ``sequencer``, whose ``failures`` figure is the row
sequencer_bench_failures. The logs go to ``$SIGNOFF_DIR`` when it is set, else to a temporary folder, or
to the folder given with ``--out``. The script exits with 2 and prints no ``failures`` line when a tool,
a source or the kit is missing, when iverilog or vvp fails, or when a log lacks exactly one ``checks``
line and one ``failures`` line, has no check, or has FAIL lines that disagree with its count.

Model
-----

Each phase of the model drives the outputs below. Asleep, the weak header and the discharge follow PD with
no clock. Reset puts the model asleep.

.. list-table::
   :header-rows: 1
   :widths: 22 30 8 8 8 8 8 8 8

   * - Phase
     - Entered at
     - ready
     - wl_en
     - clamp
     - iso
     - weak_on
     - main_on
     - discharge
   * - awake
     - E2, or the edge that samples PD low before sleep
     - 1
     - 1
     - 0
     - 0
     - 1
     - 1
     - 0
   * - entering
     - N, the first rise that samples PD high
     - 0
     - 1
     - 0
     - 0
     - 1
     - 1
     - 0
   * - clamped
     - N+1 with PD high
     - 0
     - 0
     - 1
     - 0
     - 1
     - 1
     - 0
   * - asleep, PD high
     - N+2 with PD high, or reset
     - 0
     - 0
     - 1
     - 1
     - 0
     - 0
     - 1
   * - asleep, PD low
     - PD falls asleep, with no clock
     - 0
     - 0
     - 1
     - 1
     - 1
     - 0
     - 0
   * - waking
     - E1, the first rise that samples PD low asleep
     - 0
     - 0
     - 1
     - 1
     - 1
     - 1
     - 0

E2 follows E1 whatever PD does, and PD is sampled again at the rise after E2.

Checks
------

The clock runs at 100 MHz with a 5 ns high phase, and the bench drives clk, pd and rst_n from one process.
Every output is compared with the model just before and 0.05 ns after each change of any input, so a
change that the table does not call for is caught as well as a late or missing one. The directed cases
also compare the outputs with the table's vector at each named edge. Besides the comparison the bench
holds these rules:

* An access is taken at a rise only if READY was high before it. From that rise to the next, wl_en must
  be high and clamp, iso and discharge low with both headers on.
* wl_en is low whenever READY is low and was low at the last rise.
* discharge is never high while either header is on, checked at every change of the three nets,
  including changes of zero width.
* Each output toggles as often as the model's over the whole run, so a glitch of zero width counts.
* Each input of the break-before-make gates is held by force while asleep (weak_on or main_on held on
  with PD high, discharge held on with PD low), and the gate it feeds must keep its output off. A
  zero-delay run settles the gates in an order that hides a missing input, which the forces expose.

.. list-table:: Directed cases
   :header-rows: 1
   :widths: 26 50 24

   * - Case
     - Sequence
     - Required
   * - Power-up reset (R5)
     - rst_n low with the clock stopped and PD high, released, two rises
     - Asleep throughout
   * - Sleep and wake
     - PD high for three rises, held, released 2 ns after a rise
     - Table vector at N, N+1, N+2, PD release, E1, E2
   * - Access sampled with PD (DR3)
     - Access held high, PD rises 2 ns after a rise
     - Access at N taken and complete, enables and clamps at N+1, isolation, headers and discharge at
       N+2
   * - Accesses while READY is low (R2)
     - Access held high from N+1 through sleep, wake and E3
     - Six accesses refused from N+1 to E2, the one at E3 taken, wl_en low until E2
   * - One-cycle PD pulse (DR9)
     - PD high at N only
     - READY at N+1, no header turns off
   * - Two-cycle PD pulse (DR9)
     - PD high at N and N+1
     - READY at N+2, no header turns off
   * - PD released near N+1 and N+2
     - PD falls 0.2 ns before and 0.2 ns after N+1, and the same around N+2
     - READY at the first rise that samples PD low, and no header turns off before N+2
   * - PD released late or early (R1)
     - Asleep, PD falls 1 ns or 0.2 ns before a rise, or 0.2 ns after one
     - Weak header on at once, E1 at the next rise, READY at E2
   * - PD low asleep with no rise
     - PD low from 3 to 6 ns and from 9.6 to 9.8 ns after a rise
     - Weak header and discharge follow PD, no state change
   * - PD high again between E1 and E2 (R3)
     - PD rises 3 ns or 0.2 ns after E1, 0.2 ns before E2, or pulses between them
     - READY at E2, N at the next rise if PD is still high, headers on and discharge off until then
   * - Two rises after READY falls (DR10)
     - N, N+1, N+2, then the clock stops high for 300 ns and low for 200 ns, or low for 500 ns, with PD
       released or pulsed while stopped
     - Headers off and discharge on from N+2, weak header follows PD, E1 and E2 when the clock returns
   * - Clock stopped after N or N+1
     - Clock stopped high for 300 ns after N and low for 500 ns after N+1, PD pulsed while stopped
     - No change until the clock returns, headers on
   * - Clock stopped after N, PD released
     - PD falls 200 ns into the stop
     - No change until the clock returns, READY at the next rise
   * - Clock stopped awake
     - PD pulsed with no rise
     - No change
   * - Reset in operation (R5)
     - rst_n falls 3 ns after a rise while awake with PD low, at N+1 with PD high, and between E1 and E2,
       held across rises
     - Asleep at once, with the weak header on when PD is low, and E1 and E2 after release when PD is
       low
   * - Interlocks
     - Forces on weak_on, main_on and discharge while asleep
     - The discharge stays off while either header is forced on, and the weak header stays off while
       the discharge is forced on
   * - Random
     - 20,000 iterations from seed 20240
     - Model, rules and coverage

R4 concerns the sense slice and has no sequencer case.

Each random iteration draws the access input and then an rst_n pulse of 1 to 3 periods (0.4%), a clock
stopped high or low for 1 to 20 periods with up to two PD moves (1.6%), or an ordinary period. Of the
ordinary periods 25% move PD once and 6% pulse it, at offsets on a 0.1 ns grid from 0.2 to 4.8 ns and
5.2 to 9.8 ns after the rise. The run fails if it takes no entry, no return to READY before sleep, no sleep, no
E1, no E2, no E2 with PD high or no PD move asleep.

Reset test
----------

The reset test builds four copies of the design. None sees a clock edge before 100 ns, and every flop
starts unknown (X). The kit's flop, ``sg13g2_dfrbpq_1``, is built on the primitive ``ihp_dff_r``, which
has no initial value, so its output is X until RESET_B falls or a clock edge loads a known D. A low
RESET_B sets it to 0 with no clock.

.. list-table::
   :header-rows: 1
   :widths: 10 14 18 58

   * - Copy
     - PD
     - Clock until 100 ns
     - rst_n
   * - 1
     - high
     - stopped low
     - low from time 0
   * - 2
     - low
     - stopped low
     - low from time 0
   * - 3
     - high
     - stopped high
     - high, low at 10 ns
   * - 4
     - low
     - stopped high
     - unknown, low at 10 ns

Every copy is released at 20 ns. From the moment reset is asserted, an unknown (X or Z) output of any copy
at any time is a failure. At 5 ns copies 3 and 4 must still have unknown flops, else the test shows
nothing. The outputs must match the asleep vector (PD high) or the asleep vector with PD released (PD
low) under reset at 15 ns, at its end at 19.9 ns, 0.1 ns and 40 ns after release, and after PD moves both
ways with the clock stopped. The clock then runs for six rises, after which the copies with PD high must be
asleep at every rise and those with PD low at E1 and E2.

The RTL flops respond to a falling edge of rst_n, so rst_n is driven from its unknown start to 0 at time
0, which is such an edge. Under reset with PD low the weak header is on and the discharge off, as asleep
with PD released. The port table's headers off under reset holds with PD high.

What the runs do not show
-------------------------

Both views are run with zero delay. The kit models' specify blocks are not used and no SDF is read, so
the benches judge logic levels and the order in which Icarus settles the gates, not the time between the
header and discharge edges. That order is shown at transistor level by the wake bench, which simulates the
synthesized netlist, and the sequencer's timing belongs to its OpenROAD flow, which is not built yet.

Result
------

The run below is an Icarus Verilog 13.0 run of ``python3 benches/sequencer.py`` on the RTL and on the
gate-level netlist from ``make rtl``. ``signoff sim signoff/regfile.toml sequencer`` gave the same figure,
failures 0, for the row sequencer_bench_failures.

.. list-table::
   :header-rows: 1
   :widths: 30 25 20 25

   * - Run
     - Checks
     - Failures
     - CPU time
   * - RTL, sequences
     - 96,762
     - 0
     - about 1 s
   * - RTL, reset test
     - 54
     - 0
     - under 0.1 s
   * - Gate level, sequences
     - 96,762
     - 0
     - about 1 s
   * - Gate level, reset test
     - 54
     - 0
     - under 0.1 s

The random run took 2,393 entries, 1,025 returns to READY before sleep, 1,357 sleeps, 1,415 wakes (351 of
them with PD high at E2) and 2,051 PD moves asleep. It took 4,409 accesses and refused 5,668.

The planted fault ``tests/faults/clamped_state_headers_off.patch`` gives the clamped state the code 0010,
so the headers turn off at N+1. Applied to a copy of the project and rebuilt with ``make rtl``, it gave
8,383 failures in each view's sequences and none in the reset test, failures 16,766 in all.
