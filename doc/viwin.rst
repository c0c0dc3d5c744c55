vi window comparators
=====================

``viwin`` tells the logic whether the integral control voltage ``vi`` has left its
window, 0.2 V to vdd - 0.2 V. It holds two clocked comparators that sample ``vi`` on
the rising edge of ``ck``, which is the reference. ``lo`` is high while ``vi`` is below
the low threshold and ``hi`` while it is above the high one. Each output holds its value
for the whole reference cycle, and the logic reads both (``vi_lo`` and ``vi_hi``)
through its two-flop synchroniser on the next rising edge of the reference.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     -
   * - ck
     - in
     - reference clock, one 1-fin inverter gate
   * - vi
     - in
     - integral control voltage on ``CI``, 1.1 fF of gate while ``ck`` is low and up
       to 3.8 fF while it is high (tt)
   * - lo
     - out
     - high while ``vi`` is below the low threshold
   * - hi
     - out
     - high while ``vi`` is above the high threshold

Design
------

The references come from a ladder of three ideal resistors (200, 300 and 200 kohm
times ``rscale``) from vdd, which draws 1 uA at tt. The taps are fixed shares of the
supply, so the low tap runs from 0.190 to 0.210 V and the high tap from 0.475 to
0.525 V as vdd goes from 0.665 to 0.735 V. Against the window's own edges this is a
10 mV error at the ends of the supply range and none at 0.70 V. Each tap has 1 pF,
the high one to vdd and the low one to vss, so that it follows its target on supply
edges and the comparators' kickback moves it by under 1 mV.

Both comparators are StrongARM latches. The low one has a PMOS input pair, since its
inputs sit near 0.2 V, and the high one an NMOS pair. A few choices are not obvious:

- The tail device has one fin against 32 for each input device. The pair then runs
  near threshold with a high gm/Id, so it builds more gain before the latch takes over,
  and the offset of the latch half in series with it reaches the input divided by that
  gain. With a 4-fin tail and 16-fin inputs the worst of 16 seeds was 14.7 mV at tt and
  125 C. In that seed (``viwin-12``, tt at 25 C) 7.5 mV came from the pair and 5.9 mV
  from the latch half in series with it.
- Each latch node drives a 1-fin inverter, and only these drive the hold latch (a NOR
  latch for ``hi``, a NAND latch for ``lo``). When the latch nodes drove the hold latch
  directly, its held state loaded the two sides unequally and the comparator repeated
  its last decision 2 mV past the threshold.
- ``ck`` goes through three inverters, and the reference sees one 1-fin gate. With the
  kit inverter that drives ``ref`` in the loop bench, this adds 0.5 ps to the driver's
  delay into the detector (tt).

The gates on ``vi`` draw no net charge over a cycle (under 0.4 aC per cycle at tt,
within the resolution of the integration), so the block adds nothing to the static
phase error. In the loop, ``vi`` steps by about 2 uV while the comparators evaluate and
returns when they reset (the settled run of the loop bench at tt). At 2.25 GHz/V that
moves the ring's phase by about 0.06 mrad a cycle, far below the spur that the pumps
leave.

The hold latches have no defined DC state. Every deck sets them with ``.ic`` (``lo``
and ``hi`` low, from ``WINDOW_LATCHES`` in ``benches/assembly.py``). Left to the
operating point they sat at their balance point (``hq`` and ``hqb`` near 0.3 V at tt),
with both outputs between the rails.

Bench
-----

The ``viwin`` bench drives ``ck`` from a kit inverter, keeps ``vi`` on 5 pF times
``cscale`` as in the loop, and loads ``lo`` and ``hi`` with a kit inverter each. Bench
current sources move ``vi`` after each decision, and the decisions themselves steer a
binary search: nine steps from 32 mV down to 125 uV, first for the low comparator and
then for the high one. A threshold is the midpoint between the highest ``vi`` read on
one side and the lowest read on the other, so the steps need not be exact. After each
search, ``vi`` is put 2 mV below, above and below the threshold on successive cycles,
and the time from the ``ck`` edge to the output's mid-rail crossing is the decision
time. An output that sits between 10 % and 90 % of vdd when it is read, or that crosses
mid-rail more often than its change needs, fails the run.

The same run is made without mismatch and with each of 16 fixed seeds of threshold
mismatch (``viwin-0`` to ``viwin-15``) on every device of the block. The low threshold
must also stay under ``vlow``, which the bias block makes in the nominal run. Each
corner point takes about 130 CPU seconds. ``nominal_thresholds()`` in
``benches/viwin_bench.py`` measures the two nominal thresholds alone in about
7 CPU seconds. The model's fit calls it at every corner, and the model's comparators
trip at those thresholds.

Results
-------

Schematic figures from ``signoff sim signoff/bident.toml viwin`` at tt, ss and ff,
each run at -40 and 125 C, with 0.15 fF of wire on every local net. Errors are against
0.2 V and vdd - 0.2 V and are the worst of the nominal run and the 16 seeds. Offsets
are the worst seed against the nominal threshold.

.. list-table::
   :header-rows: 1

   * - Corner
     - Low threshold (V)
     - High threshold (V)
     - Low error (mV)
     - High error (mV)
     - Low offset (mV)
     - High offset (mV)
     - vlow margin (mV)
     - Decision (ps)
   * - tt, -40 C
     - 0.2001
     - 0.5002
     - 4.7
     - 7.3
     - 4.7
     - 7.1
     - 37.2
     - 91
   * - tt, 125 C
     - 0.1999
     - 0.5002
     - 4.7
     - 9.2
     - 4.8
     - 9.0
     - 35.4
     - 113
   * - ss, -40 C
     - 0.1901
     - 0.4751
     - 14.7
     - 17.2
     - 4.7
     - 7.1
     - 35.2
     - 109
   * - ss, 125 C
     - 0.1901
     - 0.4751
     - 14.6
     - 19.1
     - 4.6
     - 9.0
     - 33.4
     - 144
   * - ff, -40 C
     - 0.2099
     - 0.5253
     - 12.8
     - 13.6
     - 4.7
     - 7.1
     - 39.3
     - 75
   * - ff, 125 C
     - 0.2098
     - 0.5253
     - 14.6
     - 15.9
     - 4.7
     - 9.0
     - 37.6
     - 93

The limits are 25 mV for each error, 15 mV for each offset, at least 5 mV of margin
under ``vlow`` and a decision within 4000 ps, one reference cycle. The high threshold
at ss and 125 C is the closest, where the 10 mV of the ladder and 9 mV of offset add.

The bench does not cover supply noise on the taps, or ``vi`` within microvolts of a
threshold, where a decision can take longer than the 1.1 ns after the edge at which the
bench reads it. In the product that case is left to the logic's synchroniser.
