# muntin-regfile

muntin-regfile is a 64-word by 16-bit register file with one write port and one read port, built from sg13_lv
transistors of IHP SG13G2 for the always-on domain of a low-power microcontroller. Its main figure is a 4 ns
read that is correct on the first access after a 30 ns wake from power-down.

The array uses an 8T cell, so a read never disturbs stored data and a read and a write to different rows can
share a cycle. Each single-ended read bitline is sensed by an offset-canceling sense amplifier (after "A
Single-Ended Offset-Canceling Sense Amplifier Enabling Wide-Voltage Operations", Shen et al., IEEE TCAS-II,
2023, Section III). Each latch inverter is precharged to its own trip point, which a cap_cmim stores, and the
read-bitline step against VREF is amplified twice through the two capacitors before the pair closes into a
latch. Cancellation runs on every access, so power-down loses no calibration state. A PMOS header gates the
periphery in sleep while the array keeps its data on the always-on supply, and a clocked wake sequencer brings
the macro back in two clock cycles.

```
            RA,RE         WA,WE,WD                PD,RST_N   CLK
              |              |                    |          |
      +-------v--------------v-------+     +------v------+   |
      | input registers (gated rail) |<----+ wake        |<--+
      +---+----------------------+---+     | sequencer   |   |
          |                      |         | (always on) |   |
  +-------v-------+      +-------v------+  +--+--+---+---+   |
  | read wordline |      | write word-  |     |  |   |       |
  | decoder and   |      | line decoder |  headers,  |  clamps, isolation
  | drivers, clamp|      | drivers,clamp|  discharge |       |
  +-------+-------+      +-------+------+     |      READY   |
          | RWL[63:0]            | WWL[63:0]  v              |
  +-------v----------------------v------+  +------------+    |
  |  64 x 16 array of 8T cells (VDD)    |  | header and |    |
  |  RBL[15:0]      WBL/WBLB[15:0]      |  | discharge  |    |
  +-------+----------------------^------+  +------------+    |
          |                      |                            |
  +-------v---------+    +-------+-------+  +------------+   |
  | sense slices x16|    | write drivers |  | phase      |<--+
  | SOSA, 2 cmim,   |<---+ (NMOS)        |  | generator  |
  | precharge, VREF |    +---------------+  | PRE SMP AMP|
  +-------+---------+                       +------------+
          | output latch, isolation (always on)
          v
        RD[15:0]
```

## Results at the typical corner

Every figure below comes from the schematic (transistor-level blocks with estimated wire loads, nothing drawn
yet) in the sign-off run of `make ci` (`signoff run signoff/regfile.toml`) on a clean clone. The table gives
the typical corner, and the last column the worst of all five corners where the row runs at every corner.

| Row | Limit | tt 1.2 V 27 C | Worst corner | Bench |
|---|---|---|---|---|
| function_tt and function_corners, bits wrong of 16 reads and 2 hold checks | 0 | 0 | 0 | function |
| access_ns, clock edge to RD at half supply, 20 fF | at most 4.0 ns | 1.95 ns | 2.86 ns (ss 1.08 V -40 C) | function |
| offset_sigma_tt, 40 fixed-seed samples | at most 8 mV | 4.96 mV | | offset |
| offset_sigma_plain_tt, plain latch sensing | none | 29.9 mV | | offset_plain |
| offset_cancel_ratio | at most 0.4 | 0.166 | | offset, offset_plain |
| offset_sigma_cold, 40 samples at ss 1.08 V -40 C | at most 8 mV | | not measured | offset |
| wake_ns, PD fall to READY | at most 30 ns | 19.84 ns | 19.95 ns (ss 1.08 V -40 C) | wake |
| wake_access_ns, first read launched on READY | at most 4.0 ns | 1.95 ns | 2.81 ns (ss 1.08 V -40 C) | wake |
| wake_bits_wrong | 0 | 0 | 0 | wake |
| sleep_current_ua, 16 columns plus shared parts | at most 25 uA | | 4.74 uA (ff 1.32 V 85 C) | sleep |
| active_power_mw, a read every cycle at 100 MHz | at most 1.0 mW | 0.545 mW | | power |

The cold offset is not measured because 22 of the 40 samples fall outside the bench's 40 mV bisection
bracket. The auto-zero settling run (`make settling`, a make target outside CI) shows the cause: INL and INR
end the precharge phase within 1.24 mV of their trip points at tt, but up to 33 mV off at ss 1.08 V -40 C and
6.9 mV off at sf 1.08 V -40 C.

Figures that no row bounds, from the same run: VVDD before PD falls at most 0.8 mV and at E2 at least 99.99%
of VDD, peak VDD current at wake 3.2 mA at tt and 4.9 mA at ff (wake); VREF pin current asleep 2.06 uA at ff,
which is the gate leakage of the VREF MOS decoupling (sleep); idle cycles 107 uW and a stopped clock 0.21 uA
at tt (power). The sense offset mean at tt is 1.24 mV (offset, 40 samples, run with the same deck outside CI).

The rows still open, and every part not built yet, are listed in `signoff/pending`.

## Sense slice layout

The sense slice is drawn by `layout/sense_slice.py` (`make layout`, written to `build/layout/sense_slice.gds`)
at the width of two array columns, 6.6 um for the 3.3 um cell pitch that `scripts/type_column.py` assumes, and
is 42.0 um tall. The pitch is set by the two cap_cmim, which sit side by side, one over each half of the
latch, and whose TopMetal1 plates need 1.64 um of width and of space. Each stage places a PMOS row over an
NMOS row on a 0.41 um column grid, with its own well tie and substrate tie rails. Metal2 stubs reach metal3
tracks between the stages, and metal4 spines join the tracks.

The amplifier is three stages, mirrored about the slice axis. The latch core holds both inverters around
the footer node, with the auto-zero switches and their dummies outside them. The latch switches sit above
it with the phase complements on the axis, and the output buffer, its twin and the two-finger footer sit
below it. Neither inl nor inr has a track. Each is joined on metal1 and metal2 in the gap between the PMOS
and NMOS rows, where the inverter gates are also contacted, and rises through stacked vias from the gaps of the
switch row and the latch core to the TopMetal1 strap of its capacitor. Vss shields run in metal2 between the
islands and the phase complements, and the az, azb and amp spines are placed symmetrically about the axis. The wells of the PMOS that touch RBL
or VREF are on VDD, and those of the amplifier are on VVDD, in separate wells. `doc/sense_slice_layout.png`
is drawn from the GDS by `doc/sense_slice_layout.py`.

`signoff/sense_slice.toml` holds DRC, LVS and extraction of the slice and the row `slice_reads_wrong`
(`benches/slice_read.sp`, the slice alone on a 40 fF read bitline that sits 100 mV above or 300 mV below VREF
at the sample instant). The bench drives the phase pins with the instants that the phase generator gives in
the settling run at tt 1.2 V 27 C and ss 1.08 V -40 C, measured at half supply.

| Phase edge | tt | ss 1.08 V -40 C |
|---|---|---|
| pch rises, after the clock fall | 0.29 ns | 0.44 ns |
| rblg falls, after the clock fall | 0.93 ns | 1.22 ns |
| az and refg rise, after the clock fall | 1.27 ns | 1.67 ns |
| amp falls, after the clock fall | 1.54 ns | 1.95 ns |
| pch falls, after the clock rise | 0.70 ns | 0.98 ns |
| az and refg fall, after the clock rise | 1.14 ns | 1.49 ns |
| rblg rises, after the clock rise | 1.25 ns | 1.66 ns |
| amp rises, after the clock rise | 1.54 ns | 1.94 ns |

In the run of `signoff run signoff/sense_slice.toml`, DRC finds no error, LVS matches, and the extracted
slice reads all four reads right at tt 1.2 V 27 C, ss 1.08 V -40 C and ff 1.32 V 85 C. The extraction holds
64.0 fF of wiring capacitance, with 3.5 fF on each of inl and inr and at most 0.27 fF from a phase line to
either. In the macro's offset bench at tt 1.2 V 27 C the extracted slice has an offset of +25.3 mV against
-6.9 mV for the schematic, and at ss 1.08 V -40 C it still reads a 1 with RBL 40 mV below VREF, so the macro
benches still simulate the schematic of the slice.

| Net | Wiring, extracted (fF) |
|---|---|
| inl | 5.65 |
| inr | 5.71 |
| out | 6.16 |
| outb | 5.75 |
| net4 | 5.24 |

The settling run (`signoff sim benches/targets.toml settling`) gives these figures for the schematic and
for the extracted slice. The settle figures are inl and inr against their trip points as az falls, in mV.

| Figure | tt schematic | tt extracted | ss schematic | ss extracted |
|---|---|---|---|---|
| inl_settle_1_mv | -0.22 | -0.98 | -2.26 | -9.24 |
| inr_settle_1_mv | -0.24 | -0.32 | -1.89 | -2.16 |
| inl_settle_0_mv | -0.22 | -0.49 | 0.82 | 8.69 |
| inr_settle_0_mv | -0.23 | -0.45 | 2.35 | 0.16 |
| reads_wrong | 0 | 0 | 0 | 0 |
| latch_read_0_ns | 0 | 0.33 | 0.08 | 1.12 |
| latch_read_1_ns | 0.15 | 0.45 | 0.65 | 0.97 |

The slice passes DRC and LVS with the upper device sizes that the schematic may still take (auto-zero
switches 1 um, their dummies 0.5 um, latch inverters 0.9 um, footer 1.2 um), at 42.6 um of height.

The register file's benches (`signoff/regfile.toml`, `benches/targets.toml`) simulate the extracted slice.
The figures in the table above come from the earlier schematic run and have not been renewed on the
extracted slice.

## Commands

The test command, which `.ci/run` calls, builds everything from source, runs the project's own tests and
then the whole sign-off, and prints the pending list:

    make ci

The main job, the function bench of the critical slice at the typical corner, printing its figures:

    make function

Other targets: `make layout` draws the sense slice, `make settling` runs the sense slice's auto-zero
settling bench at ss and sf 1.08 V -40 C, `make macro` powers up, wakes, writes and reads the whole macro
at one corner (`CORNER`, default tt_1p20V_27C, about 14 minutes at tt), `make rtl` synthesises the wake
sequencer to kit cells, and `make generated` checks that the typed-out netlists and stimulus equal what
their scripts write now. `make crossings`, also outside CI, runs the function, wake, sleep and settling
benches at the 18 corner crossings of `benches/crossings.toml` (about four CPU hours, six runs at a time
by default, `JOBS=3` for fewer) and writes their tables to `doc/crossings.rst`.

## Tools

The project needs ngspice 45, Yosys with read_slang, Icarus Verilog, Python 3 with pytest and NumPy, the
IHP SG13G2 kit under `PDK_ROOT`, and `signoff`, the sign-off command installed on the machine. signoff runs the
benches at every corner, holds each figure to the specification and prints a verdict on its last line. Only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything still failing stands on the pending list
`signoff/pending`, which `make ci` prints.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | One SPICE subcircuit a block, the critical slice and the whole macro |
| benches/ | ngspice decks of the benches, their shared harness and typed-out stimulus |
| rtl/ | The wake sequencer in SystemVerilog |
| layout/ | The gdstk script that draws the sense slice |
| scripts/ | Synthesis, gate-level conversion, netlist and stimulus typing |
| sizing/ | gm/ID and inverter delay sweeps and the first-cut sizing script |
| signoff/ | The sign-off configuration, its locked limits and the pending list |
| tests/ | Tests of the project's scripts, with their inputs in tests/cases/ |
| doc/ | Design review table, design failures and the whole-macro run |
