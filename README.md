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

RESULTS_TABLE

## Commands

The test command, which `.ci/run` calls, builds everything from source, runs the project's own tests and
then the whole sign-off, and prints the pending list:

    make ci

The main job, the function bench of the critical slice at the typical corner, printing its figures:

    make function

Other targets: `make settling` runs the sense slice's auto-zero settling bench at ss and sf 1.08 V -40 C,
`make rtl` synthesises the wake sequencer to kit cells, and `make generated` checks that the typed-out
netlists and stimulus equal what their scripts write now.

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
| scripts/ | Synthesis, gate-level conversion, netlist and stimulus typing |
| sizing/ | gm/ID and inverter delay sweeps and the first-cut sizing script |
| signoff/ | The sign-off configuration, its locked limits and the pending list |
| tests/ | Tests of the project's scripts, with their inputs in tests/cases/ |
| doc/ | Design review table and design failures |
