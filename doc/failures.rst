Design failures
===============

Each failure met while the first loop was built, with its cause and the fix that was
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

Detector overlap spread
-----------------------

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
