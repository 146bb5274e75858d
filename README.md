# muntin-regfile

muntin-regfile is a 64-word by 16-bit register file with one write port and two read ports, built from
sg13_lv transistors of IHP SG13G2 for the always-on domain of a low-power microcontroller. Its main figure is
a 4 ns read that is correct on the first access after a 30 ns wake from power-down.

The array uses a 10T cell, an 8T cell with a second read stack, so a read never disturbs stored data and two
reads and a write to a third row can share a cycle. Each single-ended read bitline is sensed by an
offset-canceling sense amplifier (after "A Single-Ended Offset-Canceling Sense Amplifier Enabling Wide-Voltage
Operations", Shen et al., IEEE TCAS-II, 2023, Section III). Each latch inverter is precharged to its own trip
point, which a cap_cmim stores, and the read-bitline step against VREF is amplified twice through the two
capacitors before the pair closes into a latch. Cancellation runs on every access, so power-down loses no
calibration state. The read wordline is a pulse that closes three delay stages after the clock rise, so a read
of a 0 takes its bitline down by 0.56 to 0.98 V over the corners and crossings instead of to ground, and the
precharge restores only that swing. The precharge phase opens in the clock-low phase before a read and is
qualified by RE through a latch that is transparent while the clock is low, so RE should be valid at the clock
fall (an RE that arrives later shortens the auto-zero, which has not been simulated). A clock stopped low with
RE high keeps the sense inverters at their trip points, about 0.41 mA at tt, until it runs again. A PMOS
header gates the periphery in sleep while the array keeps its data on the always-on supply, and a clocked wake
sequencer brings the macro back in two clock cycles. Port B has its own registers, decoder, sense slices (the
same drawn slice) and a copy of the phase generator, and a replica bitline holds its amplify phase back
wherever the cells are slow against the delay chain (`doc/read_port_b.rst`).

```
       RA,RE   RA_B,RE_B      WA,WE,WD        PD,RST_N      CLK
         |         |              |               |          |
      +--v---------v--------------v--+     +------v------+   |
      | input registers (gated rail) |<----+ wake        |<--+
      +--+---------+-------------+---+     | sequencer   |   |
         |         |             |         | (always on) |   |
  +------v--+ +----v-----+ +-----v------+  +--+--+---+---+   |
  | RWL     | | RWL_B    | | WWL        |     |  |   |       |
  | decoder,| | decoder, | | decoder,   |  headers,  |  clamps, isolation
  | clamps  | | clamps   | | clamps     |  discharge |       |
  +----+----+ +----+-----+ +-----+------+     |      READY   |
       |RWL[63:0]  |RWL_B[63:0]  |WWL[63:0]   v              |
  +----v-----------v-------------v------+  +------------+    |
  |  64 x 16 array of 10T cells (VDD)   |  | header and |    |
  |  RBL, RBL_B, WBL/WBLB [15:0]        |  | discharge  |    |
  +--+-------------+-------------^------+  +------------+    |
     |RBL          |RBL_B        |                            |
  +--v---------+ +-v----------+ ++-------------+ +----------+ |
  | slices A   | | slices B   | | write drivers| | phase    |<+
  | x16, SOSA, | | x16, same  | | (NMOS)       | | gen. A,  |
  | 2 cmim     | | drawing    | +--------------+ | gen. B,  |
  +--+---------+ +-+----------+                  | replica  |
     |             |  output latches, isolation  | bitline  |
     v             v                             +----------+
   RD[15:0]      RD_B[15:0]
```

## Ports

| Pin | Direction | Function |
|---|---|---|
| CLK | input | Clock, rising edge, 100 MHz |
| RE, RA[5:0] | input | Port A read enable and address, registered at the CLK rise |
| RE_B, RA_B[5:0] | input | Port B read enable and address, registered at the CLK rise |
| WE, WA[5:0], WD[15:0] | input | Write enable, address and data, registered at the CLK rise |
| RD[15:0], RD_B[15:0] | output | Read data of port A and port B, held until that port's next read, low asleep, unknown after a wake until that port's first read completes |
| PD | input | Power-down request, registered at the CLK rise |
| RST_N | input | Asynchronous reset of the wake sequencer |
| READY | output | High while accesses are accepted; RE, RE_B and WE are gated by it |
| VREF | analog input | Sense reference, VDD - 130 mV, at most 2 kOhm source resistance |
| VDD, VSS | supply | 1.08 to 1.32 V |

The datasheet (`doc/datasheet.rst`) gives the timing and the rules of each pin.

## Results at the typical corner

Every figure below comes from the sign-off run of `make ci` on a clean clone of commit 504fd2a (`bash
.ci/run`, 25.8 minutes on 8 cores and 9,944 s of CPU time in all) unless it names another run. The sense slice
is simulated from its extraction in every bench, and the other blocks are transistor-level schematics with
estimated wire loads. The table gives the typical corner, and the last column the worst of all five corners
where the row runs at every corner. Rows marked port B are the project's own.

| Row | Limit | tt 1.2 V 27 C | Worst corner | Bench |
|---|---|---|---|---|
| function_tt and function_corners, bits wrong of 16 reads and 2 hold checks | 0 | 0 | 0 | function |
| access_ns, clock edge to RD at half supply, 20 fF | at most 4.0 ns | 2.55 ns | 3.33 ns (ss 1.08 V -40 C) | function |
| port B: port_b_function_tt and port_b_function_corners, bits wrong of 17 reads | 0 | 0 | 0 | function |
| port B: port_b_access_ns, clock edge to RD_B at half supply, 20 fF | at most 4.0 ns | 2.67 ns | 3.52 ns (ss 1.08 V -40 C) | function |
| offset_sigma_tt, 40 fixed-seed samples, offset bench (one slice, below) | at most 8 mV | 4.44 mV | | offset |
| offset_sigma_cold, 40 samples at ss 1.08 V -40 C, offset bench | at most 8 mV | | 7.10 mV | offset |
| offset_after_1_tt and offset_after_1_cold, threshold after a read of a 1, offset bench | at most 8 mV | 4.46 mV | 6.28 mV (ss 1.08 V -40 C) | offset |
| offset_after_0_tt and offset_after_0_cold, threshold after a read of a 0, offset bench | at most 8 mV | 4.43 mV | 8.80 mV (ss 1.08 V -40 C), missed | offset |
| offset_sigma_plain_tt, plain latch sensing, same bench | none | 21.5 mV | | offset_plain |
| offset_cancel_ratio | at most 0.4 | 0.207 | | offset, offset_plain |
| wake_ns, PD fall to READY | at most 30 ns | 19.85 ns | 19.96 ns (ss 1.08 V -40 C) | wake |
| wake_access_ns, first read launched on READY | at most 4.0 ns | 2.55 ns | 3.32 ns (ss 1.08 V -40 C) | wake |
| wake_bits_wrong | 0 | 0 | 0 | wake |
| port B: port_b_wake_access_ns and port_b_wake_bits_wrong | at most 4.0 ns, 0 | 2.66 ns, 0 | 3.52 ns (ss 1.08 V -40 C), 0 | wake |
| sleep_current_ua, 16 columns plus shared parts, both ports | at most 25 uA | | 6.49 uA (ff 1.32 V 85 C) | sleep |
| active_power_mw, a read every cycle at 100 MHz on port A of rows 0 and 1, a 0 and a 1, so each read bitline falls in every other read, port B idle | at most 1.0 mW | 0.913 mW | | power |
| active_power_zeros_mw, project row, the same with two rows of zeros, so every read bitline falls in every read | at most 1.0 mW | 0.929 mW | | power |
| port B: active_power_both_ports_mw, stretch, both ports reading every cycle, port A rows 0 and 1 and port B the other row, four cycles | at most 1.0 mW | 1.59 mW, missed | | power |
| model_access_error_pct, model against a transistor read of the far rows (slice without port B) | at most 15% | 1.5% | 9.2% (ss 1.08 V -40 C) | model |
| model_read_margin_mv, project row: margin beyond the mean offset and 3 sigma of kT/C | at least 48 mV | 140.7 mV | 139.1 mV (fs 1.08 V 85 C) | model |
| sequencer_bench_failures, Icarus bench and reset test on RTL and netlist | 0 | 0 | | sequencer |
| sequencer_setup_slack_ns and hold, slow and fast Liberty, 5% derate | at least 0 | 1.03 ns, 0.14 ns | | sequencer_flow |
| sequencer_route_violations | 0 | 0 | | sequencer_flow |

Access at the other corners: 2.16 ns at ff 1.32 V 85 C, 2.82 ns at sf 1.08 V -40 C and 3.29 ns at fs 1.08 V
85 C on port A, and 2.24, 2.98 and 3.43 ns on port B. At every corner port B's replica fires before the
chain's amplify tap, so the chain sets AMP_B (`doc/read_port_b.rst`). In port A's read of a 0 in row 62 the
bitline swings 0.82 V at tt and 0.56 to 0.92 V over the five corners (least at sf 1.08 V -40 C), and it
stands 349 mV (sf cold) to 644 mV (ff hot) below VREF when AMP rises (function bench). The stretch rows
miss: access 3.33 ns against 2.5 ns, offset sigma 4.44 mV at tt and 7.10 mV at ss cold against 4 mV, and
both-port power.

Over the 18 corner crossings (`make crossings` on the extracted slice, `doc/crossings.rst`, run on the tree
of commit 504fd2a before it was committed), port A read every bit right in the function and wake benches
wherever they ran, with the longest access 3.87 ns at ss 1.08 V 85 C, and the least bitline swing of a read
of a 0 was 0.56 V at sf 1.08 V -40 C. Port B reads 14 of 17 bits wrong in the function bench and 2 of 6 in
the wake bench at ss 1.08 V 85 C, where RD_B is still switching at the 4.0 ns strobe, as it did with the
level wordline (row port_b_ss_1p08V_85C of `signoff/pending`). At ff 1.32 V -40 C ngspice stopped the
function bench with a timestep too small, so that crossing has no function figure (row
function_ff_1p32V_m40C). The auto-zero settling figure of INL after a read of a 1 misses its 1 mV at eight
crossings, every one at 1.08 V -40 C, ss and fs at 1.32 V -40 C, ss 1.08 V 85 C and the ss cold crossing
with fast passives (1.07 to 1.64 mV). Sleep stays within 6.49 uA at every crossing.

The rows on each history are the project's own. At ss cold the threshold after a read of a 0 misses its
limit on the offset bench, because the memory of the previous read there varies with each sample's
mismatch (row regfile:spec:offset_after_0_cold of `signoff/pending`). The phase generator now holds more
devices, so the fixed seeds draw another mismatch sample set than before this change. The planted fault that
draws port A's read stacks in the thick-oxide device takes the model's read margin to -52 mV at ss cold and
below 19 mV at every corner, since the weak stack moves the bitline too little within the wordline's pulse.

The run took 25.8 minutes and 9,944 s of CPU time (9,883 s user and 61 s system), within the 30 minutes
and 12,000 s that CI is held to. Port B nearly doubled the transistors of the critical slice, so its column
carries the 53 rows that no bench accesses as one lumped instance a bitline segment, the model bench runs
its transistor read of port A on the slice without port B and beside its block runs, the wake bench reads
two cycles after each wake, the offset search starts near the mean offset, and the oversized-dummy fault is
caught by the slice's own read bench (`doc/failures.rst`, Second read port doubled the time of the slice
benches). The slice benches release reset before the first clock edge, so their first access comes one
cycle earlier. The power bench grew by ten cycles of reads of zeros. Time of each bench in that run, from
the file times of its one-thread runs:

| Bench | tt 1.2 V 27 C | ss 1.08 V -40 C | ff 1.32 V 85 C | sf 1.08 V -40 C | fs 1.08 V 85 C | In all |
|---|---|---|---|---|---|---|
| function | 459 s | 432 s | 471 s | 436 s | 411 s | 2,209 s |
| wake | 438 s | 422 s | 437 s | 430 s | 424 s | 2,151 s |
| offset, 40 samples a corner | 1,095 s (23 to 38 s a sample) | 1,654 s (32 to 72 s) | | | | 2,749 s |
| offset_plain, 40 samples | 752 s (18 to 21 s) | | | | | 752 s |
| power | 612 s | | | | | 612 s |
| sleep | | | 19 s | | | 19 s |
| model, wall-clock with two runs side by side | 104 s | 116 s | 118 s | 117 s | 90 s | 545 s |
| sequencer and sequencer_flow | 71 s | | | | | 71 s |
| fault thick_oxide_read_stack (model_read_margin_mv), wall-clock | 90 s | 102 s | 94 s | 79 s | 71 s | 436 s |
| fault clamped_state_headers_off | 3 s | | | | | 3 s |
| sense_slice.toml: slice_read, fault oversized_dummy (slice_reads_wrong), DRC, LVS and extraction | 5 s | 5 s | 5 s | | | 13 s wall-clock |

Asleep at ff 1.32 V 85 C the macro draws 6.49 uA from VDD (the row's figure) and 2.06 uA from the VREF pin,
the gate leakage of the VREF MOS decoupling, so all pins together draw 8.55 uA.

The offset figures come from the offset bench: one extracted slice on the macro's phase generator, whose
phase lines carry inverter-input stand-ins for the other 15 slices, with RBL driven through 1 kOhm. On that
bench the offset's mean is -12.2 mV at tt and -18.0 mV at ss cold (midpoint of the two histories), and the
memory of the previous read, the offset after a read of a 1 less that after a read of a 0, is -1.9 to -1.3
mV at tt and -26.9 to -7.5 mV at ss cold (mean -15.3 mV) over the 40 samples. In the macro one phase
generator drives 16 slices, whose auto-zero switches, dummies and latch switches load AZ and AMP more than
the stand-ins, so AZ falls about 0.2 ns later at ss cold, after RBLG rises (waveforms of `make macro` at ss
1.08 V -40 C). The macro's offset has not been simulated on these benches, so its mean, sigma and memory
are not known. The sizes, the auto-zero at the cold corners, the coupling ratios, the read margin with the
drawn NET4 and the energy per read are in `doc/sense_amplifier.rst`. A read spends 210 fJ (a 0) to 243 fJ
(a 1) of the gated supply in one slice at tt and 72 to 91 fJ at ss cold (settling bench on the extraction).

Figures that no row bounds, from the same run: VVDD before PD falls at most 1.31 mV (ff) and at E2 at least
99.99% of VDD (wake); idle cycles 159 uW and a stopped clock 0.34 uA at tt (power). The peak current of
the critical slice's VDD pin from the fall of PD to 25 ns after it is 4.6 mA at tt and 6.8 mA at ff (wake).
That pin feeds the header's inrush into the gated rail, and the bench builds one output of each port, whose
gate sits on the column's supply. At READY every output of both ports switches from low to the data that
its output latch powered up with and charges its pin load, which this figure does not hold. The whole
macro, run by `make macro` at tt 1.2 V 27 C and ss 1.08 V -40 C on the extracted slice, writes and reads
back its three words on both ports with no wrong bit and an access of 2.58 and 3.67 ns on port A and 2.69
and 3.57 ns on port B (`doc/macro.rst`, netlists of commit 504fd2a). The datasheet is `doc/datasheet.rst`.
The read model (`doc/model.rst`) agrees with the transistor read of port A within 9.2% at every corner.
The million-read run (`doc/million.rst`) was last made on the slice's schematic before the long-channel
sizes and has not been run again. Its kT/C term is an estimate from `.noise`.

The rows still open are listed in `signoff/pending`. The run of `signoff/regfile.toml` ends in SIGNOFF
OPEN: every locked row and every port B row is met on the extracted slice at every corner where it runs,
both planted faults are caught, and the project's row offset_after_0_cold stands on the pending list. The
verdict does not cover the rest of that list either: the auto-zero settling misses its 1 mV on INL after a
read of a 1 at the cold corners, the coupling capacitors are not several times their nodes, port B misses
at the crossing ss 1.08 V 85 C, and the function bench has no figure at the crossing ff 1.32 V -40 C. `signoff/sense_slice.toml` ends in
SIGNOFF PASS.

## Sense slice layout

The sense slice is drawn by `layout/sense_slice.py` (`make layout`, written to `build/layout/sense_slice.gds`)
6.6 um wide, the width of two columns of the 8T cell that it was drawn for, and 44.48 um tall. The 10T cell
that `scripts/type_column.py` now assumes is 4.1 um wide, so the slice sits within the 8.2 um of its two
columns and was not redrawn. Port A's and port B's slices stand in two rows on each side of the array. The script reads w and l of every device from `cells/sense_slice.spice`. Each stage places
a PMOS row over an NMOS row, with its own well tie and substrate tie rails, on a column grid of 0.41 um that
it widens wherever a gate is long, so the latch core spaces its 0.5 um auto-zero switches and dummies at
0.47 um and its 0.3 um inverters at 0.41 um. A well that would end within 0.31 um of the slice edge runs out
to the edge. Metal2 stubs reach metal3 tracks between the stages, and metal4 spines join the tracks.

The amplifier is three stages, mirrored about the slice axis. The latch core holds both inverters around
the footer node, with the auto-zero switches and their dummies outside them. The latch switches sit above
it with the phase complements on the axis, and the output buffer, its twin and the two-finger footer sit
below it. The two cap_cmim lie one above the other on MIM between Metal5 and TopMetal1. C1 (3.2 um square)
sits at the left over the input gates, where net4 rises straight into its Metal5 plate, and C2 (2.82 um
square) sits at the right over the output buffer, whose out track reaches its plate from below. Neither
plate lies over a phase line. Neither inl nor inr has a track. Each is joined on metal1 and metal2 in the
gap between the PMOS and NMOS rows, where the inverter gates are also contacted, and a metal4 riser joins
its nodes in the core and in the switch row. Inl rises through stacked vias in the switch-row gap to the
TopMetal1 of C1 and inr in the core gap to that of C2. Out and outb cross between the switch row and the
core on adjacent tracks with a vss shield track on either side, and every phase line reaches the two sides
through the same crossings. The rblen and refen spines run at the right edge, clear of the plate of C1.
The wells of the PMOS that touch RBL or VREF are on VDD, and those of the amplifier are on VVDD, in separate
wells. `doc/sense_slice_layout.png` is drawn from the GDS by `doc/sense_slice_layout.py`.

`signoff/sense_slice.toml` holds DRC, LVS and extraction of the slice and the row `slice_reads_wrong`
(`benches/slice_read.sp`, the slice alone on a 40 fF read bitline that sits 100 mV above or 300 mV below VREF
at the sample instant). The bench drives the phase pins with the instants that the phase generator gives in
the settling run at tt 1.2 V 27 C and ss 1.08 V -40 C, measured at half supply. That run loads the phase
lines with one slice and inverter-input stand-ins for the other 15, so the instants are those of the slice
benches. In the macro the lines carry 16 slices, and at ss cold AZ falls about 0.2 ns later than in the
table, after RBLG has risen (waveforms of `make macro`).

| Phase edge | tt | ss 1.08 V -40 C |
|---|---|---|
| pch rises, after the clock fall | 0.29 ns | 0.44 ns |
| rblg falls, after the clock fall | 0.94 ns | 1.23 ns |
| refg rises, after the clock fall | 1.28 ns | 1.68 ns |
| az rises, after the clock fall | 1.33 ns | 1.75 ns |
| amp falls, after the clock fall | 1.57 ns | 2.00 ns |
| pch falls, after the clock rise | 0.71 ns | 0.99 ns |
| refg falls, after the clock rise | 1.15 ns | 1.50 ns |
| az falls, after the clock rise | 1.18 ns | 1.55 ns |
| rblg rises, after the clock rise | 1.26 ns | 1.67 ns |
| amp rises, after the clock rise | 2.09 ns | 2.61 ns |

In the run of `signoff run signoff/sense_slice.toml`, DRC finds no error, LVS matches, and the extracted
slice reads all four reads right at tt 1.2 V 27 C, ss 1.08 V -40 C and ff 1.32 V 85 C. The extraction holds
69.6 fF of wiring capacitance.

| Net | Wiring, extracted (fF) | Largest phase line onto it (fF) |
|---|---|---|
| inl | 4.66 | azb 0.67 |
| inr | 4.46 | azb 0.70 |
| out | 6.59 | azb 0.62 |
| outb | 5.60 | azb 0.65 |
| net4 | 2.27 | rblen 0.17 |

Every phase line (az, azb, amp, ampb, rblen, rblenb, refen and refenb) couples onto out and onto outb within
0.03 fF of each other, and onto inl and onto inr within 0.09 fF (amp, 0.27 against 0.17 fF). Inl and inr
couple by 0.09 fF. The larger part of the phase coupling onto inl and inr comes from the gates of the long
auto-zero switches and dummies next to their nodes, which the halves share equally.

The register file's benches (`signoff/regfile.toml`, `benches/targets.toml`, `benches/crossings.toml`)
simulate the slice's extraction through its layout key, so every figure of the sense path in the results
above comes from the extracted slice. The sizes, the auto-zero at the cold corners, the coupling ratios,
the read margin and the energy per read are in `doc/sense_amplifier.rst`.

### Design runs on the drawn wiring

The slice's schematic, which LVS compares, carries no wiring. `make wiring` types every capacitor of the
extraction that touches INL, INR, OUT, OUTB or NET4 into `cells/sense_slice_wiring.spice`, `make wired`
puts it inside a copy of the schematic, and `benches/design.toml` simulates that copy (`make design
BENCH=settling CORNER=ss_1p08V_m40C`, also `offset`, `offset_plain` and `function`). `make generated` fails
when the typed wiring no longer matches the drawing. The sizings tried on the wired schematic, and the
ones that failed, are in `doc/failures.rst`.

## Commands

The test command, which `.ci/run` calls, builds everything from source (the sequencer, the typed-out
netlists, the sizing tables and the slice's layout), runs the project's own tests, then `signoff run` on each
configuration in `signoff/` (the register file and the drawn sense slice), and prints the pending list:

    make ci

The main job, the function bench of the critical slice at the typical corner, printing its figures:

    make function

Other targets: `make layout` draws the sense slice, `make wiring` types its drawn wiring and `make design`
runs one bench on the schematic with that wiring, `make settling` runs the sense slice's auto-zero
settling bench at ss and sf 1.08 V -40 C, `make macro` powers up, wakes, writes and reads the whole macro
at one corner (`CORNER`, default tt_1p20V_27C, about 25 minutes at tt), `make rtl` synthesises the wake
sequencer to kit cells, `make sequencer` runs its Icarus bench and reset test on the RTL and the netlist
(`doc/sequencer.rst`), `make flow` places and routes it through the stock OpenROAD flow and prints its
worst slack at the slow and fast corners and its routing violations (`doc/sequencer_flow.rst`, about a
minute), `make model` runs the model bench at one corner (`doc/model.rst`, about four minutes),
`make million` draws a million reads from the model at each corner with 16 offset samples each
(`doc/million.rst`, about half an hour on 6 cores), and `make generated` checks that the typed-out
netlists and stimulus equal what their scripts write now. The datasheet's plots are drawn by
`python3 doc/plots/datasheet_plots.py` and `python3 doc/plots/timing_diagram.py` from recorded runs. `make crossings`, also outside CI, runs the function, wake, sleep and settling
benches at the 18 corner crossings of `benches/crossings.toml` (about four CPU hours, six runs at a time
by default, `JOBS=3` for fewer) and writes their tables to `doc/crossings.rst`.

## Tools

The project needs ngspice 45, Yosys with read_slang, Icarus Verilog, Python 3 with pytest, NumPy, gdstk and Matplotlib (for the datasheet's plots only), the
IHP SG13G2 kit under `PDK_ROOT`, OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME` and KLayout, and `signoff`, the sign-off command installed on the machine. signoff runs the
benches at every corner, holds each figure to the specification and prints a verdict on its last line. Only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything still failing stands on the pending list
`signoff/pending`, which `make ci` prints.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | One SPICE subcircuit a block (the column and the replica column typed out by `scripts/type_column.py`), the critical slice and the whole macro |
| benches/ | ngspice decks of the benches, their shared harness and typed-out stimulus |
| rtl/ | The wake sequencer in SystemVerilog, its model of the sleep and wake table and its Icarus benches |
| flow/ | The wake sequencer's configuration, constraints and power grid for the stock OpenROAD flow |
| layout/ | The gdstk script that draws the sense slice |
| scripts/ | Synthesis, gate-level conversion, netlist and stimulus typing, the sequencer's flow script and its timing report |
| sizing/ | gm/ID, inverter delay and auto-zero loop sweeps and the first-cut sizing script |
| signoff/ | The sign-off configurations, the locked limits and the pending list |
| tests/ | Tests of the project's scripts, with their inputs in tests/cases/, and the planted faults in tests/faults/ |
| model/ | The read model, its command bench and block decks, and the million-read run |
| doc/ | Datasheet and its plots, design review table, design failures, the read model, the million-read run, the sense amplifier's settling, read port B and its replica bitline, the wake sequencer's bench and flow, the whole-macro run, the corner crossings and the slice's layout picture |
