# Loop model

`bident-model` simulates the loop one event at a time around the Verilated logic
(`rtl/bident_ctrl.sv`). Between events nothing switches, so the ring's phase is
integrated in closed form: `f = F(band, vi) + KI(band, vi) * x`, where `F` is the
fitted tuning table, `x` is the proportional pump current filtered by the supply
pole `tauR`, and `vi` ramps at `+-Ii/CI` while a pump is on. The events are:

- rising and falling reference edges (250 MHz, with an optional phase step, phase
  modulation or frequency change),
- the divider's terminal count, found by Newton steps on the ring's phase, and the
  `fb` edge one divider delay later,
- the detector clearing `up` and `dn` together one reset overlap after the later of
  the two.

Each time the detector has seen both edges, the pumps' measured net charge at
coincident edges is added once: to `CI` for the integral pump, and to `x` through
the supply pole for the proportional pump. That charge holds the detector's up and
dn width difference as well, so the widths themselves are kept equal. The loop
therefore settles where the integral pump's net is zero, with `fb` relative to `ref`
at `-Q/Ii` (a positive charge into `vi` leaves `fb` early).

The ring phase is kept as whole cycles plus a fraction, so a 10 us run keeps
attosecond resolution. `hold` holds the detector in reset, stops both pumps and lets
`vi` relax to `vlow`, and `vi` stops at the integral pump's rails. The pumps follow
`itrk(band, vi)` times their ratio at the trim, interpolated in `itrk`. A new `m`
takes effect at the divider's next terminal count, as `divm` loads it there.

The logic sees the model as the pins of the logic contract. On a rising ref edge the
detector takes the edge first, then the logic is clocked with `vi_lo` and `vi_hi`
from the comparators' previous sample, and its new band, trim, m and hold apply at
once. Its Gray counter is clocked on every `fb` edge, and the falling ref edge
clocks the synchroniser. Register writes are queued by time and put on the bus for
the first rising edge at or after it, one a cycle.

The same parameters give the loop equation of the architecture,
`L(s) = (KI*Ip/N)(1/s)(1 + wz/s)/(1 + s*tauR)` with `wz = gvi*Ii/(CI*Ip)` and
`gvi = (dF/dvi)/KI`, and its closed-loop response is printed beside the model's.
The equation is written once, as `LoopTerms` in `src/loop_equation.hpp`, which
`bident-model` and `bident-isf jitter` share.

## Parameter file

`benches/model_fit.py` writes it at the bench's corner. It is plain text: `name = value`,
arrays as space-separated numbers, `#` comments, and a first line (a comment) that
says what made it. A missing file or key, an array shorter than it must be, a key
given twice or a value that is not a number stops the reader with the file and line.

| Key | Unit | Meaning | Fitted from |
|---|---|---|---|
| fref_hz | Hz | reference | |
| vdd_v | V | corner supply | |
| window_low_v, window_high_v | V | `viwin` thresholds, 0.2 V and vdd - 0.2 V | |
| ci_f | F | `CI` of `pll.sp` times cscale, plus cwire | netlist |
| vi_floor_v, vi_ceiling_v | V | where the integral pump's current halves toward each rail | `cp_int`, trim 3 |
| vlow_v | V | clamp level of `vi` under hold | `bias` operating point |
| hold_tau_s | s | release of `vi` toward `vlow` under hold | `cp_int` and `CI` transient |
| overlap_s | s | `dn` width at coincident edges | `pfd` loaded by both pumps |
| net_charge_vi_v | V | `vi` points of the integral pump's net charge, one or three | |
| int_net_charge_c | C | net charge into `vi` per reference cycle at coincident edges, over those points | `pfd` with both pumps, trim 3, the middle `itrk` |
| prop_net_charge_c | C | the same into `vr` | the same |
| divider_delay_s | s | ring clock to `fb` | `restore`, `div2`, `divm` at 2 GHz |
| vi_grid_v | V | at least six points, here the window's ends, three inside and one 80 mV beyond each end | |
| freq_hz.BB | Hz | open-loop ring frequency of band BB over the grid | tuning table |
| ki_hz_per_a.BB | Hz/A | `(dF/dvi) / gvi`, `gvi` the sources' dI/dvi at fixed `vr` | DC run of `bands`, `vi2i` |
| tau_r_s.BB | s | `Cvr * (dvr/dvi) / gvi`, the `vr` node's pole | the same |
| itrk_a.BB | A | tracking current into both pump mirrors | the same |
| pump_itrk_a | A | `itrk` points of the pump ratios | |
| ip_ratio.T, ii_ratio.T | | `Ip/itrk` and `Ii/itrk` at trim T over `pump_itrk_a` | `cp_prop`, `cp_int` |

The net charges come from the detector driven by coincident `ref` and `fb` at
250 MHz with `vi` and `vr` held, at `vi` of 0.2 V, mid supply and vdd - 0.2 V. They
are read over two windows of 5 cycles after 25 cycles (100 ns), while `cp_int`'s
replica amplifier settles. When the windows differ by more than 1 aC or 1 %, that
point runs again with three times the wait, twice at most, and then the fit stops.
The first wait is the `net_wait` argument of the fit. The integral pump's
charge keeps all three points when they spread by more than 1 aC, and one value
otherwise. Both charges are held at their fitted values at every band and trim.

Outside the grid the tables are extrapolated from their end segments (the frequency
never below a tenth of its first point), and `KI`, `tauR` and `itrk` are held at
their end values.

## Using the model in a logic-bench case

The header `src/loop_model.hpp` holds `LoopModel`, and `src/model_measure.hpp` the
figures. A case links `bident_model`. For example:

```cpp
bident::Params params = bident::Params::read("tests/cases/model_ss.params");
params.scale_tuning(0.9);                          // a slower ring than fitted
bident::LoopModel model(params);
model.attach_logic(bident::make_verilated_logic());
model.cold_start();                                // vi at 0, rst_n low for 4 cycles
model.write_register(40e-9, 0x00, 3);              // CTRL: m = 3, restarts the sequence
model.phase_step(6e-6, 100e-12);                   // ref 100 ps early from 6 us on
model.frequency_change(8e-6, 251e6);
model.run_until(12e-6);
bool ok = model.locked() && !model.cal_fail() && model.codes().band == 7;
int status = model.read_register(0x03);
```

`preset(codes, vi)` with `align_fb(time)` starts the loop from preset codes with no
logic acting. `ref_samples()`, `ref_edges()` and `fb_edges()` hold the record of the
run, and `lock_trace` with `lock_time` turn it into the lock figures. Other edits of
a parameter set are `scale_proportional` and `scale_integral`, or any public field.

## Commands

| Command | Prints |
|---|---|
| `bench --params P [--trims 'T0 ... T15']` | the model bench's figures below, with the logic's reset trims or, to try a table, the one given (written into `TRIM[b]` after reset) |
| `agree --params P --band B --trim T --m M --vi V0 --step-ps S --series FILE` | `agreement_pct` and its parts |
| `preset --params P --freq HZ` | the band whose window holds the frequency nearest its middle, and `vi` |
| `lock --params P --m M [--trace FILE]` | cold-start lock time of one channel, with the trace per ref edge |
| `response --params P --band B --trim T --m M` | model and equation bandwidth and peaking of one case |
| `trims --params P [--check Q]...` | the trim table: per band the trim nearest 8.5 MHz at P whose cases stay within 6 to 12 MHz and 2 dB at every Q that holds a channel in the band |
| `trim --band B` | `trim`, the band's operating trim (its reset value in the logic's trim table) |
| `settle --params P --band B --trim T --m M --vi V [--stop-us US]` | the settled state of the preset loop started at `vi` (below) |

`settle` runs until the mean phase error over 100 edges and the mean `vi` at those
edges move by less than 0.01 ps and 10 uV from one microsecond to the next (at most
`--stop-us`, 100 us by default). It prints:

| Figure | Meaning |
|---|---|
| vi_settled_v | mean `vi` at the ref edges |
| static_offset_ps | mean `t_fb - t_ref`, positive when `fb` lags (as `bident-measure`'s `phase_sign`) |
| static_offset_formula_ps | `-Q/Ii` at the settled `vi` |
| prop_charge_ac | the proportional pump's net charge per cycle there, `Ip` times the offset plus its own coincident-edge charge |
| spur_predicted_dbc | `20 log10(KI Qp / abs(1 + j 2 pi fref tauR))` |
| settle_time_us | run length at which it counted as settled |

The spur follows from the proportional charge `Qp` landing once a cycle. Less its
mean, which the integral path takes over, it moves the ring's phase in a sawtooth of
`2 pi KI Qp` peak to peak, whose component at `fref` has a peak deviation of
`2 KI Qp`. The supply pole attenuates it at `fref`, and the loop does not act at
250 MHz. For example, `tests/cases/model_tt.params` puts 16.3 aC a cycle into `vi`
at mid window. On band 10 at trim 3 (7 GHz) the loop settles with `fb` 1.15 ps early,
`Qp` is -1.35 fC and the spur reads -53.1 dBc. A pump that nets 97 aC (25 nA) left
`fb` 15.1 ps early at 3.5 GHz (band 2, trim 2, a third of band 10's current), and
that channel's cold start did not count as a lock.

## Figures of the model bench

| Figure | Meaning |
|---|---|
| lock_time_us | worst channel (m = 0 to 7) and start phase of a cold start, counted from the assertion of `rst_n` |
| lock_worst_m, lock_worst_delay_ns | the channel and the start delay of that worst lock |
| lock_phases | start phases a channel: the reference held back by 0 to 8 ns in equal steps at 51 ns, while `hold` is high |
| bw_min_mhz, bw_max_mhz | closed-loop -3 dB point over every channel in every band whose window holds it, trims from the logic's reset table |
| peaking_db | largest peak of the same responses |
| bw_formula_min_mhz, bw_formula_max_mhz | the same cases from the loop equation |
| bw_formula_diff_pct | largest `abs(equation - model) / model` over the cases |
| static_offset_model_ps | the cold-start static phase error of largest size over the channels, undelayed start, signed as in `settle` |

A channel counts as locked from the first ref edge after which every edge has its
ring frequency within 100 ppm of `N*fref` and its phase error within 5 ps of the
final value (the mean of the last 20 edges), and only when that final value is under
15 ps, `vi` ends inside its window and `locked` is high. Each run lasts 10 us, and a
channel that does not lock reads as 10 us, so the row fails on it.

The bandwidth comes from phase modulation of the reference: 1 ps at the modulation
frequency, applied once the loop has settled for 3 us, read over whole periods after
2 us more (or three periods). The gain is the ratio of the Fourier components of the
`fb` and ref deviations on the same nominal edges. A log grid of 36 points from 0.3
to 60 MHz is refined by golden-section search around the peak and bisection at the
-3 dB crossing above it.

## Agreement with the transistors

`agree` reads the transistor run's phase error and `vi` at every ref edge (the table
that `bident-measure phase --vi COLUMN` writes). The model starts from the same
codes and from `vi` at the first edge, and its first `fb` edge is aimed (by a few
trial runs) to land on the measured one. `agreement_pct` is the worst of:
the relative difference of the times at which the error first falls to 50 % and to
10 % of the step (interpolated between edges), the largest difference at any edge as
a share of the step, and the difference of `vi`'s movement over the run as a share of
the transistors'. A transistor run that never falls to 10 % or whose `vi` moves less
than 10 uV is an error. Where the model never falls to a share, that part reads
1000 %.

## Fit cost

The tuning table is one transient a band with `vi` stepped through the grid, and
with the net charge runs it is most of the fit. The fits behind `tests/cases` took
838 CPU seconds at tt, 821 at ss and 932 at ff. At tt that is 450 for the tuning
table (with its start runs), 98 for the DC tracking runs, 56 for the pumps, 29 for
compliance, hold, `vlow` and divider, and 206 for the three net charge runs. With a
pump whose replica amplifier still moved after 100 ns, the point at `vi` = 0.2 V ran
again with the longer wait (59 and 149 s). A pump that settles within 30 ns lets
`net_wait` fall to about 10 cycles, some 40 s a point. At ff every band's tuning
transient once stopped on "timestep too small" and passed on the retry at half the
step. The model itself takes about 5 s for the whole bench.

## Model tests

`tests/test_loop_model.cpp` runs on `tests/cases/model_synthetic.params`, a set made
by hand from the plan's loop figures. The known answers are: the open-loop `fb`
period `N/F` at m = 0 and 7; a +100 ps and a -100 ps step moving `vi` up and down; a
1 % reference change landing `vi` where the table gives 1 % more; the equation's
-3 dB point of a first-order loop (the crossover) and of a type-II loop (the
textbook `wn` form); the event-driven loop with the proportional path alone at
1 MHz, and twice the gain giving twice the bandwidth; the search on two known
curves; lock times of decaying errors of either sign, with a late frequency; the
worst channel and the bandwidth extremes in both orders; agreement parts of a 25 %
slower decay and a 20 % larger `vi` move. `peak_frequency_error`, the frequency over
a target averaged over each interval between samples that the logic bench reads per
reference cycle, must read 1 % on a ring 1 % fast, the larger of two bumps (3 and 2 %)
in either order and the smaller when the range stops short of the other, +100 % and
-50 % for twice and half the target, and it must refuse an empty range, lengths that
differ, time running backwards, a count that is not a number and a zero target. 30 % more
proportional gain must take
`agreement_pct` above 20 % (it reads 27 %). With the logic, a cold start must lock,
a ring far too slow must raise `cal_fail` with `hold` high, and a write of m must
relock on the new channel. The CLI tests run the reader and `agree` on missing and
garbled files.

The synthetic set's net charges (6.4 aC into `vi`, 299 aC into `vr`) match `up`
0.5 ps longer than `dn` at band 9, so `settle` on it reads -0.5 ps and its own
`agree` series still holds. The net charge cases are: a file without any of the
three keys, or with charges and points that differ in number, fails to load; one
value holds at every `vi`, three are interpolated and held at their ends; 20 nA into
`CI` settles at `-20 nA Tref / Ii` (-6.25 ps, within 3 %) and -20 nA at +6.25 ps; a
charge that varies with `vi` is taken at the settled `vi`; 10 fC a cycle into `vr`
moves the settled `vi` by `-KI Qp fref / (dF/dvi)` with no offset, and the spur of
1 fC reads -56.65 dBc at `KI` = 1.914 THz/A and `tauR` = 0.53 ns. Doubling the
integral charge, turning its sign or that of the proportional charge fails them.

# Loop measurements

`bident-measure` reads the waveform table that the transistor loop bench writes with
ngspice `wrdata` (`set wr_singlescale` and `set wr_vecnames`, so the first line holds the
column names and the first column is time) and prints the loop figures as `name = number`
lines. It is built with CMake and has no dependency beyond the C++17 standard library.

    make -C model          # builds model/build/bident-measure
    make -C model test     # builds and runs the ctest suite

    model/build/bident-measure loop out.txt --vdd 0.7 --fref 250e6 \
        --ref 'v(ref)' --fb 'v(fb)' --clk 'v(clk)' --supply 'i(vdd_meas)' --window 20

`phase` prints the phase error at every ref edge, and with `--vi COLUMN` also that
column at the edge (`t_ns error_ps vi_v`), which is the input of `bident-model agree`.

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

# Impulse sensitivity and phase noise

`bident-isf` measures the ring's impulse sensitivity function (ISF, Gamma) by
kicking its nodes in ngspice, and combines it with noise spectra into phase noise
after Hajimiri and Lee's linear time-variant theory. Its `jitter` command shapes
measured noise sources by the loop into the jitter budget. It is built with the rest
of the model (`model/build/bident-isf`).

## Kicks

`kick` takes a SPICE fragment with the title line, the includes, the free-running
ring with its loads and the `.ic` lines that start it. It must hold no `.tran`,
`.control` or `.end`, and its include paths must be absolute because every run has
a folder of its own. We first run a reference without kicks, then one deck a node in
which that node gets `--kicks` charge kicks. A kick is a trapezoidal PWL current from
ground into the node, 1 ps wide at the base with quarter-width ramps, and carries
exactly `--charge`. Kick k is placed at phase (k + 0.5)/N of a cycle of the
reference, counted from its rising edge, and the kicks are `--spacing-cycles` (6)
cycles apart after `--settle-cycles` (20) cycles of start-up. Every deck uses
`.options method=trap` and a maximum step of `--period` / `--steps-per-cycle` (200),
and writes the node voltages with `wrdata`.

For example, on a ring deck at tt:

    bident-isf kick --deck ring_tt.sp --nodes p1,p2,p3 --period 1.4e-10 \
        --charge 1e-15 --kicks 32 --workdir runs/isf_tt --out isf_tt.csv --jobs 2

Each folder holds `run.sp`, `run.log`, `wave.txt` and a `.spiceinit` with
`set num_threads=1`, `set ng_nomodcheck`, `set numdgt=15` and the kit's OSDI model
from `$PDK_ROOT` (another with `--osdi FILE`, none with `--no-osdi` for kit-free
decks). A kicked folder also holds `kicks.txt` (the pulse centres) and `detail.csv`
(every figure of every kick). ngspice exits 0 after most failures, so a log line
that reads like an error, "timestep too small", "aborted" or "fatal" fails the run.
The tool also stops when the reference runs more than 10 % faster than `--period`,
because the maximum step would then give fewer steps a cycle than asked for.

`extract` is the reading half of `kick` on its own: two `wrdata` tables, the kicked
node (column `v(NODE)`), the kick centres and the charge. The tests run it on
synthesized waveforms, and `kick` calls the same code.

## Method

Edges are rising crossings of mid-swing of the kicked node (or `--observe NODE`),
with a 10 % hysteresis band, and the swing is taken from three cycles before the
first kick on. Every reference edge is paired with the nearest kicked edge, and the
offset `t_kicked - t_reference` is averaged over the two edges just before a kick
and the two just before the next one (at least two cycles after the kick). The
difference is the kick's permanent edge shift `dt`, and

    dphi = -2 pi dt / T
    Gamma(theta) = dphi * qmax / q,   qmax = C_node * (max - min of the node)

so a kick that advances the edges has a positive Gamma. `theta` is 0 at the rising
mid-swing edge of the reference, taken where the kicked run really is (its earlier
kicks have moved it by the offset). `C_node` is `q / dV`, where `dV` is the jump of
the kicked run against the reference across the pulse, and the median over the kicks
is used. Only `Gamma/qmax = dphi / q` enters the noise, so it does not depend on
`C_node`. A kick whose step exceeds a tenth of the swing is reported on stderr,
because its shift may no longer be linear in the charge.

Note that an ideal harmonic oscillator reads `2 cos(theta)` here and not the
textbook `-sin(theta)`: our `theta` starts at the rising crossing rather than the
positive peak, and our `qmax` uses the peak-to-peak swing rather than the amplitude.

| Figure | Meaning |
|---|---|
| period_s | mean edge spacing of the reference from three cycles before the first kick |
| qmax_c.NODE | `C_node` times the swing (C) |
| gamma_rms.NODE, gamma_dc.NODE | rms and mean of Gamma over the cycle, samples joined by straight lines that wrap at 2 pi |
| kicks.NODE | kicks read |
| c_node_f.NODE | median `q / dV` (F) |
| swing_v.NODE | max - min of the node on the reference (V) |

`ISF.csv` holds `node,theta_rad,gamma,gamma_per_qmax`, one row a kick, sorted by
theta within each node.

## Noise

`noise` reads the ISF and `SPECTRA.csv` (`node,theta_rad,freq_hz,s_a2_per_hz`), the
one-sided noise current into each node at bias points through the cycle. Every
sweep is fitted as `S(f) = Sw + Sf / f` on its relative error. Over 4096 phases we
then take, per node,

    white   = mean((Gamma/qmax)^2 * Sw(theta))
    flicker = mean((Gamma/qmax) * sqrt(Sf(theta)))^2

with `Sw` interpolated as a density and `sqrt(Sf)` as a current. The alpha of the
cyclostationary noise is thereby the spectra's own spread over the phase, and a
single theta in the spectra means stationary noise. The phase PSD summed over the
nodes is

    S_phi(f) = (white / f^2 + flicker / f^3) / (2 pi)^2,   L(f) = S_phi(f) / 2

`PN.csv` holds `freq_hz,l_dbc_hz,white_dbc_hz,flicker_dbc_hz` from `--fmin` (100 kHz)
to `--fmax` (125 MHz) at `--points-per-decade` (20). A part that is zero reads
-300 dBc/Hz. Every spectra node must be in the ISF, and an ISF node without spectra
is left out with a note on stderr.

| Figure | Meaning |
|---|---|
| l_1mhz_dbc, l_10mhz_dbc | L at 1 and 10 MHz |
| white_1mhz_dbc, flicker_1mhz_dbc | the two parts at 1 MHz |
| corner_hz | offset where the flicker part equals the white part |
| jitter_rms_s | `sqrt(integral of S_phi from fmin to fmax) / (2 pi f0)` |
| period_jitter_s | white part only, `sqrt(f^2 L(f) / f0^3)` |
| l_1mhz_dbc.NODE, fit_error.NODE | each node's L at 1 MHz, and its worst relative fit error |

`shift --qmax C --charge C --gamma G --f0 HZ` prints the edge advance of one kick,
`shift_rad = G q / qmax` and `shift_s = shift_rad / (2 pi f0)`. For example, qmax 1 pC,
a 1 fC kick and Gamma 0.5 at 5 GHz give 15.9 fs.

A missing file, a row of the wrong length, a field that is not a number, time that
does not increase, too few edges, kicks too close to settle or a kicked run that
slips by half a cycle stop the tool with a message and exit 1. Usage errors exit 2.

## Jitter budget

`jitter` takes noise sources measured at one operating point, shapes each by the
loop equation and integrates it into rms jitter. The loop is given by its terms:
`--n`, `--ki` (Hz/A), `--ip` and `--ii` (A), `--gvi` (A/V), `--ci` (F) and
`--tau-r` (s). Every term must be positive, except `tauR`, which may be zero.
`bident-model transfer` prints all of them but `gvi` and `CI`. `CI` is `ci_f` of
the parameter file, and `gvi = wz CI Ip / Ii`.

    bident-isf jitter --f0 7e9 --n 28 --ki 1.68449e12 --ip 667.812e-6 --ii 14.4426e-6 \
        --gvi 1.53097e-3 --ci 5.00015e-12 --tau-r 146.242e-12 \
        --sources sources.csv --out budget.csv

These are the terms of band 10, trim 3, m = 7 (7 GHz) in `tests/cases/model_tt.params`,
and the command prints `bw_mhz = 7.47194`, `peaking_db = 0.902708` and
`crossover_mhz = 6.47813` for them, which is what `bident-model response` gives for
the equation there (7.472 MHz, 0.903 dB).

Each source has a kind that says where it enters the loop. With `s = j 2 pi f` and
the loop gain `L(f)`, its one-sided PSD `S` reaches the output phase at f0 as:

| Kind | Source PSD `S` | For example | Output phase PSD (rad^2/Hz) |
|---|---|---|---|
| input | phase at the detector input, rad^2/Hz at fref | reference, detector, dividers | `abs(N L / (1 + L))^2 S` |
| ring | phase of the free-running ring, rad^2/Hz at f0 | ring | `abs(1 / (1 + L))^2 S` |
| vr | current into `vr`, A^2/Hz | bias, legs, `vi2i`, proportional pump | `KI^2 S / (f^2 abs(1 + s tauR)^2) abs(1 / (1 + L))^2` |
| ci | current into `CI`, A^2/Hz | integral pump | the `vr` result times `(gvi / (2 pi f CI))^2` |
| output | phase added after the loop, rad^2/Hz at f0 | output buffer | `S` |

`SOURCES.csv` has the header `source,kind,freq_hz,psd`. The rows of a source come
together and give one kind and two or more points at strictly rising frequencies,
which must reach `--fmin` and `--fmax`. Names are letters, digits and underscores
(`rj`, `total` and `freq_hz` are taken). Between points the PSD is interpolated on
log-log axes. A segment with a zero end is interpolated linearly against log f
instead, so a source that reads zero contributes zero.

We integrate from `--fmin` (100 kHz) to `--fmax` (125 MHz) on a grid of equal steps
in log f, `ceil(decades * points-per-decade)` of them (155 steps at the default 50 a
decade). The trapezoid rule is applied to `f S_out` against `ln f`, which is exact
where `f S_out` is a straight line in `ln f`. For a flat or a `1/f^2` PSD the
variance reads high by `h^2 / 12` with `h = ln(10) / 50`, so the jitter reads
0.009 % high. A source's jitter is `sqrt(integral) / (2 pi f0)`.

| Figure | Meaning |
|---|---|
| rj_ps | rss of every source |
| SOURCE_ps | each source's jitter, in the order of the file |
| bw_mhz | highest frequency where `abs(L / (1 + L))` is at least `1/sqrt(2)` |
| peaking_db | largest `20 log10 abs(L / (1 + L))`, never under 0 because the gain tends to 1 at low frequency |
| crossover_mhz | frequency where `abs(L)` is 1 |

`abs(L)` falls with frequency, so the crossover is found by bisection. A thousandth
of it and a thousand times it bracket the -3 dB point, and a log grid between them
at the same points per decade gives the last point at or above `1/sqrt(2)`, from
which bisection finds the crossing. The peak is refined by golden-section search
around the best grid point.

`BUDGET.csv` holds `freq_hz`, one column a source with its `L(f) = 10 log10(S_out / 2)`
in dBc/Hz, and `total`, on the integration grid. A zero reads -300 dBc/Hz.

A missing file, a garbled or short row, an unknown kind, a source given with two
kinds, rows of a source apart, one point, frequencies that do not rise, a negative
PSD, a source that does not cover the sweep (named in the message) or a loop term
that is not positive stops the tool with exit 1. A missing option or a bad sweep is
a usage error (exit 2).

## ISF tests

`tests/test_isf.cpp` and `tests/test_jitter.cpp` hold the known answers:

| Test | Known answer |
|---|---|
| isf.sinusoid | an ideal harmonic oscillator, each kick adding `q/C` to `v` and the amplitude relaxing back with the new phase kept, read back as `-sin` of the cosine phase within 0.02 rms over 32 kicks (0.002 reached), and `C_node` within 1 % |
| isf.charge_linear | 1x, 2x and 4x of 0.02 fC on the behavioural ring `tests/cases/isf_ring.sp` in ngspice give shifts in ratio 1:2:4 within 5 % (least squares over 8 kicks) |
| isf.shift, cli.isf_shift | 1 pC, 1 fC, Gamma 0.5, 5 GHz give 15.9155 fs |
| isf.bad_inputs, cli.isf_* failures | garbled, short and backward rows, too few edges, kicks too close, garbled spectra and ISF, a deck with a `.tran`, no ngspice |
| isf.noise_white, cli.isf_noise_white | constant Gamma/qmax 5e14 /C and 1e-24 A^2/Hz give `(Gamma/qmax)^2 S / (2 (2 pi f)^2)`, -84.99 dBc/Hz at 1 MHz |
| isf.noise_flicker | the same with a 10 MHz noise corner |
| isf.noise_cyclostationary | `Gamma = g cos(theta)` with white `(1 + cos)` and flicker `(1 + cos)^2` spreads give `g^2 S0 / 2` and `(g / 2)^2 b0` |
| isf.spectrum_fit, isf.cycle_stats | the fit and the cycle averages on exact inputs |
| jitter.input_wide | an `input` source flat at S0 in a loop so wide that H is 1: `N sqrt(S0 (fmax - fmin)) / (2 pi f0)` within 0.05 % |
| jitter.ring_open | a `ring` source `S0/f^2` with `abs(L)` under 1e-5: `sqrt(S0 (1/fmin - 1/fmax)) / (2 pi f0)` |
| jitter.vr_open | a flat `vr` source with the same loop and `tauR` = 0: `KI sqrt(S0 (1/fmin - 1/fmax)) / (2 pi f0)`, and half the gain at the supply pole |
| jitter.bw_first_order | without zero and pole the -3 dB point is the crossover `KI Ip / (2 pi N)` within 1 % |
| jitter.bw_type2 | crossover 6.5 MHz, zero 0.6 MHz: the textbook `wn` form of the -3 dB point, the peak and the crossover |
| jitter.ci_vs_vr | `ci` over `vr` is `(gvi / (2 pi f CI))^2` at 1 MHz |
| jitter.rss | two flat `output` sources pass unchanged, add as powers, and read `10 log10(S/2)` in the table |
| jitter.convergence | every source of a peaking loop within 0.01 % at 50 points a decade against 1000 |
| jitter.interpolation, jitter.bad_inputs | log-log and zero segments, and every input failure above |
| cli.isf_jitter_first_order | `tests/cases/jitter_first_order.csv` in a first-order loop at 6.5 MHz, each source against its `atan` closed form |
| cli.isf_jitter_* failures | garbled row, unknown kind, two kinds, short range, missing file, negative `KI` (exit 1), no `--sources` and a backward sweep (exit 2) |

The behavioural ring has three tanh stages on 10 kOhm and 10 fF and runs at 2.9 GHz
without the PDK, so its six runs take about 3 s. A missing ngspice fails the test.
On the kit ring at tt (`circuits/ring.sp` with `vr` held at 0.3 V and wire loads,
7.17 GHz) 32 kicks of 1 fC on p1 read `C_node` 230 fF, Gamma rms 0.68 and Gamma DC
0.099 on all three nodes, and 2 fC gave shifts 1.98 times larger (the single kicks
within 8 % rms of that line). At 400 steps a cycle Gamma rms read 0.679. Each run of
278 cycles took about 12 CPU seconds.
