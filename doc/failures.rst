Design failures
===============

Each failure met while the loop was built and repaired, with its cause and the fix that was
kept. Figures are from schematic simulations at the corner named.

Control source gain
-------------------

A single degenerated NMOS from ``vi`` (64 fins, 1 kohm) gave a gain that varied 1.7
times across the ``vi`` window at tt, because at 0.2 V the device is in weak
inversion and its gm is below 1/R. We added a mirror-image PMOS branch whose current
falls as ``vi`` rises, and subtract it at the output. The sum varies 1.21, 1.19 and
1.29 times across the window at tt, ss and ff.

Kit cells without their gate length
-----------------------------------

The benches read the kit's standard cells from its SPICE netlist and drop the ``W=``
that the OSDI model rejects. At first ``L=`` was dropped too. At -40 C the operating
point then failed in the control drivers (``xb0_drv.n_m0_d``), because the model's
default length differs from the cells' 20 nm. Keeping ``L=`` fixed it.

Dividers without an operating point
-----------------------------------

At 25 C and below, every deck with the restorers and both dividers failed to find an
operating point, with NaN on every node. In DC each restorer sits at its own trip
point, so ``div2`` gets a half-level clock, and the dynamic nodes of the TSPC stages
that follow have only leakage to define them. Alone, each block converged. Holding the
restorer outputs low through ``.ic`` was enough at 25 C but not at -40 C. The benches
now also hold the divider clocks and the dynamic nodes of ``divm`` in one legal state
during the operating point, and release them at the start of the transient. A static
``divm`` would need no such help, but no design under 50 transistors kept its
load-at-terminal-count behaviour, and the one we have costs 96.

NaN in the middle of a transient
--------------------------------

At 125 C in band 0, and at -40 C in the lowest bands, a ring-bench run stopped with
"timestep too small" after tens of nanoseconds, with every node at NaN one step after a
normal-looking time point. The same deck with another maximum step ran through. We cap
the maximum step at 2.5 ps in the ring bench, and a run that stops this way is tried
again at 0.5 and then 0.3 of its step before it counts as failed.

Bench faults
------------

- The first preset search measured 20 ring cycles between 3 and 8 ns, which band 0 does
  not reach, so the loop bench failed before the loop was built. It measures 8 cycles
  now.
- ``wrdata`` prints 8 significant digits by default, so time points that ngspice places
  within femtoseconds at breakpoints came out equal, and the measurement refused the
  file. The run folders set ``numdgt`` to 15.
- The first Ip/Isrc check held the proportional pump's up switch on in DC. The up
  source is set by a replica loop that only works while up pulses, so it ran away to
  5.6 mA and the ratio read 8 instead of 0.2. The check now reads the down sink, which
  mirrors ``itrk`` directly (0.18 to 0.21 at tt).
- The first loop run set the reference source 100 ps ahead of ``fb``, and the phase
  error at the detector read 85.8 ps, because the source's own edge and the kit driver
  add 14 ps. The bench now measures the driver's delay into a spare detector and
  subtracts it, and the step reads 100.0 ps.
- Run together under load, one ring-bench corner did not finish within the default 30
  minutes. The ring and loop benches now allow 100 minutes.

Detector overlap spread
-----------------------

(The detector has been rebuilt since, see "Leaner detector" below. The principle
here still holds in the new one.)

A plain gate delay in the detector's reset gave an overlap of 25, 33 and 43 ps at ff,
tt and ss. The window of 15 to 25 ps allows a spread of only 1.67 times, and any
inverter chain spreads 1.8 to 2.0 times between these corners. The overlap is the reset
delay less the set delay, so we slowed the set edge with a small capacitor that follows
``cscale``. That delay grows faster toward ss than the gate delay, and the overlap is now
17.9, 20.3 and 22.5 ps at ff, tt and ss. With the capacitor on the state node itself the
reset arrived before the state had switched and no pulse came out, so the capacitor sits
on a node of its own ahead of a buffer.

Pump matching and switching
---------------------------

Four faults were met in the pumps at the first cuts:

- The replica amplifier that holds the dummy node at the output voltage had no tail
  current, and its offset left the dummy at 0.68 V with ``vr`` at 0.535 V. Its tail is now
  taken from ``itrk``.
- Ip/itrk was 0.64 of nominal because the trim switches' drop reached the output
  devices but not the diode. An always-on switch now sits under the diode.
- The up source had only 0.1 V of headroom at the top of ``vr`` and mismatched the down
  sink by 13 to 26 %. It was widened to 360 fins.
- A 20 ps pulse delivered 24 to 55 % too little charge, because both transmission gates
  were off while their controls crossed near mid-rail. ``cp_prop`` now steers with
  same-type switch pairs whose drivers are skewed to overlap.

At ff the internal output of ``cp_int`` floated while ``hold`` was high and the run
stopped with "timestep too small". It is grounded during ``hold`` now.

Restorer settling
-----------------

With a 10 Mohm feedback resistor, the restorer's bias moved only 20 mV/ns after a step,
which gave a wrong duty cycle and a ``div2`` miscount at ss and 14 GHz for the first
10 ns. The resistor is 3 Mohm now, and the bias settles within 10 ns.

Reference current that followed the supply and the temperature
----------------------------------------------------------------

The first bias made ``(vdd - Vsg)/R``, and every band leg copied it. Band 9 at tt then
moved about 9 MHz a mV with the supply, and band 0 at ff and 125 C started at 3.54 GHz
because ``Vsg`` falls with temperature. The reference is now the threshold difference
of an rvt diode and an slvt pair at the same current (129 mV across 2.0 kohm at every
corner and temperature within 2 mV), with a cascode on the slvt side and a 50 kohm path
from ``vdd`` that cancels most of what is left. Band 10 at tt now moves 0.2 to
0.4 MHz a mV, and band 0 at ff and 125 C starts at 3.08 GHz (scratch decks of the
open-loop path at all six points).

Two cuts failed on the way. More stacking in the core starved its headroom and made
the supply rejection worse (0.105 % a mV against 0.068 %). A start-up that sensed the
core with an inverter left the operating point unsolvable at tt and -40 C in bands 0
and 15. A 1 Mohm resistor into the rvt diode starts it instead.

The lowest bands still follow temperature (band 0 at tt and 0.2 V runs 1.76 GHz cold
and 2.63 GHz hot), because at a ``vr`` of 0.16 to 0.23 V the ring itself runs faster
hot at the same current. A current that falls with temperature would cut this but
would take band 15 at ss and 125 C below 7.35 GHz, so the range margins are held
instead.

Band span at ss and 125 C
-------------------------

With 1 kohm degeneration in ``vi2i``, band 14 at ss and 125 C spanned only 0.97 of one
band step plus one count. At 0.85 kohm it spans 1.06 (transient, scratch deck). The
price is a ``vi2i`` gain that varies 1.66 times across the window at tt and 1.79 times
at ff and -40 C, against the 1.3 of the plan, and an overlap of 42 to 56 % at tt. The
model's peaking row shows what that costs.

Proportional pump pulse at the higher gain
------------------------------------------

After the 1.3 times gain increase the 20 ps pulse error reached 24.3 % at ff (trim 0,
150 uA of ``itrk``, ``vr`` at 0.55 V) with the old gate drivers, and 22.3 % at ss with
faster rise drivers alone. The final drivers (21-fin fall and rise on the PMOS pair,
8/31 fins on the NMOS pair) give 6.7, 10.3 and 14.6 % at tt, ss and ff. At ff and
125 C the figure is 22.7 % at the bench's top point of 0.55 V, which the ring's ``vr``
never reaches (0.34 V at most at any point).

Leakage off vi
--------------

With hold low, the park device of ``cp_int``'s output saw the whole of ``vi`` and drew
41 to 52 nA at ff, 0.735 V and 125 C, some 27 ps of static phase error at the lowest
integral current. It now parks the output on the dummy node, which the replica holds at
``vi``, and the leak is 0.31 nA there (cp bench, scratch run at ff and 125 C).

Leaner detector
---------------

The loop deck's cost led us to a detector with 68 transistors instead of 86. A
56-transistor version met every pfd row but read a 30 ps phase offset as 40 to 52 ps
at tt and ss, because the reset reached the outputs through the set-delay node, which
was still part-way up on the lagging side. The reset now acts on the state gate after a
squaring buffer. Two other cures for that gain error (regenerative feedback on the
delay node, two more reset stages) did not work. A single complex reset gate with a
four-high PMOS stack left no operating point at ff and -40 C, and two small NOR2
"edge seen" gates with an AOI21 replaced it. With 0.8 fF of set delay ``upb`` did not
switch at ss, so the capacitor is 0.6 fF. The bench now has rows on the detector gain
(lead and lag at 30 ps).

Band step that never ends
-------------------------

With a channel in a gap between two bands, the logic stepped the band up and down
forever and never raised ``cal_fail``. A step opposite to an earlier one in the same
sequence now raises ``cal_fail`` (logic bench case ``band_gap``).

Lock time and the integral zero
-------------------------------

With CI at 10 pF the model's worst cold-start lock took 4.06 us at ss (m = 3) and
3.02 us at tt, against 3 us. The loop closes with ``vi`` at ``vlow`` 1.3 us after
reset, and the channel can sit near the top of the band's window (0.23 to 0.42 V at ss
for m = 3). The last 5 ps then follow the integral zero's time constant. With CI at
5 pF the zero moves to about 1.2 MHz and the worst lock is 2.16, 2.67 and 1.74 us at
tt, ss and ff, with a bandwidth of 7.1 to 11.1 MHz and peaking of 1.6 dB at most (model
runs on the fitted parameter sets with CI halved, recommended trim table).

Bandwidth under 6 MHz at mid trim
---------------------------------

With every trim entry at 3, the model gave 5.63 MHz at tt and 4.60 MHz at ss. The
logic's trim table now holds 4, 5, 5, 5, 5, 6, 6, 6, 6, 6, 7, 7, 7, 7, 7, 6 for bands
0 to 15. Bands 10 to 14 reach only about 8.6 MHz at tt even at trim 7, so the top
bands are short of proportional gain.

Model fit details
-----------------

KI at the ends of the ``vi`` grid first read 1.8 times its value inside the window,
because a one-sided chord was divided by a local derivative. The fit now takes
second-order gradients at every point. Verilator never fired the logic's asynchronous
resets from power-up, since every flop starts at 0, so the wrapper clocks the resets
high before it asserts ``rst_n``.

Operating point at -40 C
------------------------

At ss and ff and -40 C the ring-bench decks stopped in the operating point, and
ngspice named a node inside a kit driver. The driver was not the cause. ``div2``'s
output node is dynamic: with its clock held low by the start-up state both of its
drivers are off, and the OSDI model of the kit adds no gmin (the voltage between two
off devices did not move when gmin went from 1e-12 to 1e-3). Newton steps on that node
ran the model into NaN, which spread to every node, and the driver's node was simply
the first that ngspice listed. The start-up state now holds that node at its legal
level too, and every tuning deck at ss and ff and -40 C solves (32 of 32, against 28
before). The kit's schematic inverters were tried as bench drivers at the same time and
stalled transients at ff and -40 C, so the drivers stay the extracted cells.

Later, a fit deck with ``cp_int`` on hold and an ideal ``itrk`` found no operating
point at tt. ``vlow`` now comes from an operating point of the bias block alone, and
the hold deck starts from its initial conditions.

Detector start-up in the loop
-----------------------------

The leaner detector's latches can power up with up or dn asserted, since the operating
point may pick either state. At tt this gave a first phase error of 425 ps instead of
100 ps and left ``vi`` 25 mV low, and at ff up stayed on through the whole run. The loop
deck sets the detector's arm nodes in the start-up state, and fails if the detector
loses those node names.

Integral path at ss
-------------------

With ``vi`` started 4 mV below its open-loop point at ss and 125 C (CI of 10 pF, band
13), ``vi`` moved 3.13 mV in the run where the integral pump's current and the measured
phase error predict 1.28 mV, so about 110 nA more than expected flowed into ``vi``. The
loop bench fails such a run. With CI at 5 pF and ``vi`` started 2 mV low, ``vi`` later
moved at 1.30 times the predicted rate at tt and ss and 1.10 times at ff.

After the start-up fix below, ``vi`` moved 1.34, 1.30 and 1.47 times the prediction at
tt, ss and ff (``signoff sim ... loop`` at each corner on the working tree of this
change), and the ff run failed the bench's 35 % check. In all three the loop ends with
6.5 to 8 ps of static error once the part that still holds the ``vi`` offset is taken
off, and the excess is what the integral pump delivers at that error: some 28 nA of net
pump current at zero phase error. The prediction had taken the pump's null at zero
error. It now takes it at the run's static error, and the same three runs give 0.86,
0.87 and 0.73 times the prediction. The 28 nA itself (pump mismatch and the detector's
offset seen through the overlap pulses) is what the ``static_phase_error`` row of the
specification judges; its bench, ``pfdcp``, came later.

Bias gate kick at start-up
--------------------------

Every deck solved its operating point with the ring stopped, where ``vr`` sits higher
than in the running ring (31 mV at ff in band 8). When the ring started, that step
reached the legs' filtered gate ``ibp`` through their drain capacitance, and the
filter (20 kohm and 2 pF) let it go over some 100 ns. Band 8 at ff with ``vi`` held at
0.3287 V read 7.0012 GHz 1 ns after the start and 6.9949 GHz at 160 ns (scratch deck).
The tuning tables, read a few nanoseconds after the start, were 0.05 to 0.1 % fast, the
loop's preset ``vi`` came out 1.5 mV low at ff, and the transistor loop then settled
against a free-running frequency that was still falling. This was the cause of the
slow tail at ff (wander 5.47 ps) and of most of the model's disagreement there.

The tuning decks now hold ``ibp`` with a 1 uF capacitor. Nothing draws DC from
``ibp``, so its operating-point value is the static one: the same deck then read
6.9949 GHz from 1 ns on, equal to the free run's value at 160 ns within 0.002 %. The
loop deck starts ``vr`` at the table's running value, so the ring's start kicks nothing.
The transistor run also got cheaper, 3.0 to 3.4 CPU seconds a nanosecond against 5.4
before.

Model against the transistor loop
----------------------------------

``agreement_pct`` (limit 20 %) in the loop bench, in the order tried:

1. Sign-off run of commit 76510eb: 11.4 % at tt, 20.7 % at ss and 34.6 % at ff. On
   transistors ``vi`` kept rising through the 202 ns run (2.85, 2.46 and 3.80 mV at tt,
   ss and ff), while the model's flattened earlier.
2. Pumps characterised at the loop band's own ``vr`` and the fit run beside the
   transistor run (commit abe7fcf, ``signoff sim`` at each corner): 10.3 % at tt,
   15.9 % at ss and 35.6 % at ff.
3. The start-up fix above (working tree of this change, ``signoff sim`` at each
   corner): 10.41 % at tt, 19.99 % at ss and 11.25 % at ff, all met. The clean-clone
   sign-off run of commit 8e0646f gave the same three figures. What remains is mostly
   ``vi``: on transistors it keeps rising by the 28 nA of net integral current at zero
   error (see the integral path above), which the model does not carry, so the model's
   ``vi`` flattens 0.2 to 0.5 mV lower (``doc/plots/lock.png``).

Wander at ff
------------

``wander_ps`` at ff (limit 5 ps), in the order tried:

1. Sign-off run of commit 76510eb: 5.47 ps, with 7.1 ps of the final error still
   holding the remaining ``vi`` offset when the 202 ns run ended.
2. Commit abe7fcf (``signoff sim`` at ff): 5.45 ps. The preset ``vi`` was 1.6 mV under
   the point where ``vi`` ended, which the start-up kick above explains.
3. The start-up fix above (working tree of this change, ``signoff sim`` at ff):
   1.35 ps, met, with 1.4 ps of the final error still holding the ``vi`` offset; tt
   1.57 ps and ss 1.20 ps in the same change. The preset ``vi`` came within 0.5 mV of
   the point where ``vi`` ended.

The reference spur in the same three runs was -47.4, -50.4 and -38.7 dBc at tt, ss and
ff (limit -35 dBc), against -70.8, -55.6 and -64.6 dBc in the run of commit 76510eb.
Its cause has not been looked into yet; the row is met at every corner.

Model fit at the window's ends
------------------------------

KI and the supply pole are fitted as ratios of slopes against ``vi``. Past the ends of
the ``vi`` window ``vi2i`` saturates, both slopes go to zero, and at ff the ratio came
out five times its value inside (a cp_prop reach of 12.9 GHz in the logic bench).
The two outer grid points now take the values of their neighbours, since both figures
belong to the ring. The detector's overlap was read from the second pulse of a 5.6 ns
run, which at ss fell before the first and read -3980 ps, so it is now read from the
first pulse after 4.5 ns.

Fit cost
--------

The tuning table is most of the model's fit. It first took 56 CPU minutes at tt (16
bands, seven ``vi`` points each). Waiting 1.5 cycles for ``vr`` to settle and measuring
4 cycles, instead of 3 and 6, moved no frequency of bands 0 and 8 at tt by more than
0.06 % and halved the cost.

CI time
-------

The clean-clone run of commit 76510eb took 74 minutes on 8 cores, against the 30 that
CI aims at. The tuning table was made eleven times (ring bench at six points, model and
loop benches at three corners each), every bench instance ran two workers while eight
instances ran side by side (load near 16), and the loop bench, which signoff starts
after the ring and model benches, ran its whole fit before its 20-minute transistor run.

- ``divm`` sits behind div2 and a restorer, so the ring does not see it. Without it,
  bands 0 and 15 at tt and -40 C gave the same frequencies and mean ``vr`` to five
  digits at all seven points, and each deck took half the CPU time (59 against 104 s,
  35 against 69 s). The fits now leave it out, and the ring bench counts the dividers
  on the ring's own clock in two decks of their own (band 0 at the bottom of the window
  and band 15 at the top).
- The ring bench measures the three ``vi`` points that its rows use (both ends of the
  window and ``vlow``). The step from ``vlow`` to the top of the window is seven times
  the fit grid's, and with the same wait band 0 read 0.3 % low at ss and 125 C
  (3.009 against 3.018 GHz). The wait after a step now grows with the log of its size.
  The tuning plot takes its seven points a band from the model bench's fits.
- The divider margin is found by bisection over the same eight clocks (three or four
  runs instead of eight).
- The loop bench tables every band at one ``vi`` (mid window) to pick its band, fits
  only that band, and runs the pumps, detector, hold and divider decks beside the
  transistor run.
- One worker a bench instance by default.

After these changes a ring-bench point took about 10 CPU minutes, the model bench
14 CPU minutes a corner, and the loop bench's tuning work before its transistor run
about 3 CPU minutes. The clean-clone run that followed took 36.5 minutes, still over
the 30, because the loop benches could start only when the first ring points ended
(about 10 minutes in).

With the start-up fix (bias gate held in the tuning decks, ``vr`` started at its
running value in the loop deck) a ring point took 5 to 6 CPU minutes, a model corner
8 to 9 and a loop corner 12 to 14, and the clean-clone run of commit 8e0646f took
18.5 minutes on 8 cores (17.8 minutes from the first bench's start to the last one's
end, bench times printed by ``.ci/run``). The decks stopped following a slow drift,
which is the likely reason why ngspice took fewer steps; this was not measured.

Since then the benches have grown: the settled run and the check run of the loop bench,
the paced loop deck, 16 seeds at two channels in ``pfdcp``, the window comparators and
the leakage deck. The clean-clone run of commit 844f996 took 72 minutes, on a machine
that ran a ring tuning deck in 36 CPU seconds where the one of 99549fd took about 14.
That change ran the two ``pfdcp`` channels side by side, one window a delay, and took
the leakage points out of the ``cp`` deck, so that ``cp`` runs at the corners' own
temperatures only. The clean-clone run of commit f72f172, whose ``pfdcp`` runs no
longer stall at ff (see below), took 74.6 minutes, with the benches' ngspice time at
479 CPU minutes (loop 163, ``pfdcp`` 107, ring 80, model 67, the rest 62). Eight cores
need about 60 minutes for that much, so the 30-minute budget would take half of the
simulation away. Most of it is fixed by the rows it serves (bident-ring, "Simulation
cost"), and ``ci_time`` stays in the pending list with the figure of the latest run.

Integral pump charge at coincident edges
----------------------------------------

With ``ref`` and ``fb`` edges together, the transmission-gate steering of ``cp_int`` put
about 100 aC a cycle (25 nA) into ``CI`` at tt, because with ``vi`` mid-rail the NMOS
and PMOS halves of each gate switch at different times and their channel charge does
not cancel. The pump now steers its source through a PMOS pair and its sink through an
NMOS pair, as ``cp_prop`` does, each gate with its own 8/8-fin inverter, and the cp
bench reads 4.3, 6.8 and 5.9 aC a cycle at tt, ss and ff (30.9 and 66.9 aC with the old
steering at ss and ff). Several steps on the way failed:

- Scratch decks of ``cp_int`` alone had no DC path on ``itrk``, whose only other
  device is a mirror gate, so the node ran far past the rail and every early figure
  was wrong. Every pump deck now puts ``cp_prop`` on ``itrk``.
- With the default time step the net charge read +12.9 aC against +1.6 aC with a
  fixed 0.1 ps step, because the pump's devices do not limit ngspice's step. The cp
  bench places a grid of time points 1 ps apart around each pulse with a PWL source
  on a resistor of its own.
- A cross-coupled gate driver that guarantees make-before-break cut the sensitivity to
  skew between ``up`` and ``upb``, but its edges do not complete within a 20 ps pulse,
  and the net charge ran from -53 to +1 aC over the window at tt. Plain inverters are
  kept.
- With 4-fin PMOS switches and the 8-fin output gate, ``int_pump_match`` reached 11.6 %
  at ss: a lone long up pulse sends the whole source current through the output gate,
  which dropped 39 mV, and the replica cannot see that drop. The output gate and its
  copy now have 16 fins and the PMOS switches 6 (3.3 % at ss).
- The amplifier's tail on the sink's gate node kicked that node when a long down pulse
  threw ``dummy`` up (down current 8 % high at 30 uA of ``itrk``). The tail has its own
  gate node now. A fixed tail left ``dummy`` up to 5.6 mV off ``vi`` at ss, trim 0, so
  the tail is a trimmed copy of the sink.
- ``Cpg`` of 0.5 pF settled in 1.5 ns, but a lone 200 ps pulse slewed ``pg`` enough to
  move the up current by 3 %. It is 1 pF, and the replica settles within 2 to 8 ns.
- Extra gates to balance ``cp_prop``'s loads gave singular-matrix warnings with source
  and drain on a rail, and hung on the drivers they left ``upb`` and ``dnb`` 0.6 ps
  apart. ``cp_prop`` now has one equal 8N/6P inverter on each input (8N/8P widened its
  20 ps pulse to 19.4 % at ff), so each detector output sees 16 N and 14 P fins of
  pump gate, about 0.6 times the landed load, with ``up`` and ``dn`` within 0.03 ps.

Static error found by the model
-------------------------------

Once the model carried the measured net charge of the pumps, the model bench at tt
failed ``lock_time`` with the transmission-gate ``cp_int``: the pump netted about
97 aC a cycle (25 nA), so channel m = 0 (band 2, trim 2, a third of band 10's integral
current) settled at -15.1 ps and never met the 15 ps lock condition. The 7 GHz channel
settled at -6.65 ps with a predicted spur of -41.4 dBc. With the same-type pump the
same bench read a worst settled offset of -1.6 ps at tt, -9.5 ps at ss and 0.7 ps at ff,
and every model row was met. The lock condition was left as it is.

Net charge read with coarse steps
---------------------------------

The fit's first net charge deck (1 ps maximum step, default tolerances) took 210 CPU
seconds a point, and a 4 ps step read the proportional pump's charge twice too large
(-1515 against -754 aC a cycle at tt). The default ``chgtol`` of 10 fC lies far above
the net charge (each pulse moves about 11 fC), so the step control never looked at it.
With ``chgtol=1e-18`` a 4 ps step reads within 0.5 % of a 0.5 ps run at a sixth of its
cost. A tighter ``reltol`` lost the operating point at 30 uA of ``itrk``, so it stays
at its default.

The ``pfdcp`` bench met three more traps. The net charge is not linear in the ref-to-fb
offset near coincident edges, because which edge resets the detector changes there, so
a line through 0 and 10 ps put the zero 1.3 ps off. The bench sweeps the nominal
circuit first and interpolates each sample within the segment that holds its zero. With
100 to 200 ps maximum steps the OSDI model stalled 30 to 60 ps after a source edge, and
breakpoints after each edge dropped trap to first order and read the charge 40 % wrong
at 0.2 V. Small sine sources on capacitors of their own, gated on after each edge, now
keep the step near 10 ps there without touching the circuit. With those sources in the
deck, ngspice's ``meas ... integ`` read the window charge wrong (66 against 50 aC), so
the bench sums the waveform itself, with a time point placed on each window boundary.

Detector reset path and wire load
---------------------------------

Loaded by both real pumps, the landed detector's overlap went from 18.5 to 27.3 ps at tt
and from 19.8 to 32.7 ps at ss when the wire loads doubled, because its reset loop ran on
1-fin devices whose nodes carried about as much wire as gate. Widening the reset loop
alone left no pulse at all, since the reset then came before the set edge. The reset
loop now uses 6 to 16-fin devices with a delay from a 3-fin inverter into the 64/64-fin
gate of the next one (about 8 fF against 0.15 fF of wire), and the set delay is a 2-fin
pull-up into 2.55 fF that follows ``cscale``. Gate delay and the capacitor move in
different ways over the corners, and their difference holds near 20 ps. Three attempts
on the way failed: a capacitor on the reset node followed ``cscale`` like the set
capacitor, so the overlap spread to 11.2 to 19.7 ps; a MOS capacitor with tied terminals
gave "singular matrix" warnings; and with the larger set capacitor a 2-fin rearm
pull-down left a 0.17 V bump on ``upstate`` at ss (4 fins bring it under 5 mV).

With the pumps attached, the detector bench found no operating point at ff, with the
landed detector as well as the new one, because the latches have several DC states.
More gmin, source steps and a 1 Tohm shunt did not help. The benches now start the
running detectors idle through ``.ic``, as the loop bench already did.

Tuning decks with a free bias gate
----------------------------------

Without ``Chold_ibp`` the start of the ring kicked ``ibp``: the operating point has the
stopped ring's ``vr`` (0.3885 V at band 9, tt) and the running ring sits at 0.291 V, and
the step reaches ``ibp`` through the legs' drain capacitance, which the bias filter
forgets over about 60 ns. Band 9 ran 0.04 % fast 2 ns after the start. The tuning
decks now start the ring at its running ``vr``, taken from a short start run or from a
table that was already made. Each ``vi`` step of a staircase kicks ``ibp`` as well, and
the kicks add up to 0.03 to 0.06 % by the last point. The ring and model benches keep the
staircase, whose rows have margins of several percent. The loop bench needs its table
to 0.01 %, so it runs each ``vi`` in a deck of its own.

The settled spur run at first started 0.5 to 1 mV high in ``vi`` and read -35.1 dBc
against -41.4 predicted, because the staircase table read 0.03 % low and the model
interpolates its table linearly between points 75 mV apart. With one deck a point and
the model's ``vi`` corrected by the check run's own error at 7 GHz, the tt run held its
phase within 0.1 ps and ``vi`` drifted 0.04 mV in 88 ns. The same run showed a 5.6 ps
jump after the first edge, from the restorers' self-biased nodes: the start state held
``p2`` 150 to 200 mV from its running mean. It now starts ``p2`` at ``vr/2``, and the
jump is 1.2 ps.

The fit's hold deck drove ``itrk`` from an ideal current source with ``cp_int`` alone,
whose only load on that node is a mirror gate, so the node ran far past the rail in
the transient. The same deck with ``cp_prop``'s sink diode on ``itrk``, as in the loop,
released ``vi`` from 0.5 V to 0.35712 V in 30 ns at tt against 0.35711 V before, so
the fitted hold time constant did not move, and the deck now keeps the product's
bias.

Model agreement at the operating trim
-------------------------------------

With the loop bench at the trim that the logic's table gives for its band,
``agreement_pct`` (limit 20 %) read, in the order tried:

1. Sign-off run of commit 5a1f4df: 22.6 % at ss (band 13, trim 7), where the run at
   trim 3 had read 20.0 %. The sign-off run of commit 63579e0, with the same circuits,
   read 31.7 % at tt (band 10, trim 3) and 22.6 % at ss, and gave no figure at ff
   (notes on the pump deck's operating point and the net charge windows, below). Over
   the 202 ns run the transistor ``vi``
   moved at 0.69 (tt) and 0.76 (ss) of the rate that the fitted integral current
   predicts, while the model's ``vi`` follows the fit. The cause was in ``cp_int``
   (next note).
2. ``cp_int`` with its dummy capacitor (the tree that became commit 10e629f, before
   the model change, ``signoff sim`` of the loop bench at ss): the transistor ``vi`` moved at 11.21 mV/us against 11.32
   predicted, but the agreement read 29.5 %, all of it from ``vi``: the model's ``vi``
   stopped 0.7 mV under the transistors'. The model read its ring's frequency
   linearly between table points 66 mV apart, which put band 13's 7 GHz point at
   0.28859 V, where the check run found 0.28910 V.
3. The model's table read as a cubic Hermite through its points (``bident-model agree``
   again on the transistor series of attempt 2, with the model built from this
   change): 15.8 % at ss, with the 7 GHz point at 0.28921 V. The same curve on the tt
   table of the sign-off run of commit 63579e0 puts band 10's point at 0.35806 V,
   against 0.35831 V linear and 0.35797 V from the check run. The loop bench now
   starts its settled run from the model's settled ``vi`` moved by the model's own
   open-loop error (``vi_open_model_v`` of ``bident-model settle``), no longer by
   the linear table's. In the clean-clone run of commit f6d106c, with every repair of
   the notes below, the agreement read 6.7 % at tt, 15.5 % at ss and 21.9 % at ff
   (band 8, trim 3). At ff the phase figures agree within 8.3 %, but ``vi`` moved
   1.66 mV on transistors against 2.03 mV in the model over the 202 ns run, and the
   transistor loop's wander there read 3.9 ps against 1.4 ps in earlier runs. The
   cause at ff was not found then, and the row stood in the pending list with this
   figure. It has been met since: 8.65 % at ff in the clean-clone run of commit
   cf6c2b1.

Lone pulses in the integral pump
--------------------------------

``cp_int`` steers both of its currents between the output and a dummy node, and its
replica amplifier holds the dummy node at ``vi`` over some nanoseconds. During a lone
up pulse the sink still pulls on the dummy node, which had only its wiring and
junctions to hold it: in a scratch deck of the detector and both pumps at tt, a lone
100 ps pulse pulled the dummy node 250 mV under ``vi`` and the sink's drain ``pd`` down
to 53 mV. When ``dn`` then steered ``pd`` onto the output, the output gave back the
charge of ``pd`` and its switches. At ss and trim 7 a 100 ps ref-to-fb offset netted
1.53 fC, 0.38 fC of it lost at the end of the pulse, against 2.07 fC with the fix, and a
20 ps offset 0.31 fC against 0.45 fC. The pump's charge per cycle was far from
proportional to the offset, so the loop's integral path after a phase step ran at
about three quarters of the fitted gain, while the fit's 200 ps pulses and the
``pfdcp`` bench's few-picosecond offsets read the full current.

The fix is a 200 fF capacitor on the dummy node (times ``cscale``), as ``cp_prop``
has. In the same deck the charge at ss is within 5 % of the slope between -10 and
10 ps out to 100 ps either way, and the dummy node moves by about 4 mV after a lone
100 ps pulse at tt. At 100 fF the charge was nearly as straight and the dummy node
moved twice as far; 300 fF and 1 pF read the same as 200 fF. At ff the net charge at
coincident edges behind the detector moved from -23 to -44 aC a cycle (vi 0.2 V, 1 ps
steps), while the ``cp`` bench's 20 ps pulse row at ff moved from 5.9 to 5.0 aC.

Replica loop of the integral pump after a step of ``vi``
--------------------------------------------------------

With the dummy capacitor the dummy node integrates the difference of the two currents,
and with ``Cpg`` integrating the amplifier's output the replica loop has two poles near
the origin. In the sign-off run of commit 6734e68 the ``pfdcp`` bench, which stepped
``vi`` by 150 mV between its points inside one deck, failed at every corner: the net
charge per cycle still swung by hundreds of aC two cycles after each step, and did not
rise with the offset. Its nominal deck at tt showed the dummy node ringing 140 mV off
``vi`` and still 23 mV off 38 ns after the step. The loop bench and the fit, whose
``vi`` moves by a few mV a microsecond or not at all, had not shown it. In the order
tried:

1. 12 kohm in series with ``Cpg``, a zero under the crossover (commit 7424128): in the
   same deck the dummy node came within 3 mV of ``vi`` 3 ns after the step (5 kohm
   still rang for some 15 ns, 25 kohm kept a tail of about 1 mV for 30 ns), and the
   ``pfdcp`` bench ran through in the doubled-wire run. But the amplifier then chased
   the dummy node during a long lone pulse, and the ``cp`` bench's long-pulse
   mismatch read 82 % at ff (``signoff sim`` of the ``cp`` bench at ff, 0.8 % without
   the resistor), with the 20 ps pulse row at 11.8 aC. The resistor was taken out.
2. The ``pfdcp`` bench runs each ``vi`` point in a deck of its own, from its own
   operating point, so no step of ``vi`` happens inside a run; the cost is the same
   cycles and two more operating points a sample.

Pump deck without an operating point at ff and -40 C
----------------------------------------------------

In the sign-off run of commit 63579e0, the model bench at ff stopped in its fit: the
pump deck at trim 2 found no operating point (gmin and source stepping both failed,
"timestep too small" on a control driver's node). Either pump alone on ``itrk`` found
one, and more gmin or source steps did not help. A 100 Tohm shunt on every node
(``rshunt``, 7 fA at the supply) lets it converge. The deck that did converge before
(the loop bench's fit at ff) read the same pump currents to six digits with and
without the shunt. In the doubled-wire run of commit 7424128 the loop bench's pump deck
at ff, -40 C and trim 5 failed the same way with the shunt, on the node of the high
control driver, and the two control drivers' levels given as a nodeset let it converge.
On the deck of the loop bench's fit at ff that converged without either, the nodeset
moved the fitted integral currents by 0.7, -0.3 and -1.2 % at the three ``itrk``
points and the proportional ones by under 0.01 %. Then in the clean-clone run of commit
8b5871f the deck at trim 4 failed with both, after its first ``itrk`` point, again on
the drain node of the kit inverter that drives the high controls. The pump decks' and
the compliance deck's controls are static levels, so they now come from two ideal
sources (with the shunt and without the nodeset): all three failing decks then
converged, and on the deck that had converged without any of this the integral
currents read as with the nodeset.

Net charge windows at ff
------------------------

In the same run the loop bench at ff stopped in its fit: the net charge at coincident
edges at ``vi`` = 0.2 V did not settle after waits of 25, 75 and 225 reference cycles
(-24.9 against -22.4 aC a cycle in the last). Six windows of five cycles of one run
read -22.1, -21.7, -20.6, -23.7, -26.6 and -25.7 aC a cycle with 4 ps steps, a wander
that waiting does not remove, and -23.3, -23.2, -23.4, -23.6, -23.4 and -24.3 aC with
1 ps steps. Breakpoints at the window edges left the 4 ps run wandering as much, and at
1 ps two windows of five cycles still differed by up to 1.0 aC a cycle, at the check's
floor. The net charge runs now take 1 ps steps and windows of ten cycles after the same
wait of 25 cycles, and a run whose windows disagree runs again after a wait three times
longer; the check on the two windows is unchanged. Each run costs some four times
what a 4 ps run did, so the loop bench's fit reads the net charge at its open-loop
``vi`` alone, where its loop settles, and the model bench's fit at mid-window alone:
with three points a corner the model bench took 27 to 30 minutes in the sign-off run
of commit 6734e68.

Loop deck without an operating point at ff and -40 C
----------------------------------------------------

In the sign-off run of commit 6734e68 the loop bench at ff stopped at the first of its
runs from the settled state: the loop deck with ``ref`` idle, which also held a copy of
``ref``'s driver loaded by a spare detector in reset to measure the driver's delay,
found no operating point ("timestep too small" at the copy's output, after gmin and
source stepping failed). The same deck 2 mV lower in ``vi``, the first run of the step,
failed the same way, which the bench reported only later because that run works in the
background. The deck without the copy and its detector found its operating point, and
``rshunt``, a smaller ``gmin`` and more iterations did not help with them. The driver's
delay now comes from a deck of its own with the same driver, wire load and detector
(5.6 ps at ff, against 6.7 and 8.0 ps from the old decks at tt and ss).

Reference watchdog that fired in lock
-------------------------------------

The first watchdog counted ``fb`` edges between changes of a reference-domain bit that
toggled on every falling edge of ``ref``. With ``fb`` near half the reference, as in the
logic bench case ``above_top_band``, the synchronised bit aliased and stayed still for
more than the limit, so the watchdog reset a sequence whose reference was running. The
watched bit now changes every 16 reference cycles, and 64 ``fb`` edges without a change
mean a lost reference. Over the ``fb`` range of 0.15 to 3.5 times the reference the
changes come at most 57 ``fb`` edges apart.

Window comparator that repeated its last decision
-------------------------------------------------

In the first ``viwin`` each StrongARM's latch nodes drove the hold latch directly. The
hold latch's load on the latch nodes made the comparator repeat its previous decision
with ``vi`` 2 mV past the threshold. Each latch node now drives a 1-fin inverter, and
only those drive the hold latch. With a 4-fin tail and a 16-fin input pair the high
threshold moved 14.7 mV under mismatch at tt and 125 C, close to the 15 mV row, so the
pair went to 32 fins and the latch halves in series with it to 8 fins (9.0 mV).

Lost-reference flag timed as a register read
--------------------------------------------

The flow's first timing of the logic with the watchdog missed setup by 0.20 ns at the
slow corner, on one path: the lost flag, launched by ``fb_clk``, read out on bit 0 of
the watchdog register and timed against ``ref_clk``. The bit must show an outage while
the reference is stopped, when a ``ref_clk`` copy cannot move, so it stays a level read
and the SDC takes that path out of timing. The sticky bit beside it is the
reference-domain copy.

Endless relock on a channel just past a band's reach
----------------------------------------------------

In lock, a window with ``vi`` outside its window sent the sequencer back to START, which
also cleared the record of band steps. On the ss set at m = 3 with band 5 ending 0.1 %
below the channel at the comparator's high threshold and band 6 starting 0.1 % above it
at the low one, the search kept band 5, the loop locked with ``vi`` still settling, then
``vi`` crossed the threshold and the search kept band 5 again. The logic bench's new
``band_gap_narrow`` case saw 6 lock rises in 18 us and no ``cal_fail``. In lock, a whole
window with ``vi`` outside now steps the band through the same path as a step after
closing, so the step from band 6 back to band 5 is a reversal and raises ``cal_fail``
(at 4.5 us). Only a count off W in lock still restarts the sequence.

Window length written during a search
-------------------------------------

A write to WINDOW took effect at once, so a search window whose timer was already past
the new W ran until the 8-bit timer wrapped, and its count wrapped with it. In the logic
bench's ``window_write_in_search`` case (W from 72 to 64 in cycle 68 of the first search
window at m = 0, tt set) bit 3 was kept, the loop closed in band 8 instead of band 2 and
locked only after 7.3 us. Every write to WINDOW now restarts the sequence, as a write to
CTRL does.

Settled loop away from the model's state
----------------------------------------

The settled run starts from the model's settled ``vi`` and static offset, and in the
clean-clone run of commit 99549fd its ``vi`` drifted -0.20 mV at ff and +0.24 mV at ss
over its 20 cycles. Run on for 400 ns at ff, the loop settled 0.47 mV below the
open-loop 7 GHz point where the model put it 0.17 mV below. We took the candidates
away one at a time in scratch decks at ff (band 8, trim 3), copied from that run:

- Time step. The loop deck ran with a 2 ps largest step, the ring tables that the preset
  and the model read with 50 steps of the band's highest frequency (2.44 ps for band 8
  at ff, 2.11 ps for band 10 at tt, 1.75 ps for band 13 at ss). Two 200 ns open-loop runs
  of the table's deck at ``vi`` = 0.33053 V read 7.00010 GHz at 2.44 ps and 7.00135 GHz at
  2 ps, 177 ppm or 0.35 mV of ``vi`` apart, and neither moved by more than 20 ppm after
  the first 10 ns. The sign follows the corners: the loop's step was finer than the
  table's at ff (``vi`` drifted down), nearly equal at tt (held) and coarser at ss
  (drifted up).
- Loads, supply, ``vr`` ripple and real ``fb`` edges. With ``vi`` held at 0.33053 V by a
  source, the whole loop at 2 ps settled at -4.25 ps, where the proportional pump
  removes the 1.2 MHz that the open-loop runs give for the step, within 0.2 ps. At the
  table's step the whole loop ran at the open-loop ring's frequency for its mean ``vr``
  within 0.15 MHz. ``ref`` and ``fb`` at the detector cross 30 % and 70 % of the supply
  within 0.3 ps of each other at every corner, so the edges do not shift the offset.
- Window comparator kickback. At ss with ``viwin``'s input moved to a separate source,
  the settled run moved ``vi`` by 0.055 mV against 0.052 mV, and its offset by 0.03 ps.
- Charge tolerance. The pumps' net charge is a few aC a cycle, far under ngspice's
  default ``chgtol`` of 10 fC. The fit's net charge deck at ff read -31.6 aC a cycle into
  ``vi`` at 1 ps with ``chgtol`` = 1e-18, and with the default -15.4 aC at 2.44 ps and
  +50.8 aC at 2 ps (1e-17 read -30.8 aC, 1e-16 -24.2 aC). In the loop deck the tighter
  tolerance also shortens the ring's steps: at ff with 1e-17 the ring ran 190 ppm fast
  again, ``vi`` moved 0.42 mV in the settled run and the run took twice the CPU time, and
  with 1e-16 ``vi`` moved 0.12 mV. At tt, 1e-17 held ``vi`` within 9 uV where the default
  moved it 0.05 mV.

The loop deck now runs at the table's own step for its band and keeps the default
tolerance, so the model's ring and the transistor ring are the same simulation. The
preset's check run now counts 50 ring cycles rather than the tables' four, which read
10 to 15 ppm fast at tt and ss against 200 cycles of a 40 ns run. In the ``signoff sim``
runs of the loop bench with the time step alone (each on the ``cp_int`` of the tree at
the time, which was changing), the settled drift read 0.005 mV at ff, 0.027 mV at tt
and 0.052 mV at ss, and ``model_agreement`` 10.0 %, 4.7 % and 11.3 %. At ss the offset
went from the model's -1.69 ps to -0.49 ps within a few cycles, and ``vi`` then rose
0.6 uV/ns. With the integral pump's 20.4 uA on 6 pF that puts its zero near -1.2 ps,
0.5 ps (11 aC a cycle) from the fit's net charge, which a 1 ps rerun of the fit's deck
confirmed to 0.05 aC. A tighter tolerance did not move the ss loop (runs from the older
start state with 1e-17 and the default followed each other within 0.01 mV), so the
cause of that remainder is not found.

One net charge for every band
-----------------------------

The fit read the pumps' net charge at coincident edges once, at a fixed itrk of 80 uA,
trim 3 and the median ``vr`` of the whole tuning table, and the model gave that charge
to every band. At ff it put the 3.5 GHz channel's static error at 5.2 ps where the
transistors give 11.7 to 14.6 ps. Runs at bands 0 and 15 at mid window, interpolated on
the band current, were not enough either. At ff they read -67 and -8 aC a cycle and put
band 1 within 0.4 aC of its own run, but at ss they read +3.5 and -12.0 aC while band 2,
which runs 3.5 GHz there, reads -27.8 aC. The integral pump's charge follows ``vr`` as
much as its current (band 15 at ss: -12.0 aC at its own ``vr`` of 0.308 V, +17.4 aC at
the old fit's 0.259 V). These figures are from ``cp_int`` before the cancellation of its
fixed charge. The fit now runs the two bands nearest the lowest and the highest channel
at mid window, each at its operating trim and at the ``vi``, itrk and ``vr`` where it runs
its channel, and the model interpolates on the band current. Both pumps' charges are
taken so.

Net charge read at uniform 1 ps steps
-------------------------------------

The net charge deck ran 45 cycles at 1 ps steps (369 CPU seconds at ff) and read its
windows with ngspice's ``integ`` measure. At ff, 80 uA and trim 3 it read the integral
pump at -30.5 aC a cycle, where 0.5 ps steps read -31.7 aC, and the proportional pump at
-35 aC against -55 aC. In one 1 ps run the ``integ`` measure and a trapezoid sum over
whole steps differed by 1.1 and 1.6 aC a cycle. The deck now holds its step fine only
around the edges, with the pfdcp bench's pacers at 0.35 of their periods, and sums the
current over whole steps between breakpoints at the window edges. It reads -32.0 and
-55.4 aC there, cycle by cycle within 1.5 aC of the 0.5 ps run. The 25-cycle wait was
not needed for the integral pump, which settles within 2 cycles, but the proportional
pump at band 0 rings for some 8 cycles at ff and more at tt, so the deck waits 20 cycles
and reads two windows of 5. A run costs 40 to 70 CPU seconds.

Tracking sweep at the default tolerance
---------------------------------------

The fit's tracking decks solved a fresh operating point at each of their 14 points, each
through gmin stepping, some 10 CPU seconds a band. One DC sweep through the same points
costs about 1 second, but at the default reltol it read the sources' transconductance
at ff 8 % off the fresh points' at one point of bands 0 to 5, because its continuation
stopped within the tolerance of a neighbouring solution. With reltol at 1e-5 the sweep
agrees with the fresh points to the printed digits.

Tracking sweep without an operating point at tt
-----------------------------------------------

With reltol at 1e-5 the tracking sweep of band 9 at tt found no operating point at its
first point ("trouble with node xctl_hi.n_m0_d"), the drain node of the kit inverter that
drives the high static controls, where the pump decks had failed before at ff and
-40 C. At the default reltol the same deck solved. The tracking decks now take their
static controls from two sources, as the pump decks do, and every band at tt and ff
solves at 1e-5 with the same currents.

Integral pump switch pairs driven from up and upb
--------------------------------------------------

With its target moved to 3.5 GHz the ``pfdcp`` bench found nominal zeros of 9 to 15 ps,
and ``cp_int`` netted some -67 aC a cycle at coincident edges there. Runs of the
detector with ``cp_int`` and an ideal itrk at two currents split that charge into a part
that does not follow the current, -64 aC at tt, and one of 3.9 ps times the current. The
cause was the drive of the steering pairs: the output gate of the up pair came from
``up`` and its dummy gate from ``upb``, and the detector delivers ``upb`` about 3 ps
ahead of ``up`` (the down pair likewise from ``dn`` and ``dnb``). Each gate edge kicks
``pu`` or ``pd`` through the switch's gate capacitance, and the two kicks of a pair only
cancel when its gates move together. Driven from one ideal edge and its mirror image the
same pump netted 2 aC. The pump now takes each pair from ``up`` (or ``dn``) alone, after
an input inverter: the output gate through two inverters and the dummy gate through a
pass gate and one inverter, so that both gates cross within 0.7 ps at every corner. The
switches went from 6 to 3 fins, which halves the kick and made the charge about four
times less sensitive to what skew is left. At itrk 15 uA and trim 2 the pump now nets -4
to +2 aC over the window at tt, ss and ff (detector, ideal itrk, build/pump scratch runs).

Pump aligned on the detector's skew only
----------------------------------------

The first cure delayed ``upb`` and ``dnb`` through a pass gate to meet the detector's 3 ps
skew. It read 2 to 7 aC with the detector, but the ``cp`` bench, whose kit inverters
deliver ``up`` and ``upb`` together, read 59 aC, and a version that took both gates from
``up`` still read 11 aC more with the bench's drive than with the detector's, because the
pass gate passes the slope of its input while an inverter does not. The pump now starts
each input with an inverter, so its gates see the same edges whatever drives it, and
the two drives agree within 1 aC.

Down pulse short at the top of the window
-----------------------------------------

With the pairs aligned at mid-rail, ``cp_int`` netted +24 aC at ss, 125 C, itrk 130 uA and
the top of the ``vi`` window, against -1 aC at its bottom. With ``vi`` high the down pair
works as a follower from ``vdd``, ``pd`` sits a threshold and a little below ``vdd``, and
both switches were off for most of each gate edge, so the sink drew ``pd`` down and the
down pulse came out 2 ps short. Larger down switches (4 and 6 fins) did not help, and a
smaller source device helped only in part. The down drivers now rise on 6 fins and fall
on 2, so the pair crosses some 4 ps above mid-rail and one switch always conducts. The
same point reads +10 aC, and at band 15's current the bench reads 8.8 aC at ss.

Leakage deck blocks in every transient
--------------------------------------

The ``cp`` bench's leakage must include every device on ``vi``, so the comparators, the
control source, its bias and the band legs were added to the deck. In every transient
they made a run about four times as slow, and at ss the comparators' reference node
stopped the pulse runs ("timestep too small", xwin.vrefh), which voids the run. They now
sit under ``.if (others == 1)`` and enter the circuit (``alterparam`` and ``reset``) only
for the leakage and band-current operating points. An ss instance costs 131 CPU seconds.

pfdcp settle check on repeated windows
--------------------------------------

The ``pfdcp`` bench judged settling by two windows of the first delay of each run, and
at 3.5 GHz they differed by 0.96 ps at every pacer. The first delay was the sweep's
-9 ps, the largest lone pulse, and finer pacers cost 40 to 80 % more a run. The bench
now runs one window a delay, two delays a sample, and one pacer, and it checks settling
by the nominal's zero in its two runs, which have other delays and another step history
(0.28 and 0.17 ps at tt). Both channels at tt cost 738 CPU seconds, against 900 for one
channel before.

Net charge of cp_int at the lowest channel
------------------------------------------

With both gates of each switch pair driven from one input, the ``pfdcp`` bench at tt put
the nominal zero of the 3.5 GHz channel (band 1, trim 2) at up to 1.5 ps and read
-6.7 aC at coincident edges, more than its integral current (5.1 uA) delivers in 1 ps.
Decks of the detector and both pumps with an ideal ``itrk`` and 0.5 ps steps read
-5.0, -5.2 and -6.2 aC a cycle at 10, 40 and 160 uA (tt, mid-window), so almost none of
it followed the current. The size of either output switch moved it by 0.5 to 1.2 aC a
fin. One more fin on a stage of the down pair's gate drive moved it by 1.3 to 11.5 aC
(10 uA), and +4.5 aC on the stage that turns the dummy down gate on at the end of a
pulse. That gate now rises earlier (``Nxdn`` 3 fins) and a little slower (``Nbdp``
5 fins). The same decks then read -1.1 to +3.7 aC over the window at 25 uA at tt, ss and
ff, and at most 8.9 aC at 100 uA (ss, top of the window). A 6-fin ``Nbdp`` with the
3-fin ``Nxdn`` overshot by up to 2 aC at ss. The ``pfdcp`` bench (schematic, nominal
devices) then reads the figures below, each the largest of the three ``vi`` points:

======  =======  =================  ===============  =====================
Corner  Channel  Nominal zero (ps)  Net charge (aC)  Integral current (uA)
======  =======  =================  ===============  =====================
tt      3.5 GHz  -0.11              -1.3             5.5
tt      7.0 GHz  -0.14              4.4              15.0
ss      3.5 GHz  -0.62              3.5              5.6
ss      7.0 GHz  -0.52              12.5             23.1
ff      3.5 GHz  -0.54              -3.6             6.2
ff      7.0 GHz  -0.37              -7.7             16.7
======  =======  =================  ===============  =====================

The worst seed's static error is 5.7, 3.6 and 8.0 ps at tt, ss and ff.

We also saw that the paced windows of ``pfdcp`` repeat every three cycles: one window
a cycle read -3.2, -5.7 and -5.2 aC in turn where the 0.5 ps run reads -5.2 aC. Most
likely the 12 ps pacer puts its steps at another phase of each edge (4 ns is 333.3 of
its periods). A bench figure can therefore be some 1.5 aC off, about 0.3 ps at 3.5 GHz.

pfdcp runs stalling at ff
-------------------------

At ff about half of the ``pfdcp`` runs at the first pacers stopped with "timestep too
small" at ``xctl_hi.n_m0_d``, the drain node of the kit inverter that holds the high
controls, with the previous ``cp_int`` as well. Each was run again at half the pacer
periods, so ff cost 1763 CPU seconds against 1111 at ss. Seven of the stalled decks ran
through at 0.8 of the periods for 11 CPU seconds each, against 14.5 at 0.5. With a 0.8
retry, though, the nominal's zero at 3.5 GHz moved by 0.52 ps between its two runs and
the bench stopped at its settle check (0.5 ps), where the 0.5 retry gave 0.42 ps.

The CI run of commit f5da67e failed its spec check, and the part of its output on record
does not name the row. Its ``pfdcp`` instance at ff started 17 minutes in and ran 39.1
minutes wall under the full load, against a 40-minute time-out, the likeliest cause.
The time-outs of the ``pfdcp`` and model benches are now 100 minutes, as for the loop
and ring benches. The stall itself does not come from the driver. One stalled deck, rerun by hand,
stopped at the same time point (13.06 ns, just after a ``ref`` edge) with ideal sources in
place of the control drivers (the trouble node was then ``b0``), with ``rshunt``, a
larger ``itl4``, or a smaller ``abstol``, ``vntol`` or ``gmin``. It ran through with a
smaller ``reltol``, ``trtol`` or ``chgtol``, each at the cost of the 0.5 pacers. KLU as
the solver stalled too. The bench now runs every deck at 0.7 of the first pacer periods
and keeps 0.5 for a retry. Runs by ``signoff sim`` on two workers, with other runs on
the machine:

=========  =======  ===========  =================  =================  ===========
Corner     Pacers   Stalled      Static error (ps)  Settle check (ps)  CPU seconds
=========  =======  ===========  =================  =================  ===========
ff         1.0/0.5  about half   8.00               0.42, 0.30         1737
ff         0.7      none         7.34               0.25, 0.13         1813
ff         0.5      none         7.22               0.35, 0.17         2333
=========  =======  ===========  =================  =================  ===========

The first row is a ``signoff sim`` run on the circuits of commit 844f996 before this
change, the settle checks are those of the 3.5 and 7.0 GHz channels, and the last two
rows ran beside each other, a ``pfdcp`` run at tt and the logic's flow, so their CPU
times are not comparable with the first.

pfdcp over 20 minutes on one worker
-----------------------------------

With both channels, one after the other, ``pfdcp`` at tt took 1692 CPU seconds, which is
28 minutes on the one worker that ``signoff run`` gives it. The two channels now run side
by side with half of the workers each (one each under ``signoff run``). On two workers,
as ``signoff run`` will run it, tt took 9.5 minutes wall (1110 CPU seconds), ss 9.3
(1111) and ff 15.8 (1763), on a machine shared with other runs.

Settled run drifting on the loop deck's numerics
------------------------------------------------

The settled run starts from the model's ``vi`` and offset, and at ff its ``vi`` still fell
by 0.054 mV in 20 cycles (band 8, ``signoff sim ... loop`` on the working tree before
this change, with the loop deck already at the ring tables' 2.44 ps step). Read cycle
by cycle, the loop netted about -10.5 aC into ``vi`` at 0.6 ps of phase error, where the
fitted pump line gives +2.3 aC, so the loop was heading for an offset near 1.3 ps
while the model put it at 0.45 ps. Three candidates were taken out one at a time in
short runs from the same start (build scratch decks, ff):

- The ``viwin`` comparators kick ``vi`` by +110 aC on each rising ``ref`` edge and
  -109 aC on each falling one. On a held ``vi`` they net 0.3 aC a cycle at the loop's
  step and -0.1 aC at 1 ps and 0.25 ps, so they are not the cause.
- The net charge deck run at the loop's numerics (no pacers, 2.44 ps, default
  ``chgtol``) read -1.7 aC for ``cp_int`` and +101 aC for ``cp_prop``, against -7.1 and
  +14.4 aC with its own pacers and ``chgtol``. The loop deck took the pumps' pulses in
  the ring's steps at the default charge tolerance, which is the same fault.
- The settled deck with ``chgtol = 1e-18``, or at half the step, put the pump within
  1 aC of the fitted line at -9 ps of error. Both also made the ring run some 2.5 MHz
  faster, so neither can serve while the ring tables run at 2.44 ps and the default
  tolerance.

The loop deck now carries the net charge deck's pacers after every ``ref`` edge and
keeps the ring's step and tolerance elsewhere. In the same settled deck the pump then
came within 2 aC of the fitted line, for about 10 % more CPU time. The ring runs about
13 ppm faster through the paced stretches, so the preset's check run is paced at the
reference rate too and counts 56 ring cycles (two reference periods at 7 GHz): band 8
read 7.00022 GHz paced against 7.00012 GHz unpaced at the same ``vi``.

cp leakage point stalling at ff
-------------------------------

With the new down drivers in ``cp_int``, the ``cp`` bench at ff stopped at one leakage
operating point (mid-window, comparators' clock high) with "timestep too small" at
``itrk``, which voids the run. The same point solved before the change, so the failure
lies in the path that the solver takes. ``rshunt`` at 1 Tohm let it solve but moved the
leakage by up to 5 pA, and 100 Tohm did not help. At 10 Pohm every point solves and the
leakage agrees within 0.5 pA (of 5 to 35 pA) with the points that solve without it, so
the deck now carries it.

Leakage operating points at -40 C
---------------------------------

The leakage of every device on ``vi`` first ran as operating points in the ``cp`` deck,
which made the ``cp`` bench run at both temperature ends and so repeat its pulse runs
six more times (about 3 CPU minutes each). In a deck of its own (``leak``), with the
pumps, the comparators and ``vi2i``'s gate all on ``vi``, three things went wrong. With
the comparators' clock high (their latch) the operating point failed to converge at
-40 C, and so did one under the pumps alone at ff, -40 C and the top of the window.
With ``cp_int`` alone on the 30 uA tracking source, it drew 0.9 nA at ``vi`` = 0.5 V and
125 C against 0.12 nA with ``cp_prop`` sharing ``itrk`` as it does in the loop. Vectors
made after one DC sweep were also lost at the next, which opens a plot of its own. The
deck now takes the clock-high leakage as the mean over the end of a 3 ns transient after
the clock rises (within 1 % of the value a nanosecond earlier), carries ``cp_prop``,
sets ``rshunt`` to 1e14 ohm (about 5 fA on ``vi``), and makes every vector in the
const plot first. Each point costs about a CPU minute, and the ``cp`` bench runs at the
corners' own temperatures only.

Settled run on the paced loop deck
----------------------------------

With the loop deck paced as described above (``signoff sim ... loop`` on the
working tree of this change, with ``cp_int`` as its working tree stood then) the
settled run's ``vi`` moved 0.003 mV at ff, 0.015 mV at ss and 0.004 mV at tt over its 20
cycles. It ended at -0.01 ps at ff against the model's -0.04 ps and at -0.07 ps at tt
against -0.03 ps. At ss it read 0.69 ps against the model's 0.08 ps, still settling
toward about 0.45 ps (net +4.3 aC a cycle at 0.66 ps on a 20 uA pump), so the offsets
there agree only to about 0.4 ps. ``agreement_pct`` read 9.1 % at ff and 13.5 % at ss.

Step history that outlived lock
-------------------------------

``stepped_up`` and ``stepped_down`` were cleared only in START, so a band step in lock
met a reversal check against every step since the search. On the ss set at m = 3 the
reference at 0.85 x 250 MHz stepped the band from 6 to 4 in lock, and the return to
250 MHz raised ``cal_fail`` (logic bench case ``ref_retune_far_back``; at tt, ss and ff
``ref_retune_deep_back`` failed the same way). Clearing the history at every lock rise
is no cure, because a lock counts after four clean windows while ``vi`` can still be a
few mV from its end point. A copy of the logic that did so relocked in
``step_back_early`` (a return eight windows after the relock in band b + 1) at every set,
where ``cal_fail`` is expected. The sequencer now counts clean windows in lock and clears
the history at the 16th (4.1 us at W = 64). The logic of commit fe767c8 fails
``step_back_late`` (a return after 17 windows) at every set, and the new logic passes both
cases.

Band step up in lock above the channel
--------------------------------------

The sequencer set band b + 1 and ``hold`` on the same edge, so the ring ran the upper
band with ``vi`` still at the top of the window until the hold clamp pulled it down. In
the logic bench (``step_up_m0`` to ``step_up_m7``, the channel 3 % past the top of the
locked band) the logic of commit fe767c8 ran up to 8.7, 7.9 and 10.7 % above the channel
at tt, ss and ff for m = 0, and 5.1, 3.9 and 6.0 % for m = 3, averaged over a reference
cycle. A step up now only marks the step. The band stays at b through REOPEN and the
TRIM state applies b + 1 with its own trim as the loop closes, while a step down still
applies at once. The ring then stays at least 1.51 % under the channel in every held
cycle (``step_hold_peak_pct``).

REOPEN too short at ss
----------------------

REOPEN lasted 32 reference cycles, two time constants of the ss hold clamp (63 ns), and
left some 30 mV of ``vi`` above ``vlow``. At ss ``vi`` can start 0.39 V above ``vlow``
(the 0.62 V ceiling), so REOPEN now lasts 96 cycles, 6.1 time constants, which leaves
under 1 mV. A cold start that needs a band step after the close (the logic bench's
``band_step`` case on a shifted table) then locks in 3.24, 3.83 and 2.79 us at tt, ss
and ff by the model, against 2.86, 3.68 and 2.51 us before. That case is past the 3 us of
the lock row at tt and ss. The row itself is judged on the model bench's cold starts,
which need no step (2.088 us at tt).

Bias noise into vr
------------------

A ``.noise`` run at tt with the ring replaced by its 29.4 ohm load put 0.54 nA/sqrt(Hz)
at 1 MHz into ``vr``, 5.4 ps of the 7 GHz jitter estimate, almost all of it from the bias
core behind a gate filter with a 4 MHz corner and a mirror gain of about 52 into the
legs. Raising the filter resistor to 1 to 2 Mohm for a corner near 8 kHz moved ``ibp``
1.3 to 3.1 mV above the diode, 1 to 3 % of leg current, because the legs' gates on
``ibp`` (about 2400 fins) leak 0.6 to 3 nA. The resistor was kept to 250 kohm and the
noise taken down with a 24 pF capacitor instead. With the filter bypassed the start time
was then set by that capacitor over the diode's conductance, 120 to 234 ns at tt with a
core at four times the leg unit. The core now runs 16 leg units (0.78 mA at tt), which
also cuts the mirror gain to about 3, and a 128-fin switch shorts the resistor while
``hold`` is high. In the jitter bench of the clean-clone CI run of commit 7ff6bad the
noise into ``vr`` reads 0.048, 0.037 and 0.070 nA/sqrt(Hz) at 1 MHz at tt, ss and ff
(schematic ``.noise`` at each corner's 7 GHz operating point), and ``ibp`` settles
within 0.1 % in 68, 110 and 41 ns after a supply ramp. The bias alone takes 851 uW at tt
against 124 uW before (operating point of the bias alone, tt), over the 0.5 mW that the
architecture's budget gives sources and bias, and the power row reads 3.55 mW at tt in
that run against 2.83 mW before.

Operating points behind the quiet bias
--------------------------------------

With the quiet bias the operating point of some tuning and start decks at -40 C failed
after gmin and source stepping, every node at NaN, last reported in a control driver's
network (ring bench at tt and -40 C, the loop bench's band choice at ff). A transmission
gate as the bypass failed more decks than a single NMOS switch, and any small change to
the switch, the filter or the start-up resistor moved the failure from one deck to
another. A shunt on every node helped one deck and broke another: the ff start run of
band 7 failed with ``rshunt=1e14`` and solved with ``1e12`` and with none. The deck
runner now tries a failed operating point again with ``rshunt`` at 1e12, 1e13 and then
1e15 ohm (at most 0.7 pA a node at 0.7 V) and keeps the failed log. The paced decks of
the ``pfdcp`` bench went through a runner of their own without that retry, and the
clean-clone CI run of commit 582adf5 stopped there at ff ("nominal at vi 0.535 V did not
run through at any pacer", every deck's operating point failed). They now take the same
retry, and the ff nominal deck of that run solved with the first shunt. The ``leak`` deck, which
signoff runs as it stands, failed at -40 C at tt, ss or ff for every shunt from 1e13 to
1e16 ohm with the quiet bias in it. No device of the bias sits on ``vi``, so that deck
drove ``vi2i``'s mirror gate from a source 0.335 V under ``vdd`` for a while, with its
shunt at 1e15 ohm; its figure at tt and -40 C read 0.0401 ps either way. With the bias back in the
deck (circuits of commit bb2df7a), all six points (tt, ss and ff at -40 and 125 C) found
their operating point without a retry in ``signoff sim`` runs of the deck, and the
figures read within 0.0002 ps of the source's (0.0398 ps at ss and -40 C), so the bias
is in the deck again.

Carrying the operating point from a warmer one
----------------------------------------------

Run again on commit fe767c8 at slow devices, -40 C and 0.665 V, the loop bench stopped in
its fit's tuning deck for band 13 with "Transient op failed" (design review P12), and the
model bench's fit, run there on commit a3bbbe4, stopped the same way in its compliance
deck. The shunts on every node
took the solver another way but left some decks failing at every value, and which decks
failed moved with any small edit. The same decks solve at 27 C. The deck runner now tries
a failed operating point again from the deck's own operating point at 27 C: it runs the
deck with its ``.ic`` holds and options at one time point at 27 C, and sets every other
node from that solution by ``.nodeset``; only then come the shunts. In the crossings run of
the model bench at that point (commit bb2df7a), 19 of the fit's decks failed plain; 18
solved from the 27 C point, and the one whose 27 C deck failed as well (the tracking deck
of band 13) solved with the first shunt, so the model bench printed every figure there.

Kick size and linearity in the jitter bench
-------------------------------------------

Kick transients with ``divm`` and the kit's control drivers in the deck cost 392 CPU
seconds for a reference and three kicked nodes at tt, over the fifth of a loop instance
that a jitter instance may take, and most of it was ``divm``'s 96 devices, which the
ring does not see behind ``div2`` and a restorer (the ring ran 142.78 ps with and
without them). The kick deck leaves ``divm`` and the drivers out and feeds ``vr`` from an
ideal current at the operating point. The linearity read 10.5 % when each kick at half
or twice the charge was compared with the nominal kick nearest in phase, because earlier
kicks move the phase by up to 0.03 rad and Gamma is steep after the falling edge. Each
scaled kick is now compared with the nominal Gamma interpolated at its own phase (6.4 %
at tt).

Pump noise with the replica loop open
-------------------------------------

The pumps' noise was first read with both currents steered into the held dummy node and
the replica amplifier left running. That gave 18 nA/sqrt(Hz) at 10 kHz falling as
1/f^2, because the opened replica loop integrates the amplifier's noise on the 8 pF
capacitor of ``pg``. The amplifier's output is now held at its operating point as well,
and the pair's own noise reads 0.32 nA/sqrt(Hz) at 10 kHz and 27 pA/sqrt(Hz) white for
``cp_prop`` at tt.

Uniform noise in the transient check
------------------------------------

The first transient check of the jitter estimate read half of it, because ``trrandom``
type 1 is uniform with its parameter as the half-range, not a Gaussian with that
standard deviation. Type 2 is used now, and the check read 83.5 fs of period jitter
against 93.3 fs from the estimate at tt.

Proportional pump pulse when hot
--------------------------------

At 125 C the ``cp`` deck read ``prop_pulse_pct`` 28.6 % at tt and 39.7 % at ff against the
20 % of ``prop_pump_pulse`` (design review S3). The source was one 470-fin device whose
gate ``pg`` the replica amplifier sets, while the sink came in trimmed units, so at trim 0
the source ran at under half the density of the amplifier's diode load. That held ``pg``
38 mV above the load's gate at 125 C and left the dummy node 6 to 7 mV above ``vr``, and
while both up switches conducted in a 20 ps pulse charge ran from the dummy into ``vr``.
The source now comes in units like the sink's (a base of five 39-fin units and 1, 2 and
4 trimmed units behind pass gates on ``pg``), so its density, and ``pg``, stay put over
the trim. ``signoff sim`` runs of the ``cp`` deck on the schematic of commit 7a2df51 read
6.7, 12.2 and 10.5 % at tt, ss and ff at -40 C and 7.4, 13.8 and 7.5 % at 125 C, and CI
now judges both pulse rows at -40 and 125 C.

Misses at the crossings
-----------------------

The runs of ``make crossings`` (the document on the crossings names each run) met every
row at fast devices, 125 C and 0.665 V, and missed eight rows at the other three
crossings. None of them moved a channel out of lock in the model bench, which locks all
eight channels at every crossing (at fast_rc_high in a stand-in run, last item). None
was fixed in this landing, since each fix is a circuit or logic change that every bench
would have to run again; each stands as a stated limit in the datasheet (Limits at the
crossings).

- ``bandwidth_max`` at the two cold crossings: the model read 12.40 MHz at slow devices,
  -40 C and 0.665 V, and 13.09 MHz at fast devices, -40 C with the passives at 1.2 (a
  stand-in run), against 12 MHz, both at channel m = 7 (7 GHz), band 13, trim 7. The
  trims of bands 12 and 13 (6 and 7) were sized to hold the 6 MHz floor at ss and
  125 C, and the cold ring's gain in those bands is higher. Peaking there is 0.64 and
  0.54 dB against 2 dB, so the loop stays well damped; a fix would give the trim table a
  temperature term, which the logic does not have.
- ``model_agreement`` at slow_cold: 27.3 % against 20 % in the transistor loop bench.
  The step's error fell to half at 12.5 ns on transistors and 12.9 ns in the model, so
  the bandwidth agrees, but to a tenth at 41.4 against 52.2 ns: the loop's slow tail
  (the integral path and the static offset) settles faster on transistors than in the
  model. Its cause was not isolated. The model's figures at slow_cold therefore hold for
  the loop's bandwidth and less for its last few picoseconds of settling; the lock time
  (5 ps and 100 ppm) falls in that tail, so the model's 2.669 us there (worst of 96
  start phases) may be long rather than short.
- ``reset_overlap_min`` at slow_cold: 14.96 ps against 15 ps, and ``reset_overlap_max``
  at slow devices with the low resistor and capacitor spread: 27.3 ps against 25 ps
  (a stand-in run, below). The detector's set delay is a capacitor that follows
  ``cscale``, chosen so that the overlap stays near 20 ps when the capacitors track the
  devices (ss with 1.2, ff with 0.8, as the corners pair them). Against the devices the
  compensation turns round: ss with 0.8 reads 27.3 ps where ss with 1.2 reads 19.7 ps.
  The detector's offset (0.10 ps) and gains (30.1 to 30.3 ps) hold there, so the longer
  overlap costs only pump noise and a larger reference feed-through, not a dead zone.
  A set delay of gate delay alone would hold the overlap against the passives but
  would follow the devices as the reset delay does, and the spread at the corners would
  grow; that trade is not made here.
- The ring at slow devices with the low resistor and capacitor spread (ss, 125 C,
  0.665 V, r and c 0.8): ``pump_tracking`` 24.7 % against 15 %, ``band_span`` 0.976
  against 1 and ``supply_sensitivity`` 5.41 MHz/mV against 3. The cause read from the
  bias circuit, not separated by a run of its own: the bias's reference current is set
  by a resistor, so 0.8 of its resistance gives 25 % more current in every band leg, and
  at slow devices and the low supply the source devices lose headroom, so the pump
  tracks the source less well, a band's ``vi`` range spans less, and the ring follows
  the supply more. The model, fitted to the same crossing, still locks every channel,
  with bandwidth 6.60 to 7.85 MHz and peaking 1.38 dB; a channel that fell in a band's
  shortfall would cost one more band step at lock. A reference current that follows the
  devices' spread rather than the resistor's, or a source with more headroom, would
  address it.
- ``isf_linearity`` at slow_rc_low: 12.35 % against 10 % (5.83, 3.04 and 7.11 % at the
  other crossings). Its cause was not looked into: the crossing's ring runs band 9 at
  trim 3 there with neither the lowest swing charge nor the largest ``vr`` of the four.
  The estimate that the row guards is 0.95 ps of the jitter against 4 ps there, so a
  12 % error in its linear part leaves the jitter row met by far.
- The model bench at fast devices with the high spread (ff, -40 C, 0.735 V, r and c
  1.2) stopped in its fit: "band 0 segment 0: 4 ring edges after settling, not 5". The
  tuning decks size each band's time window from a floor frequency that every band was
  assumed to stay above (1.5 GHz for band 0), and band 0 there runs below it at the
  bottom of ``vi``. No channel uses band 0 at ff, where the 3.5 GHz channel sits higher.
  A stand-in ran the model bench in a scratch copy with band 0's floor at 0.5 GHz (the
  product's bench is unchanged, since a lower floor lengthens band 0's windows at every
  corner); it met every model row but ``bandwidth_max`` (first item).
- ``signoff sim`` sets no passive on a deck (``deck_passives`` in the pending list, a
  tool row), so the ``pfd``, ``cp``, ``div`` and ``leak`` decks at the two passive
  crossings ran as ngspice on a copy of the netlist that ``signoff sim`` wrote, with its
  ``rscale`` and ``cscale`` lines set to the crossing's values.

Misses with doubled wire loads
------------------------------

The doubled-wire run of commit cf6c2b1 (``signoff run signoff/bident.toml -D wire=2``,
schematic, 0.30 fF on every local net) missed three of our own rows that the clean-clone
CI run of the same commit met at the specified 0.15 fF. The document on doubled wire
loads lists every figure of both runs. That run ended ``SIGNOFF FAIL``: spec 57 of 60
items, and faults 3 of 4, since the planted fault ``cp_int_up_phases`` has no passing
``int_pump_pulse`` to break at 0.30 fF and signoff reports that it can catch nothing
there.

- ``int_pump_pulse`` at 125 C: 12.92, 13.41 and 12.51 aC at tt, ss and ff against 12 aC
  (9.93, 10.67 and 10.97 aC at 0.15 fF). At -40 C it reads 7.72, 10.87 and 7.14 aC, met.
- ``int_pump_net_charge`` at ss: 1.07 ps against 1 ps (0.61 ps at 0.15 fF). It reads
  0.58 and 0.86 ps at tt and ff, met.
- ``isf_linearity`` at tt: 12.65 % against 10 % (7.33 % at 0.15 fF). It reads 6.33 and
  7.14 % at ss and ff, met.

Cause of the two pump misses, read from the circuit and from the way the rows moved, not
separated by a run of its own: ``cp_int`` nets its charge at short and coincident pulses
from the timing of each switch pair's two gates. The output gate of a pair is driven
through two inverters and the dummy gate through a pass gate and one inverter, with fins
chosen at 0.15 fF so that the two cross within 0.7 ps. Every one of those nets carries the
wire load, but the paths drive it through different devices, so doubling the load delays
them by different amounts and the crossing moves. The rows that depend on that crossing
all moved the same way (``int_pump_zero`` by 0.29 to 0.40 ps, ``int_pump_net_charge`` by
0.34 to 0.52 ps, ``int_pump_pulse`` by 1.5 to 3.7 aC), while the rows of the pump's
currents did not (``int_pump_match`` by at most 0.04 points). What this costs a user is
static phase error: 12 aC a cycle is about 1 ps of it at mid trim, and
``static_phase_error`` reads 5.99, 3.49 and 7.04 ps at tt, ss and ff with doubled wire
loads against the specification's 15 ps, so no row of the specification moves out.

Fix, not made in this release: size the two gate paths of each pair so that their delays
grow alike with load (the same drive into the same load at each stage), and judge the
crossing at both wire loads in the ``cp`` deck. Any such change moves the charge at
0.15 fF as well and needs every pump, ``pfdcp``, model and loop figure again; the release
keeps the circuit of commit cf6c2b1, and the datasheet states the doubled-wire figures as
the limit of that margin.

``isf_linearity``: its cause was not looked into. The row compares the edge shifts of
kicks at half and twice the jitter bench's 1 fC with the line through the nominal ones;
it read 3.0 to 12.4 % over the crossings, and with doubled wire loads it moved by 5.3
points at tt and by at most 1.1 at ss and ff. The jitter estimate that it guards reads
0.861 ps at tt with doubled wire loads (0.862 ps at 0.15 fF) against the specification's
4 ps.

Lock past 3 us from a late start phase
--------------------------------------

The model bench and the logic bench ran each cold start from one start phase. Swept over
96 start phases (the reference held back 0 to 8 ns at 51 ns, while the loop is open),
the committed ss set missed the specification's 3 us at 7.0 GHz: 7 of the 96 starts
closed in band 12 instead of 13 and locked in 3.000 to 3.009 us (model, logic bench case
``ss.start_phases_m7`` on the logic of commit c3f4de6). Every other channel of the three
sets locked by 2.64 us from every start.

Cause: band 13 runs 1.3 % under the channel with ``vi`` at ``vlow``, 63.1 counts of 64.
A window counts the ``fb`` edges between two samples of the Gray count, so it reads 63
only when an edge slips past the sampling edge inside the window, and from 7 of the 96
start phases it read 64. The search then dropped band 13, and band 12 reaches
7.0 GHz only 10 mV under the top of the ``vi`` window, so ``vi`` had to climb 0.23 V
after the close.

Fix: the search reads a second copy of the count, sampled on the rising edge of ``ref``,
and keeps a bit when either count is below W. A band more than half a count under the
channel slips past one of the two sampling edges from any start phase. Every start of
``ss.start_phases_m7`` now closes in band 13 and locks by 2.47 us, and the worst start of
the three sets locks in 2.64 us (ss, m = 2). In a sweep outside the benches, with each
committed set's tuning table scaled by 0.94 to 1.06 in 49 steps (12 start phases each,
every channel), the worst lock went from 3.07 to 2.82 us at ss and stayed at 2.19 and
1.78 us at tt and ff. The logic bench's ``count_under`` cases hold the new rule.

Parameter sets of the present circuits
--------------------------------------

The sets in ``tests/cases`` were fitted on the circuits of commit 844f996. Fits of the
present circuits (``signoff sim signoff/bident.toml model`` at tt, ss and ff on commit
c3f4de6) pass every start-phase case, but three logic bench cases fail on the ss fit:

- ``ss.ref_retune_far_back`` and ``ss.ref_retune_deep_back`` relock at 5.0 GHz in band
  5 with ``vi`` at 0.4748 V, over the window's top (0.465 V) and under the high
  comparator's threshold (0.47505 V).
- ``ss.band_gap_narrowest`` locks in the upper band with ``vi`` at 0.1902 V, under the
  window's bottom (0.2 V) and over the low threshold (0.19006 V), so it never raises
  ``cal_fail``.

Cause: ``viwin``'s taps are fixed shares of the supply, so at 0.665 V they sit 10 mV
outside the window at both ends, and the logic accepts a lock there that the model does
not count. The older ss set had band 5 reach 5.0 GHz just inside the window. The same
three cases fail with the logic of commit c3f4de6, so the search change does not cause
them. A fix needs thresholds that stay inside the window over the supply range within
the 25 mV of the ``viwin`` rows, which fixed-share taps cannot give. It was not made
here, and the committed sets were kept; the pending list holds it as ``vi_window_ss``.
