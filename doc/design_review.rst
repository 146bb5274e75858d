Design review
=============

The architecture was reviewed before design by readers who had only the requirements and the architecture
document. Each finding below names the case that breaks the architecture as first written, its severity, the
fix that the design carries, and the bench or test that covers it. A second reading added the cases R1 to
R5, a reading of the first landing with its runs added A0 to A4, and the work on the model, the sequencer's bench and flow and the whole macro at the cold corners added B1 to B6. A run with the extracted sense slice in every bench added B7, a reading of that run added D1 to D4, E3 and E4, and a reading of the plan for the second read port added E1, E2 and E5. Two findings on the landed design added H1 and H2. The slice's extraction is now in every bench, and the figures below come from the sign-off run of commit 504fd2a unless a row names another run. Status gives what has been run so far. "Open" means that the covering run has not been made or has not
passed yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 16 10

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - DR1
     - Asleep at ff 1.32 V 85 C with VVDD collapsed, the PMOS halves of the RBL and reference gates conduct
       and join the held RBLs to VREF (36 to 80 uA), and PMOS wells on VVDD are forward-biased.
     - serious
     - The last drivers of the RBL gate, reference gate and precharge are on VDD and forced by iso. Every
       PMOS that touches RBL or VREF has its well on VDD.
     - sleep bench (VDD and VREF pin currents)
     - met: 6.49 uA at ff 1.32 V 85 C with port B, VREF pin 2.06 uA (decoupling gate leakage)
   * - DR2
     - The gated periphery leaks too little to collapse VVDD within a bench, so the wake rows pass without
       a wake.
     - serious
     - An always-on NMOS discharges VVDD once both headers are off and lets go when PD falls, before the
       weak header turns on.
     - wake bench (VVDD before PD falls, VVDD at E2, peak VDD current)
     - met at all five corners: VVDD at most 1.3 mV before PD falls, 99.99% at E2, peak current of the
       slice's VDD pin 6.8 mA at ff, which holds the header's inrush but not the 32 outputs that switch to
       their latches' power-up data at READY
   * - DR3
     - A write and a read sampled together with PD were cut short by clamps and isolation at the same edge.
     - serious
     - The access sampled with PD completes. Enables and clamps follow at N+1, isolation, headers off and
       discharge at N+2.
     - wake bench writes row 5 (then row 6) and reads row 0 in the PD cycle, reads row 5 (row 6) after wake;
       the sequencer bench checks the outputs at N, N+1 and N+2 with an access taken at N
     - met at all five corners; sequencer bench 0 failures on the RTL and the gate-level netlist
   * - DR4
     - NMOS auto-zero switches passing the trip point barely conduct at ss 1.08 V -40 C and cannot settle in
       the precharge phase.
     - serious
     - Auto-zero switches are CMOS transmission gates with half-size dummies, and PRE opens at the clock
       fall before the read, so auto-zero lasts half a period at every corner (A1).
     - settling bench (make settling) at ss and sf cold, from both previous states
     - open at ss cold: 1.64 mV from the trip point on INL after a read of a 1 (1 mV required), 1.36 mV at
       sf cold, 0.86 mV at tt (make settling, autozero_settling_cold)
   * - DR5
     - NMOS latch switches cannot pull a latch node above the trip point at ss -40 C, so the latch never
       regenerates.
     - serious
     - Latch switches are CMOS transmission gates, closed while the RBL gate stays on.
     - function bench at ss and sf cold
     - function bench: 0 bits wrong at ss and sf cold. Settling bench: the latch reaches 90% of the rails
       0.65 ns after AMP at ss cold (0.6 ns asked, missed) and 0.30 ns at sf cold, with about 1 nA of
       slice current after it
   * - DR6
     - The mean offset of switch injection (23 to 28 mV toward a 0) was missing from the read margin.
     - serious
     - Half-size dummies and a 4.1 fF C1, and VREF recentred at VDD - 130 mV. The offset benches print each
       sample, so the mean is reported beside the sigma.
     - offset and offset_plain benches
     - on the offset bench (one slice with stand-in phase loads): mean -12.2 mV, sigma 4.44 mV at tt;
       mean -18.0 mV, sigma 7.10 mV at ss cold (40 samples each, extracted slice, sign-off run of 504fd2a);
       the macro's mean has not been simulated (H2)
   * - DR7
     - A write-bitline edge lands on a floating RBL and moves it by up to 270 mV.
     - serious
     - One chain fires the write drivers and then releases the RBL precharge. The column's estimated loads
       carry RBL to WBL coupling with a shield line between them.
     - function bench: each read shares its cycle with the write of the next row, whose data pulls WBL
       low in every cycle that reads a 1
     - met at all five corners
   * - DR8
     - Large sense inverters leave the plain latch too well matched for the cancellation ratio.
     - serious
     - The sense inverters stay at the area limit (Wn 0.45 um, Wp 0.9 um at L 0.13 um), and the residual is
       cut with dummies and capacitor size.
     - offset and offset_plain benches at tt
     - met: 21.5 mV plain against 4.44 mV cancelled, ratio 0.207 (extracted slice, sign-off run of 504fd2a)
   * - DR9
     - A one-cycle PD pulse made the entry and wake tables collide.
     - moderate
     - Once PD falls before N+2 no header turns off, and READY returns at the next edge.
     - sequencer bench (make sequencer) on the RTL and the gate-level netlist: one- and two-cycle PD
       pulses, PD released 0.2 ns either side of N+1 and N+2, and the random run
     - met: 0 failures
   * - DR10
     - A clock that stops when READY falls leaves the periphery powered.
     - moderate
     - Two CLK rises after READY falls reach the sleep state, and the port table requires them.
     - sequencer bench: exactly two rises after READY falls, then the clock stopped high or low
     - met: headers off and discharge on from N+2, 0 failures
   * - DR11
     - Cycles without a read sensed undriven RBLs and overwrote RD.
     - moderate
     - PRE, SMP, AMP and the output latch enable are qualified by RE.
     - function bench, a read followed by two write-only cycles with RD unchanged
     - met at all five corners
   * - DR12
     - The kit latch and AND2 at the slow corner are over the output budget.
     - moderate
     - The access budget carries 0.65 ns for the output path, and the latch opens as AMP resolves.
     - function bench access at every corner
     - met: 3.33 ns at ss 1.08 V -40 C on the extracted slice (port B 3.52 ns), 3.87 ns on port A over
       the crossings
   * - DR13
     - VREF carried a data-dependent load through its source resistance.
     - moderate
     - NET4 returns to VDD with its RBL before PRE, and VREF has 10 pF on chip.
     - function bench feeds VREF through 2 kOhm
     - reads right at all five corners with VREF through 2 kOhm; the charge that a read exchanges with
       VREF still depends on the data and can flow either way (datasheet)
   * - DR14
     - The model's access time carried a bitline term that the circuit does not have.
     - moderate
     - The model follows the circuit's terms, and the bitline swing enters only the failure probability.
     - model bench, not built yet
     - open
   * - DR15
     - The CI estimate left out the faults' reruns, and kind models judges no layout.
     - moderate
     - The estimate counts each fault's row, and the drawn slice gets its own configuration of kind analog.
     - CPU time of every bench in each closing note
     - met: the layout fault fails the slice's LVS in its own configuration, and the function_tt fault
       reruns one corner
   * - R1
     - PD falling 1 ns before a CLK rise leaves the rail one clock period from main header on to READY.
     - serious
     - The header and VVDD decoupling bring VVDD to 95% within one period of main header on.
     - wake bench, second sleep released 1 ns before an edge, first released just after one; the
       sequencer bench releases PD 1 ns and 0.2 ns before an edge and 0.2 ns after one
     - met at all five corners; sequencer bench 0 failures
   * - R2
     - Accesses presented while READY is low are still executed.
     - serious
     - RE and WE are ANDed with READY ahead of the input registers.
     - wake bench holds RE and WE high on other rows while READY is low and reads row 63 back; the
       sequencer bench holds an access high and checks that wl_en stays low from N+1 to E2
     - met at all five corners; sequencer bench 0 failures
   * - R3
     - PD rising again between E1 and E2 turns the discharge on against the main header.
     - serious
     - PD drives the header and discharge directly only in the sleep state. Once E1 is taken, the wake
       runs to READY and PD is sampled again after it.
     - sequencer bench: PD rising 3 ns and 0.2 ns after E1, 0.2 ns before E2, and a PD pulse between them
     - met: 0 failures
   * - R4
     - A cycle without a read leaves every sense inverter biased at its trip point.
     - moderate
     - PRE is qualified by RE from a latch that is transparent while CLK is low. Without a read the sense
       latch stays closed.
     - power bench, idle cycles and a stopped clock after the reads
     - met at tt: 159 uW idle against 913 uW reading, 0.34 uA with the clock stopped
   * - R5
     - With no reset, first power-up can leave the sequencer with a header and the discharge both on.
     - serious
     - An asynchronous active-low reset puts the sequencer in its sleep state.
     - sequencer reset test from unknown flip-flops on the RTL and the gate-level netlist, with the clock
       stopped high or low and PD high or low; the slice benches start from reset, and the sleep bench
       resets into sleep with PD high and the clock stopped
     - met: no unknown output under reset or after release; sleep met
   * - A0
     - The whole macro netlist reads 0xffff for every word, and its cells never hold a state.
     - serious
     - The column's supply and bitlines lead its port list, so ngspice no longer takes the 132nd terminal
       (vdd) for a parameter. A test holds every instance line to vdd within the first 99 terminals.
     - make macro at tt, reset and woken, three words written and read back, one read during a write
     - met at tt and ss 1.08 V -40 C on the extracted slice: the four words read right on both ports,
       port A's access 2.58 and 3.67 ns
   * - A1
     - The cold auto-zero leaves INR 33 mV from its trip point at the end of PRE.
     - serious
     - PRE opens at the clock fall before the read and lasts half a period. Two wider sizings met 1 mV but
       lost an offset row, so the first-cut sizes stay.
     - make settling at ss and sf cold, offset_sigma_cold
     - open: 1.64 mV on INL after a read of a 1 at ss cold on the extracted slice (see E3);
       offset_sigma_cold met at 7.10 mV
   * - A2
     - The offset benches' windows and VREF were the macro's at no corner but tt.
     - moderate
     - The offset benches drive the slice from the phase generator with its RE latch, CLK and RE through
       200 Ohm, and VREF through 2 kOhm onto the header's own decoupling.
     - offset and offset_plain benches at every corner of their rows
     - met: offset_sigma_tt 4.44 mV and offset_sigma_cold 7.10 mV on the phase generator (extracted slice),
       whose phase lines carry stand-ins for 15 slices, where the macro's carry 16 slices (H2)
   * - A3
     - A read's memory of the previous read is averaged away by offset_mv.
     - moderate
     - Each sample prints offset_after_1_mv and offset_after_0_mv beside their midpoint.
     - offset bench
     - printed: memory at most 0.3 mV at tt and 15.6 mV at ss cold
   * - A4
     - The sleep row counts VDD alone, while the VREF pin draws 2.06 uA more asleep at ff 1.32 V 85 C.
     - moderate
     - The README gives the total of all pins asleep beside the row.
     - sleep bench
     - met: 6.49 uA from VDD and 2.06 uA from VREF at ff 1.32 V 85 C, 8.55 uA in all, with port B
   * - B1
     - At ss 1.08 V -40 C the read of a 1 sets the access: the latch resolves the 130 mV step 0.48 ns after
       the amplify instant, after the output latch has opened, where a 0 has resolved before it.
     - moderate
     - None yet. The access limit holds (3.33 ns), and the 2.5 ns stretch row stays missed.
     - model bench (regeneration fit and decision instants at every corner)
     - printed: model access 3.61 ns, transistor 3.30 ns at ss cold
   * - B2
     - At ss 1.08 V -40 C the offset after a read of a 1 has a sigma of 11.9 mV over 40 samples (13.1 mV over
       the 16 of make million), above the 8 mV that the offset row holds for the midpoint of the two memories.
     - serious
     - The model takes the worse memory for each read. The cause is the auto-zero that ends 2.35 mV short
       at ss cold (A1), which stays pending after three attempts.
     - offset bench (offset_after_1_mv, offset_after_0_mv), make million
     - open: a million reads at ss cold gave no failure, least margin 70.9 mV, model probability 1.8e-23
   * - B3
     - The model's bitline run found no operating point with the latch nodes floating, fell back silently
       to a transient one and left the far cell in the opposite state, so the read current and the leakage
       came out swapped.
     - serious
     - The slice is held in auto-zero in that run, and the bench fails when the far cell does not hold the
       data it was set to.
     - model bench
     - met: read current 84 to 216 uA and leakage of 63 cells 0.004 to 68 nA over the corners
   * - B4
     - The regeneration was first timed from the amplify instant to the sense output, which for a large
       step crosses before that instant, so the measure found nothing.
     - moderate
     - The decision is timed where OUT and OUTB are half a supply apart, whenever that happens after the
       sample instant.
     - model bench (six steps of both signs at every corner)
     - met: the model agrees with the transistor read within 9.2% at the five corners (extracted slice)
   * - B5
     - The platform's power grid for the sequencer needs a core at least 53.6 um a side, over six times the
       cell area.
     - moderate
     - The sequencer's flow carries its own grid of Metal1 rails and Metal4 straps.
     - sequencer_flow bench
     - met: setup slack 1.03 ns, hold slack 0.14 ns, no routing violation
   * - B6
     - The offset bench brackets the offset within 40 mV, so a slice whose mean offset moves by a few tens
       of millivolts, as the extracted slice's does, stops the offset and model benches instead of giving
       a figure.
     - serious
     - The search spans 160 mV either side of VREF on a 0.625 mV grid. It starts narrow and widens
       only from an edge that it has not tried, so it gives the nine-step bisection's answer.
     - offset bench, model bench
     - met on the extraction (means of -10 to -26 mV by history on the offset bench, see the sense
       amplifier reference)
   * - B7
     - With the extracted slice in the benches, the offset sigma at tt is 20.3 mV over 40 samples where
       the schematic gives 4.53 mV, and with AMP one stage later the whole macro at ss 1.08 V -40 C reads
       8 of 64 bits wrong. The inverters amplify for three chain stages only, and the drawing's wiring on
       the sense nodes (3.5 to 6.2 fF each) cuts their gain, so the latch's own mismatch reaches the input.
     - serious
     - Long-channel switches and inverters that conduct and amplify at mid-rail at ss cold, C1 and C2 of
       16.4 and 12.8 fF, a drawing with balanced phase couplings, and AMP seven chain stages after the
       sample instant (3.32 ns access at ss cold on the extraction).
     - offset bench, function bench and make macro, all on the extraction
     - met: see D1
   * - D1
     - The slice's capacitors are the size of its wiring (3.5 to 6.2 fF on each sense node against C1 of
       4.1 fF and C2 of 3.2 fF), so about a quarter of each step reaches the next inverter and the latch's
       own mismatch reaches the input: 20.3 mV sigma at tt on the extraction.
     - serious
     - C1 16.4 fF and C2 12.8 fF, four times the first cut. The auto-zero and latch switches have gates
       of 0.5 and 0.3 um, where the kit's halo implant leaves a lower threshold, so they conduct at
       mid-rail at ss cold (68 uS for the auto-zero pair against 1.6 uS before), and the inverters have
       0.3 um gates. A sixth drawing couples each phase line onto the two sides within 0.1 fF, and AMP
       rises seven stages after the sample instant so that the inverters' gain in the window covers the
       drawn load. The ratio to the node is 1.2 and 0.9, not several times (coupling_ratio).
     - offset bench on the extraction at tt and ss cold
     - met on the extraction (figures in the README); the ratio is open (coupling_ratio)
   * - D2
     - The offset rows take the midpoint of the thresholds after a read of a 1 and after a 0, which no
       read sees. At ss 1.08 V -40 C the threshold after a 1 has a sigma of 11.9 mV against 6.7 mV for
       the midpoint.
     - serious
     - Rows of the project's own hold each threshold to 8 mV sigma at tt and ss cold.
     - offset bench, rows offset_after_1_tt, offset_after_1_cold, offset_after_0_tt, offset_after_0_cold
     - tt met on the extraction, and after a read of a 1 at ss cold; after a read of a 0 at ss cold
       8.80 mV over 40 samples, open (regfile:spec:offset_after_0_cold)
   * - D3
     - CI took 59 minutes on 8 cores and about 21,300 s of CPU time, which a 2-core machine would take
       about three hours to run.
     - serious
     - Simulated time and saved nodes are cut, and the offset searches start narrow at the same
       resolution. No sample, corner, row or fault is dropped.
     - .ci/run on a clean clone, CPU time of every bench in the README
     - met: 25.8 minutes and 9,944 s of CPU time with port B (clean run of 504fd2a), CPU time of every
       bench in the README
   * - D4
     - The slice's schematic was simulated with no wire load on its sense nodes, so every schematic figure
       of the sense path was optimistic.
     - moderate
     - The design runs simulate the schematic with the extraction's wiring on every sense node
       (``benches/design.toml``), kept out of the netlist that LVS compares, and ``make generated`` fails
       when that wiring no longer matches the drawing.
     - make design; with the present drawing the wired settling run at ss cold ends INL after a read of a
       1 at -1.54 mV against -1.63 mV on the extraction
     - met
   * - E3
     - Larger capacitors slow the cold auto-zero: four times C1 and C2 with the landed switches left the
       auto-zero 18 to 20 mV from its trip points at ss cold, and the offset outside the 160 mV bracket.
     - serious
     - The switch conductance rises with the node capacitance before the capacitors are adopted, and they
       are adopted only when the settling bench gives 1 mV from both histories at ss and sf cold.
     - make settling and make design BENCH=settling at ss and sf cold
     - open: the long-channel switch conducts 68 uS at the cold trip point, a 0.3 ns pole on INL, but
       the extraction ends PRE 1.64 mV from the trip point at ss cold and 1.36 mV at sf cold on INL after
       a read of a 1, within 0.87 mV at tt, ff and fs and within 0.83 mV elsewhere (autozero_settling_cold)
   * - E4
     - NET4 does not follow RBL before AMP at ss cold: steps of plus and minus 50 mV left NET4 4.6 mV
       apart at AMP on the extraction.
     - serious
     - The settling bench prints NET4's difference at AMP for the two steps (net4_split_mv). The RBL gate
       is 1 um wide (its time constant with the drawn NET4 is below a third of the window in
       ``sizing/first_cut.py``), and AMP comes seven stages after the sample instant.
     - settling bench, net4_split_mv
     - met: 98.5 mV of the 100 mV at ss cold on the extraction (make settling)
   * - E1
     - A replica that alone sets port B's amplify instant fires near 0.85 ns at tt and earlier at fs,
       inside PRE_B, so the slice would decide as a plain latch, and the detector's reset at the clock fall
       would end AMP_B before the next precharge.
     - serious
     - AMP_B is the later of the replica's fired flag and the copied chain's amplify tap, and falls with
       the chain. The fired flag is set by the detector and cleared in the clock-low half after the chain's
       amplify window closes, so the detector's reset does not end AMP_B. The output latches of port B open
       only once the flag is set.
     - function bench, which prints PRE_B's end, the replica's firing, the chain's tap and AMP_B
       (``doc/read_port_b.rst``)
     - met: the replica fires before PRE_B ends at tt, ff and fs (1.08 against 1.14 ns at tt) and
       before the chain's tap at every corner, so the chain sets AMP_B everywhere and port B reads every
       bit right at the five corners
   * - E2
     - With port A reading a 1 in row 0 and port B a 0 in row 1 at ss cold, RBL_B falls about 1 V while
       RBL floats; 10 fF between them moves RBL about 170 mV and 2 fF about 40 mV.
     - serious
     - RBL_B runs between two VSS shields, at the far side of the cell from RBL, and next to the VDD line
       of the next column, so the column's estimated loads put 0.1 fF between RBL and RBL_B (0.025 fF
       a segment for the own column and the next one's) and 1 fF between RBL_B and WBLB. The margin
       table holds read-to-read coupling to 5 mV (2 mV). The function bench reads neighbouring rows with
       opposite data on the two ports while a third row is written, both ports on one row, and port B
       alone beside both writes of row 40.
     - function bench at every corner, port_b_function_tt, port_b_function_corners
     - met at every corner, no wrong bit on either port
   * - E5
     - Both ports reading every cycle draw about 1.25 mW at tt.
     - moderate
     - A both-port figure of the project's own is printed against 1.0 mW as a stretch row
       (active_power_both_ports_mw). The precharge crowbar, which flows for the whole half period even
       where the loop settles sooner, is the first item to cut. It has not been cut.
     - power bench, which reads on port A alone and then on both ports
     - stretch row missed: 1.59 mW with both ports reading (four cycles)
   * - H1
     - Two rows of zeros read alternately at tt drew 1.03 mW, because every read bitline fell to ground.
     - serious
     - The read wordline closes three stages after the clock rise.
     - power bench, active_power_zeros_mw
     - met: 0.929 mW
   * - H2
     - The offset, VREF charge, wake current and RD figures described one slice or held in fewer cases
       than the documents claimed.
     - moderate
     - Each figure names its bench, and the claims were narrowed or withdrawn.
     - documents only
     - done
