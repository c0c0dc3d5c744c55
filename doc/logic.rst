Control logic
=============

The logic runs in the reference domain (250 MHz). It brings the loop up from reset,
finds the band for the channel, applies that band's trim to both pumps, closes the loop
and watches it. An 8-bit counter clocked by ``fb`` is the only logic in the divider's
domain. Its Gray-coded value is sampled on the falling edge of ``ref``, half a cycle
away from the ``fb`` edges in lock, through two flops, and converted back to binary.
A window's count is the difference of two samples W cycles apart.

Sequence
--------

After reset (asserted asynchronously, released through a synchroniser on ``ref``) the
loop is held open: ``hold`` keeps the detector in reset and ties ``vi`` to ``vlow``.

.. list-table::
   :header-rows: 1

   * - Step
     - Action
     - Reference cycles at W = 64
   * - start
     - hold high, band 1000, bias and ``vi`` settle
     - 32
   * - search
     - for bit 3 down to 0: set the bit, settle 8 cycles, count ``fb`` over W cycles,
       keep the bit only if the count is below W
     - 4 x 72
   * - trim
     - load the band's entry of the trim table
     - 1
   * - close
     - hold low, windows of W cycles follow back to back
     -
   * - lock
     - four windows in a row count exactly W with ``vi`` inside its window
     - 256

From a restart the loop closes after 321 cycles (1.28 us) and the logic reports lock
256 cycles later if nothing needs a band step. The lock time of the specification is
the model's (phase settled within 5 ps), not the ``locked`` flag.

After closing, the band is stepped once if the first two windows both count 2 or more
off W on the same side (a high count steps down), or if ``vi`` reads outside its window
for two whole windows in a row (above it steps up, since more current is needed). The
proportional pump alone can hold ``fb`` on frequency with ``vi`` at a rail, so the
counts cannot see such a band and the comparators must. A step holds the loop open for
32 cycles, applies the new band's trim and closes again. A step past band 0 or 15, or a
step back against an earlier step of the same sequence (a channel in a gap between two
bands), raises ``cal_fail`` and leaves the loop on hold. In lock, a window 2 or more off
W, or ``vi`` outside its window for a whole window, clears ``locked`` and restarts the
sequence. A write to CTRL restarts it too.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Function
   * - ``ref_clk``
     - in
     - 1
     - reference
   * - ``rst_n``
     - in
     - 1
     - reset, active low
   * - ``fb_clk``
     - in
     - 1
     - divided ring clock from ``divm``
   * - ``vi_lo``, ``vi_hi``
     - in
     - 1 each
     - ``viwin`` comparators: ``vi`` below or above its window
   * - ``reg_wr``, ``reg_addr``, ``reg_wdata``
     - in
     - 1, 5, 8
     - register write, on the rising edge of ``ref_clk``
   * - ``reg_rdata``
     - out
     - 8
     - register read, combinational from ``reg_addr``
   * - ``band``, ``trim``, ``m``
     - out
     - 4, 3, 3
     - codes to ``bands``, both pumps and ``divm``
   * - ``hold``, ``locked``, ``cal_fail``
     - out
     - 1 each
     - loop open, lock, calibration failed

Registers
---------

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Bits
     - Reset
   * - 0x00
     - CTRL
     - [2:0] m, [7] restart. Every write restarts the sequence and reads of bit 7
       return 0.
     - m = 7 (7 GHz)
   * - 0x01
     - OVERRIDE
     - [3:0] band, [4] enable. The search is skipped and this band used; the band
       step still acts after closing.
     - 0
   * - 0x02
     - WINDOW
     - [7:0] W. Write it before a restart, since a change spoils the window in
       progress.
     - 64
   * - 0x03
     - STATUS (read only)
     - [0] locked, [1] cal_fail, [2] hold, [3] searching, [7:4] band
     -
   * - 0x04
     - COUNT (read only)
     - [7:0] count of the last finished window
     - 0
   * - 0x10 + b
     - TRIM[b]
     - [2:0] trim used in band b, loaded at the next close
     - 2 2 2 2 3 2 3 3 3 3 3 4 6 7 4 3 for bands 0 to 15

The trim table's reset values come from the loop model fitted at tt, ss and ff
(``bident-model trims``): each band is placed nearest the 8.5 MHz closed-loop target at
tt with every case at ss and ff inside 6 to 12 MHz. Bands 0 and 15 hold no channel at
tt.

Verification
------------

The logic bench (``model/src/logic_bench.cpp``) runs the Verilated logic inside the loop
model on parameter sets fitted at tt, ss and ff (``tests/cases/model_*.params``, made by
``make params``). Its cases are every channel from cold start (the searched band must
cover the channel and the loop must lock), a channel above the top band and two forms
of case C1 (``cal_fail`` and no lock), a band step, a gap between bands, loss of lock and
relock after a reference change, a reference phase step and phase wander, a write to m
in lock, band override and a trim write. The reset test in Icarus drives every input
unknown until reset ends and counts the output bits that stay unknown after it.
``rtl/tb/bident_ctrl_tb.sv`` is a short self-checking testbench of our own with a
simple ``fb`` source.
