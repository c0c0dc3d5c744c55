Control logic
=============

The logic runs in the reference domain (250 MHz). It brings the loop up from reset,
finds the band for the channel, applies that band's trim to both pumps, closes the loop
and watches it. Two pieces live in the divider's domain: an 8-bit counter clocked by
``fb`` and a watchdog that notices when the reference stops. The counter's Gray-coded
value is sampled on the falling edge of ``ref``, half a cycle away from the ``fb`` edges
in lock, through two flops, and converted back to binary. A window's count is the
difference of two samples W cycles apart. The band search also reads a second copy,
sampled on the rising edge.

Both the window range and the watchdog rest on one bound: ``fb`` runs between 0.15 and
3.5 times the reference. The top is band 15 at the ceiling of ``vi`` with m = 0
(10.2 GHz in the ff parameter set, over N = 14) plus the 20 % that the proportional pump
adds when held on. The bottom is band 0 at ``vi`` = 0 V with m = 7 (1.33 GHz at ff, over
N = 28) less the same 20 %.

Sequence
--------

After reset (asserted asynchronously, released through a synchroniser on ``ref``) the
loop is held open: ``hold`` keeps the detector in reset and ties ``vi`` to ``vlow``. The
sequencer has a second synchroniser behind the first, so it starts two cycles after the
registers, four after ``rst_n`` rises.

.. list-table::
   :header-rows: 1

   * - Step
     - Action
     - Reference cycles at W = 64
   * - start
     - hold high, band 1000, bias and ``vi`` settle
     - 32
   * - search
     - for bit 3 down to 0: set the bit, settle 8 cycles, count ``fb`` over W cycles on
       both edges of ``ref``, keep the bit if either count is below W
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
   * - band step
     - hold high, then trim and close as above. A step down applies at once, a step up
       when the loop closes.
     - 96 + 1

From a restart the loop closes after 321 cycles (1.28 us) and the logic reports lock
256 cycles later if nothing needs a band step. The lock time of the specification is
the model's (phase settled within 5 ps), not the ``locked`` flag.

A window counts the ``fb`` edges that fall between its two samples, so it reads the
ring's count over the window rounded up or down, depending on where the edges sit
against the sampling edge. A band that runs just under the channel reads one count short
only once its edges have slipped past the sampling edge inside the window. With one
count, a band up to one count under the channel (1.6 % at W = 64) can read W and be
dropped, and the band below it then has to climb a whole band step and more after the
close. That is the slowest acquisition there is, past 3 us at ss. The two counts are
sampled half a cycle apart, so a band more than half a count under the channel slips
past one of the two sampling edges within the window from any start phase. For example,
a band 1.3 % under the channel (0.83 of a count) reads W on the falling-edge count from
about one start phase in six, and never on both. Only a band within half a count
(0.8 %) can still be dropped, and a band at or above the channel reads W or W + 1 on
both counts and is always dropped. The lock windows use the falling-edge count alone.

After closing, the band is stepped once if the first two windows both count 2 or more
off W on the same side (a high count steps down), or if ``vi`` reads outside its window
for two whole windows in a row (above it steps up, since more current is needed). The
proportional pump alone can hold ``fb`` on frequency with ``vi`` at a rail, so the
counts cannot see such a band and the comparators must. A step holds the loop open for
96 cycles and closes it again with the new band's trim. A step down applies the band
below at once. A step up keeps the old band while the loop is open and applies the band
above on the edge that closes the loop, with its own trim, because the band above with
``vi`` still high would run the ring over the channel. A step past band 0 or 15, or a
step against the step history (below), raises ``cal_fail`` and leaves the loop on hold.

The 96 cycles come from the hold clamp. Under ``hold``, ``vi`` relaxes to ``vlow`` with
a time constant of 63 ns in the ss fit (38 ns at tt, 20 ns at ff), and it can start at
the integral pump's ceiling, 0.39 V above ``vlow`` at ss. 96 cycles are 6.1 time
constants there and leave ``vi`` under 1 mV from ``vlow``, so the loop closes from
where the search left it. The 32 cycles used before left some 30 mV at ss.

In lock, a single whole window with ``vi`` outside its window clears ``locked`` and
steps the band in the same way, and the loop has to show four clean windows again. A
window 2 or more off W in lock, with ``vi`` inside its window for part of it, clears
``locked`` and restarts the sequence from the start. A write to CTRL or to WINDOW
restarts it too.

Step history
~~~~~~~~~~~~

The sequencer remembers whether it has stepped up and whether it has stepped down, and a
step the other way raises ``cal_fail``. The history is cleared at the start of the
sequence and again once lock has held for 16 windows (4.1 us at W = 64). A drift of
temperature or reference that steps the band in lock one way and, after a lasting lock,
back the other way therefore steps back and relocks. For example, on the ss set at
m = 3 a reference at 0.85 x 250 MHz steps the band from 6 down to 4 in lock. Back at
250 MHz the loop steps up to band 5 and locks again (``ref_retune_far_back``). The
logic before this change raised ``cal_fail`` there.

Clearing the history any sooner would let a channel in a gap between two bands relock
forever. A channel just past band b's reach can lock in band b with ``vi`` a fraction
of a millivolt inside its window, because lock counts after four clean windows while
``vi`` is still a few mV from its end point. ``vi`` then drifts out and the band steps
up, and if band b + 1 ends just under the low threshold the step back down is a
reversal. With the history cleared whenever ``locked`` rose, both bands could lock
briefly and step between each other without end, and with a restart instead of a step
the search would keep band b again (the logic before Q4 locked 6 times in the 18 us of
``band_gap_narrow``). On the ss set with bands 0.1 % either side of the channel the
loop locks in band 5, holds lock for 2 windows, steps up, and raises ``cal_fail`` when
``vi`` settles under its window in band 6, 4.2 us after the restart. With 0.01 % either
side (``band_gap_narrowest``) band 5 holds lock for 6 windows and ``cal_fail`` comes
after 5.3 us.

Note that in the model runs band b + 1 never locked before ``vi`` crossed the low
threshold, so the gap cases also pass on a copy of the logic that clears the history
whenever ``locked`` rises. The rule itself is checked by ``step_back_early`` and
``step_back_late``. At m = 3 the reference first moves the channel 3 % past the top of
the locked band b, the band steps up and the loop locks in b + 1. The reference then
moves the channel 3 % under the bottom of band b + 1, 8 or 17 windows after that lock.
The early return must raise ``cal_fail`` and the late one must step back down and lock
in band b. On every set the loop held lock in b + 1 for 10 to 11 windows before the
early return stepped it, and for 19 to 20 before the late one. The copy that clears the
history on every lock rise fails ``step_back_early`` on all three sets, and the logic
that cleared it only at the start fails ``step_back_late``. The 16 windows are long
against the loop's settling (under 1.5 us after a close) and short against a thermal
drift.

Band steps in lock
~~~~~~~~~~~~~~~~~~

A step in lock opens the loop for 97 cycles (388 ns), the 96 of the hold and one to
load the trim, and the loop then reacquires in the new band. While the loop is open the
ring runs the old band after a step up and the band below after a step down, with
``vi`` relaxing to ``vlow``, and both run under the channel. In the logic bench's step
cases and in ``ref_retune`` the ring stayed at least 1.5 % under the channel in every
reference cycle of the hold (``step_hold_peak_pct``, -1.51). The logic before this
change applied band b + 1 on the step. Run on a copy with that logic, the same cases at
m = 3 ran up to 5.1, 3.9 and 6.0 % over the channel at tt, ss and ff, averaged over a
reference cycle, and up to 8.7, 7.9 and 10.7 % at m = 0.

A step down that is still far from enough is the exception. With the reference 15 %
lower (``ref_retune_far``) the band below is still too fast for the new channel, and
the ring runs up to 6.2 % over it while the loop is open at ss and 1.5 % at tt. That is
still well under the frequency it ran at before the reference moved.

After the close the loop reacquires from ``vlow`` as after a cold start, and it
overshoots the channel as a cold start does. The table gives the peak over the channel,
averaged over a reference cycle, after the close that follows a step up in lock
(``step_up_m0`` to ``step_up_m7``) and after a cold start's first close
(``channel_m0`` to ``channel_m7``). A step-up case moves the reference until the channel
lies 3 % past the top of the band that locked channel m, so its channel is that much
above the nominal one. It also closes further under its channel than a cold start,
because the channel sits high in band b + 1: at ``vlow`` band b + 1 runs 4 to 18 % under
it, where the searched band runs 0.3 to 15 % under its channel. Its peaks are therefore
larger at tt and ff. The figures come from the model, on the fitted sets in
``tests/cases``, in the logic bench run by ``signoff sim signoff/bident.toml logic`` on
the logic of commit 175e082 (154 cases, no failures, ``step_hold_peak_pct`` -1.511).

.. list-table::
   :header-rows: 1

   * - m
     - Channel (GHz)
     - tt, step (%)
     - tt, cold (%)
     - ss, step (%)
     - ss, cold (%)
     - ff, step (%)
     - ff, cold (%)
   * - 0
     - 3.5
     - 1.270
     - 0.659
     - 0.557
     - 0.509
     - 2.857
     - 2.873
   * - 1
     - 4.0
     - 1.119
     - 0.662
     - 0.510
     - 0.612
     - 2.439
     - 1.747
   * - 2
     - 4.5
     - 1.143
     - 0.588
     - 0.577
     - 0.726
     - 2.150
     - 1.504
   * - 3
     - 5.0
     - 0.955
     - 0.602
     - 0.479
     - 0.225
     - 1.968
     - 0.883
   * - 4
     - 5.5
     - 0.935
     - 0.675
     - 0.465
     - 0.511
     - 1.690
     - 0.611
   * - 5
     - 6.0
     - 0.809
     - 0.088
     - 0.449
     - 0.299
     - 1.764
     - 0.922
   * - 6
     - 6.5
     - 0.773
     - 0.361
     - 0.342
     - 0.163
     - 1.452
     - 0.686
   * - 7
     - 7.0
     - 0.756
     - 0.518
     - 0.423
     - 0.113
     - 1.380
     - 0.664

The model relocked (within 100 ppm and with its phase settled within 5 ps) at most
2.47 us after the reference moved (``relock_max_us``), against 2.15 us with the logic
before this change. Cold starts take no band step, so their lock time did not change
(``lock_time_max_us``, 2.62 us at worst from the undelayed start, and
``lock_time_phases_max_us``, 2.64 us from the worst of 96 start phases). A cold start that needs one step after closing
waits 64 cycles longer than before: in ``band_step`` the model locked after 3.24, 3.83
and 2.79 us at tt, ss and ff, against 2.86, 3.68 and 2.51 us on the copy with the logic
before this change, so such a start misses the 3 us of the specification at tt and ss
(it did at ss before).

Reference watchdog
------------------

With the reference stopped nothing clocks the sequencer, so without help ``locked``
would stay high while the ring drifts away. The watchdog counts in ``fb`` edges instead.
A 5-bit counter on the falling edge of ``ref`` gives a bit that changes every 16
reference cycles, and a two-flop synchroniser brings it into the ``fb`` domain. We watch
the falling-edge side for the same reason as the count: in lock the ``fb`` edges sit on
the rising edges. Every change clears a quiet counter, and when 64 ``fb`` edges pass with
no change the watchdog raises ``ref_lost``.

The thresholds follow from the bound above. At the slowest ``fb`` the watched bit still
holds for more than two ``fb`` periods, so no change is missed. At the fastest, changes
come at most 57 ``fb`` edges apart (16 x 3.5, plus one edge of synchroniser slip), so 64
quiet edges only happen when the reference has stopped. ``ref_lost`` rises on the 67th
``fb`` edge after the last change, the synchroniser and edge detector taking three.

``ref_lost`` resets the sequencer asynchronously, through its own reset synchroniser,
so ``locked`` falls and ``hold`` rises at once. The loop opens with ``vi`` parked at
``vlow`` and the band back at 1000, and the ring keeps running, which keeps the watchdog
clocked. The registers are not reset, so m, the override, W and the trim table survive
the outage. When the reference returns, the next change of the watched bit (within 16
cycles) clears ``ref_lost`` and the sequence starts again from the beginning. The
watchdog arms itself only at the first change after reset, so a reference that starts
later than ``fb`` does not raise it at power-up.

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
     - [7:0] W, 64 to 72. A write outside the range is clamped to its nearer end (200
       reads back as 72). Every write restarts the sequence, as a CTRL write does, so
       that no window in progress runs on past a lowered W.
     - 64
   * - 0x03
     - STATUS (read only)
     - [0] locked, [1] cal_fail, [2] hold, [3] searching, [7:4] band
     -
   * - 0x04
     - COUNT (read only)
     - [7:0] count of the last finished window
     - 0
   * - 0x05
     - WATCHDOG
     - [0] ref_lost (read only), the watchdog's flag as it stands, read straight from
       the ``fb`` domain. [1] ref_lost_seen, set once the reference is back after an
       outage and cleared by writing 1 to it.
     - 0
   * - 0x10 + b
     - TRIM[b]
     - [2:0] trim used in band b, loaded at the next close
     - 2 2 2 2 3 2 3 3 3 3 3 4 6 7 4 3 for bands 0 to 15

The trim table's reset values come from the loop model fitted at tt, ss and ff
(``bident-model trims``): each band is placed nearest the 8.5 MHz closed-loop target at
tt with every case at ss and ff inside 6 to 12 MHz. Bands 0 and 15 hold no channel at
tt.

The window range comes from the 8-bit count. At 3.5 times the reference, 72 cycles count
at most 253 (252 plus one for the window's phase), while 73 could reach 256 and wrap, and
a wrapped count reads low, so the search would keep every bit. Below 64 a count is
coarser than the one that the ring bench's ``band_span`` row allows for, so the searched
band would no longer be sure to reach its channel.

Note that ref_lost_seen cannot be set while the reference is away, since its flop is
clocked by ``ref``. It is set from a synchronised copy of ``ref_lost``, which the first
rising edge after the return samples while ``ref_lost`` is still high: clearing it takes
a change of the watched bit on a falling edge and three ``fb`` edges after that, well
over half a cycle with the loop open on band 1000 at ``vlow``. Bit 0 is the only path
from the ``fb`` domain to ``reg_rdata``, so it is asynchronous to ``ref``, and it is the
only way to see the outage in a register while it lasts.

Verification
------------

The logic bench (``model/src/logic_bench.cpp``) runs the Verilated logic inside the loop
model on parameter sets fitted at tt, ss and ff (``tests/cases/model_*.params``, made by
``make params``). It runs 50 cases on each set, and the reset test adds four more.

Wherever a search runs, the bench works out from the set's tuning table which band the
search must keep, and compares it with the band in use where the loop first closes,
before any band step. The rule is the architecture's: with ``vi`` at ``vlow``, bit by
bit from bit 3, a band is kept when W times its frequency over the channel is below W.
A band that runs within half a count under the channel may be kept or dropped, and the
bench follows both branches (with 0.05 of a count to spare, for ``vi``'s last approach
to ``vlow`` in the first window). In every other case exactly one band is right. For
example, at tt, channel 6.0 GHz (m = 5) band 8 runs at 63.8 counts at ``vlow``, so 7
and 8 are both accepted, and the starts of ``start_phases_m5`` closed in both.

The model gives the logic ``vi_lo`` and ``vi_hi`` from the nominal thresholds of
``viwin``, which the fit measures at each corner (``viwin_low_v`` and ``viwin_high_v``
in the parameter sets), so a band step on ``vi`` comes where the comparators would take
it. A lock still counts only with ``vi`` between the window's edges (0.2 V and
vdd - 0.2 V). The ``vi_above_window`` case puts the top of band 15 5 % under the
channel at the measured high threshold, so only ``vi`` past that threshold can reach it.

.. list-table::
   :header-rows: 1

   * - Case
     - What it checks
   * - ``channel_m0`` to ``channel_m7``
     - every channel from cold start: the searched band, lock in a band that covers
       the channel, every window in lock counting W, output within 100 ppm, and the
       model's lock time (counted as in the model bench) within 3 us
   * - ``start_phases_m0`` to ``start_phases_m7``
     - every channel from cold start at 96 start phases: the reference held back by 0
       to 8 ns at 51 ns, while the loop is still open. The ring runs free in band 1000
       then, so the phase of ``fb`` in the search windows repeats only after some 5 ns
       of delay. Every start must close in a band of the keep rule and lock within
       3 us by the model's measure.
   * - ``above_top_band``, ``vi_railed``, ``vi_above_window``
     - a channel above band 15, and both forms of case C1: ``cal_fail`` and no lock
   * - ``band_step``, ``band_gap``
     - a search that ends one band low and steps up, and a channel in a 4 % gap
       between bands (``cal_fail``)
   * - ``band_gap_narrow``, ``band_gap_narrowest``
     - bands 0.1 % and 0.01 % either side of the channel at the comparators'
       thresholds. The sequence must end in ``cal_fail`` with at most two lock rises
       and no second search.
   * - ``ref_retune``, ``ref_retune_far``
     - the reference lowered until the channel lies 3 % under the band in use, and by
       15 %. ``vi`` leaves its window in lock, so the band must step down with no new
       search (one step for ``ref_retune``) and lock again in a band that covers the
       channel. In ``ref_retune`` the ring must stay under the channel in every
       reference cycle while the loop is held after the step.
   * - ``ref_retune_far_back``, ``ref_retune_deep_back``
     - lock at m = 3, the reference lowered to 0.85 of its value (``far``) or until the
       band it ends in falls short of the first channel (``deep``), lock held for more
       than 16 windows, and the reference back at 250 MHz. The loop must lock again on
       the first channel, or hold its lock through the return, with no search and no
       ``cal_fail``. At tt and ff the band that 0.85 ends in still covers the first
       channel, so only ``deep`` steps back there.
   * - ``step_back_early``, ``step_back_late``
     - a step up in lock at m = 3 as in ``step_up_m3``, lock in band b + 1, and 8 or 17
       windows later the reference moved until the channel lies 3 % under band b + 1.
       The early return must end in ``cal_fail`` with the loop on hold, the late one
       must step down and lock in band b, both with no search.
   * - ``step_up_m0`` to ``step_up_m7``
     - lock on channel m, the reference raised in 1 % steps until the channel sits
       20 mV of ``vi`` under the top of the band, then moved to 3 % past the top. The
       band must step up in lock, stay on band b while the loop is held and close in
       b + 1. The ring must stay under the channel in every reference cycle of the
       hold, and the model must relock within 3 us of the move.
   * - ``ref_phase_step``, ``ref_wander``
     - a half-period phase step that keeps lock, and reference phase wander
   * - ``m_write``, ``band_override``, ``trim_write``
     - register writes in lock
   * - ``count_edge_m2``, ``count_edge_m5``
     - the table scaled so that the first band that must be dropped runs a quarter
       count above the channel at ``vlow``. Its window counts W most of the time, so
       a keep rule of "W or less" keeps it and fails the searched-band check.
   * - ``count_under_m2``, ``count_under_m5``
     - the table scaled so that the band the search must keep runs 0.7 of a count
       under the channel at ``vlow``, from 24 start phases. A search on the
       falling-edge count alone dropped it from 6 to 8 of the 24 on a copy of the
       logic.
   * - ``ref_stopped``
     - the reference stops in lock for 1.5 us. ``locked`` must fall and ``ref_lost``
       rise within 67 ``fb`` edges of the last reference edge, ``hold`` stays high and
       ``vi`` ends within 1 mV of ``vlow``. When the reference returns the search must
       run again and relock on the band the rule gives, ref_lost_seen must read 1 and
       clear when written.
   * - ``window_max``
     - W = 72 at m = 0, the lowest channel and the highest counts: searched band at
       W = 72, lock, every window counting 72
   * - ``window_past_max``
     - writes of 200, 63, 0, 255 and 73 read back clamped, then the same search and
       lock as ``window_max``
   * - ``window_write_in_search``
     - W lowered from 72 to 64 at m = 0 in cycle 68 of the first search window. The
       write must restart the sequence, which then keeps the band the rule gives at
       W = 64 and locks. Before the write restarted it, the tt set closed in band 8
       instead of 2 and locked after 7.3 us.
   * - ``reset.search_band``, ``reset.search_count``, ``reset.close_cycle``,
       ``reset.lock``
     - the reset test's checks of its search, below

No case other than ``ref_stopped`` may see the watchdog fire.

Besides ``cases``, ``failures`` and ``unknown_outputs`` the bench prints the figures
below for the datasheet. No row judges them except ``lock_time_phases_max_us``, and a
case that cannot measure its figure fails. Frequencies over the channel are averages over a reference cycle.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``overshoot_SET_mM_pct``
     - peak over the channel after the close that follows a step up in lock
       (``step_up_mM`` on set SET)
   * - ``overshoot_cold_SET_mM_pct``
     - peak over the channel after a cold start's first close (``channel_mM``)
   * - ``overshoot_max_pct``, ``overshoot_cold_max_pct``
     - the largest of each over every channel and set
   * - ``step_hold_peak_pct``
     - the largest excess over the channel while the loop is held after a step in
       lock (step-up cases and ``ref_retune``), negative when under it
   * - ``relock_max_us``
     - the model's longest relock after the reference move of a step-up case
   * - ``lock_time_max_us``
     - the model's longest cold-start lock over the channel cases
   * - ``lock_phases_SET_mM_us``
     - the model's longest cold-start lock over the 96 start phases of
       ``start_phases_mM`` on set SET
   * - ``lock_time_phases_max_us``
     - the largest of these, held to 3 us by our own row ``lock_time_start_phases``

The reset test in Icarus (``rtl/tb/bident_ctrl_reset_tb.sv``) drives every input unknown
until reset ends, with ``fb_clk`` passing through X on every edge, and then runs 700
reference cycles. Its ``fb`` follows the band: open, band b runs at
1 + 0.08 (b - 9.5) times the reference, and closed on band 9 the ``fb`` edges follow the
reference 0.3 ns late. The search must close on band 9 exactly 325 cycles after the
release, its last window must count 61 or 62 (band 9 runs at 0.96), and the loop must
lock with COUNT reading 64. Every output bit and every register bit, read in both halves
of the cycle, must stay known from reset to the end. With the reset of the ``fb``
counter removed, on a copy, the test reported 19 unknown bits and three failed checks.

``rtl/tb/bident_ctrl_tb.sv`` is a short self-checking testbench of our own with a
simple ``fb`` source. It covers the same sequence, a stopped reference, a band step up in
lock with the band held until the close, a step back down after 16 windows of lock, the
reversal of a step straight back up, and the clamping of W and the restart on its
write. It is not part of the logic bench and is run by hand with Icarus
(``iverilog -g2012 -s bident_ctrl_tb rtl/*.sv rtl/tb/bident_ctrl_tb.sv``, then
``vvp -N`` on the result), which prints PASS.

Flow
----

The logic goes through the stock OpenROAD-flow-scripts flow of the asap7 platform.
``flow/config.mk`` and ``flow/constraint.sdc`` set it up, and ``flow/run.sh WORK_DIR``
runs it through detailed routing and the final report in a work folder outside the
repository, then times the routed layout. Yosys reads every file in ``rtl/`` (not
``rtl/tb``) through its built-in slang frontend. Synthesis maps against the slow
libraries (``CORNER = WC``), and every repair step sees both the slow and the fast corner
(``CORNERS = slow fast``) with 20 ps of setup and hold margin. The cells are placed at
40 % utilisation on a square die of 24.8 um, where it routes clean with the stock
router settings.

The constraints are in ps and fF, as the platform's libraries are.

.. list-table::
   :header-rows: 1

   * - Constraint
     - Value
     - Reason
   * - ``ref_clk``
     - 4000 ps
     - 250 MHz reference
   * - ``fb_clk``
     - 1100 ps
     - Band 15 at ff with m = 0 and ``vi`` at its ceiling runs at 10.2 GHz, and the
       proportional pump held on adds about 20 %, so ``fb`` can reach 875 MHz.
   * - Crossings between ``ref_clk`` and ``fb_clk``
     - at most 1100 ps, no hold check
     - The Gray count, the watchdog's reference divider and its lost flag pass
       synchronisers. One ``fb`` period keeps the sampled Gray bits within one count.
   * - Register port, ``vi_lo``, ``vi_hi``
     - input 100 to 1000 ps after ``ref_clk``
     - driven by a BUFx2 cell
   * - Outputs
     - 0 to 1000 ps before ``ref_clk``, 2 fF
     -
   * - ``rst_n``
     - false path
     - asserted asynchronously, released by a synchroniser in each domain
   * - Clock uncertainty
     - 50 ps setup, 10 ps hold
     -

Timing is read from the routed layout (``6_final.odb`` with the SPEF that OpenRCX
extracts in the flow's last step) in OpenROAD, with one corner loaded at a time. The
slow corner uses the SS libraries (0.63 V, 100 C) and the fast corner the FF libraries
(0.77 V, 0 C). Clocks are propagated, and every cell and net delay is derated by 0.95
early and 1.05 late. The timing script stops with an error if a register is left without
a clock or if ``check_setup`` reports anything, so a lost constraint cannot pass as
slack. The route violation count is the detailed router's last count, which must agree
with its DRC report when one is written.

The flow bench (``benches/flow_bench.py``) runs the script in its run folder and prints
``route_violations`` and the worst setup and hold slack over both corners, for the rows
``logic_routed``, ``logic_setup`` and ``logic_hold``. It takes 4 to 5 minutes on two
cores, about half of it in the detailed router. Its planted fault
(``tests/faults/sdc_period_in_ns.patch``) writes the reference period as 4, as if the
SDC were in ns. On a copy of the repository the flow then ran to the end in 5.8 minutes
with a worst setup slack of -2.40 ns at the slow corner, so the bench fails
``logic_setup``. The extra time goes into ``repair_timing``, which finds 308 endpoints
that cannot meet 4 ps. With ORFS's default of repairing every failing endpoint
(``TNS_END_PERCENT = 100``) the same run took 6.8 minutes, so ``flow/config.mk`` sets 5 %.
No repair step of the correct design finds a setup violation, and its routed layout and
extracted SPEF came out identical with either setting.

ORFS's ``make lvs`` fails as installed, so the flow has no LVS step and the routed layout
is never compared with its netlist.

Results
~~~~~~~

The figures below come from the routed layout, extracted by OpenRCX, in a flow bench
run by ``signoff sim signoff/bident.toml flow`` on the logic of commit 175e082. The worst
setup path at the slow corner runs from the falling-edge sample of the Gray count
through the window count and the lock decision into the window counter of the step
history, a half-cycle path. The rising-edge copy of the Gray count and its window start
for the band search add 24 registers.

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow
     - Fast
   * - Worst setup slack (ns)
     - 0.488
     - 0.799
   * - Worst hold slack (ns)
     - 0.023
     - 0.015
   * - Cells, fill and tap cells left out
     - 1528
     -
   * - Cell area (um\ :sup:`2`)
     - 197
     -
   * - Registers
     - 208
     -
   * - Detailed-route violations
     - 0
     -

Bit 0 of the watchdog register is the lost flag launched by ``fb_clk`` and read as a
level, because it must show an outage while the reference is stopped and its
``ref_clk`` copy cannot move. The SDC takes that one path out of timing. An earlier run
that timed it against ``ref_clk`` missed setup by 0.20 ns on it alone.

.. image:: plots/logic_layout.png
   :width: 60 %

``doc/plots/logic_layout.png`` shows metals M1 to M7 of the same run's layout (1528
cells), drawn by ``tools/plot_layout.py`` from its final GDS.
