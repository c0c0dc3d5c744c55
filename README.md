# bident-ring

bident-ring is the general clock generator of an SoC: an integer-N ring PLL on ASAP7
that makes 3.5 to 7.0 GHz in 500 MHz steps from a 250 MHz reference, at 0.7 V
(5 % either way) from -40 to 125 C. It is a pre-layout design on the kit's predictive
models, with every analog block written as a SPICE subcircuit of the kit's FinFETs.

The loop filter is split in two. A proportional pump pushes current straight into the
ring's supply node `vr`, and an integral pump charges `CI`, whose voltage `vi` sets a
PMOS current source (`vi2i`) into the same node. The band legs and `vi2i` put a 1:32
copy of their current into the tracking node `itrk`, which both pumps mirror, so the pump
currents follow the ring current and the loop gain stays put across the 2:1 range.
A 3-bit trim scales both pumps per band. The reference current comes from the
threshold difference of an rvt and an slvt device, so it follows neither the supply nor
the temperature.

The logic (`rtl/`, SystemVerilog, clocked by the reference) holds the loop open while it
searches the band with `vi` parked at `vlow`, applies the band's trim, closes the loop,
and watches the `fb` count and two `vi` window comparators for lock. A C++ event-driven
model of the loop (`model/`) runs the Verilated logic and takes its parameters from
block simulations at each corner.
```
 ref ──►┌─────┐ up/dn ┌─────────┐────────────────────────────────┐
 hold ─►│ pfd │──────►│ cp_prop │◄── itrk, t[2:0]                ▼ vr
 fb ───►└─────┘──────►│ cp_int  │──► vi ─┬─ CI     ┌──────┐   ┌──────┐ p1 ┌─────────┐ ┌────────┐
                      └─────────┘        └────────►│ vi2i │──►│ ring │───►│ restore │►│ outbuf │► clk_out
                 ┌──────┐ ibp, vlow                └──────┘   │ 3 inv│ p2 ├─────────┤ └────────┘
                 │ bias │───────────────►┌───────┐ legs ─────►│      │───►│ restore │► div2 ► divm ► fb
                 └──────┘       b[3:0] ─►│ bands │            └──────┘ p3 ├─────────┤
                                         └───────┘ itrk copies        ───►│ restore │ (balancing load)
                                                                          └─────────┘
 logic (ref domain): sequencer, band search, trim table, lock detect, registers
```

## Results

Every figure below comes from the sign-off run that `.ci/run` made on a clean clone of
commit 6b34feb with an empty HOME, which took 48.8 minutes on 8 cores: `SIGNOFF PASS`
(61 of 61 spec items, all four planted faults caught), unit tests 115 of 115. The
verdict judges the rows and faults configured in `signoff/bident.toml`; what is not
met yet stands in `signoff/pending`. The ring, pump, detector,
divider, leakage, window comparator and loop figures are schematic simulations in ngspice
(no analog layout exists); the lock time and bandwidth figures come from the loop model
fitted in the same run; the jitter figures are estimates of the jitter bench from the
ring's simulated ISF, `.noise` spectra of the schematic with BSIM-CMG's default noise
parameters, and the loop equation (`doc/jitter.rst`); the logic figures come from the
Verilated logic inside the model and from Icarus; the flow figures come from the logic's
routed layout, extracted by OpenRCX. The table was made by `tools/results_table.py` from
that run's `values.csv`. A missed figure is marked.

| Row | Limit | Figures (corner, temperature) | Source |
|---|---|---|---|
| range_low | at most 3.5 GHz | tt -40: 1.757; tt 125: 2.617; ss -40: 1.613; ss 125: 2.242; ff -40: 1.958; ff 125: 3.071 | schematic, ring bench |
| range_high | at least 7.0 GHz | tt -40: 8.9; tt 125: 8.843; ss -40: 7.895; ss 125: 7.703; ff -40: 10.1; ff 125: 10.09 | schematic, ring bench |
| band_overlap | at least 15 % | tt -40: 55.6; tt 125: 41.94; ss -40: 48.23; ss 125: 34.64; ff -40: 60.96; ff 125: 47.64 | schematic, ring bench |
| static_phase_error | at most 15 ps | tt: 5.739; ss: 3.569; ff: 7.149 | schematic, pfdcp bench |
| lock_time | at most 3.0 us | tt: 2.107; ss: 2.658; ff: 1.719 | model, model bench |
| bandwidth_min | at least 6 MHz | tt: 7.877; ss: 6.461; ff: 8.523 | model, model bench |
| bandwidth_max | at most 12 MHz | tt: 9.188; ss: 9.07; ff: 10.48 | model, model bench |
| peaking | at most 2 dB | tt: 1.011; ss: 0.7489; ff: 1.507 | model, model bench |
| jitter | at most 4 ps | tt: 0.8618; ss: 0.7415; ff: 0.8772 | ISF estimate, jitter bench |
| jitter_stretch | at most 3 ps (stretch) | tt: 0.8618; ss: 0.7415; ff: 0.8772 | ISF estimate, jitter bench |
| lock_typical | at most 5 ps | tt: 0.465 | schematic, loop bench |
| lock_corners | at most 5 ps | tt: 0.465; ss: 0.491; ff: 2.731 | schematic, loop bench |
| lock_step | at least 80 ps | tt: 99.5; ss: 99.79; ff: 99.27 | schematic, loop bench |
| ref_spur | at most -35 dBc | tt: -58.58; ss: -49.71; ff: -61.21 | schematic, loop bench |
| power | at most 20 mW | tt: 3.554 | schematic, loop bench |
| model_agreement | at most 20 % | tt: 4.36; ss: 12.01; ff: 8.65 | schematic against model, loop bench |
| logic_bench | at most 0 | tt: 0 | model and logic, logic bench |
| logic_cases | at least 10 | tt: 154 | model and logic, logic bench |
| logic_reset | at most 0 | tt: 0 | model and logic, logic bench |
| logic_routed | at most 0 | tt: 0 | routed layout, flow bench |
| logic_setup | at least 0 ns | tt: 0.4882 | routed layout, flow bench |
| logic_hold | at least 0 ns | tt: 0.0145 | routed layout, flow bench |
| lock_time_start_phases | at most 3.0 us | tt: 2.637 | model and logic, logic bench |
| divider_margin | at least 1.0 | tt -40: 1.4; tt 125: 1.4; ss -40: 1.4; ss 125: 1.4; ff -40: 1.4; ff 125: 1.4 | schematic, ring bench |
| pump_tracking | at most 15 % | tt -40: 5.65; tt 125: 9.39 | schematic, ring bench |
| reset_overlap_min | at least 15 ps | tt: 19.57; ss: 19.74; ff: 19.45 | schematic, pfd bench |
| reset_overlap_max | at most 25 ps | tt: 19.57; ss: 19.74; ff: 19.45 | schematic, pfd bench |
| detector_offset | at most 2 ps | tt: 0.086; ss: 0.106; ff: 0.085 | schematic, pfd bench |
| detector_gain_lead | at least 25 ps | tt: 30.22; ss: 30.77; ff: 29.99 | schematic, pfd bench |
| detector_gain_lead_max | at most 40 ps | tt: 30.22; ss: 30.77; ff: 29.99 | schematic, pfd bench |
| detector_gain_lag | at least 25 ps | tt: 30.11; ss: 30.53; ff: 30 | schematic, pfd bench |
| detector_gain_lag_max | at most 40 ps | tt: 30.11; ss: 30.53; ff: 30 | schematic, pfd bench |
| detector_hold | at least 1 | tt: 1; ss: 1; ff: 1 | schematic, pfd bench |
| prop_pump_match | at most 12 % | tt: 1.135; ss: 6.358; ff: 0.4567 | schematic, cp bench |
| int_pump_match | at most 12 % | tt: 3.477; ss: 7.787; ff: 0.9573 | schematic, cp bench |
| int_pump_hold | at most 0.1 uA | tt: 0.0004327; ss: 0.0009726; ff: 0.0004351 | schematic, cp bench |
| prop_pump_pulse | at most 20 % | tt -40: 6.685; tt 125: 7.412; ss -40: 12.16; ss 125: 13.77; ff -40: 10.54; ff 125: 7.458 | schematic, cp bench |
| int_pump_pulse | at most 12 aC | tt -40: 5.272; tt 125: 9.926; ss -40: 7.215; ss 125: 10.67; ff -40: 5.69; ff 125: 10.97 | schematic, cp bench |
| int_pump_zero | at most 3 ps | tt: 0.387; ss: 0.632; ff: 0.624 | schematic, pfdcp bench |
| int_pump_net_charge | at most 1 ps | tt: 0.235; ss: 0.612; ff: 0.34 | schematic, pfdcp bench |
| restorer_duty | at most 5 % | tt: 1.229; ss: 1.395; ff: 1.633 | schematic, div bench |
| div2_count | at least 1 | tt: 1; ss: 1; ff: 1 | schematic, div bench |
| divm_count | at least 1 | tt: 1; ss: 1; ff: 1 | schematic, div bench |
| int_pump_leak | at most 1 ps | tt -40: 0.04007; tt 125: 0.1512; ss -40: 0.03983; ss 125: 0.1602; ff -40: 0.04097; ff 125: 0.1748 | schematic, leak bench |
| range_margin_low | at least 5 % | tt -40: 49.8; tt 125: 25.23; ss -40: 53.9; ss 125: 35.94; ff -40: 44.05; ff 125: 12.27 | schematic, ring bench |
| range_margin_high | at least 5 % | tt -40: 27.14; tt 125: 26.33; ss -40: 12.78; ss 125: 10.04; ff -40: 44.25; ff 125: 44.17 | schematic, ring bench |
| band_span | at least 1.0 | tt -40: 1.554; tt 125: 1.194; ss -40: 1.347; ss 125: 1.065; ff -40: 1.737; ff 125: 1.315 | schematic, ring bench |
| supply_sensitivity | at most 3 MHz/mV | tt -40: 0.258; tt 125: 1.059; ss -40: 0.566; ss 125: 2.565; ff -40: 0.777; ff 125: 0.139 | schematic, ring bench |
| bandwidth_equation | at most 15 % | tt: 9.509; ss: 9.595; ff: 10.43 | model, model bench |
| viwin_low_error | at most 25 mV | tt -40: 4.694; tt 125: 4.68; ss -40: 14.69; ss 125: 14.57; ff -40: 12.8; ff 125: 14.55 | schematic, viwin bench |
| viwin_high_error | at most 25 mV | tt -40: 7.305; tt 125: 9.18; ss -40: 17.18; ss 125: 19.05; ff -40: 13.56; ff 125: 15.94 | schematic, viwin bench |
| viwin_low_offset | at most 15 mV | tt -40: 4.749; tt 125: 4.75; ss -40: 4.749; ss 125: 4.625; ff -40: 4.749; ff 125: 4.749 | schematic, viwin bench |
| viwin_high_offset | at most 15 mV | tt -40: 7.124; tt 125: 8.998; ss -40: 7.124; ss 125: 8.998; ff -40: 7.123; ff 125: 8.997 | schematic, viwin bench |
| viwin_vlow_margin | at least 5 mV | tt -40: 37.17; tt 125: 35.42; ss -40: 35.16; ss 125: 33.41; ff -40: 39.31; ff 125: 37.55 | schematic, viwin bench |
| viwin_decision | at most 4000 ps | tt -40: 91.2; tt 125: 112.6; ss -40: 109.3; ss 125: 144.1; ff -40: 74.9; ff 125: 92.7 | schematic, viwin bench |
| settled_drift | at most 0.05 mV | tt: 0.005; ss: 0.017; ff: 0.008 | schematic, loop bench |
| vr_noise_1mhz | at most 0.1 nA/rtHz | tt: 0.04839; ss: 0.03658; ff: 0.07049 | schematic, jitter bench |
| vr_noise_10mhz | at most 0.1 nA/rtHz | tt: 0.01962; ss: 0.0192; ff: 0.02098 | schematic, jitter bench |
| vr_sources_jitter | at most 1.5 ps | tt: 0.4789; ss: 0.3519; ff: 0.5157 | ISF estimate, jitter bench |
| jitter_bandwidth | at least 6 MHz and at most 12 MHz | tt: 7.47; ss: 8.452; ff: 8.635 | model, jitter bench |
| bias_start | at most 128 ns | tt: 67.76; ss: 110; ff: 41.25 | schematic, jitter bench |
| isf_linearity | at most 10 % | tt: 7.33; ss: 5.75; ff: 8.2 | schematic, jitter bench |

The transistor loop at 7 GHz ran band 10 at tt, 13 at ss and 8 at ff, each at the trim
that the logic's table gives for its band (3, 7 and 3), from a 100 ps phase step with
`vi` 2 mV below its open-loop point. `vi` moved back at 9.30, 9.38 and 8.76 mV/us
against 9.08, 9.18 and 8.84 mV/us that the integral pump's current predicts about the
run's static error, and the power at tt was 3.55 mW (same run). `ref_spur` and
`settled_drift` are read from a run of 20 reference cycles started from the model's
settled `vi` and phase offset (-0.03, 0.08 and -0.06 ps), which ended at 0.01, 0.72 and -0.09
ps. Beside the spur, the long step run read -56.7, -66.0 and -46.0 dBc, the
model's settled state predicts -60.7, -49.1 and -63.8 dBc, and the `pfdcp` bench
predicts -43.8, -42.8 and -53.1 dBc from the proportional pump's charge at its worst
mismatched offset over both channels. `static_phase_error` is the worst of 16 seeds of
threshold mismatch at three `vi` points, at the 3.5 GHz channel (band 1, 2 and 1) and
the 7.0 GHz channel. Without mismatch the offset at which the integral pump nets no
charge is -0.39, -0.63 and -0.62 ps at 3.5 GHz and -0.22, -0.54 and 0.16 ps at 7 GHz,
where the fitted model gives -0.34, -0.41 and -0.14 ps and -0.03, 0.07 and -0.06 ps.
The plots in `doc/plots` are `tuning.png` (the model's fitted tuning tables, seven `vi`
points a band at tt 25 C, ss 125 C and ff -40 C, from the model bench of the release run
of commit 99c82fd, whose circuits are those of commit 6b34feb), `lock.png` (loop bench at
tt, ss and ff in that run, with the model started from the same state), `bandwidth.png`
(the model on the parameter sets in `tests/cases`, trimmed and at trim 3), `gamma.png` and
`phase_noise.png` (the jitter bench of the release run at tt and at ff, its worst corner,
by `tools/plot_jitter.py`) and `logic_layout.png` (the routed logic of the flow bench
run by `signoff sim signoff/bident.toml flow` on the logic of commit 175e082). The
parameter sets in `tests/cases` were fitted by `signoff sim` runs of the model bench at
tt, ss and ff on the circuits of commit 844f996 (`model/make_params.py --from-run`), and
they carry the window comparators' nominal thresholds, at which the model's comparators
trip.

The rows that are not met yet are listed in `signoff/pending` with their reasons: the
CI time aim and the settled offset at ss (each with three recorded attempts and its
analysis in `doc/open_rows.rst`), one row about the `signoff` command itself, and
`vi_window_ss`: on fits of the present circuits at ss three logic bench cases lock with
`vi` up to 10 mV outside its window, inside the comparators' thresholds (failure notes).
The datasheet (`doc/datasheet.rst`) gives every figure at each corner from the CI run
above, and `doc/crossings.rst` the figures at the specification's crossings.

## Sign-off

The project needs the `signoff` command of this machine, which judges every figure
against the specification's limits (`signoff help`). Its last line is the verdict, and
only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is
on the pending list.

Its configuration is `signoff/bident.toml`, which includes the locked limits
`signoff/bident.limits.toml` and adds our own rows for the block benches and the model.

| Bench | Kind | Corners | Figures |
|---|---|---|---|
| `ring` | command, transistors | tt, ss, ff at -40 and 125 C | range, overlap, band span, supply sensitivity, divider margin, pump tracking |
| `model` | command, fit from block runs, then the model | tt, ss, ff | lock time from the worst of 96 start phases a channel, bandwidth, peaking, and the loop equation's bandwidth |
| `pfdcp` | command, detector and both pumps with threshold mismatch from 16 fixed seeds, each `vi` point in a run of its own, at the 3.5 and 7.0 GHz channels side by side | tt, ss, ff | static phase error at three `vi` points and both channels, nominal zero and net charge at coincident edges, predicted spur |
| `loop` | command, the whole loop on transistors at the band's operating trim, then the model | tt, ss, ff | wander, step, power, agreement with the model, and the spur and `vi` drift of a short run started settled |
| `jitter` | command, the ring's Gamma from 1 fC kicks at the 7 GHz operating point, `.noise` of the ring through the cycle and of every source into `vr`, shaped by the loop equation (`bident-isf jitter`) | tt, ss, ff | random jitter by source (an estimate), noise into `vr` at 1 and 10 MHz, the bias's start time, the kicks' linearity |
| `logic` | command, Verilated logic around the model, and Icarus | none | failures, cases, unknown outputs after reset, lock time from the worst of 96 start phases a channel on each set in `tests/cases` |
| `viwin` | command, the window comparators with threshold mismatch from 16 fixed seeds | tt, ss, ff at -40 and 125 C | both thresholds against the window's edges, offset, margin under `vlow`, decision time |
| `flow` | command, the logic through the stock OpenROAD flow on asap7, timed at the slow and fast corners with a 5 % derate | none | route violations, setup and hold slack |
| `pfd`, `cp`, `div` | ngspice decks | tt, ss, ff | detector loaded by both pumps, pumps (with the 20 ps pulse rows at band 0's and band 15's current), dividers and restorer |
| `leak` | ngspice deck | tt, ss, ff at -40 and 125 C | leakage off `vi` of every device on it (both pumps on the shared `itrk`, the comparators' inputs with their clock low and high, `vi2i`'s gate) |

Nothing analog is drawn on ASAP7, so the layout step doubles every wire load instead:
`make wire-loads` runs the whole sign-off again with `-D wire=2` (0.30 fF on every
local net, against the specified 0.15 fF) and writes `doc/wire_loads.rst`, which lists
every row's figure and margin at both loads. Its last run pairs the clean-clone CI run of
commit cf6c2b1 with a doubled-wire run of the same commit. Every row of the
specification's limits file holds at 0.30 fF, but three of our own rows that hold at
0.15 fF are missed there: `int_pump_pulse` at 125 C (12.51 to 13.41 aC against 12),
`int_pump_net_charge` at ss (1.07 ps against 1) and `isf_linearity` at tt (12.65 %
against 10). The pump's charge at short and coincident pulses most likely moves with
the timing of its switch gates, which the wire load shifts (read from the circuit, not
separated by a run of its own); the fix was not made in this release, and
the failure notes and the datasheet give the figures as the limit of that margin. The
other large moves are the spur at ff (-61.2 to -54.4 dBc, still 19 dB inside the
limit), `model_agreement` at tt and ss (4.4 to 8.3 % and 12.0 to 16.2 %) and
`int_pump_zero` (0.29 to 0.40 ps more); the reset overlap grows by 0.2 to 0.3 ps.
Every netlist writes its wire loads as `{cwire*wirescale}`, and the `[vars]` entry `wire` picks the file that sets
`wirescale` (`signoff/wire_1.spice` or `signoff/wire_2.spice`).

## Running

    make loop        # the 7 GHz lock at tt on transistors, with the model's agreement
    make test        # unit tests, then signoff run on the whole configuration

`make loop` prints the bench's progress as it goes (band, preset, the transistor run
with its expected length, model fit, figures) and ends with status 0 when the loop ran and
locked. It takes about 20 minutes on this machine of 8 cores: 20.2 minutes on a fresh
clone with an empty HOME, and 21.0 minutes for the run of the progress lines below (on
top of commit a3bbbe4, model already built, other runs sharing the machine). Most of it
goes to the step run of the whole loop (202 ns) and the settled run beside it. About once
a minute the target prints how far each ngspice run that has gone on for a minute or more
has got, from the simulated time that ngspice writes into the run's log. Two lines of
that run at tt:

    tt: run loop at 25.2 of 201.9 ns (12 %), 2 min in, about 17 min to go
    tt: run settled at 11.0 of 89.9 ns (12 %), 1 min in, about 8 min to go

The time to go carries the run's own rate so far to its end.

Other targets: `make ring`, `make model-bench` and `make logic` (one bench at tt),
`make params` (the logic bench's parameter sets, a model fit at tt, ss and ff),
`make behavioural` (the behavioural loop deck), `make wire-loads` (the layout step),
`make logic-layout` (the logic through the OpenROAD flow into `build/flow`, and the
layout plot), `make crossings` (each block's shortest bench and the model at the
specification's crossings, and the loop at slow devices, -40 C and 0.665 V, into
`doc/crossings_figures.rst`, which `doc/crossings.rst` includes with the runs' account
and every miss; not part of CI; a deck at a passive crossing runs as a stand-in, since
`signoff sim` sets no passive on a deck), `make jitter-check` (the jitter estimate against a transient of the
free-running ring with seeded noise currents, after a jitter run at tt) and `make plots`.

`tools/setup.sh` (run by every target) installs CMake, a C++ compiler, Python 3,
Verilator and Icarus Verilog where they are missing, and stops when ngspice with OSDI,
the ASAP7 kit under `$PDK_ROOT`, OpenROAD and Yosys with OpenROAD-flow-scripts under
`$FLOW_HOME`, or the `signoff` command is not there. The flow's `make lvs` fails as
installed, so the routed logic has no LVS run. Each command
bench runs its ngspice workers (`BIDENT_WORKERS`) one thread each.

## Simulation cost

signoff runs up to eight bench instances side by side and starts them in the order of
the specification's rows, so the ring bench (six points) and the `pfdcp` bench come
first and the model and loop benches start when the first of them end. Each instance
keeps one ngspice worker (`BIDENT_WORKERS`, default 1; the make targets give a single
bench 4), except that `pfdcp` runs its two channels side by side and the loop bench runs
its fit beside its transistor run, so the machine carries about ten ngspice runs at the
start. The costs below are the bench times that `.ci/run` printed in the clean-clone run
of commit 6b34feb (CPU minutes are ngspice's, from each run's `cpu_s.txt`). The machine
was faster than the one of the f72f172 run, whose 74.6 minutes and 479 CPU minutes
`ci_time` keeps beside these.

| Bench | Instances | CPU minutes in all | Longest wall (minutes) | Where it goes |
|---|---|---|---|---|
| `loop` | 3 | 89.9 | 23.8 | the step run (202 ns of the whole loop, 1041 CPU seconds at tt), the settled run (438 at tt), the fit beside them (its runs add up to 241 at tt) and the preset |
| `pfdcp` | 3 | 56.6 | 13.1 | 17 detector-and-pump runs (nominal and 16 seeds) at three `vi` points each and the nominal sweep, at two channels, every run at 0.7 of the first pacer periods |
| `ring` | 6 | 47.9 | 12.8 | tuning table at three `vi` points over 16 bands, their start runs, divider counts on the ring's own clock, divider bisection, pump tracking, supply steps |
| `model` | 3 | 37.0 | 18.5 | tuning table at seven `vi` points over 16 bands, the net charge at the two end bands, the block decks and the comparators' thresholds; then 768 cold starts of the model (96 start phases on every channel) |
| `viwin` | 6 | 13.6 | 2.5 | threshold searches for the nominal and 16 seeds, decision times |
| `cp`, `pfd`, `div` | 9, 3, 3 | 24.1, 7.2, 6.1 | 3.9 | decks; `cp` at each corner's own temperature and at -40 and 125 C |
| `jitter` | 3 | 4.3 | 3.5 | kick transients of the ring, `.noise` points; with `bident-isf` each instance took 121 to 178 CPU seconds (`cpu_s`) |
| `leak` | 6 | 3.2 | 0.6 | deck |
| `logic` | 1 | no ngspice | 0.6 | the logic bench's 150 cases on three parameter sets, 2304 of them cold starts from 96 start phases, and the reset test |
| `flow` | 1 | two cores | 7.9 | synthesis to extraction and timing |
| planted faults | 4 | | 8.0 | all after the benches: the logic rebuilt with its bench, the flow again, the `cp` deck and the jitter bench at every corner |

The benches took 39.4 minutes from the first start to the last end, the planted faults
8.0 minutes after them, and `.ci/run` 48.8 minutes, over the 30-minute aim on 8 cores
(`ci_time` in the pending list). The benches' ngspice time adds up to 290 CPU minutes
here, so eight cores need some 36 minutes for them however the runs are placed, and the
largest parts are fixed by the rows that they serve: the step run's 50 cycles (the lock
rows read the last 20 after 30 to settle), the settled run's 20 cycles (`settled_drift`),
16 seeds at three `vi` points and two channels (`static_phase_error`), and a table of
every band at every corner and temperature point (range, overlap and the model's fit).
On the slower machine of this kind commit fe767c8 took 74.5 minutes against 42.3 on a
faster one, a ratio of 1.76; at that ratio this run would take about 86 minutes there,
under the 95 minutes that design review S4 allows with the four faults and the 120
minutes in which a landing must finish. That is an estimate: no run of commit 6b34feb was
made on the slower machine.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one block a file, `pll.sp` on top |
| `benches/` | ngspice decks and the Python scripts that the sign-off runs |
| `rtl/` | the logic, with its own testbench and the reset test in `rtl/tb/` |
| `model/` | the loop model (`bident-model`), the logic bench (`bident-logic-bench`), the waveform measurements (`bident-measure`) and their tests |
| `signoff/` | configuration, the copy of the locked limits, and `pending` |
| `doc/` | datasheet, design review table, failure notes, rows left open, figures at the specification's crossings, wire loads doubled, the logic, the jitter estimate, behavioural loop check, plots |
| `tools/` | set-up, plots, the bench follower of the make targets, bench times |
| `tests/` | self-written test inputs (`cases/`), outside files (`fixtures/`), planted faults (`faults/`) |
