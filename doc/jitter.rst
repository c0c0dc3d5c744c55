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

The figures below come from the sign-off run that ``.ci/run`` made on a clean clone of
commit 7ff6bad with an empty HOME (24 December 2026). They are estimates (schematic,
BSIM-CMG default noise parameters).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - rj_ps (row 4 ps, stretch 3 ps)
     - 0.8610
     - 0.7403
     - 0.8762
   * - ring_white_ps
     - 0.6973
     - 0.6334
     - 0.6845
   * - ring_flicker_ps
     - 0.0393
     - 0.0358
     - 0.0304
   * - vr_bias_ps
     - 0.3077
     - 0.1948
     - 0.3540
   * - vr_bands_ps
     - 0.3095
     - 0.2529
     - 0.3090
   * - vr_vi2i_ps
     - 0.1969
     - 0.1492
     - 0.2122
   * - vr_pumps_ps
     - 0.0001
     - 0.0005
     - 0.0001
   * - cp_prop_ps
     - 0.0349
     - 0.0347
     - 0.0361
   * - cp_int_ps
     - 0.0958
     - 0.0696
     - 0.1234
   * - detector_dividers_ps
     - 0.0639
     - 0.0675
     - 0.0689
   * - reference_ps
     - 0.0958
     - 0.1013
     - 0.1033
   * - output_buffer_ps
     - 0.0231
     - 0.0231
     - 0.0231
   * - bw_mhz
     - 7.4706
     - 8.4351
     - 8.6376
   * - peaking_db
     - 0.8676
     - 0.4913
     - 1.2477
   * - gamma_rms
     - 0.8194
     - 0.5978
     - 1.0087
   * - gamma_dc
     - 0.4831
     - 0.3389
     - 0.5964
   * - gamma_node_spread_pct
     - 1.965
     - one node
     - one node
   * - isf_linearity_pct (row 10 %)
     - 7.25
     - 5.75
     - 8.19
   * - vr_noise_1mhz_na (row 0.1 nA/sqrt(Hz))
     - 0.04839
     - 0.03658
     - 0.07049
   * - vr_noise_10mhz_na (row 0.1 nA/sqrt(Hz))
     - 0.01962
     - 0.01920
     - 0.02098
   * - bias_start_ns (row 128 ns)
     - 67.76
     - 109.99
     - 41.25
   * - band
     - 10
     - 13
     - 8
   * - trim
     - 3
     - 7
     - 3
   * - cpu_s
     - 195.0
     - 135.7
     - 149.2

With the quiet bias the ring leads the budget at every corner, almost all of it white
noise through Gamma's rms, at 0.63 to 0.70 ps against its 1.5 ps share. Every other group
is inside its share. Before the quiet bias (the bias of commit 1f2f92b, gate filter at
4 MHz) the bench at tt printed 0.54 nA/sqrt(Hz) at 1 MHz into ``vr`` and 5.45 ps of
``rj_ps``, 5.39 ps of it from ``bias``. If the ring's term has to fall, its current can
rise within the power row, which leaves some 16 mW of room.

Gamma's DC term is 0.34 to 0.60 against an rms of 0.60 to 1.01, about 0.58 of it at
every corner (the positive lobe around the rising edge is about three times the negative
one). The ring's flicker corner is near 10 kHz, so its flicker share is 0.03 to 0.04 ps
of the ring's 1.5 ps. Sizing the stages for edge symmetry would not move ``rj_ps`` by a
measurable amount at these noise parameters, and they were not resized.

The phase noise by source below is the ff corner's, where ``rj_ps`` is largest.

.. image:: plots/phase_noise.png

One instance took 136 to 195 CPU seconds (``cpu_s``) in that run, most of it the kick
transients (about 0.27 s a ring cycle), against the fifth of a loop instance (a loop
instance took 33 CPU minutes of ngspice in the same run) that the bench may take.

Check against a transient
-------------------------

``make jitter-check`` runs the free-running ring of the tt run for 600 cycles with a
seeded ``trrandom`` current on each node. Each current carries the node's white noise
averaged over the cycle, at 100 times its power so that the spread stands well above
the simulator's own, and a run without the currents gives that own spread, which is
taken off. The estimate takes the same stationary noise through the measured ISF.

Run on the tt folder of the clean-clone sign-off run of commit 7ff6bad (24 December
2026), ``make jitter-check`` printed 83.5 fs of period jitter over 599 periods (the run
without the currents 5.0 fs), against 93.3 fs from the estimate, so the estimate reads
12 % high. With 599 periods the transient's figure carries about 3 % of statistical
spread.

The check covers the white noise of the ring through Gamma, which is the ring's whole
term here. It does not check the cyclostationary weighting, the flicker term or the
loop's shaping. A check with the loop closed was not run.
