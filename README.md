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
commit 8e0646f (18.5 minutes on 8 cores). The ring, pump, detector, divider and loop
figures are schematic simulations in ngspice (no layout exists); the lock time and
bandwidth figures come from the loop model fitted in the same run; the logic figures
come from the Verilated logic inside the model and from Icarus. The table was made by
`tools/results_table.py` from that run's `values.csv`. A missed figure is marked.

| Row | Limit | Figures (corner, temperature) | Source |
|---|---|---|---|
| range_low | at most 3.5 GHz | tt -40: 1.763; tt 125: 2.631; ss -40: 1.62; ss 125: 2.266; ff -40: 1.963; ff 125: 3.082 | schematic, ring bench |
| range_high | at least 7.0 GHz | tt -40: 8.909; tt 125: 8.861; ss -40: 7.905; ss 125: 7.723; ff -40: 10.1; ff 125: 10.11 | schematic, ring bench |
| band_overlap | at least 15 % | tt -40: 55.53; tt 125: 41.54; ss -40: 48.16; ss 125: 33.22; ff -40: 60.98; ff 125: 47.43 | schematic, ring bench |
| static_phase_error | at most 15 ps | not measured | schematic, pfdcp bench |
| lock_time | at most 3.0 us | tt: 2.12; ss: 2.612; ff: 1.708 | model, model bench |
| bandwidth_min | at least 6 MHz | tt: 7.678; ss: 6.437; ff: 8.772 | model, model bench |
| bandwidth_max | at most 12 MHz | tt: 9.166; ss: 9.03; ff: 10.5 | model, model bench |
| peaking | at most 2 dB | tt: 1.01; ss: 0.7524; ff: 1.538 | model, model bench |
| jitter | at most 4 ps | not measured | ISF estimate, jitter bench |
| jitter_stretch | at most 3 ps (stretch) | not measured | ISF estimate, jitter bench |
| lock_typical | at most 5 ps | tt: 1.565 | schematic, loop bench |
| lock_corners | at most 5 ps | tt: 1.565; ss: 1.197; ff: 1.349 | schematic, loop bench |
| lock_step | at least 80 ps | tt: 99.98; ss: 100; ff: 99.81 | schematic, loop bench |
| ref_spur | at most -35 dBc | tt: -47.4; ss: -50.42; ff: -38.67 | schematic, loop bench |
| power | at most 20 mW | tt: 2.81 | schematic, loop bench |
| model_agreement | at most 20 % | tt: 10.41; ss: 19.99; ff: 11.25 | schematic, loop bench |
| logic_bench | at most 0 | tt: 0 | model and logic, logic bench |
| logic_cases | at least 10 | tt: 57 | model and logic, logic bench |
| logic_reset | at most 0 | tt: 0 | model and logic, logic bench |
| logic_routed | at most 0 | not measured | routed layout, flow bench |
| logic_setup | at least 0 ns | not measured | routed layout, flow bench |
| logic_hold | at least 0 ns | not measured | routed layout, flow bench |
| divider_margin | at least 1.0 | tt -40: 1.4; tt 125: 1.4; ss -40: 1.4; ss 125: 1.4; ff -40: 1.4; ff 125: 1.4 | schematic, ring bench |
| pump_tracking | at most 15 % | tt -40: 5.67; tt 125: 9.5 | schematic, ring bench |
| reset_overlap_min | at least 15 ps | tt: 19.44; ss: 20.58; ff: 18.18 | schematic, pfd bench |
| reset_overlap_max | at most 25 ps | tt: 19.44; ss: 20.58; ff: 18.18 | schematic, pfd bench |
| detector_offset | at most 2 ps | tt: 0; ss: 0.007; ff: 0.004 | schematic, pfd bench |
| detector_gain_lead | at least 25 ps | tt: 33.39; ss: 36.44; ff: 32.19 | schematic, pfd bench |
| detector_gain_lead_max | at most 40 ps | tt: 33.39; ss: 36.44; ff: 32.19 | schematic, pfd bench |
| detector_gain_lag | at least 25 ps | tt: 33.72; ss: 37.26; ff: 32.37 | schematic, pfd bench |
| detector_gain_lag_max | at most 40 ps | tt: 33.72; ss: 37.26; ff: 32.37 | schematic, pfd bench |
| detector_hold | at least 1 | tt: 1; ss: 1; ff: 1 | schematic, pfd bench |
| prop_pump_match | at most 12 % | tt: 1.24; ss: 6.044; ff: 0.8241 | schematic, cp bench |
| int_pump_match | at most 12 % | tt: 3.504; ss: 7.382; ff: 2.224 | schematic, cp bench |
| int_pump_hold | at most 0.1 uA | tt: 0.0004918; ss: 0.001209; ff: 0.0002426 | schematic, cp bench |
| prop_pump_pulse | at most 20 % | tt: 6.733; ss: 10.31; ff: 14.58 | schematic, cp bench |
| restorer_duty | at most 5 % | tt: 1.229; ss: 1.395; ff: 1.633 | schematic, div bench |
| div2_count | at least 1 | tt: 1; ss: 1; ff: 1 | schematic, div bench |
| divm_count | at least 1 | tt: 1; ss: 1; ff: 1 | schematic, div bench |
| int_pump_leak | at most 1 ps | tt -40: 0.03804; tt 125: 0.1751; ss -40: 0.02415; ss 125: 0.105; ff -40: 0.06276; ff 125: 0.2566 | schematic, cp bench |
| range_margin_low | at least 5 % | tt -40: 49.64; tt 125: 24.83; ss -40: 53.71; ss 125: 35.25; ff -40: 43.91; ff 125: 11.95 | schematic, ring bench |
| range_margin_high | at least 5 % | tt -40: 27.27; tt 125: 26.58; ss -40: 12.93; ss 125: 10.32; ff -40: 44.35; ff 125: 44.37 | schematic, ring bench |
| band_span | at least 1.0 | tt -40: 1.553; tt 125: 1.192; ss -40: 1.346; ss 125: 1.06; ff -40: 1.735; ff 125: 1.315 | schematic, ring bench |
| supply_sensitivity | at most 3 MHz/mV | tt -40: 0.287; tt 125: 1.018; ss -40: 0.556; ss 125: 2.577; ff -40: 0.814; ff 125: 0.142 | schematic, ring bench |
| bandwidth_equation | at most 15 % | tt: 9.395; ss: 9.452; ff: 10.43 | model, model bench |

The transistor loop at 7 GHz (band 10 at tt, 13 at ss, 8 at ff, trim 3) started
with a 100 ps phase step and `vi` 2 mV below its open-loop point; `vi` moved back at 0.86,
0.87 and 0.73 times the rate that the integral pump's current predicts about the run's
static error, and the power at tt was 2.81 mW (same run). The plots in
`doc/plots` are `tuning.png` (the model's fitted tuning tables in `tests/cases`, seven `vi` points a band at tt 25 C, ss 125 C and ff -40 C), `lock.png` (loop bench at tt,
ss and ff, with the model started from the same state) and `bandwidth.png` (the model
on the parameter sets in `tests/cases`, trimmed and at trim 3).

The rows that are not met yet, and the parts not built yet, are listed in
`signoff/pending` with their reasons.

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
| `model` | command, fit from block runs, then the model | tt, ss, ff | lock time, bandwidth, peaking, and the loop equation's bandwidth |
| `pfdcp` | command, detector and both pumps with threshold mismatch from 16 fixed seeds, each `vi` point in a run of its own | tt, ss, ff | static phase error at three `vi` points, net charge at coincident edges, predicted spur |
| `loop` | command, the whole loop on transistors at the band's operating trim, then the model | tt, ss, ff | wander, step, power, agreement with the model, and the spur of a short run started settled |
| `logic` | command, Verilated logic around the model, and Icarus | none | failures, cases, unknown outputs after reset |
| `pfd`, `cp`, `div` | ngspice decks | tt, ss, ff (cp also at -40 and 125 C) | detector loaded by both pumps, pumps (with the 20 ps pulse rows), dividers and restorer |

Nothing analog is drawn on ASAP7, so the layout step doubles every wire load instead:
`make wire-loads` runs the whole sign-off again with `-D wire=2` (0.30 fF on every
local net, against the specified 0.15 fF) and writes `doc/wire_loads.rst`, which lists
every row's figure and margin at both loads. Every netlist writes its wire loads as
`{cwire*wirescale}`, and the `[vars]` entry `wire` picks the file that sets
`wirescale` (`signoff/wire_1.spice` or `signoff/wire_2.spice`).

## Running

    make loop        # the 7 GHz lock at tt on transistors, with the model's agreement
    make test        # unit tests, then signoff run on the whole configuration

`make loop` prints the bench's progress as it goes (band, preset, the transistor run
with its expected length, model fit, figures) and ends with status 0 when the loop ran and
locked. Other targets: `make ring`, `make model-bench` and `make logic` (one bench at
tt), `make params` (the logic bench's parameter sets, a model fit at tt, ss and ff),
`make behavioural` (the behavioural loop deck), `make wire-loads` (the layout step) and
`make plots`.

`tools/setup.sh` (run by every target) installs CMake, a C++ compiler, Python 3,
Verilator and Icarus Verilog where they are missing, and stops when ngspice with OSDI,
the ASAP7 kit under `$PDK_ROOT` or the `signoff` command is not there. Each command
bench runs its ngspice workers (`BIDENT_WORKERS`) one thread each.

## Simulation cost

signoff runs up to eight bench instances side by side and starts them in the order of
the specification's rows, so the ring bench (six points) and the model bench come first
and the loop bench starts when the first of them ends. Each instance keeps one ngspice
worker (`BIDENT_WORKERS`, default 1; the make targets give a single bench 4). The
costs that set the length of a sign-off run, in ngspice CPU time:

| Part | Cost | Why |
|---|---|---|
| ring bench, one point | about 5 to 6 CPU minutes | tuning table at three `vi` points, divider counts on the ring's own clock, supply steps, divider bisection, pump tracking |
| model bench, one corner | about 8 to 9 CPU minutes | tuning table at seven `vi` points over 16 bands, then the block decks |
| loop bench, one corner | about 12 to 14 CPU minutes | band choice and one band's table (about 2 minutes), then the transistor run, 202 ns at about 3.2 CPU seconds a nanosecond (5.6 before the start-up fix of the failure notes) |

The tuning decks of the fits leave `divm` off div2's output: the ring does not see it,
and the frequencies and mean `vr` came out the same to five digits in half the time. The
loop bench fits only the band it runs, and runs the rest of its fit (pumps, detector,
hold, dividers) beside the transistor run, which it does not hold up. `.ci/run` prints
each instance's start, wall time and ngspice CPU time after the sign-off.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one block a file, `pll.sp` on top |
| `benches/` | ngspice decks and the Python scripts that the sign-off runs |
| `rtl/` | the logic, with its own testbench and the reset test in `rtl/tb/` |
| `model/` | the loop model (`bident-model`), the logic bench (`bident-logic-bench`), the waveform measurements (`bident-measure`) and their tests |
| `signoff/` | configuration, the copy of the locked limits, and `pending` |
| `doc/` | design review table, failure notes, behavioural loop check, plots |
| `tools/` | set-up, plots, the bench follower of the make targets, bench times |
| `tests/` | self-written test inputs (`cases/`), outside files (`fixtures/`), planted faults (`faults/`) |
