# Loop measurements

`bident-measure` reads the waveform table that the transistor loop bench writes with
ngspice `wrdata` (`set wr_singlescale` and `set wr_vecnames`, so the first line holds the
column names and the first column is time) and prints the loop figures as `name = number`
lines. It is built with CMake and has no dependency beyond the C++17 standard library.

    make -C model          # builds model/build/bident-measure
    make -C model test     # builds and runs the ctest suite

    model/build/bident-measure loop out.txt --vdd 0.7 --fref 250e6 \
        --ref 'v(ref)' --fb 'v(fb)' --clk 'v(clk)' --supply 'i(vdd_meas)' --window 20

`--vdd` and `--fref` are required. The column options default to the names above and the
window to 20 reference cycles.

## Method

Edges are rising crossings of vdd/2, interpolated linearly between samples. A signal must
drop below 0.45 vdd before it can fire again and must rise above 0.55 vdd to fire, so
ringing near the threshold gives one edge (at its last crossing of vdd/2). A record that
starts inside that band gives no edge until the signal has been low.

For every ref edge we take the nearest fb edge and, when it lies within half a reference
period, the phase error e = t_fb - t_ref (positive when fb lags). The window is the last
`window` reference cycles, ending at the last ref edge that has an fb edge. Every ref edge
inside the window must have one, so a cycle slip in the window is an error rather than a
figure.

The spur comes from the clk edges inside the window. We fit t_j = t0 + j T by least
squares, take theta_j = 2 pi (t_j - t0 - j T) / T, and read its Fourier component at fref
(and 2 fref) as the peak deviation beta. The sideband is 20 log10(beta / 2). The line fit
absorbs a little of a sine-phase modulation, which reads low by up to 24 / (2 pi k)^2 of
beta for k modulation periods in the window, so keep the window at 10 cycles or more
(error under 0.06 dB, 0.013 dB at the default of 20).

## Figures

| Name | Unit | Meaning |
|---|---|---|
| step_ps | ps | abs(e) at the first ref edge that has an fb edge |
| wander_ps | ps | max(e) - min(e) over the window |
| static_offset_ps | ps | abs(mean e) over the window |
| phase_sign | | sign of mean e, 1 when fb lags on average |
| fout_ghz | GHz | 1 / T from the fit of the clk edges in the window |
| spur_dbc | dBc | sideband at fref |
| spur2_dbc | dBc | sideband at 2 fref |
| power_mw | mW | vdd times the mean of abs(supply current) over the window, trapezoid rule |
| edges_ref, edges_fb, edges_clk | | rising edges found in the whole record |

A clean clock gives beta = 0, which is printed as -246 dBc (beta floored at 1e-12 rad).

## Failures

The tool exits with a message on stderr and prints no figure when the file is missing, a
row has the wrong number of fields or a field that is not a finite number, a named column
is absent, time does not increase strictly, or the record holds too few edges for the
window (fewer than `window` matched reference cycles, a ref edge in the window without fb,
or fewer than three clk edges). Usage errors exit with 2, measurement errors with 1.

## Tests

`tests/test_loop_measure.cpp` builds piecewise-linear waveforms on a non-uniform time
grid with known answers: fb 13 ps late and 13 ps early, a phase error decaying from
+100 ps and from -100 ps, phase modulation at fref and 2 fref (and twice the deviation,
which must read 6 dB higher), a 30 % duty fb whose falling edges would read far from the
true error, ringing inside the hysteresis band, the nearer fb edge on either side,
constant and square supply currents, and malformed input. The `cli.*` tests run the tool
on the small tables in `tests/cases/meas_*`.
