# Records

The longer runs are make targets, outside CI. Each writes its record under `doc/`, and the
record names the commit and command that made it. Rerun `make iin-mc` and `make iin-mechanism`
whenever the input core changes.

| Target | What it runs | Record |
|---|---|---|
| `make trim-sweep` | input current at all 16 trim codes, 1.0 V, typical | `doc/trim_sweep.md` |
| `make iin-tolerance` | the iin bench with its tolerances halved, typical | `doc/iin_tolerance.md` |
| `make inn-trace` | the inputs' DC current device by device, typical | `doc/inn_trace.md` |
| `make blocks` | each block's own bench at the three corners | `doc/blocks.md` |
| `make iin-mc` | the iin_mc bench over 30 mismatch samples, typical | `doc/iin_mc.md` |
| `make iin-mechanism` | the input core alone: what sets the spread, typical | `doc/iin_mechanism.md` |
| `make r9-check` | stability and noise with gb forced (must fail) | `doc/r9_check.txt` |
| `make r1-check` | 1 mV on one gate of the fold, tt; folding-node dips | `doc/r1_check.md` |
| `make trim-ends` | input current at codes 0, 8, 15, 1.0 V, slow, fast | `doc/trim_ends.md` |
| `make crossings` | each leaf block's bench and the short analog benches at the corner crossings | `doc/crossings.md` |
| `make iin-window` | the iin bench's points run to 300 us, three corners: its meters' window | `doc/iin_window.md` |
| `make offset-window` | the offset bench's circuit run to 190 us, six samples: its window | `doc/offset_window.md` |
| `make model-records` | the model at the corners and crossings, against the transistors | `doc/model/` |
| `make offset-mc` | the offset bench over 10 mismatch samples: offset and ripple | `doc/offset_mc.md` |
| `make model-resolution` | the model bench with its tolerances halved: the agreement row's floor | `doc/model/resolution.md` |
| `make seq-flow` | the sequencer through the stock OpenROAD flow, slow and fast | `doc/seq_flow.md` |
| `make least-gain` | the stability loop at gains 1 to 100, three corners: the least stable gain | `doc/least_gain.md` |
| `make closed-window` | the closed bench against a timeline 40 us shorter, typical | `doc/closed_window.md` |
| `make wakeup-window` | the wake-up benches against their stop before the cut, their corners | `doc/wakeup_window.md` |
| `make iin-window-point` | the trim and iin_mc benches' point run to 300 us, nominal and six samples | `doc/iin_window_point.md` |
| `make plots NAME=run` | the datasheet's curves from a finished run of the whole IP (noise swept from that run's decks) | `doc/img/` |
| `make schematic-png` | each leaf's schematic, xschem's own export | `doc/img/sch_*.png` |
| `make redraw-equiv` | each leaf's netlist against the label grids of commit REF, by netgen | `doc/redraw_equiv.md` |
| `make layout-png` | the drawn core's layout from its GDS | `doc/img/front_layout.png` |
