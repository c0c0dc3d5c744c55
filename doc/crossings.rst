Crossings
=========

The specification's operating conditions pair the process corners with the supply and
temperature ends and with the spread of the passives in the corner table: ss with
0.665 V, 125 C and resistors and capacitors at 1.2 of nominal, ff with 0.735 V, -40 C
and 0.8. Its crossings take the pairs apart. This document records each block's shortest
bench and the model bench at four of them, and the transistor loop bench at the first:

- slow_cold: slow devices at -40 C and the low supply (passives at 1.2);
- fast_hot: fast devices at 125 C and the low supply (passives at 0.8);
- slow_rc_low: slow devices with the low resistor and capacitor spread (0.8), at the
  corner's own 125 C and 0.665 V;
- fast_rc_high: fast devices with the high spread (1.2), at the corner's own -40 C and
  0.735 V.

Every figure is from the schematic at the specified 0.15 fF of wire load, or from the
model fitted to schematic runs at the same crossing (the model bench). None of these
runs is part of CI.

How the runs were made
----------------------

``make crossings`` runs ``tools/crossings.py``, which runs ``signoff sim`` for each bench
and crossing with ``--corner`` and ``--at`` options (the table below names each command),
keeps the results in ``doc/crossings.json`` and writes the tables included at the end.
It ran in three passes on circuits and benches that differ only in the leakage
deck:

1. Commit bb2df7a, six ngspice processes at once: every bench but the loop at every
   crossing. The passive crossings then left the temperature to the corner, so the ring
   and viwin benches, which run both temperature ends, ran two points there, which the
   script could not pair with one crossing, and ``signoff sim`` refused the decks at the
   passive crossings (below). The model bench stopped at fast_rc_high (below).
2. Commit 99c82fd, after the leakage deck took ``vi2i``'s gate from the bias again
   (commit ad3ea8b), with the script as commit 3ce2893 has it (the tables' commit
   "99c82fd+changes"), three processes at once beside other runs: the ring and viwin
   benches and the four decks at the two passive crossings with their temperature
   pinned, and the leakage deck at the other two; then the transistor loop bench at
   slow_cold.
3. Commit 175e082, eight ngspice processes at once: the model bench at every crossing
   again, whose lock time is now the worst of 96 start phases a channel and whose
   search reads the count on both reference edges. It stopped at fast_rc_high as the
   first pass did, and the stand-in below ran there again on the same commit.

Two kinds of run stand in where the product's bench or ``signoff sim`` could not run,
and the tables mark their figures "stand-in":

- ``signoff sim`` sets a parameter with ``--at`` only where the deck's own text uses it
  (SIGNOFF ERROR: the deck of bench cp never uses {cscale}), and the ``pfd``, ``cp``,
  ``div`` and ``leak`` decks leave ``rscale`` and ``cscale`` to the cells. At the passive
  crossings each of them ran through ``signoff sim`` at the crossing's corner,
  temperature and supply, and then as ngspice on a copy of that netlist with its
  ``rscale`` and ``cscale`` lines set to the crossing's values. This is the tool row
  ``deck_passives`` of the pending list.
- The model bench at fast_rc_high stopped in its fit: "band 0 segment 0: 4 ring edges
  after settling, not 5". The tuning decks size each band's window from a floor that
  every band was assumed to stay above (1.5 GHz for band 0), and band 0 at ff, -40 C with
  the passives at 1.2 runs below it at the bottom of ``vi``. No channel uses band 0 at
  ff.

What missed
-----------

Benches left out: ``pfdcp`` (the static phase error, whose blocks the ``pfd`` and
``cp`` decks cover at a fraction of its cost), ``logic`` (digital, it closes its loops
around the model at its own corners) and ``flow`` (the routed logic, timed at its own
slow and fast corners).

Every row held at fast devices, 125 C and 0.665 V. Eight rows missed at the other three
crossings:

.. list-table::
   :header-rows: 1

   * - Row
     - Crossing
     - Figure against the limit
     - Source
   * - ``bandwidth_max``
     - slow_cold; fast_rc_high
     - 12.40 MHz; 13.09 MHz against at most 12 MHz, both at 7.0 GHz in band 13, trim 7
     - model; model, stand-in
   * - ``model_agreement``
     - slow_cold
     - 27.3 % against at most 20 %
     - schematic against model
   * - ``reset_overlap_min``
     - slow_cold
     - 14.96 ps against at least 15 ps
     - schematic
   * - ``reset_overlap_max``
     - slow_rc_low
     - 27.3 ps against at most 25 ps
     - schematic, stand-in
   * - ``pump_tracking``
     - slow_rc_low
     - 24.7 % against at most 15 %
     - schematic
   * - ``band_span``
     - slow_rc_low
     - 0.976 against at least 1
     - schematic
   * - ``supply_sensitivity``
     - slow_rc_low
     - 5.41 MHz/mV against at most 3 MHz/mV
     - schematic
   * - ``isf_linearity``
     - slow_rc_low
     - 12.35 % against at most 10 %
     - ISF estimate

The failure notes (Misses at the crossings) give each one's cause, and the datasheet
(Limits at the crossings) states them as limits of the IP. None was fixed here: each fix
is a change of a circuit or of the logic's trim table that every bench would have to run
again. The model bench of the third pass locked all eight channels at every crossing from
each of 96 start phases, in 2.67, 1.80, 2.15 and 2.30 us at worst (slow_cold, fast_hot,
slow_rc_low and fast_rc_high).

The transistor loop at slow_cold
--------------------------------

``signoff sim signoff/bident.toml loop --corner ss --at temp=-40 --at vdd=0.665 -j 1``
on commit 99c82fd, with six ngspice workers (``BIDENT_WORKERS``) and nothing else of
the crossings running beside it; it took 30 minutes and 2512 CPU seconds, of which the
step run of the whole loop took 1361 (201.9 ns, 6.7 CPU seconds a nanosecond). Eight
decks found no operating point in the plain run. Seven (four pump decks, the compliance
deck, a start deck of band 13's tuning table and the preset's check run) solved from
the operating point at 27 C (design review P12); the tracking deck of band 13 found none
at 27 C either and solved with the first shunt (1 Tohm on every node). The step run and
the settled run solved plainly.

The loop held its 7.0 GHz channel in band 13 at trim 7 (``vi`` 0.298 V). From a 100 ps
phase step (``step_ps`` 99.72) it settled with a wander of 0.778 ps against 5 ps,
``fout`` 7.00006 GHz, a static offset of 0.751 ps at the end of the step run and 0.190 ps
in the settled run, whose ``vi`` drifted 0.015 mV (limit 0.05 mV). The reference spur
read -44.4 dBc in the settled run against -35 dBc (the model predicted -44.1 dBc), and
the power 3.30 mW against 20 mW. The model's lock from cold start at this crossing, in
the model bench's run of commit 175e082, is 2.669 us from the worst of 96 start phases
(m = 2), within the 3 us
of ``lock_time``, with bandwidth 8.00 to 12.40 MHz and peaking 0.64 dB.

``model_agreement`` missed: 27.3 %. The error fell to half the step at 12.5 ns on
transistors and 12.9 ns in the model (3 %), so the bandwidth agrees, but it fell to a
tenth at 41.4 ns against 52.2 ns, and ``vi`` moved 1.93 mV against the model's 2.15 mV
over the run: the transistor loop's slow tail, the integral path and the static offset,
settles faster than the model's. The cause was not isolated; the same score read 4.4,
12.0 and 8.7 % at tt, ss and ff in the release run of commit 99c82fd.

.. include:: crossings_figures.rst
