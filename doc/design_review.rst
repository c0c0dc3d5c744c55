Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who
worked concrete cases through it. A second set of cases came later from a reading of
the plan and the specification, without simulation. The table keeps every finding that
held for the plan, how it was fixed and what covers it now; every item names a test or
run that the project has. Figures name the run that made them.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The proportional pump ran during band search, so the detector and ``cp_prop``
       pulled any band within 20 % onto the channel. At tt and 7.0 GHz every bit was
       kept and the search ended on band 15.
     - Serious
     - ``hold`` holds both detector states in reset. A lock also needs the static phase
       error under 15 ps and ``vi`` inside its window.
     - ``pfd`` bench (``hold_ok``) shows up and dn held low with ``hold`` high, and the
       ``cp`` bench (``hold_vi_ua``) shows no integral current. The loop bench refuses
       a lock with ``vi`` outside its window or a static error over 15 ps. The logic
       bench's channel cases check the searched band against the band that covers
       each channel on the tt, ss and ff parameter sets, and the model's lock counts
       only with the static error under 15 ps and ``vi`` inside its window.
   * - R2
     - With ``vi`` at mid window and "keep if the count is 64 or less", 5.5 GHz picked
       band 6, whose top is 5.49 GHz.
     - Serious
     - Search with ``vi`` at ``vlow``, keep a bit only when the count is below W,
       design the band step at half the ``vi2i`` span (50 % overlap in current, 29 to
       33 % in frequency at tt and 125 C), and step the band once after closing.
     - ``band_overlap`` row and our own ``band_span`` row (ring bench, six points),
       and the logic bench's channel and ``band_step`` cases.
   * - R3
     - Fixed pump currents moved the crossover 2.7 times across the range and 1.5 times
       between ss and ff.
     - Serious
     - ``bands`` and ``vi2i`` put 1:32 copies of every leg into ``itrk``, which feeds
       both pump mirrors, and the trim scales both pumps.
     - Ring bench ``ip_tracking_pct`` (Ip over Isrc, band 0 to 15), held to 15 % at tt
       by our ``pump_tracking`` row, and the model's
       ``bandwidth_min``, ``bandwidth_max`` and ``peaking`` rows at tt, ss and ff.
   * - R4
     - The 8.5 MHz target was the crossover, so the closed loop sat at 11.4 MHz.
     - Serious
     - Target the sampled closed-loop -3 dB point and set the crossover near 6 MHz.
     - The model's bandwidth figures, which are the sampled closed-loop -3 dB point
       found by phase modulation of the reference, and our own ``bandwidth_equation``
       row against the loop equation.
   * - R5
     - CI of 2 pF could not give both the planned zero and the tuning range. Peaking
       reached 2.7 dB at the steep end of ``vi2i``.
     - Serious
     - CI of 10 pF times cscale, Ii about Isrc/200, and a complementary degenerated
       ``vi2i`` whose gain varies under 1.3 times across the window.
     - ``vi2i`` gain over the window was simulated at tt, ss and ff during design
       (1.21, 1.19 and 1.29 times; 1.66 to 1.79 times since the band-span fix, see the
       failure notes). The ``peaking`` row over the whole window, from the model.
   * - R6
     - The bias spread alone moved a 3.0 to 8.0 GHz design out of range at ff and ss,
       and the proportional kick adds 20 % to the highest frequency.
     - Serious
     - Band currents span 0.5 to 3.9 mA, which the ring bench measures as 2.0 to
       9.2 GHz at tt and -40 C and 2.9 to 9.3 GHz at tt and 125 C. The dividers are
       rated at 1.3 times the ring's highest frequency.
     - ``range_low`` and ``range_high`` rows at both temperature ends (ring bench), and
       our ``divider_margin`` row.
   * - R7
     - The integral pump's mismatch set the static offset, which the proportional pump
       turned into a net charge. 15 ps of offset gave -33 dBc.
     - Serious
     - Overlap 15 to 25 ps and each pump's up/down error under 12 % across its output
       range.
     - ``pfd`` bench (overlap at three corners), ``cp`` bench (mismatch), and the
       ``ref_spur`` row on the loop bench. The ``static_phase_error`` row with 16 seeds
       of mismatch on the ``pfdcp`` bench reads 5.74, 3.57 and 7.15 ps at tt, ss and ff
       against 15 ps (clean-clone run of commit cf6c2b1, schematic).
   * - R8
     - The ``vi`` window shrinks to 0.265 V at 0.665 V, and the overlap fell to 5 %
       where ``gvi`` and the legs followed different currents.
     - Serious
     - The band step is half the ``vi2i`` span. The ``vi2i`` resistors and the bias
       resistor share rscale, so ``gvi`` and the legs follow the same spread.
     - ``band_overlap`` row at every corner and both temperature ends, met from 34.64 to
       60.96 % against 15 % (clean-clone run of commit cf6c2b1, schematic).
   * - M1
     - Lock detect sampled the ``fb`` counter on the edge where ``fb`` lands, so windows
       read 63, 64 or 65.
     - Moderate
     - Read it on the falling edge of ``ref``.
     - The logic samples the Gray count on the falling edge of ``ref``. Logic bench
       case ``ref_wander`` (every window in lock counts W under 3 ps of reference
       phase modulation).
   * - M2
     - Noise of the source legs enters ``vr`` and was not budgeted.
     - Moderate
     - A term of its own in the jitter estimate, and RC-filtered mirror gates (the
       ``bias`` gate filter).
     - The jitter bench's ``vr_bias``, ``vr_bands`` and ``vr_vi2i`` shares of
       ``rj_ps``, and our own row ``vr_sources_jitter``: 0.48, 0.35 and 0.52 ps at tt, ss
       and ff against 1.5 ps (clean-clone run of commit cf6c2b1, estimate).
   * - M3
     - The loop bench with its refit could take 25 min a corner.
     - Moderate
     - Measure the cost of a simulated nanosecond first, and aim no fault at the loop
       bench.
     - The cost is measured and given in the README.
   * - M4
     - No relock path existed.
     - Moderate
     - A write to ``m`` and a loss of lock restart the sequence, and ``divm`` loads
       ``m`` at its terminal count.
     - ``divm`` loads ``m`` at terminal count (``div`` bench). Logic bench cases
       ``m_write`` and ``ref_retune``.
   * - M5
     - A 7-bit ``fb`` counter wraps at ff with N = 14.
     - Moderate
     - 8 bits.
     - The logic's counter has 8 bits. Logic bench channel cases at ff.
   * - M6
     - A 20 ps step is lost in the error of the preset.
     - Moderate
     - A 100 ps step, and the model starts from the transistor run's first-edge state.
     - ``lock_step`` row (loop bench), and ``model_agreement``, whose model starts from
       the transistor run's first-edge state.
   * - M7
     - ``vmid`` had no driver.
     - Moderate
     - ``bias`` makes ``vlow`` with real devices.
     - ``bias`` drives ``vlow`` from a divider in every loop run.
   * - M8
     - The supply-node pole moves 4.8:1.
     - Moderate
     - Place its minimum at 3.5 GHz and ss.
     - The model bench fits the pole's time constant for every band at each inner
       ``vi`` point (the two outer points take their neighbours') from the simulated
       tuning tables and the source's transconductance, and
       the ``bandwidth_min``, ``bandwidth_max``, ``peaking`` and ``model_agreement``
       rows judge the loop with it. In the clean-clone run of commit cf6c2b1 the pole
       runs from 233 MHz (ss) to 2.44 GHz (ff), 3.3 to 3.6 times over the bands and
       window at one corner (model fitted to schematic runs). Its lowest is in band 0
       at ss, below the bands of the 3.5 GHz channel, and some 19 times the 12 MHz of
       ``bandwidth_max``.
   * - M9
     - Trim on ``cp_prop`` alone lowers damping.
     - Moderate
     - The trim scales both pumps.
     - ``cp`` bench (``ip_ratio`` and ``ii_ratio`` at trim 0 and 7).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - With band 15 topping out at 6.65 GHz and M = 14, the integral path rails and
       the proportional pump supplies the missing 0.35 GHz with a 1.2 ns pulse each
       cycle. ``fb`` still counts exactly W, so lock is declared and ``cal_fail`` never
       rises. Any shortfall under about 16 % of f hides the same way.
     - Serious
     - Lock also needs ``vi`` inside its window and a small phase error. The logic will
       read a ``vi`` window comparator and the up/dn pulse width, and a persistent bad
       reading triggers the band step, ``cal_fail`` and loss of lock.
     - The logic reads ``vi_lo`` and ``vi_hi``. Logic bench cases ``vi_railed`` and
       ``vi_above_window`` must raise ``cal_fail`` and never lock. The ``viwin``
       transistor comparators (two StrongARM latches on a resistor ladder, sampled on
       the reference) sit in ``pll.sp``; the ``viwin`` bench holds their thresholds
       within 25 mV of the window's edges over 16 seeds, at every corner and both
       temperature ends, and their decision within one reference cycle. The loop
       model's comparators trip at the nominal thresholds that its fit measures at
       each corner, and the logic bench and unit test ``model.comparator_thresholds``
       run on them.
   * - C2
     - The ring swings only to ``vr`` (0.2 to 0.35 V here), which cannot drive a 0.7 V
       divider or buffer, and only the highest frequency was checked.
     - Serious
     - An AC-coupled, self-biased restorer on every ring node (``restore``) feeds
       ``div2`` and ``outbuf``, and the third node drives a matching dummy.
     - Ring bench: ``fb`` count and ``clk_out`` swing in every band at both ends of the
       ``vi`` window, at every corner and both temperature ends.

Review of the first loop
------------------------

The first loop (blocks, benches, the tt sign-off run and its lock waveform) was read
as a design review would, and a second reader repeated two short simulations. Figures
in the fix column are from schematic runs named there.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The tt step response (band 9, trim 3) fit a crossover near 5.0 MHz and a zero
       near 0.64 MHz, so the closed loop sat near 5.6 MHz, under the 6 MHz limit.
     - Serious
     - ``cp_prop`` has 9 fins a trim unit instead of 7, so every trim step gives 1.29
       times the current. The trim table in the logic takes out the band and corner
       spread.
     - The model bench's ``bandwidth_min``, ``bandwidth_max`` and ``peaking`` rows over
       every channel and band at tt, ss and ff, and ``model_agreement`` against the
       transistor step response.
   * - L2
     - Band 0 started at 3.54 GHz at ff and 125 C, because the bias current
       ``(vdd - Vsg)/R`` rose with temperature.
     - Serious
     - A threshold-difference reference (an rvt diode against an slvt pair, 129 mV
       across the resistor at every corner) whose current is flat in temperature.
       The range is held with at least 5 % margin at both ends.
     - ``range_low`` and ``range_high`` at all six corner and temperature points, and
       our own ``range_margin_low`` and ``range_margin_high`` rows (ring bench).
   * - L3
     - At ss and ff and -40 C the ring bench found no operating point inside a kit
       driver, so the range rows were not measured there.
     - Serious
     - Fixed at the cause (see the failure notes). ``div2``'s output node is dynamic
       and the OSDI model adds no gmin, so with the divider clock held low in the
       start-up state that node had no defined voltage. The start-up state now holds
       it too.
     - The ring bench at all six points.
   * - L4
     - The tuning plot drew each band as a line through its two end points.
     - Minor
     - Seven ``vi`` points a band in one transient each, in the model bench's fit at
       tt, ss and ff. The ring bench measures the three points that its rows need (both
       ends of the window and ``vlow``).
     - ``doc/plots/tuning.png`` from the fitted tables in ``tests/cases``.
   * - L5
     - Each ring-bench instance started eight ngspice workers while six ran side by
       side, and every deck reparsed the kit netlist.
     - Minor
     - One ngspice worker a bench instance by default (``BIDENT_WORKERS``) and the kit
       parsed once a process. The kit's schematic cells were tried for the drivers and
       dropped, because they stalled transients at ff and -40 C where the extracted
       cells ran through. The fits leave ``divm`` out of the tuning decks, the ring
       bench measures three ``vi`` points, and the loop bench fits only its own band
       and runs the rest of its fit beside the transistor run.
     - CI load and time, printed by ``.ci/run``.
   * - L6
     - An empty stray file at the project's root.
     - Minor
     - Removed.
     - Nothing further.
   * - L7
     - The top of the range at ss and -40 C was measured nowhere.
     - Minor
     - As L3.
     - ``range_high`` at ss and -40 C (ring bench).
   * - L8
     - The ring followed the supply through the bias, about 9 MHz a mV at 7 GHz, so a
       5 % droop took ``vi`` out of its window.
     - Serious
     - The threshold-difference reference with a 50 kohm compensation path from
       ``vdd``. The ring bench prints the sensitivity in the band that holds 7 GHz.
     - Our own ``supply_sensitivity`` row (3 MHz a mV, from a 35 mV droop within a
       quarter of the ``vi`` window) at all six points.
   * - L9
     - The park device on ``cp_int``'s output drew 41 to 52 nA off ``vi`` with hold low
       at ff, 0.735 V and 125 C, some 27 ps of static phase error.
     - Serious
     - The park device goes to the dummy node, which the replica holds at ``vi``.
     - The ``cp`` bench's hold-low leakage and the static phase error it causes, our own
       ``int_pump_leak`` row at both temperature ends of every corner, and the
       ``static_phase_error`` row with mismatch on the ``pfdcp`` bench, which runs the
       pump as built at each corner's own temperature, ss at 125 C (5.74, 3.57 and
       7.15 ps at tt, ss and ff, clean-clone run of commit cf6c2b1, schematic).
   * - L10
     - The transistor run preset ``vi`` to its open-loop point and ran under one
       integral time constant, so a dead ``cp_int`` would have passed.
     - Serious
     - ``vi`` starts 2 mV below its open-loop point as well as the 100 ps step. The loop
       bench checks that ``vi`` moves back with the right sign at the rate that the
       integral current predicts about the run's static error (within 35 %), and the
       model comparison includes ``vi``.
     - Loop bench at tt, ss and ff, and ``model_agreement``.

Review of the corners landing
-----------------------------

The landing of the logic, model and corners was read block by block, and two further
readings worked with short simulations of the landed netlists. The fixes below are in
the blocks and benches named, and their figures come from the sign-off run named in the
README.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The loop bench read the reference spur in its 202 ns run while ``vi`` still
       moved, so part of the static offset was cancelled and the spur read low.
     - Serious
     - The loop bench reads ``spur_dbc`` in a short transistor run of about 20
       reference cycles that starts from the model's settled ``vi`` and phase offset.
       The long run still gives wander, step, power and agreement.
     - ``ref_spur`` at tt, ss and ff from the settled run, printed beside the long
       run's figure and the model's prediction; the ``pfdcp`` bench's predicted spur at
       the worst mismatch offset.
   * - P2
     - ``cp_int`` put about 24 nA into ``CI`` with ``ref`` and ``fb`` edges together,
       from the channel charge of its transmission-gate steering and unequal detector
       loads, 6.5 to 8 ps of static error before any mismatch.
     - Serious
     - Same-type steering pairs with their own equal gate drivers, a replica amplifier
       that settles within a few nanoseconds, and equal loads on up and dn in both
       pumps. Running the loop at the operating trim (P11) then showed that a lone
       pulse lost up to 0.4 fC when the other current was switched back, so the dummy
       node got a capacitor as in ``cp_prop`` (failure notes, lone pulses in the
       integral pump).
     - Our own ``int_pump_pulse`` row (cp bench, 20 ps pulses on both inputs, three
       ``vi`` points, read after the replica settles) and the ``pfdcp`` bench's nominal
       net charge at coincident edges.
   * - P3
     - Noise of the bias into ``vr`` alone exceeds the jitter limit.
     - Serious
     - The gate filter's corner is near 27 kHz, far below the loop bandwidth, with a
       switch that shorts its resistor while ``hold`` is high so that the bias starts
       within the sequencer's start time. The core runs 16 times the legs' unit
       current, so its noise reaches the legs through a mirror gain of about 3 rather
       than 52. The noise into ``vr`` at 1 MHz fell from 0.54 to 0.048 nA/sqrt(Hz) at
       tt, and reads 0.037 and 0.070 at ss and ff (jitter bench in the clean-clone run
       of commit 7ff6bad, schematic ``.noise``). ``rj_ps`` is 0.74 to 0.88 ps there
       (estimate).
     - Our own rows ``vr_noise_1mhz``, ``vr_noise_10mhz`` and ``bias_start`` at every
       corner, and the jitter bench's ``vr_bias``, ``vr_bands`` and ``vr_vi2i`` shares
       of ``rj_ps``.
   * - P4
     - The detector bench loaded up and dn with 3 fF lumped capacitors, so its offset
       read zero, and the overlap reached 28 ps with doubled wire loads.
     - Moderate
     - The pfd bench loads every detector with both real pumps, and the reset path was
       made less sensitive to wire load.
     - The pfd rows at tt, ss and ff in the sign-off run, and the same rows with every
       wire load doubled (``make wire-loads``, Wire loads doubled): in the doubled-wire
       run of commit cf6c2b1 the overlap reads 19.76 to 19.94 ps and the detector
       offset at most 0.113 ps at tt, ss and ff (schematic).
   * - P5
     - Every tuning deck held the bias gate with a 1 uF capacitor, so the supply figure,
       the range and the fit were measured on a circuit that is not the product.
     - Moderate
     - The tuning decks start at the running ``vr`` with a free ``ibp``. A free deck
       with a real supply step was run once against the ring bench's figure.
     - ``supply_sensitivity``, the range rows and the model's fit, on the product's
       bias.
   * - P6
     - The model had no net integral current, so it could predict neither the static
       error nor the spur.
     - Serious
     - The fit measures the net charge of both pumps per reference cycle at coincident
       edges, at mid-window in the model bench and at the open-loop ``vi`` in the loop
       bench, and the model adds it every cycle.
     - A unit test with a known net current, ``model_agreement``, and the model's
       settled offset and spur printed by the loop bench.
   * - P7
     - The logic bench never checked the searched band.
     - Serious
     - The bench computes the band that the search must keep from each parameter set's
       tuning table (vi at ``vlow``, keep a bit when the count is below W, either way
       for a window within one count of W) and compares it with the band at the close.
     - ``logic_bench`` with the cases ``count_edge_m2`` and ``count_edge_m5``; the planted
       fault ``keep_rule`` (``count <= window``) gives 10 failures.
   * - P8
     - ``locked`` stayed high when the reference stopped.
     - Serious
     - A watchdog clocked by ``fb`` watches a reference-domain bit that changes every 16
       reference cycles; 64 ``fb`` edges without a change reset the sequencer (``locked``
       low, ``hold`` high) and set status bits in register 0x05. A returning reference
       restarts the sequence.
     - ``logic_bench`` case ``ref_stopped`` at the tt, ss and ff parameter sets.
   * - P9
     - The reset test ended before the first search window.
     - Moderate
     - The reset test runs 700 cycles with an ``fb`` source that follows the band.
     - ``logic_reset``: the close on band 9 at cycle 325, the last search count, lock
       with COUNT at 64, and every output known.
   * - P10
     - The window register took any 8-bit W while the count wraps at 256.
     - Moderate
     - Writes to W are clamped to 64 to 72, which the 8-bit count holds at 3.5 times
       the reference (register map in the logic's documentation).
     - ``logic_bench`` cases ``window_max`` and ``window_past_max``.
   * - P11
     - The transistor loop ran every corner at trim 3, while the trim table gives band
       13 at ss trim 7.
     - Moderate
     - The loop bench takes the band's trim from the logic's reset table
       (``bident-model trim``), which is written once in the RTL.
     - The loop bench and ``model_agreement`` at the operating trim, which also led
       to the integral pump's dummy capacitor (P2) and to the model's curved tuning
       table (failure notes, model agreement at the operating trim).
   * - P12
     - The whole transistor loop found no operating point at ss, 0.665 V and -40 C.
     - Moderate
     - The deck runner tries a failed operating point again from the deck's own
       operating point at 27 C, with every node but the deck's ``.ic`` holds set from
       it by ``.nodeset``, before the shunts on every node (failure notes, carrying
       the operating point from a warmer one).
     - The loop bench and the model bench at the slow, cold, low-supply crossing
       (``make crossings``; doc/crossings.rst names the runs and gives the figures),
       and the known answers of the warm start in the fit helpers' tests.

Review of the logic landing
---------------------------

The landing of the logic's repairs, the window comparators and the logic's flow was
read again with CI repeated on a clean clone, and the ``pfdcp`` bench was run with its
target at 3.5 GHz. The figures below come from ``signoff sim`` runs of single benches
on the schematic, unless the README's table says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - The static phase error is read at 7 GHz alone. At 3.5 GHz ``cp_int`` nets about
       -67 aC a cycle at coincident edges, so the nominal offset is 9 to 15 ps before
       any mismatch, and the ``pfdcp`` bench cannot settle there.
     - Serious
     - Both gates of each switch pair of ``cp_int`` are driven from one input, and the
       dummy down gate rises earlier at the end of a pulse. ``pfdcp`` runs the 3.5 GHz
       and 7.0 GHz channels side by side, and its settle check compares the nominal's
       zero from two runs. The nominal zero is within 0.62 ps and the net charge under
       0.62 ps of the channel's integral current at every corner.
     - ``static_phase_error`` (worst of both channels), and our own rows
       ``int_pump_zero`` and ``int_pump_net_charge``. The ``cp`` bench's 20 ps pulse
       row runs at band 0's and band 15's tracking current.
   * - Q2
     - The model carries one net integral charge for every band.
     - Serious
     - The fit measures the net charge at the bands nearest 3.5 and 7.0 GHz, at their
       operating trims, and the model interpolates it on the band's tracking current.
     - The unit test ``model.net_charge_by_band`` (two bands whose charges differ) and
       the model bench's ``static_model_low_ps`` and ``static_model_high_ps``, printed
       beside ``pfdcp``'s nominal zeros.
   * - Q3
     - The transistor loop settles 0.3 mV of ``vi`` below where the model puts it at
       ff, which is also the ``model_agreement`` miss.
     - Serious
     - The cause was numerical. The loop deck ran at a finer step than the ring tables
       that the preset and the model read (the ring runs some 180 ppm faster at 2 ps
       than at 2.44 ps), and it took the pumps' pulses in the ring's steps at the
       default charge tolerance, where ``cp_int`` netted some 13 aC a cycle less than
       the fit's net charge deck reads. The loop deck now runs at the tables' step with
       the net charge deck's pacers after every ``ref`` edge, and the preset's check
       run is paced too. The settled ``vi`` then drifts 0.004, 0.015 and 0.003 mV at
       tt, ss and ff, and ``model_agreement`` reads 9.1 % at ff and 13.5 % at ss. At ss
       the settled offset still ends some 0.4 ps from the model's (pending).
     - Our own row ``settled_drift`` (``vi_drift_mv``, at most 0.05 mV over the settled
       run's 20 cycles) and ``model_agreement`` at every corner.
   * - Q4
     - A channel just past a band's reach makes the logic relock forever.
     - Serious
     - In lock, a whole window with ``vi`` outside steps the band through the step
       path, and a reversal or a step past band 0 or 15 raises ``cal_fail``.
     - The logic bench cases ``band_gap_narrow`` (must end in ``cal_fail``),
       ``ref_retune`` and ``ref_retune_far``, and the model's lock-time rows. The
       step history is cleared after 16 windows of lock since S1.
   * - Q5
     - A write to W during a search spoils the band.
     - Moderate
     - Every WINDOW write restarts the sequence, as a CTRL write does.
     - The logic bench case ``window_write_in_search``.
   * - Q6
     - The leakage row counts ``cp_int`` alone, not every device on ``vi``.
     - Moderate
     - The ``leak`` deck carries ``cp_int``, ``cp_prop`` on the shared ``itrk``, the
       ``viwin`` input pairs with their clock low and high, and ``vi2i``'s gate, all
       on ``vi``.
     - ``int_pump_leak`` at -40 and 125 C at every corner.
   * - Q7
     - CI takes 40 to 43 minutes on 8 cores.
     - Moderate
     - ``pfdcp`` runs one window a delay, two delays a sample, one pacer set with one
       retry (0.7 of the first periods, at which no run stalled at ff), and its two
       channels side by side. The leakage points left the ``cp``
       deck, so ``cp`` runs at the corners' own temperatures only. The loop deck runs
       at the ring tables' time step.
     - The bench times that ``.ci/run`` prints (wall and ngspice CPU time of every
       bench), and ``ci_time`` in the pending list while over 30 minutes.

Review of the static-error landing
----------------------------------

The landing of the static-error repairs and of the ISF tool was read with CI repeated on
a clean clone, and the logic bench was run in a copy with a far retune and a retune past
the top of a band. S2, S3 and S8 are answered by the release's datasheet, the ``cp`` deck
at both temperature ends and the model-row fault.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The band-step history (``stepped_up``, ``stepped_down``) was cleared only in
       START, so a retune far down and back at the ss set raised ``cal_fail``.
       Clearing it at every lock rise would let two bands with a 0.01 % gap step
       between them forever.
     - Serious
     - The sequencer counts clean windows in lock from each close and clears the
       history at the 16th (4.1 us at W = 64), long against the loop's settling and
       short against a thermal drift.
     - The logic bench cases ``ref_retune_far_back`` and ``ref_retune_deep_back``
       (a retune far down, lock held for 16 windows, and back, at every parameter set,
       relocking without ``cal_fail``), ``step_back_early`` and ``step_back_late``
       (which tell the 16-window rule from a clear at every lock rise), and the
       narrow-gap cases at 0.1 % and 0.01 % each side, which must end in ``cal_fail``
       with at most two lock rises.
   * - S2
     - What a temperature drift after lock does is not stated.
     - Moderate
     - The datasheet states, per channel and corner, whether the band locked at one
       temperature end holds the channel at the other, and what a step in lock does.
     - The datasheet's temperature drift in lock, generated by ``tools/drift_table.py``
       from the ring bench's tables at -40 and 125 C of a whole run, and its band step
       in lock from the logic bench.
   * - S3
     - ``prop_pulse_pct`` misses its 20 % at 125 C at tt and ff.
     - Moderate
     - ``cp_prop``'s source comes in trimmed units like its sink, so its density and
       the replica amplifier's offset stay put over the trim (failure notes,
       proportional pump pulse when hot). ``prop_pump_pulse`` and ``int_pump_pulse``
       are judged at -40 and 125 C as well as at the corners' own temperatures. In
       ``signoff sim`` runs of the ``cp`` deck on the schematic (commit 7a2df51, the
       circuits of the release) ``prop_pulse_pct`` read 6.7, 12.2 and 10.5 % at tt,
       ss and ff at -40 C and 7.4, 13.8 and 7.5 % at 125 C, and ``int_pulse_ac`` at
       most 10.97 aC (ff, 125 C). With every wire load doubled (doubled-wire run of
       commit cf6c2b1) ``prop_pulse_pct`` reads at most 15.1 % but ``int_pulse_ac``
       12.51 to 13.41 aC at 125 C, over the 12 aC of our own row (failure notes,
       misses with doubled wire loads).
     - The ``cp`` deck at -40 and 125 C in every CI run (``prop_pump_pulse`` and
       ``int_pump_pulse``), and the planted fault ``cp_int_up_phases``.
   * - S4
     - Faults that rerun the loop, model or ``pfdcp`` bench, and a costly jitter bench,
       would push CI past what lands.
     - Moderate
     - No fault reruns the loop, model or ``pfdcp`` bench. A jitter instance
       needs one kick transient for the ring's nodes, one for the linearity kicks and
       a few ``.noise`` points, and took 137 to 202 CPU seconds in the clean-clone
       run of commit cf6c2b1, where a loop instance took 31 CPU minutes of ngspice. It
       has its own time-out of 40 minutes. That run took 51.5 minutes on 8 cores, of
       which the four planted faults took 7.9 after the benches' 42.4. At the ratio of commit
       fe767c8's two machines (74.5 against 42.3 minutes) that is about 91 minutes on
       the slower machine, an estimate under the 95 minutes: no run was made there.
     - The bench times that ``.ci/run`` prints, and ``ci_time`` in the pending list.
   * - S5
     - ``signoff/pending`` named a branch that no clone has.
     - Moderate
     - Every reason in the pending list names only files, benches and runs of the
       project.
     - The pending list as committed.
   * - S6
     - The ring's Gamma has a DC term of 0.58 of its rms, so the devices' flicker
       noise upconverts.
     - Moderate
     - The jitter bench kicks at 1 fC (about 1 % of ``q_max``), shows the shift
       linear at half and twice that charge (``isf_linearity``), and prints Gamma's
       rms and DC term and the ring's flicker share. The DC term stays near 0.59 of the
       rms, but the ring's flicker share is 0.03 to 0.04 ps of its 1.5 ps budget
       at every corner (jitter bench in the clean-clone run of commit 7ff6bad,
       estimate), so the stages were not resized.
     - The jitter bench's ``gamma_rms``, ``gamma_dc`` and ``ring_flicker_ps`` at
       every corner, and our own row ``isf_linearity``.
   * - S7
     - A band step up in lock ran band b + 1 with ``vi`` still at the top of the
       window, 3.9 to 5.9 % above the channel while ``hold`` pulled ``vi`` down.
     - Serious
     - A step up only marks the step. The band stays at b through REOPEN and
       band b + 1 is applied with its own trim as the loop closes, while a step down
       applies at once. REOPEN lasts 96 reference cycles, six time constants of the
       hold clamp at ss, so ``vi`` is within 1 mV of ``vlow`` at the close.
     - The logic bench's ``step_hold_peak_pct`` over ``step_up_m0`` to
       ``step_up_m7`` and ``ref_retune`` at every set (the ring stays at least 1.5 %
       under the channel while ``hold`` is high), their relock times, and the
       reacquisition overshoot after the close, printed for every channel and set.
   * - S8
     - The model-row fault may have no passing row to break if the jitter row stays
       unmet.
     - Moderate
     - The fault ``bias_filter_in_ff`` enters the bias filter's capacitor as 24 fF
       where 24 pF is meant. It is aimed at our own row ``vr_sources_jitter``, the
       sources into ``vr`` against their share of the jitter budget (1.5 ps), which
       the jitter bench's model figure meets with margin: 0.384 ps at tt against
       17.86 ps with the fault (``signoff sim`` of the jitter bench at tt on the
       schematic, model figure). A pump trim unit drawn at twice its size moved the
       bandwidth at tt only from 7.47 to 10.44 MHz, inside ``jitter_bandwidth``'s
       6 to 12 MHz, and was not kept as a fault.
     - The fault itself, run by every CI run at every corner.

Review of the release
---------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - From 7 of 96 start phases, ss kept band 12 at 7.0 GHz and locked in 3.009 us.
     - Serious
     - Keep a bit when either count, read on both ``ref`` edges, is below W.
     - ``lock_time_start_phases``, ``lock_time``, ``count_under`` cases.
