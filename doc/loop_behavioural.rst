Behavioural loop check
======================

Before the transistor loop is closed, we check the loop equations and the preset
method on behavioural blocks. The deck ``benches/loop_behavioural.sp`` is a plain
ngspice deck in which every block is a model: no transistor of the kit appears in it,
and it never stands in for a transistor run. It represents tt at 7 GHz with N = 28.

What the deck models
--------------------

The reference is a 250 MHz clock. The detector is a tristate pair of XSPICE flip-flops
whose reset passes through an AND gate, so up and down overlap for 20 ps on every
cycle. The pumps are ideal currents driven by the detector: Ip into ``vr`` and Ii into
``CI`` at ``vi``, each positive for up and negative for down.

The ring is a current-controlled oscillator on ``vr``. It conducts
``G*(vr - V0)`` and runs at ``f = KI*(I - I0) + f0``. A decoupling capacitor on ``vr``
sets the supply pole. The current into ``vr`` is the sum of a constant band current,
``gvi*(vi - vi0)`` from the integral path, and the proportional pump.

The ring phase is integrated as its deviation from f0, scaled to picoseconds of ``fb``
time, because the absolute phase of a 7 GHz ring over 1.5 us would bury a 1 ps error in
rounding. ``fb`` is then a sharp square wave built from a sine of that phase, so its
edges follow the ring exactly. The edges carry no noise, so no hysteresis is needed.

Loop numbers
------------

================================  ======================  ==============
Quantity                          Expression              Value
================================  ======================  ==============
Isrc = I0                         preset                  4.0 mA
f0                                preset                  7.0 GHz
KI                                0.6*f0/I0               1.05 THz/A
Ip                                Isrc/4.3                0.930 mA
Ii                                Isrc/200                20 uA
CI                                ideal                   10 pF
gvi                               sets wz = 2*pi*0.6 MHz  1.753 mS
G                                 ring conductance        50 mS
Cvr                               G/(2*pi*300 MHz)        26.5 pF
Crossover ``KI*Ip/N``             in Hz                   5.55 MHz
Damping ``0.5*sqrt(wc/wz)``                               1.52
================================  ======================  ==============

The run starts with ``vr`` and ``vi`` at the values that give exactly 7.0 GHz
(``vr`` = 0.43 V, ``vi`` = 0.35 V) and with ``fb`` lagging ``ref`` by 100 ps.

Running it
----------

Run it from a folder whose ``.spiceinit`` sets ``num_threads=1``::

    ngspice -b benches/loop_behavioural.sp

The transient runs to 1.5 us with a 1 ps maximum step (about 1.5 million points) and
takes about 20 s on one core. The phase error is measured at each of 374 ``ref`` edges
as the delay to the matching ``fb`` edge. Any failed measure, or an error still outside
5 ps at the last edge, prints 1e9 for every figure.

The closed loop is read from the step response itself. The normalised step response
sampled at the ``fb`` edges gives the impulse response, and its transform gives the
sampled closed loop H and the open loop ``L = H/(1 - H)``. The integral zero is taken
from L at 0.4 MHz, where ``L = wc*(s + wz)/s^2`` holds closely.

Results
-------

Figures of the run at tt, from the deck as committed:

=====================  ==========  =====================================================
Figure                 Run         Expected
=====================  ==========  =====================================================
step_ps                98.9        100, less the 1.1 ps that the first up pulse gains
                                   before the first ``fb`` edge arrives
overshoot_ps           7.8         7.2 (continuous-time loop)
settle_ns              272         267 (continuous-time loop), to within 5 ps
wander_ps              0.14        under 5, last 20 cycles
static_error_ps        0.10        0 (``fb`` leads slightly)
vi_final_v             0.350       0.350 (preset was exact)
freq_final_ghz         7.000       7.000
crossover_mhz          5.54        5.55
zero_mhz               0.62        0.60
damping                1.50        1.52
bandwidth_mhz          6.57        6.25 with the supply pole, 6.75 with half a
                                   reference cycle of delay as well
peaking_db             0.69        0.64 (continuous-time loop)
=====================  ==========  =====================================================

The loop equations hold. The crossover agrees within 0.2 % and the damping within 2 %.
The sampled closed-loop -3 dB point is 1.19 times the crossover, between the two
continuous-time estimates. Note that with KI at 0.6 f0/I0 the closed loop sits at
6.6 MHz, below the 7 MHz lower end of the loop's range. The bandwidth scales with KI,
so the value measured on the ring bench decides where it lands.

With an exact preset the step settles in 0.27 us, well inside 1.5 us. The slow pole of
the error response sits at 4.3e6 rad/s (233 ns), which sets the tail. A preset error in
``vi`` adds a frequency step that this pole must remove, so we ran the same deck with
``vi`` preset off by a few millivolts:

=========================  ============  =========  =================
``vi`` preset error        Ring offset   settle_ns  static_error_ps
=========================  ============  =========  =================
0                          0             272        0.10
-5 mV                      -9.2 MHz      428        0.40
-20 mV                     -37 MHz       828        0.60
+20 mV                     +37 MHz       868        0.65
-40 mV                     -74 MHz       988        0.97
=========================  ============  =========  =================

Every case settles within 1.5 us. To keep the settle share of the lock time (1.0 us)
the preset must put the ring within about 1 % of its target, that is ``vi`` within
about 40 mV of its final value at this ``gvi``.
