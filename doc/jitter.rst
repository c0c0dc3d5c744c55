Jitter estimate
===============

The ``jitter`` bench estimates the integrated random jitter of the 7 GHz output from
100 kHz to 125 MHz at every corner. Nothing in it simulates the closed loop with noise.
We measure the ring's impulse sensitivity (Gamma) on the transistors, take the noise
of every block from ``.noise`` runs at its operating point, and let ``bident-isf
jitter`` shape each source by the loop equation at the corner's 7 GHz operating point.
The result is an estimate from simulated sensitivities and device noise. The kit's
model cards carry no noise parameters, so every noise figure here uses BSIM-CMG's
default noise parameters.

Operating point
---------------

The band and trim are the loop bench's: the band that runs nearest 7 GHz at mid window
and its operating trim from the logic's reset table. A tuning row of that band over the
window gives ``vi`` and ``vr`` at 7 GHz and dF/dvi, one DC run of the sources gives
``gvi`` and the ring's small-signal load, and one pump run at the band's ``itrk`` gives
``Ip`` and ``Ii``. ``KI`` and ``tauR`` follow as in the model's fit, and ``CI`` is the
capacitor of ``pll.sp``. At tt this is band 10, trim 3, ``KI`` 1.68 THz/A, ``Ip``
673 uA, ``Ii`` 14.5 uA and ``tauR`` 146 ps, within 1 % of the model's fitted set.

Gamma
-----

The ring runs free with its restorers, ``div2``, ``outbuf`` and its load, fed by an
ideal current equal to the sources' current at the operating point. ``divm`` is left
out because it sits behind ``div2`` and a restorer where the ring does not see it (the
period read 142.78 ps with and without it, and it took most of the CPU time). We use
``bident-isf kick`` with 21 kicks of 1 fC a node (about 1 % of ``q_max``), 5 cycles
apart after 12 cycles of start, at 200 steps a cycle. At tt all three nodes are kicked
and their spread is printed. At the other corners ``p1`` stands for the three.

Linearity is checked on ``p1`` with every third nominal kick at 0.5 fC and 2 fC, read
with ``bident-isf extract`` against the nominal run's reference. Each scaled kick is
compared with the nominal Gamma interpolated at its own phase, because earlier kicks
move the phase by a few hundredths of a radian and Gamma is steep after the falling
edge. The worst deviation, as a share of the rms of the straight line's shifts, is
``isf_linearity_pct``.

.. image:: plots/gamma.png

Noise sources
-------------

.. list-table::
   :header-rows: 1

   * - Source
     - Kind
     - How it is obtained
   * - ``ring_white``, ``ring_flicker``
     - ring
     - ``.noise`` of the ring with its three nodes held at 12 points of the reference
       run's cycle, the noise current into each node read through its source, and
       combined with Gamma by ``bident-isf noise`` (white through Gamma's rms, flicker
       through its DC term)
   * - ``vr_bias``, ``vr_bands``, ``vr_vi2i``, ``vr_pumps``
     - vr
     - ``.noise`` of the sources with the ring replaced by its small-signal load, by
       block (``vr_pumps`` is the idle pumps)
   * - ``cp_prop``, ``cp_int``
     - vr, ci
     - ``.noise`` of each pump with its source and sink steered into its dummy node, that
       node and the replica amplifier's output held at their operating point, passed
       for the detector's overlap at coincident edges (about 20 ps a 4 ns cycle)
   * - ``detector_dividers``
     - input
     - known-figure estimate: 50 fs rms a gate edge over 18 gate edges (restorer,
       ``div2``, ``divm`` and the detector on ``fb``, the detector on ``ref``)
   * - ``reference``
     - input
     - -150 dBc/Hz, flat
   * - ``output_buffer``
     - output
     - known-figure estimate: 50 fs rms a gate edge over the restorer and ``outbuf``

The pumps pass their noise only while up and dn overlap. White noise keeps the duty
share of its power and noise much slower than the reference keeps the square of it,
so each pump's spectrum is split into the two by a fit. Holding the dummy node opens
the replica loop, which in the product nulls the pair's net current below its
bandwidth, so the pump terms read high at low offsets.

Results
-------

The figures below come from ``BIDENT_WORKERS=3 signoff sim signoff/bident.toml jitter
--corner tt`` and ``--corner ss``, run on 24 December 2026 in a working tree on commit
1f2f92b that held the quiet bias of issue 28 part 1 before it was committed. They are
estimates (schematic, BSIM-CMG default noise parameters). At ff the bench stopped before
its first figure: the loop bench's band choice found no operating point for its start
run of band 8 with that bias, while the same deck with the committed bias ran.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - rj_ps (row 4 ps, stretch 3 ps)
     - 0.8611
     - 0.7417
     - no result
   * - ring_white_ps
     - 0.6974
     - 0.6350
     - no result
   * - ring_flicker_ps
     - 0.0394
     - 0.0358
     - no result
   * - vr_bias_ps
     - 0.3077
     - 0.1950
     - no result
   * - vr_bands_ps
     - 0.3096
     - 0.2529
     - no result
   * - vr_vi2i_ps
     - 0.1970
     - 0.1493
     - no result
   * - vr_pumps_ps
     - 0.0001
     - 0.0005
     - no result
   * - cp_prop_ps
     - 0.0349
     - 0.0347
     - no result
   * - cp_int_ps
     - 0.0957
     - 0.0696
     - no result
   * - detector_dividers_ps
     - 0.0639
     - 0.0675
     - no result
   * - reference_ps
     - 0.0958
     - 0.1013
     - no result
   * - output_buffer_ps
     - 0.0231
     - 0.0231
     - no result
   * - bw_mhz
     - 7.4757
     - 8.4377
     - no result
   * - peaking_db
     - 0.8668
     - 0.4911
     - no result
   * - gamma_rms
     - 0.8177
     - 0.5998
     - no result
   * - gamma_dc
     - 0.4821
     - 0.3398
     - no result
   * - gamma_node_spread_pct
     - 1.962
     - one node
     - no result
   * - isf_linearity_pct (row 10 %)
     - 6.44
     - 7.43
     - no result
   * - vr_noise_1mhz_na (row 0.1 nA/sqrt(Hz))
     - 0.04839
     - 0.03660
     - no result
   * - vr_noise_10mhz_na (row 0.1 nA/sqrt(Hz))
     - 0.01962
     - 0.01920
     - no result
   * - bias_start_ns (row 128 ns)
     - 75.44
     - 109.09
     - no result
   * - band, trim
     - 10, 3
     - 13, 7
     - no result
   * - cpu_s
     - 199.6
     - 161.4
     - no result

With the quiet bias the ring leads the budget at both corners, almost all of it white
noise through Gamma's rms, at 0.70 ps against its 1.5 ps share. Every other group is
inside its share. The same bench at tt with the first bias (gate filter at 4 MHz, before
part 1) printed 0.54 nA/sqrt(Hz) at 1 MHz into ``vr`` and 5.45 ps of ``rj_ps``, 5.39 ps of
it from ``bias``. If the ring's term has to fall, its current can rise within the power
row, which leaves about 6 mW of room.

Gamma's DC term is 0.48 against an rms of 0.82 (the positive lobe around the rising edge
is about three times the negative one), but the ring's flicker corner is near 13 kHz, so its
flicker share is 0.04 ps of the ring's 1.5 ps. Sizing the stages for edge symmetry
would not move ``rj_ps`` by a measurable amount at these noise parameters.

The phase noise by source below is the tt run's, where ``rj_ps`` is largest.

.. image:: plots/phase_noise.png

One instance takes 160 to 200 CPU seconds (``cpu_s``), most of it the kick transients
(about 0.27 s a ring cycle), against the fifth of a loop instance that the bench may
take.

Check against a transient
-------------------------

``make jitter-check`` runs the free-running ring of the tt run for 600 cycles with a
seeded ``trrandom`` current on each node. Each current carries the node's white noise
averaged over the cycle, at 100 times its power so that the spread stands well above
the simulator's own, and a run without the currents gives that own spread, which is
taken off. The estimate takes the same stationary noise through the measured ISF.

On the tt run of the bench (the same working tree, 24 December 2026, before the tt run
of the table, at the same operating point within 0.1 %), ``make jitter-check`` printed
83.5 fs of period jitter over 599 periods (the run without the currents 5.0 fs), against
93.3 fs from the estimate, so the estimate reads 12 % high. With 599 periods the
transient's figure carries about 3 % of statistical spread.

The check covers the white noise of the ring through Gamma, which is the ring's whole
term here. It does not check the cyclostationary weighting, the flicker term or the
loop's shaping. A check with the loop closed was not run.
