bident-ring datasheet
=====================

bident-ring is the general clock generator of an SoC on ASAP7. It multiplies a 250 MHz
reference to eight channels from 3.5 to 7.0 GHz in 500 MHz steps (N = 2 (7 + m), m = 0
to 7) at 0.7 V (5 % either way) from -40 to 125 C. The oscillator is a three-stage
inverter ring on its own supply node ``vr``, fed by sixteen bands of current legs. The
loop filter is split in two: a proportional pump pushes current straight into ``vr``,
and an integral pump charges ``CI``, whose voltage ``vi`` steers a PMOS source into the
same node. Both pumps mirror a copy of the ring's own current, and a 3-bit trim per band
takes out what is left, so the closed-loop bandwidth stays between 6 and 12 MHz on every
channel and band. A small logic block in the reference domain finds the band, closes the
loop and reports lock. The IP is a pre-layout design: every analog block is a SPICE
schematic of the kit's FinFETs, and the logic has been placed and routed in the kit's
stock OpenROAD flow.

Pins
----

The IP is two pieces that the SoC places side by side: the analog macro (``pll`` in
``circuits/pll.sp``) and the logic (``bident_ctrl`` in ``rtl/``). Both run from the
same supply, and every digital signal swings from ``vss`` to ``vdd``.

.. list-table:: Pins at the SoC
   :header-rows: 1

   * - Pin
     - Piece
     - Direction
     - Level and timing
     - Function
   * - ``vdd``, ``vss``
     - both
     - supply
     - 0.665 to 0.735 V
     - one supply for the macro and the logic
   * - ``ref`` / ``ref_clk``
     - both
     - in
     - 250 MHz, rail to rail, about 50 % duty
     - reference. The detector and the ``vi`` comparators use its rising edge, the
       logic samples the ``fb`` count on its falling edge.
   * - ``rst_n``
     - logic
     - in
     - asynchronous assertion, released through a synchroniser
     - reset, active low
   * - ``reg_wr``, ``reg_addr[4:0]``, ``reg_wdata[7:0]``
     - logic
     - in
     - sampled on the rising edge of ``ref_clk``, valid 100 to 1000 ps after it
     - register write
   * - ``reg_rdata[7:0]``
     - logic
     - out
     - combinational from ``reg_addr``
     - register read
   * - ``clk_out``
     - macro
     - out
     - rail to rail, 3.5 to 7.0 GHz, rated for one ``INVx4_ASAP7_75t_R`` and 1 fF of wire
     - output clock
   * - ``locked``, ``cal_fail``, ``hold``
     - logic
     - out
     - registered on ``ref_clk``
     - lock, failed calibration, loop open (also in STATUS)

The remaining pins connect the two pieces and nothing else.

.. list-table:: Pins between the macro and the logic
   :header-rows: 1

   * - Macro
     - Logic
     - Direction
     - Function
   * - ``b0`` to ``b3``
     - ``band[3:0]``
     - logic to macro
     - band of current legs
   * - ``t0`` to ``t2``
     - ``trim[2:0]``
     - logic to macro
     - trim of both pumps, eight steps
   * - ``m0`` to ``m2``
     - ``m[2:0]``
     - logic to macro
     - channel, loaded by ``divm`` at its terminal count
   * - ``hold``
     - ``hold``
     - logic to macro
     - holds the detector in reset and parks ``vi`` at ``vlow``
   * - ``fb``
     - ``fb_clk``
     - macro to logic
     - the ring divided by N, 250 MHz in lock
   * - ``vi_lo``, ``vi_hi``
     - ``vi_lo``, ``vi_hi``
     - macro to logic
     - ``vi`` below or above its window, sampled on the rising edge of ``ref``

Inside the macro, ``vi`` works between 0.2 V and ``vdd`` - 0.2 V (the window that the
comparators watch), ``vlow`` sits an eighth of the way up that window, and ``CI`` and
the decoupling of ``vr`` are 5 pF each, with the corner's capacitor spread.

Registers
---------

The register port is clocked by ``ref_clk``. Writes take effect on the rising edge,
reads are combinational.

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Bits
     - Reset
   * - 0x00
     - CTRL
     - [2:0] m, [7] restart. Every write restarts the sequence. Bit 7 reads 0.
     - m = 7 (7.0 GHz)
   * - 0x01
     - OVERRIDE
     - [3:0] band, [4] enable. The search is skipped and this band used. A band step
       after the close still acts.
     - 0
   * - 0x02
     - WINDOW
     - [7:0] W, the window length in reference cycles, 64 to 72. A write outside the
       range is clamped to its nearer end. Every write restarts the sequence.
     - 64
   * - 0x03
     - STATUS, read only
     - [0] locked, [1] cal_fail, [2] hold, [3] searching, [7:4] band
     -
   * - 0x04
     - COUNT, read only
     - [7:0] ``fb`` count of the last finished window
     - 0
   * - 0x05
     - WATCHDOG
     - [0] ref_lost, read only and asynchronous to ``ref_clk``. [1] ref_lost_seen, set
       when the reference returns after an outage, cleared by writing 1.
     - 0
   * - 0x10 + b
     - TRIM[b]
     - [2:0] trim of band b, loaded at the next close
     - 2 2 2 2 3 2 3 3 3 3 3 4 6 7 4 3 for bands 0 to 15

The trim table's reset values come from the loop model fitted at tt, ss and ff. They
need no change for any channel, and a write is only useful to try another table.

Start-up and lock
-----------------

After ``rst_n`` rises, the logic holds the loop open while the bias settles, searches
the band with ``vi`` parked at ``vlow``, applies the band's trim and closes the loop. In
the table, cycles are reference cycles of 4 ns at W = 64, counted from the start of the
sequencer, which is 4 cycles after ``rst_n`` rises.

.. list-table::
   :header-rows: 1

   * - Step
     - What the logic does
     - Cycles
     - Ends at
   * - start
     - ``hold`` high, band 1000. The bias settles (41 to 110 ns after a supply ramp in
       the release run of commit 99c82fd, schematic).
     - 32
     - 0.13 us
   * - search
     - for bit 3 down to 0: set the bit, wait 8 cycles, count ``fb`` over W cycles on
       both edges of ``ref``, keep the bit if either count is below W
     - 4 x 72
     - 1.28 us
   * - trim
     - load TRIM[band] into both pumps
     - 1
     -
   * - close
     - ``hold`` low. Windows of W cycles follow back to back.
     -
     -
   * - lock
     - ``locked`` rises after four windows in a row that count exactly W with ``vi``
       inside its window
     - 4 x 64
     - 2.31 us

With ``vi`` at ``vlow`` the kept band runs under the channel, by up to a band step and
half a count, so the loop closes below it and ``vi`` rises to the channel's point. The
specification's lock time (the ring within 100 ppm and its phase within 5 ps of the final
value) is the model's. Counted from the assertion of ``rst_n`` (held low for 4 cycles),
it is reached by 1.68 to 2.66 us on every channel and corner from the worst of 96 start
phases (the reference's phase against the free-running ring during the start). On the
same count the loop closes at 1.32 us and ``locked`` rises by 2.60 us, so it can rise
before or after the phase has settled. Once it has risen, the ring ran at most 89 ppm
over the channel in any reference cycle.

While ``locked`` is low after the close, the acquisition overshoots the channel. In the
loop model the highest ring frequency, averaged over a reference cycle, is 0.15 to 0.92 %
over the channel at tt and ss and up to 2.98 % at ff (m = 0). The peak grows with the
phase error at the close, and on transistors it is several times the model's, so
``clk_out`` must be gated until ``locked`` rises. No channel at any corner takes a band
step after the close from any start phase.

.. include:: channel_figures.rst

The table comes from ``python3 tools/channel_table.py --run FOLDER``, which runs
``bident-model channels`` (the loop model with the Verilated logic, cold start on every
channel from 96 start phases, 10 us each) on the parameter sets that the model bench
fitted in ``signoff sim signoff/bident.toml model`` runs at tt, ss and ff on commit
c3f4de6. Its circuits are those of the release run of commit 99c82fd, and the fits gave
the same bandwidth figures as that run to the last digit. Each cell is the worst over
the starts. The model bench reads its lock time over the same starts. The sets in
``tests/cases`` (fitted on the circuits of commit 844f996) lock in 1.68 to 2.64 us over
the same starts (the logic bench's ``start_phases`` cases). The logic bench reads the
peak over the whole run after the close of the undelayed start, and its CTRL write lands
one reference cycle later, so its figures (``overshoot_cold_*`` in Control logic, section
Band steps in lock) differ by a few tenths of a percent.

Operating modes
---------------

Normal operation
  After reset the loop locks on channel m = 7 (7.0 GHz). A write of m to CTRL
  restarts the sequence on the new channel, and ``divm`` takes the new ratio at its
  next terminal count. ``locked`` falls on the write and rises after the lock as above.

Band override
  With OVERRIDE enabled the search is skipped and the loop closes in the written band
  after the start step. The loop still steps the band once after the close if it finds
  the channel out of reach. A write to OVERRIDE takes effect at the next restart.

Window length
  W from 64 to 72 sets the length of every search and lock window. A longer window
  counts finer and takes longer. A write restarts the sequence.

Band step after the close
  If the first two windows after a close both count 2 or more off W on the same side,
  or ``vi`` stays outside its window for two whole windows, the logic steps the band
  once that way and closes again. None of the eight channels needs this at tt, ss or
  ff, but a die whose bands lie further from the fit could. Such a start locks later:
  in the logic bench's ``band_step`` case (a search that ends one band low) the model
  locked after 3.24, 3.83 and 2.79 us at tt, ss and ff, past the specification's 3 us
  at tt and ss, and ``locked`` rose at 3.97, 3.97 and 3.72 us.

Band step in lock
  In lock, a whole window with ``vi`` outside its window clears ``locked`` and steps
  the band toward it. This is how the loop follows a temperature drift. The loop is
  held open for 97 cycles (388 ns) while ``vi`` relaxes to ``vlow``. A step down
  applies the band below at once, and a step up keeps the old band until the close, so
  the ring runs under the channel throughout the hold (at least 1.51 % under it in
  every step case of the logic bench). The exception is a reference that moves down by
  15 % at once, where the band below is still too fast for the new channel, and the
  ring runs up to 6.2 % over it during the hold at ss. After the close the loop
  reacquires as after a cold start, with a peak of up to 2.86 % over the channel
  (ff, m = 0). ``locked`` is low for at least 353 cycles (1.41 us) from the window
  that saw ``vi`` outside, and the model relocked within 2.47 us of the reference
  move in every step-up case. The output never stops.

Loop held open
  ``hold`` is the logic's own output and no register sets it. It is high through the
  start and the search, for the 97 cycles after a band step, while the reference is
  lost and after ``cal_fail``. Meanwhile the detector is held in reset, both pumps are
  off, ``vi`` relaxes to ``vlow`` and the ring keeps running in the band that the logic
  gives, so ``clk_out`` never stops.

Loss of lock
  A window in lock that counts 2 or more off W with ``vi`` inside its window for part of
  it clears ``locked`` and restarts the sequence from the start step.

Loss of reference
  A watchdog clocked by ``fb`` raises ref_lost 67 ``fb`` edges after the last change of
  a divided reference bit, which is at most 57 ``fb`` edges apart while the reference
  runs. ``locked`` falls, ``hold`` rises and the ring keeps running on band 1000 with
  ``vi`` at ``vlow``. The registers keep their values. When the reference returns the
  sequence starts again, and WATCHDOG bit 1 reads 1 until it is cleared.

Calibration failure
  A band step past band 0 or 15, or a step against an earlier one (the channel lies in
  a gap between two bands), raises ``cal_fail`` and leaves the loop on hold. Only a
  write to CTRL or WINDOW, a reset or a loss of reference starts it again. The
  step history is cleared once lock has held for 16 windows (4.1 us), so a drift that
  steps the band one way and later back the other way relocks.

The figures of the last three modes come from the logic bench, run as
``model/build/bident-logic-bench tests/cases/model_tt.params tests/cases/model_ss.params
tests/cases/model_ff.params`` on the logic of commit 383544d (model and logic, 120 cases,
no failure). Control logic, section Verification, describes every case.

Temperature drift in lock
-------------------------

The ring's frequency at fixed codes rises with temperature, much more at the bottom of
the range than at the top: band 0's lowest frequency moves from 1.76 to 2.62 GHz between
-40 and 125 C at tt, and band 15's highest from 8.90 to 8.84 GHz. A channel locked cold
may therefore leave its band's window as the die warms, and the logic then takes a band
step in lock, with the cost given above.

We apply the search rule to the ring bench's tuning tables at one temperature end, take
a step after the close if the band does not reach the channel there, and check whether
that band still holds the channel between the window's edges (``vi`` of 0.2 V and
``vdd`` - 0.2 V) at the other end. Where it does not, we step it toward the channel until
one does, and then drift back the same way. A search that meets a band within one count
of the channel may keep it or drop it, and both are shown. ``vi`` is interpolated
linearly between the table's three points (0.2 V, ``vlow`` and ``vdd`` - 0.2 V), and the
comparators trip up to 19 mV away from the window's edges (the ``viwin`` rows), so a
band that holds with ``vi`` within about 20 mV of an edge may still take a step.

At tt a channel locked at -40 C takes one band step down as the die warms to 125 C
(two at 5.5 GHz when the search kept band 7), except 7.0 GHz when the search kept band
10, and only 5.5 GHz steps back up on cooling. At ss four channels hold, three take one
step down, and 6.0 GHz holds or steps depending on the band that the search kept. There
only 4.0 GHz steps back up on cooling. At ff every channel takes one step down on
warming and none on cooling. A die locked at 125 C and cooled to -40 C takes one step up
at up to three channels at tt and ss and up to five at ff. No case ends in
``cal_fail``, and no warming takes more than two steps.

.. include:: drift_figures.rst

The tables come from ``python3 tools/drift_table.py --run build/signoff/bident-release``
on the ring bench's tables of the release run of commit 99c82fd (schematic, each corner's own supply),
whose drift figures are those of the CI run of commit 7ff6bad before it.

Limits at the crossings
-----------------------

The rows above are judged where the specification's corners put them: slow devices with
the low supply, 125 C and the passives at 1.2 of nominal, fast devices with the high
supply, -40 C and 0.8. The crossings document runs each block's shortest bench and the
model bench where those pairs are taken apart, and the transistor loop at slow devices,
-40 C and 0.665 V (schematic and model, ``make crossings`` on commits bb2df7a,
99c82fd and 175e082). Every row holds at fast devices, 125 C and 0.665 V. Elsewhere these stand as
limits of the IP:

- Closed-loop bandwidth up to 12.40 MHz at slow devices, -40 C and 0.665 V, and up to
  13.09 MHz at fast devices, -40 C and 0.735 V with the passives at 1.2, against 12 MHz,
  at 7.0 GHz in band 13 (model). Peaking stays at 0.64 and 0.54 dB.
- Detector reset overlap of 14.96 ps at slow devices, -40 C and 0.665 V, and 27.3 ps at
  slow devices with the passives at 0.8, against 15 to 25 ps (schematic; the second a
  stand-in run). The detector's offset and gain hold at both.
- At slow devices with the passives at 0.8 the ring's pump tracking spreads 24.7 %
  (limit 15 %), a band spans 0.976 of a band step and a count (limit 1), and the ring
  moves 5.41 MHz/mV with the supply (limit 3), so a 35 mV droop there moves ``vi`` by
  more than a quarter of its window. The model fitted there locks every channel.
- At slow devices, -40 C and 0.665 V the transistor loop settles the tail of a phase
  step faster than the model (``model_agreement`` 27.3 % against 20 %, schematic
  against model), while the two agree on the bandwidth within 3 %.
- The jitter estimate's kick linearity reads 12.35 % at slow devices with the passives
  at 0.8 (limit 10 %), where the estimate itself is 0.95 ps against 4 ps.

Each has its cause in the failure notes (Misses at the crossings). The model locks all
eight channels at every crossing from each of 96 start phases, within 1.80 to 2.67 us
at worst; at slow devices, -40 C and 0.665 V it takes 2.669 us (m = 2, model bench of
commit 175e082 at the crossing). The transistor loop locks at that crossing too (schematic, ``make crossings``
on commit 99c82fd): band 13 at trim 7 holds 7.0 GHz, a 100 ps phase step settles to a
wander of 0.778 ps against the 5 ps of ``lock_corners``, the settled run's ``vi``
drifts 0.015 mV, and the reference spur reads -44.4 dBc against -35 dBc.

Power
-----

The power row reads 3.55 mW at 7 GHz at tt (loop bench, schematic, the release run of
commit 99c82fd), against 20 mW; the loop bench read 3.38 mW at ss and 4.13 mW at ff in
the same run, and 3.30 mW at slow devices, -40 C and 0.665 V (the crossings). The
breakdown by block below comes from the same loop bench's settled deck at tt (band 10,
trim 3, 7 GHz, started in lock), with every block of ``pll`` put on a supply source of
its own and the supply current averaged over 8 reference cycles after 2. It was made
with ``python3 tools/power_blocks.py build/signoff/bident-release/spec/loop/tt`` on that
run (schematic), and its blocks add up to the same 3.55 mW.

.. include:: power_figures.rst

The ring's inverters sit on ``vr``, and the ring's own ``vdd`` pin carries no current,
so the ring's power is the current that ``bands`` and ``vi2i`` draw from ``vdd`` to feed
``vr`` (with their 1:32 copies into ``itrk``). Together they take 2.11 mW, and the
proportional pump, whose up current also lands in ``vr``, another 0.49 mW. The bias takes
0.85 mW, over the 0.5 mW that the plan gave sources and bias together, because its core
runs 16 leg units to keep its noise out of ``vr``. The detector, the integral pump, the
comparators, the restorers, the dividers and the output buffer take 0.10 mW between
them. The reference driver and the buffer's load sit on the bench's own supply and are
not counted, as in the power row.

Figures
-------

Every row below is judged by ``signoff run`` at each corner, tt (0.70 V, 25 C), ss
(0.665 V, 125 C) and ff (0.735 V, -40 C), and at -40 and 125 C where the row says so.
The sources are: schematic (ngspice on the schematic at the specified 0.15 fF of wire
load), model (the loop model fitted to schematic block runs of the same corner), model
and logic (the Verilated logic around the model, and Icarus), routed layout (the logic
through the OpenROAD flow, extracted by OpenRCX) and ISF estimate (the jitter bench's
estimate from the ring's simulated ISF, ``.noise`` spectra with BSIM-CMG's default
noise parameters, and the loop equation). Nothing analog is drawn, so the layout step
runs every bench again with the wire loads doubled. Its table (Wire loads doubled) pairs
the clean-clone CI run of commit cf6c2b1 with a doubled-wire run of the same commit, whose
circuits are those of the release run. At 0.30 fF three of our own rows are missed that
hold at 0.15 fF, and the datasheet states these figures as the limit of that margin:
``int_pump_pulse`` at 125 C reads 12.92, 13.41 and 12.51 aC at tt, ss and ff against
12 aC, ``int_pump_net_charge`` 1.07 ps at ss against 1 ps, and ``isf_linearity`` 12.65 %
at tt against 10 % (failure notes, misses with doubled wire loads). That run ended
``SIGNOFF FAIL`` with spec 57 of 60 items and faults 3 of 4: the planted fault
``cp_int_up_phases`` has no passing ``int_pump_pulse`` to break there. Every row of the
specification's limits file holds at 0.30 fF in that run: ``static_phase_error`` reads
at most 7.04 ps, the reset overlap 19.76 to 19.94 ps, ``ref_spur`` at most -48.95 dBc and
``model_agreement`` at most 16.22 %.

.. include:: datasheet_figures.rst

The table comes from ``python3 tools/datasheet_table.py --values VALUES --run-name "the
clean-clone CI run of commit 6b34feb"`` on that run's ``spec/values.csv``. That run is
``.ci/run`` on a clean clone of commit 6b34feb with an empty HOME, whose ``signoff run
signoff/bident.toml`` printed these verdicts (its notes and the reasons of the N/A lines
left out here). Its circuits and benches are those of the release run of commit 99c82fd,
and every figure of a row that both runs have is the same in both but the lock time,
which now reads the worst of 96 start phases, and the logic's cases and slack.

.. code-block:: text

   signoff 1.6c: bident (models, asap7); logs in build/signoff/bident
   N/A   arcs, logic, liberty, reference: no Liberty is given, and [[spec]] rows judge the model
   N/A   rebuilt      no [[rebuilt]] view is listed
   PASS  lock         2 of 2 items passed, 0 s
   PASS  spec         61 of 61 items passed, 2362 s
   N/A   goals        no [[goal]] has a bound
   PASS  faults       4 of 4 items passed, 482 s
   SIGNOFF PASS bident: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals

Its notes say that every analog block was simulated from its SPICE netlist with no
layout extracted, that the stretch row ``jitter_stretch`` is met (0.74 to 0.88 ps
against 3 ps), and which rows are judged at one corner or by the project's own
commands. The sign-off judges the specification's rows and the project's own rows of
the configuration; the project's own items of the pending list lie outside it. They are
``ci_time`` and ``settled_offset_ss`` (each with three recorded attempts, in Rows left
open), ``deck_passives``, a tool row on the crossings, and ``vi_window_ss`` (failure
notes, parameter sets of the present circuits).

Plots
-----

.. figure:: plots/tuning.png
   :width: 80 %

   Tuning curves: the model's fitted tables, seven ``vi`` points a band at tt 25 C, ss
   125 C and ff -40 C, from the model bench of the release run of commit 99c82fd
   (model fitted to schematic runs). The grey band is the specified range and the
   dotted lines the ``vi`` window at each corner.

.. figure:: plots/lock.png
   :width: 80 %

   Lock transient at 7 GHz from a 100 ps phase step: the loop bench on the schematic at
   tt, ss and ff, and the model started from the same state, in the same run of commit
   99c82fd.

.. figure:: plots/bandwidth.png
   :width: 80 %

   Closed-loop bandwidth of every channel in every band that holds it, with the trim
   table and at trim 3: the model on the parameter sets in ``tests/cases`` (fitted on
   the circuits of commit 844f996).

.. figure:: plots/gamma.png
   :width: 80 %

   The ring's impulse sensitivity Gamma at the 7 GHz operating point, from the jitter
   bench of the release run of commit 99c82fd at tt (schematic kicks), drawn by
   ``tools/plot_jitter.py``.

.. figure:: plots/phase_noise.png
   :width: 80 %

   Phase noise at 7 GHz by source at ff, the worst corner, from the jitter bench of the
   same run (ISF estimate).

.. figure:: plots/logic_layout.png
   :width: 60 %

   The routed logic, metals M1 to M7, from the flow bench run by ``signoff sim
   signoff/bident.toml flow`` on the logic of commit 175e082 (1528 cells on a 24.8 um
   square die).
