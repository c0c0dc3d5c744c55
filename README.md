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

RESULTS_TABLE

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
| `loop` | command, the whole loop on transistors, then the model | tt, ss, ff | wander, step, spur, power, agreement with the model |
| `logic` | command, Verilated logic around the model, and Icarus | none | failures, cases, unknown outputs after reset |
| `pfd`, `cp`, `div` | ngspice decks | tt, ss, ff (cp also at -40 and 125 C) | detector, pumps, dividers and restorer |

## Running

    make loop        # the 7 GHz lock at tt on transistors, with the model's agreement
    make test        # unit tests, then signoff run on the whole configuration

`make loop` prints the bench's progress as it goes (model fit, preset, the transistor
run with its expected length, figures) and ends with status 0 when the loop ran and
locked. Other targets: `make ring`, `make model-bench` and `make logic` (one bench at
tt), `make params` (the logic bench's parameter sets, a model fit at tt, ss and ff),
`make behavioural` (the behavioural loop deck) and `make plots`.

`tools/setup.sh` (run by every target) installs CMake, a C++ compiler, Python 3,
Verilator and Icarus Verilog where they are missing, and stops when ngspice with OSDI,
the ASAP7 kit under `$PDK_ROOT` or the `signoff` command is not there. Each command
bench runs two ngspice workers (`BIDENT_WORKERS`), one thread each.

## Simulation cost

COST_TEXT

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
