Wake sequencer through the stock flow
=====================================

The wake sequencer (``rtl/wake_sequencer.sv``) is placed and routed by the stock Makefile of
OpenROAD-flow-scripts for ihp-sg13g2, from synthesis to the final report, with the design configuration in
``flow/sequencer/``. ``scripts/flow_sequencer.sh`` runs the flow and then times the routed design at the slow
and fast corners. It is called by ``make flow`` and by the command bench ``sequencer_flow`` of
``signoff/regfile.toml``, whose rows sequencer_setup_slack_ns, sequencer_hold_slack_ns and
sequencer_route_violations read its three figures. The flow works in ``build/flow``, or in ``flow`` under
``$SIGNOFF_DIR`` when signoff runs it, and nothing from the kit or the flow is copied into the project.

Flow settings
-------------

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
   * - Corners
     - ``CORNERS = slow fast``, with the kit's sg13g2_stdcell_slow_1p08V_125C and sg13g2_stdcell_fast_1p32V_m40C Liberty
   * - Synthesis Liberty
     - the kit's sg13g2_stdcell_typ_1p20V_25C
   * - Die and core
     - 40 by 40 um, core from (5.28, 7.56) to (35, 35), 775 um2
   * - Power grid
     - Metal1 rails and Metal4 straps at a 15.36 um pitch, which are the block's supply pins
   * - Tracks and global routing
     - 0.48 um across and 0.42 um up on Metal1 to Metal5, layer adjustment 0.3
   * - Clock tree
     - at most 8 sinks a cluster, buffers 100 um apart
   * - Hold repair margin
     - 0.05 ns
   * - Fill
     - sg13g2_fill_1 and sg13g2_fill_2, no decap cells
   * - Threads
     - ``NUM_CORES=1``

The platform's own grid of TopMetal rings and straps needs a core of at least 53.6 um a side, over six
times the area of the cells. The sequencer sits inside the macro, so it takes rails and straps of its own,
which the macro's grid reaches on Metal4. The platform's tracks miss the cells' grid, so the tracks are
made again on the cells' pitches.

Constraints
-----------

``flow/sequencer/constraint.sdc`` is read by every step of the flow and again by the timing runs.

.. list-table::
   :header-rows: 1

   * - Constraint
     - Value
     - Reason
   * - Clock clk
     - 10 ns, rising at 0 and falling at 5 ns
     - 100 MHz
   * - Clock uncertainty
     - 0.2 ns setup, 0.05 ns hold
     - jitter and margin of the macro's clock
   * - Clock transition at the port
     - 0.15 ns
     -
   * - Derate
     - 0.95 early, 1.05 late, on cell and net delays
     - on-chip variation
   * - Inputs pd and rst_n
     - 4.5 ns (min) and 5.5 ns (max) after the rise, from an sg13g2_buf_4
     - they change at the clock fall, and the high phase lasts at least 4.5 ns
   * - Every output
     - 0 ns (min) and 2.0 ns (max) before the next rise, into 20 fF
     - the periphery's drivers, and the AND of READY with RE and WE ahead of the input registers, need the rest of the cycle
   * - Combinational loop
     - ``set_disable_timing`` on u_discharge from B to Y
     - names the arc that the timer would cut anyway
   * - pd to weak_on and discharge
     - at most 2 ns from pin to pin, no hold check
     - asleep these gates run without a clock, and awake the state masks pd

The release of rst_n is timed like pd, so recovery and removal are checked at every register. Its assertion
needs no clock.

The discharge and weak-header gates hold each other off (break before make), which forms a loop. It is cut
at the B input of u_discharge, so the wake chain from pd through the discharge to the weak header is timed
in full. The leg from the weak header back to the discharge at sleep entry is not timed, because its order
comes from the gates' logic and no latency bounds it.

OpenSTA counts the input and output delays in a ``set_max_delay`` from an input port to an output port.
The bound on the pd paths is therefore written as 5.5 + 2.0 + 2.0 ns, which leaves 2 ns between the pins.

Timing and routing figures
--------------------------

After the flow, ``scripts/flow_timing.tcl`` opens ``6_final.odb`` in one openroad session for each corner,
with that corner's Liberty alone, the SDC above and propagated clocks. Parasitics are extracted by OpenRCX
with the platform's nominal rules and scaled by 1.11 at the slow corner and 0.89 at the fast one. The
platform has no extraction rules of its own for the slow and fast corners, so this bracket of 11% is a
chosen margin, not a figure of the kit.
``scripts/flow_figures.py`` reads the two reports and the detailed router's log, and prints the worst setup
slack and the worst hold slack over both corners and the router's last violation count. It fails when a
report, a corner, a slack or the router's completion is missing or unreadable, or when a slack is not
finite. Its tests are in ``tests/test_flow_figures.py``.

The figures below come from one run of ``make flow``. ``signoff sim signoff/regfile.toml sequencer_flow``
gave the same three figures to the last digit.

.. list-table::
   :header-rows: 1

   * - Corner
     - Setup slack (ns)
     - Hold slack (ns)
   * - slow, 1.08 V 125 C, RC x 1.11
     - 1.0275
     - 0.4164
   * - fast, 1.32 V -40 C, RC x 0.89
     - 1.6021
     - 0.1409
   * - worst, the bench's figure
     - 1.0275
     - 0.1409

The worst setup path is the 2 ns bound from pd to weak_on at the slow corner. The worst clocked path runs
from pd to awake_q with 3.52 ns of slack, and the recovery checks of rst_n keep 4.08 ns. The worst hold path runs from awake_q to
wl_en_q at the fast corner. The flow's own final report, with both corners in one session and unscaled
parasitics, gave 1.036 ns of setup slack and 0.138 ns of hold slack.

The detailed router ended with no violation (3 after its first iteration, none after the second), so
route_violations is 0. The routed block holds 4 registers, 19 logic cells, 3 clock buffers and 9 port
buffers, 448 um2 of cells or 58% of the core.

The run of ``make flow`` took 57 s of wall time and 62 s of CPU time (45 s user, 16 s system) on one
thread. The flow's ``make lvs`` was not run, and no DRC deck was run on the GDS.
