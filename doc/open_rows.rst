Rows left open
==============

Two rows stay in ``signoff/pending`` at the release. Each has three recorded attempts,
its best figure and the analysis that puts it out of reach with the present benches.
Neither is a row of the specification's limits file: ``ci_time`` is the aim of the
specification's simulation-cost section, and ``settled_offset_ss`` is the tolerance of
design review Q3 on the settled run.

``ci_time``: CI within 30 minutes on 8 cores
---------------------------------------------

Best figure: the clean-clone run of commit 8e0646f took 18.5 minutes, before the benches
grew to serve the later rows. The latest figure is that of the clean-clone run of commit
6b34feb with an empty HOME (``.ci/run``, 25 December 2026): 48.8 minutes on this machine
of 8 cores, of which the benches took 39.4 minutes from the first start to the last end
and the four planted faults 8.0 minutes after them, with 290 CPU minutes of ngspice
(loop 90, ``pfdcp`` 57, ring 48, model 37). A loop instance took 30 CPU minutes. The
pending list carries the same figures.

Attempts (failure notes, CI time):

1. Commit 76510eb took 74 minutes. The fits left ``divm`` out (the ring does not see it),
   the ring bench measured only the three ``vi`` points its rows use, the divider margin
   was found by bisection, the loop bench fitted only its operating band, and each bench
   instance kept one worker. The next clean-clone run took 36.5 minutes.
2. The bias gate held in the tuning decks and ``vr`` started at its running value in the
   loop deck cut a ring point to 5 to 6 CPU minutes, and commit 8e0646f took 18.5 minutes.
   The settled and check runs of the loop bench, the paced loop deck, 16 seeds at two
   channels in ``pfdcp``, the window comparators and the leakage deck then brought the
   clean-clone run of commit 844f996 to 72 minutes.
3. The two ``pfdcp`` channels ran side by side, one window a delay, and the leakage points
   left the ``cp`` deck. Commit f72f172 took 74.6 minutes on the slower machine of this
   kind (479 CPU minutes of ngspice) and commit 7ff6bad 50.0 minutes on this one (299 CPU
   minutes).

Analysis: eight cores need the benches' ngspice CPU time divided by eight however the runs
are placed, some 36 minutes for the 290 CPU minutes of commit 6b34feb, before the flow,
the unit tests and the planted faults. The largest parts are fixed by the rows they
serve: the loop's step run of 50 cycles (the lock rows read the last 20 after 30 to
settle), its settled run of 20 cycles (``settled_drift``), 16 seeds at three ``vi`` points
and two channels (``static_phase_error``), and a table of every band at every corner and
temperature point (range, overlap and the model's fit). Under 30 minutes would take
about a quarter of that simulation away, and with it the rows it serves. The release's
own limit, that CI lands within 120 minutes on the slower machine and under 95 there with
the four faults (design review S4), is the one the bench times are held to. On the slower
machine commit fe767c8 took 74.5 minutes against 42.3 on a faster one, a ratio of 1.76,
which puts the 48.8 minutes of commit 6b34feb at about 86 minutes there. That is an
estimate from the ratio: no run of that commit was made on the slower machine, and the
estimate leaves 9 minutes to the 95.

``settled_offset_ss``: the settled offset at ss within 0.3 ps of the model's
------------------------------------------------------------------------------

Best figure: 0.68 ps at the end of the settled run at ss against the model's 0.07 ps, and
still moving toward about 0.45 ps, so some 0.4 ps apart (clean-clone runs of commits
844f996, f72f172 and 7ff6bad, schematic). With the proportional pump's source in units
(commit 2d0d399) the release run of commit 99c82fd read 0.72 ps from the model's 0.08 ps,
and the clean-clone run of commit cf6c2b1 read 0.715 ps from 0.076 ps. ``settled_drift``
is met in both (0.017 mV over the 20 cycles), and the offsets agree within 0.05 ps at tt
and ff (0.01 against -0.03 ps and -0.09 against -0.06 ps in the run of commit cf6c2b1).

Attempts (failure notes: settled loop away from the model's state, settled run drifting on the
loop deck's numerics, and settled run on the paced loop deck):

1. The loop deck at the ring tables' own time step for its band, so that the model's ring
   and the transistor ring are the same simulation. The drift at ff went from 0.20 to
   0.005 mV, but at ss the offset still went from the model's -1.69 ps to -0.49 ps within
   a few cycles.
2. A tighter charge tolerance (``chgtol`` 1e-16 and 1e-17 against the default 10 fC). The
   ss loop did not move (runs from the same start state followed each other within
   0.01 mV), and at ff the tighter tolerance made the ring 190 ppm fast again and doubled
   the run's CPU time.
3. The loop deck paced after every ``ref`` edge like the fit's net charge deck, so that
   the pumps' pulses are taken at the fit's numerics, which put the pump within 2 aC of
   the fitted line at ff (failure notes, settled run drifting on the loop deck's
   numerics). At ss the settled run read 0.69 ps against the model's 0.08 ps, still settling
   toward about 0.45 ps (net +4.3 aC a cycle at 0.66 ps on a 20 uA pump).

Analysis: the remainder is some 4 aC a reference cycle of the integral pump's net charge
near its zero, a third of the 12 aC of ``int_pump_pulse``. The pumps' net charge sits far
under ngspice's default charge tolerance of 10 fC, and the fit's net charge deck at ff read
-31.6 aC a cycle at a 1 ps step with ``chgtol`` 1e-18 against -15.4 and +50.8 aC with the
default at 2.44 and 2 ps, so a few aC is below what the whole-loop deck resolves at the
CPU that a loop instance may take. The offset it leaves, under 0.5 ps, is under a
thirtieth of the 15 ps of ``static_phase_error`` and moves ``vi`` by 0.014 mV over the
settled run, so no row of the specification moves with it.
