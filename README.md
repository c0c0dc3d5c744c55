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

Every figure below is from a schematic simulation in ngspice (no layout exists).

| Figure | Value | Limit | Run |
|---|---|---|---|
| Lock at 7 GHz, phase wander over the last 20 reference cycles | RESULT_WANDER | 5 ps | `loop` bench, tt, schematic |
| Phase error on the first reference edge | RESULT_STEP | at least 80 ps | `loop` bench, tt, schematic |
| Static phase error in lock | RESULT_STATIC | 15 ps | `loop` bench, tt, schematic |
| Reference spur at 7 GHz | RESULT_SPUR | -35 dBc | `loop` bench, tt, schematic |
| Supply power at 7 GHz | RESULT_POWER | 20 mW | `loop` bench, tt, schematic |
| Tuning range | RESULT_RANGE | 3.5 to 7.0 GHz | `ring` bench, tt at -40 and 125 C, schematic |
| Worst band overlap | RESULT_OVERLAP | at least 15 % | `ring` bench, tt at -40 and 125 C, schematic |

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

RESULT_COST

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one block a file, `pll.sp` on top |
| `benches/` | ngspice decks and the Python scripts that the sign-off runs |
| `model/` | C++ measurement code (`bident-measure`) and its tests |
| `signoff/` | configuration, the copy of the locked limits, and `pending` |
| `doc/` | design review table, failure notes, behavioural loop check, plots |
| `tests/` | self-written test inputs (`cases/`), outside files (`fixtures/`), planted faults (`faults/`) |
