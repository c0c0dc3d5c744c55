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
A 3-bit trim scales both pumps per band.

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
```

## Results

Every figure below is from a schematic simulation in ngspice (no layout exists), in the
sign-off run that `.ci/run` made on commit 011a2d8 on a fresh clone.

| Figure | Value | Limit | Run |
|---|---|---|---|
| Lock at 7 GHz, phase wander over the last 20 reference cycles | 0.15 ps | 5 ps | `loop` bench, tt, schematic |
| Phase error on the first reference edge | 100.0 ps | at least 80 ps | `loop` bench, tt, schematic |
| Static phase error in lock | 1.26 ps (fb leads) | 15 ps | `loop` bench, tt, schematic |
| Reference spur at 7 GHz | -52.5 dBc | -35 dBc | `loop` bench, tt, schematic |
| Supply power at 7 GHz | 2.63 mW | 20 mW | `loop` bench, tt, schematic |
| Tuning range, tt | 1.96 to 9.17 GHz at -40 C, 2.87 to 9.32 GHz at 125 C | 3.5 to 7.0 GHz | `ring` bench, tt, schematic |
| Tuning range, ss and 125 C | 2.34 to 7.83 GHz | 3.5 to 7.0 GHz | `ring` bench, ss, schematic |
| Tuning range, ff and 125 C | 3.54 to 11.0 GHz (misses 3.5 GHz) | 3.5 to 7.0 GHz | `ring` bench, ff, schematic |
| Worst band overlap | 29.2 % (tt), 25.6 % (ss, 125 C), 31.4 % (ff, 125 C) | at least 15 % | `ring` bench, schematic |
| Ip/Isrc spread from band 0 to band 15 | 6.3 % (-40 C), 12.8 % (125 C) | our own 15 % at tt | `ring` bench, tt, schematic |
| Divider margin over 1.3 times the highest ring frequency | at least 1.40 (the highest point tried) | our own 1.0 | `ring` bench, tt, ss and ff at 125 C, tt at -40 C, schematic |
| Reset overlap | 20.3 ps (tt), 22.5 ps (ss), 17.9 ps (ff) | our own 15 to 25 ps | `pfd` bench, schematic |
| Pump up/down mismatch, proportional and integral | worst 6.3 % and 7.4 % (ss) | our own 12 % | `cp` bench, schematic |

At ss and ff and -40 C the ring bench finds no operating point in some bands, so those
two corner runs stop and the range and overlap rows are not measured there. At ff and
125 C band 0 starts 40 MHz above 3.5 GHz, because the bias current rises with
temperature and with the faster resistor corner.

The rows of the specification that are not met yet, and the parts not built yet, are
listed in `signoff/pending` with their reasons. The model, the jitter estimate, the
detector-and-pump mismatch bench, the logic and its flow come in later work.

## Sign-off

The project needs the `signoff` command of this machine, which judges every figure
against the specification's limits (`signoff help`). Its last line is the verdict, and
only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is
on the pending list.

Its configuration is `signoff/bident.toml`, which includes the locked limits
`signoff/bident.limits.toml` and adds our own rows for the block benches.

## Running

Two commands do all the set-up on a fresh machine (they install what is missing and
build the C++ measurement code first):

    make loop      # the 7 GHz lock at tt on transistors, printing its figures
    make test      # unit tests, then signoff run on the whole configuration

`.ci/run` calls `make test`. Other targets: `make ring` (tuning range at tt),
`make behavioural` (the behavioural loop deck) and `make plots`.

The machine must have ngspice with OSDI, the ASAP7 kit under `$PDK_ROOT`, and the
`signoff` command. CMake, a C++17 compiler and Python 3 are installed by the set-up
where missing.

## Simulation cost

The transistor loop deck holds 363 transistors: 349 in `pll.sp` and 14 in the bench's
kit cells (the reference driver, two control drivers and the INVx4 load). In that run it
cost 5.45 CPU seconds for each simulated nanosecond on one core, so its 252 ns took
about 23 minutes, against the plan's 300 transistors and 20 minutes a corner. `divm`
(96 transistors) and `pfd` (86) carry about half of the cost. The loop starts at band 9
with `vi` preset to 0.368 V (7.00003 GHz open loop), and the run settles well inside its
length.

The plots in `doc/plots` come from the same run: `tuning.png` from the ring bench
(`tools/plot_tuning.py`, band figures of `signoff sim signoff/bident.toml ring --corner tt`
on commit eec5431, whose band decks differ from those of 011a2d8 only in the order of
the `.ic` list) and `lock.png` from the loop
bench's waveform (`tools/plot_lock.py`).

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one block a file, `pll.sp` on top |
| `benches/` | ngspice decks and the Python scripts that the sign-off runs |
| `model/` | C++ measurement code (`bident-measure`) and its tests |
| `signoff/` | configuration, the copy of the locked limits, and `pending` |
| `doc/` | design review table, failure notes, behavioural loop check, plots |
| `tests/` | self-written test inputs (`cases/`), outside files (`fixtures/`), planted faults (`faults/`) |
