Read model
==========

The model in ``model/regfile_model.py`` predicts the access time of a read and the probability that a read is
wrong, from terms that block simulations give at the same corner. The model bench (``model/bench.py``, a
command bench of ``signoff/regfile.toml``) runs those simulations through the sign-off's header and netlist
in decks of its own, builds the model, and compares its access with one transistor-level read of the far
rows of the critical slice.

Access time
-----------

The sample and amplify instants come from the phase generator's chain, not from the bitline, so the
bitline enters the access only through the size of the step that the latch resolves. All times are taken
from the clock pin's rise at half the supply.

The bitline develops from the later of the precharge release and the far read wordline to the amplify
instant::

    t_sense = t_amp - max(t_rwl, t_release)

The read wordline is a pulse, and the selected cell discharges RBL only while it is open, from the later
of the precharge release and its rise to its fall at the far end (t_rwl_end)::

    t_wl = min(t_sense, t_rwl_end - max(t_rwl, t_release))

The step on RBL against VREF at the amplify instant, for a read of 0 and of 1, is the precharge level less
the discharge of the bitline capacitance by the selected cell and by the 63 other cells, which hold the
leakiest data::

    v_0 = (VDD - VREF) - (I_cell t_wl + I_leak t_sense) / C_RBL      (floored at -VREF)
    v_1 = (VDD - VREF) - I_leak t_sense / C_RBL

The latch decides (OUT and OUTB half a supply apart) a time after the amplify instant that follows the
regeneration law, fitted separately to steps above and below VREF::

    t_decide = t_amp + a + b ln|v|

RD then follows through the output latch and isolation gate, either from the decision while the latch is
open or from the latch's opening on settled data::

    t_access = max(t_decide + t_DQ, t_LE + t_GQ)

The access of the model is the worse of a 0 and a 1.

Read margin and failure probability
-----------------------------------

The offset after cancellation depends on the previous read. The model takes the worse of the two for
each read: the higher of the offsets after a 1 and after a 0 opposes a 1, the lower opposes a 0. The read
margin is the step beyond that offset, less three times the kT/C noise, for the worse data::

    m = min(v_1 - max(os_1, os_0), min(os_1, os_0) - v_0) - 3 sigma_kTC

The probability that a read of random data is wrong, over the offset's mismatch sigma and the noise, is::

    P = 1/2 [Q((v_1 - max(os)) / s) + Q((min(os) - v_0) / s)],   s = sqrt(sigma_os^2 + sigma_kTC^2)

where Q is the normal tail. ``make million`` also draws a million reads from these distributions
(``doc/million.rst``).

The kT/C term is an estimate. ngspice has no periodic noise analysis, so ``.noise`` is run on the slice
held in its precharge phase (auto-zero switches closed, reference gate on) and integrated from 10 MHz, the
clock rate, to 1 THz, since the auto-zero of every access removes slower noise. The noise on INL and INR is
referred to the input by the gains from NET4 to INL and to INR during the sample phase, measured in the
sense block run.

Block simulations
-----------------

.. list-table::
   :header-rows: 1

   * - Deck
     - Circuit
     - Terms
   * - model/decks/sense.sp
     - Sense slice on the macro's phase generator, RE latch, header and VREF decoupling, RBL stepped from
       a 1 kOhm source onto 40 fF, output latch and isolation gate into 20 fF. Six reads, steps of 30, 70
       and 130 mV above VREF and 80, 250 and 700 mV below, each after a read of the other data
     - t_release, t_amp, t_LE, the regeneration fits, the sample gains, the polarity of RD
   * - model/decks/decoder.sp
     - Read address registers, the three predecoders with the loads of the rows that are not built, the
       row 63 driver with its row load and one cell
     - t_rwl and t_rwl_end, the far wordline's rise and fall
   * - model/decks/bitline.sp
     - The column of 64 cells with the sense slice on RBL, RBL held at VDD, row 63 selected, the far cell
       holding 0 and then 1, the others holding 0
     - I_cell, I_leak, C_RBL (from a 10 MHz AC run)
   * - model/decks/output.sp
     - Kit output latch and isolation gate into 20 fF, data from an inverter, gate from a buffer with the
       latch-enable load of 15 more bits
     - t_DQ and t_GQ, rising and falling
   * - model/decks/noise.sp
     - Sense slice held in its precharge phase
     - Noise on INL and INR (``.noise``)
   * - benches/offset.sp
     - The offset bench's own deck, run once with no mismatch
     - Offset after a 1 and after a 0
   * - model/decks/read.sp
     - The critical slice with the whole periphery of port A, without port B, which shares only the clock
       pin, READY and the gated rail with port A's read path: wake, then reads of row 62 (1) and 63 (0),
       run beside the other decks
     - The transistor access, worst of the reads where RD changes

Results
-------

These figures come from the model bench of the sign-off run of commit 504fd2a, on the extracted slice,
with two runs side by side at each corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt 1.2 V 27 C
     - ss 1.08 V -40 C
     - ff 1.32 V 85 C
     - sf 1.08 V -40 C
     - fs 1.08 V 85 C
   * - Model access (ns)
     - 2.50
     - 3.61
     - 2.12
     - 2.90
     - 3.22
   * - Transistor access (ns)
     - 2.54
     - 3.30
     - 2.14
     - 2.81
     - 3.28
   * - Error (%)
     - 1.5
     - 9.2
     - 1.0
     - 3.2
     - 1.6
   * - Sense time (ns)
     - 1.37
     - 1.49
     - 1.24
     - 1.35
     - 1.79
   * - Far read wordline, rise and fall (ns)
     - 0.70 / 1.16
     - 1.10 / 1.69
     - 0.51 / 0.89
     - 0.89 / 1.39
     - 0.89 / 1.48
   * - I_cell (uA)
     - 150
     - 84
     - 216
     - 94
     - 114
   * - I_leak, 63 cells (nA)
     - 0.90
     - 0.004
     - 69
     - 0.010
     - 26
   * - C_RBL (fF)
     - 64.9
     - 66.0
     - 63.8
     - 65.6
     - 65.3
   * - Step of a 0 at the amplify instant (mV)
     - -930
     - -629
     - -979
     - -587
     - -899
   * - Offset after a 1 / a 0, offset bench without mismatch (mV)
     - -14.1 / -12.8
     - -27.8 / -15.9
     - -16.6 / -14.7
     - -14.7 / -13.4
     - -13.4 / -12.2
   * - kT/C estimate, input-referred (mV rms)
     - 0.70
     - 0.62
     - 0.75
     - 0.64
     - 0.78
   * - Read margin (mV)
     - 140.7
     - 144.1
     - 141.1
     - 141.5
     - 139.1

The read of a 1 is the binding side everywhere. The linear discharge overstates the step of a 0, since
the cell's current falls as RBL does (the function bench gives 0.56 to 0.92 V of swing at these corners),
but the step of a 0 stays several times the step of a 1. At tt, ff and fs the latch has decided before
the output latch opens, so the access is the latch enable's tap plus the latch's gate-to-output delay. At
ss and sf 1.08 V -40 C the 130 mV step of a 1 resolves 0.54 and 0.30 ns after the amplify instant, after
the output latch opens, so the decision of a 1 sets the access there. The offsets come from the offset bench's own deck, one slice whose
phase lines carry stand-ins for the other 15, so the margin uses that bench's thresholds, not the macro's.

The model's read margin is held by the project's own row model_read_margin_mv at 48 mV, six times the
specification's offset sigma limit. The planted fault ``tests/faults/thick_oxide_read_stack.patch`` draws the
read stack in the thick-oxide device. In the sign-off run of commit 504fd2a I_cell fell to 10.5 uA at ss
1.08 V -40 C, where the wordline's pulse then leaves a read of a 0 above VREF, and the margin to -52.4 mV.
The margin falls below the row at every corner (18.6 mV at most, ff 1.32 V 85 C), and the transistor read
misreads one bit at each.
