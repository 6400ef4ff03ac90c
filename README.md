# misa-swing

misa-swing is a low-swing on-chip link for 2 mm global buses on IHP SG13G2 at
1.2 V, and the Python tool that sizes it. The link is a diode-connected driver
(`swing_drv`), a 2 mm wire drawn between two VSS shields, and a level-converting
receiver (`swing_rx`), joined in the top cell `swing_link`. Every cell is drawn
from the kit's lv devices with SG13_dev PCells, checked in the kit's DRC and LVS,
extracted by Magic and simulated at the seven corners of the specification.

The present design is the first hand-sized link (doc/first_link.md). It does not
meet the specification yet. Every unmet row, and every part of the specification
not built yet, stands in `signoff/pending`, which CI prints.

## 1. Commands

Two commands do all the set-up on a fresh machine.

| Command     | What it does |
|-------------|--------------|
| `make test` | creates `build/venv` with Python 3.11, installs the package and its dependencies, and runs the tests (pytest) |
| `make pi3check` | extracts the cells with `signoff extract` and holds the pi3 wire model to the drawn wire: total R and C at least the drawn wire's and at most 10 % above, and its step delay within 3 % of a 50-section ladder |
| `make drawncheck` | draws the layouts and holds the drawn wire, between the far edges of the driver's and receiver's pins, to `length_um` and at most `end_um` more at each end |
| `make run`  | the same installs, then builds every netlist, deck and layout from source and runs `signoff run signoff/swing_link.toml` |

`.ci/run` installs the Debian packages it needs, runs `make test`, `make
pi3check` and `make drawncheck`, prints the pending list and runs the sign-off.

The tool's own evaluation is run by hand, outside CI. `misa-swing verify`
(in `build/venv/bin`) runs every bench over the full set of 45 corners on the
design in `design/sizes.toml`, prints the worst case of each row, and writes
`runs/NAME/report.md`. It takes about 6 minutes on 8 cores for the first
link. Every bench deck, in the sign-off, verify and search forms, takes a
20 ps maximum step and solves with KLU. doc/tool.md describes the corner sets,
the batched runner, the solver and the failure rules.

`misa-swing screen` runs the folded Plackett-Burman screen of supply, device
corner, mismatch, temperature and the wire's width, spacing and thickness on
the MJ baseline (`design/mj_hand.toml`, or another design with `--sizes`),
ranks the factors by their effect on the wire delay and the energy per bit,
checks the top factor of each with a direct pair of simulations, and writes
`runs/NAME/report.md`. Run `screen_mj` took 28 decks and 1841 s of CPU.
`misa-swing screen-plot` draws its effects chart. The screen document gives
the ranked lists of the MJ baseline and the DDC.

`misa-swing size` searches the sizes of the link over the driver topologies of
`design/search.toml` with Optuna's TPE sampler and then pymoo's NSGA-II, at the
worst case over the four search corners, and writes `runs/NAME/report.md` with
the Pareto points of each topology and the winner, or the least-violating
point of each topology when no point meets every row. The space also holds a
full-swing reference (`fullswing`, `design/fullswing.toml`), which is never
the winner, and the report gives every topology's energy as a ratio to it. The
winner goes to `runs/NAME/winner.toml`, and to `design/winner.toml` only from
a run over every topology without `--objective`. With `--objective
design/mj_hand.toml` it searches the MJ boost and diode widths for the hand
sizing's own objective. A stopped run resumes where it stopped when the same
command is given again. The sizing document describes the search and its
budget. `python -m misa_swing.branches SIZES --corner tt --name NAME` splits
a link's energy per bit by supply branch (kick, hold and logic of the driver,
and the receiver) and sets the sum against the prbs bench.

The own ground-referenced driver `grd` and the tracking receiver are sized in
`design/grd.toml`, and the kick-and-clamp driver `grd_kick` with the armed
latch receiver, the receiver study's choice, in `design/grd_kick.toml`. None
of them has a layout yet. Their DC level study runs with
`python -m misa_swing.levels` and their receiver thresholds, long-hold
transient and power-up with `python -m misa_swing.rxcheck thresholds`,
`longhold` and `powerup`. The fixed receiver bench, the edge timing of the
whole link and the reset trade sweep run with `python -m misa_swing.rxstudy
bench`, `link` and `sweep`. The armed receiver's bias is held to the
200-device stack it replaced with `python -m misa_swing.bias compare`, which
takes two level study reports and the CPU report of `python -m
misa_swing.bias cpu`, and `python -m misa_swing.bias hand` works its vb out
from the kit's device currents. The own driver's level study document and the
receiver study document give the studies and their results.

## 2. Tools

The following tools must be on the machine. They are not installed by the
project.

| Tool | Use |
|------|-----|
| `signoff` | the project's sign-off: DRC, LVS, Magic extraction and the benches on the extracted cells. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, which is not a sign-off. |
| ngspice 45 | simulation, with the kit's `.spiceinit` beside each deck and `PDK=ihp-sg13g2` |
| KLayout | layout scripts (`klayout -zz -r`), with `KLAYOUT_PATH` at the kit's klayout folder |
| Magic, Netgen | extraction and LVS, run by `signoff` |
| ihp-sg13g2 under `$PDK_ROOT` | models, PCells and Magic extraction rules |

The Python dependencies (jinja2, spicelib, optuna, pymoo, numpy, pyDOE3, scipy, matplotlib, tqdm, pytest) are
all served by PyPI under these names, so no substitute is used.

## 3. Layout of the repository

| Path | Contents |
|------|----------|
| `misa_swing/` | kit metal data, wire model, corner sets, netlist and deck generators, batched runner, bench post-processing, worst-case aggregator, command line |
| `misa_swing/templates/` | Jinja2 templates of the cells and benches |
| `design/` | sizes of the signed-off link, the full search's winner (`sizes.toml`), read by templates and layout scripts, the first link's hand sizes (`first_link.toml`), the MJ baseline's hand sizes (`mj_hand.toml`), the own driver with the tracking receiver (`grd.toml`) and with the armed receiver (`grd_kick.toml`), and the search space (`search.toml`) |
| `cells/` | generated cell netlists |
| `layout/` | KLayout scripts of each cell |
| `benches/` | sign-off decks and the generated pi3 wire model |
| `signoff/` | sign-off configuration, the copied specification, pending list |
| `doc/` | hand sizing, baseline drivers, MJ hand sizing, own driver level study, receiver study, Plackett-Burman screen, sizing search, tool description, design review table |
| `runs/` | reports of quoted tool runs |
| `tests/` | pytest; `tests/cases/` holds inputs written by the project, `tests/faults/` the patches of planted faults |

Generated files say in their first line which command wrote them. The
specification files `signoff/*.limits.toml` are copies of the locked
specification and are never edited.

## 4. Not signed off in this release

The 2:1 converter `sc_conv` has no layout and only stretch rows, so it is not
given to `signoff run`. It is not built yet.
