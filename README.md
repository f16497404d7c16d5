# ebpcell

On a fresh machine of this kind (EDA tools on PATH, `PDK_ROOT` holding sky130A), from a clone:

```
make          # sets up .venv (klayout, numpy, pytest) and builds every cell and view into build/
make check    # the full sign-off from a clean build/ (what CI runs)
```

`make` prints one line per cell and step as each finishes (`[3/21] draw dicelat_1`, one per
characterisation deck `[12/240 decks] liberty seqhold_edff_1_tt_025C_1v80`, `[7/21] liberty
tt_025C_1v80 dicelat_1` once a cell's last deck has run), then the seconds each step took and the
characterisation's ngspice CPU seconds (the table by cell, corner and deck kind is `build/cost.md`). `bash .ci/run` (CI) first checks every
program the project runs: it installs the Debian ones a fresh machine lacks (iverilog, make, which)
and stops, naming it, when an EDA tool is missing.

CI must end within 60 minutes on 2 cores (the smallest CI machine). `.ci/run` times its own
phases and ends with `python -m ebpcell.citime`, which prints `CI took N s on C cores`, writes
`reports/ci_time.md` and fails a run over 3600 s unless `unmet_targets.toml` lists the miss
(`ci.time_2_cores`). The committed `reports/ci_time.md` is that of a run of a clean clone on 2 cores
(`CI=true HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`, the shared folder beside it);
`tests/test_ci_time.py` judges its figure on every `make check`. Measured so, on cores 0-1 of this
8-core machine, clean clones, 2026-12-18: 2975 s at eb09737, 3426 s at fcd429b (make setup 17 s,
make check 3409 s, of which the build 1073 s), 3638 s at 1e72f34 (make setup 28 s, make check
3610 s, of which the build 1346 s), 3367 s at 92ef3b8 (make setup 23 s, make check 3344 s, of
which the build 1123 s; 3115 tests passed), 3201 s at a53aee0 (make setup 23 s, make check
3178 s, of which the build 1084 s; 3204 tests passed) and, 2026-12-19, 6449 s at 8828882 (make
setup 35 s, make check 6414 s, of which the build 1979 s; 3268 tests passed). The same code's runs
differ with the load the host puts on the machine: the Liberty step, which none of these commits
changes, took 1696, 1955, 2455, 2021, 1954 and 3554 ngspice CPU-s in them, and with other work on
the machine's other cores a run took 4900 s at a771f04 (the issue that set the limit). The
committed figure is 8828882's, over the limit, so CI is not within 60 minutes on 2 cores on such a
host: `unmet_targets.toml` lists it (`ci.time_2_cores`), and a run over the limit passes only while
it is listed.

ebpcell draws SKY130 device primitives as klayout.db PCells of its own and builds from them a 12-track
standard-cell library for reliability users: hardened latches and flops beside a plain reference, with
error-detecting and timing-monitor flops, signed off in Magic DRC (full style), the kit's KLayout deck,
netgen LVS and ngspice on Magic extractions, and compared with the kit's `sky130_fd_sc_hd` cells.

## What is in the library today

Released (every view, characterised at tt and ss, in the block, signed off by `make check`): inv_1/2/4,
buf_2/4, tiehi, tielo, tap, fill_1/2/4, and the Release-2 latches `dlat_1` (static reference),
`celem2_1` (C-element), `dicelat_1` (DICE), `tpdicelat_1` (TPDICE-based) and `cgclat_1` (clock-gated
C-element latch). `make release2` writes `reports/release2.md` (the latches beside the kit's
`sky130_fd_sc_hd__dlxtp_1`, same benches) from the build.

Every comparison with the kit (`reports/release1.md`, `release2.md`, `release3.md`, the datasheets,
`seu.md`, `variation.md`, `mc.md`) simulates the kit's cells from their Magic extraction with parasitic
C, made from the kit's own GDS (by its `$PDK_ROOT` path, never copied) by the same function as ours:
the build writes them to `build/kit/` (the list of compared kit cells is `src/ebpcell/kit.py`). The
kit's libs.ref spice netlist has devices only (no wiring, no junction areas). On the reports' bench
(tt_025C_1v80, input 0.1 ns 20-80 %, 5 fF on the output, 50 % to 50 %, output rise and fall) it is
faster than the extraction by 5.6-14.8 % on the combinational cells (inv_1, inv_2, inv_4, buf_2,
buf_4) and by 26.8-41.0 % on the latch and flop (dlxtp_1 D->Q, dfxtp_1 CLK->Q); conb_1 has no arc.
These ranges are the table "By kind" of `reports/kit_netlists.md` (`make kit-netlists`, run at
commit 2e59299, 2026-12-20), and `tests/test_kit_netlists.py` holds them to a fresh run; other slews,
loads and corners are not measured. `tests/test_kit_extracted.py` fails if a comparison goes back
to the libs.ref netlist.

The Release-3 error-detecting and timing-monitor cells are released the same way: `edff_1`,
`edff_2` (Razor-style shadow-latch flops, ERR on late data), `tdlat_1` (latch with a transition
detector), `canarydff_1` (canary flop: ERR ahead of a timing failure) and `dicedff_1` (master-slave
flop on DICE storage, ERR on an upset of an interlocked pair). Their Liberty carries CLK->Q,
CLK->ERR (and D->ERR where the window follows the edge) NLDM tables, setup/hold tables, energy and
leakage, and each timing cell's ERR window in its ERR pin (`err_window_start_rise` ...: user
attributes declared with Liberty's `define`, which OpenSTA and Yosys read and pass over). `make release3` writes `reports/release3.md` (beside the kit's `sky130_fd_sc_hd__dfxtp_1`,
same benches, with the measured ERR windows) and one-page datasheets
`reports/datasheets/<cell>.svg` from the build.

Reliability studies (our cells from the Magic extractions with parasitic C in build/, so run `make`
first): `make seu` (Qcrit per storage node, node pairs, the pass mark, damaged copies:
`reports/seu.md`), `make variation` (W/L and Vth deviation study: `reports/variation.md`), `make mc`
(the kit's mismatch Monte Carlo: `reports/mc.md`), and `.venv/bin/ebpcell qcrit CELL [--node NET]
[--state 0|1] [--tau PS (10-1000)] [--cap FC (<= 1000)] [--extracted [--build DIR]]`: from the cell's schematic, or with `--extracted`
from the build's Magic extraction (`build/spice/<cell>.spice`, or that of `--build DIR`; run `make`
first: a build without it is an error, nothing is extracted elsewhere). It prints the netlist it read.

## Unmet targets and releases

What the library has not reached yet is in ONE list, `unmet_targets.toml` (target, limit, the value last
measured, the issue that set it, the test that measures it). Each row's test measures it on every
`make check`: it passes while the row is listed and fails once the target is met (then the row goes); a
test whose target has no row must meet it. `make check` (and so CI) prints the list with this run's
measurements last; `make targets` prints it again. `make release` writes `dist/ebpcell-<version>.tar.gz`
(the committed LEF and Liberty views, the build's Verilog and GDS) and is refused, naming the rows,
while the list holds one.

## What `make` writes

| path | what |
|---|---|
| `build/gds/<cell>.gds`, `build/gds/ebpcell.gds` | layout of each cell, and all of them in one file |
| `build/lef/ebpcell.lef` | LEF: our SITE `ebpcell_12t` (0.46 x 4.08 um) and one MACRO per cell, from the layout |
| `build/spice/<cell>.spice` | Magic extraction with parasitic capacitance |
| `build/kit/<kit cell>.spice` | the compared sky130_fd_sc_hd cells, extracted from the kit's GDS the same way |
| `build/lib/ebpcell__<corner>.lib` | Liberty per corner (tt_025C_1v80, ss_100C_1v60), from ngspice on build/spice |
| `build/cost.md`, `build/cost.json` | every characterisation deck's ngspice CPU seconds (wait4), by cell, corner and deck kind |
| `build/verilog/ebpcell.v` | behavioural Verilog with specify blocks (zero delays: `ebpcell sdf` writes the SDF of a corner) |
| `build/klayout/ebpcell.lyt` | KLayout technology (the kit's layer properties, by path) |

The LEF and Liberty views are committed in `views/` (`make views` refreshes them; the
sign-off requires them equal to the rebuilt ones). The LVS references, in `schematics/`, are SPICE
schematics written directly, not derived from the layout. Short reports regenerated by scripts are in `reports/`.

## Using it

```
.venv/bin/ebpcell pcell fet device=pfet_01v8_hvt w=1.0 l=0.15 nf=3 dummy=1 contacts=max guard=1 -o fet.gds --netlist fet.spice
.venv/bin/ebpcell drc fet.gds            # Magic drc(full) + the kit's KLayout deck; exit 1 on any error
.venv/bin/ebpcell lvs fet.gds fet.spice  # Magic extraction + netgen (W, L and nf compared) + port order; exit 1 on mismatch
.venv/bin/ebpcell cells                  # the library's cells: kind, input/output/supply pins, what each does
.venv/bin/ebpcell build inv_1 buf_2 --out build   # some cells only, with progress; an unknown name exits 2
.venv/bin/ebpcell qcrit dlat_1 --extracted --build build   # Qcrit per storage node of the build's extraction
.venv/bin/ebpcell sdf build/lib/ebpcell__ss_100C_1v60.lib ebpcell__canarydff_1 -o dut.sdf   # the models at a corner
```

The Verilog models (`build/verilog/ebpcell.v`) have zero path delays; one model serves every corner
through an SDF written from that corner's Liberty: `ebpcell sdf LIB CELL -o cell.sdf`, then
`$sdf_annotate("cell.sdf", tb.dut)` in the bench and `iverilog -gspecify` (`PATH=CELL` names an
instance below the annotated scope). It gives every specify path the Liberty's cell_rise/cell_fall at
one input slew and output load (`--slew`, `--load`; default 0.1 ns and 0.005 pF, where the windows
are measured) and each error cell's model its ERR window (`src/ebpcell/char/seqmodels.py`). Without
the SDF the windows are zero: canarydff_1's ERR never rises. Annotate at time 0: the models time
each window end once, from a step 1 ps in. Not modelled: a second D change in one cycle (the models
judge the last), any history of a window but the one the Liberty holds (a canary after a flagged
cycle), Q when D changes inside a setup or hold limit (a violation: the timing checks' notifier sets
Q to X only in a simulator that applies them; Icarus does not), and an output read while it is still
moving (a non_unate arc's Liberty delay is the worse of both input edges, so the model's output
can move later than the cell's). For a placed design, OpenSTA's `write_sdf` gives per-instance
IOPATHs, but not the windows.

`ebpcell COMMAND --help` says what each command does. Bad input (a parameter below its rule, above
its limit or off the 5 nm grid, nan or inf, an unknown device, layer or cell, an output path that is a
folder, a file that is not a layout, a missing tool or PDK) stops with one line naming the parameter,
the value and the limit, exit code 2, and nothing written: every input and output path is checked
first, every file is written to a temporary name and renamed when whole (`pcell` writes the GDS and
`--netlist` both or neither), with the permissions the umask gives. The fet's upper limits are the
kit's model bins (`w_total_max`, `l_max` in the rule table: W x nf <= 1010 um, L <= 20.2 um, as
ngspice bins them); every PCell's extent must fit the layout's 32-bit coordinates. Every numeric
option (`qcrit --tau/--cap`, `sdf --slew/--load`, `drc --show`) refuses nan, inf and a value past
its range in the parser, before the command runs. `qcrit`'s range is what its bench can run: T from
10 to 1000 ps and a cap of at most 1000 fC (the default). Below 10 ps, or above 1000 fC, ngspice
stalls or gives up: runs of 300 s and more, measured, are listed in `src/ebpcell/char/seu.py`. So
the thesis's 0.1-0.3 ps pulses cannot be run here. `drc` and `lvs` refuse a layout cell that holds
no shape, only texts, or a shape on a layer the kit does not list (its `sky130A.lyp`), before any
tool runs. Magic and the KLayout deck would read such a cell as nothing: a box on 999/0 alone came
out DRC "clean". A cell in which Magic finds nothing to extract (a boundary alone) is refused after
Magic's run. `drc`, `lvs` and `qcrit` scratch in a temporary folder that they remove, unless
`--workdir DIR` keeps it; a `--workdir` the run made is removed again when it stops on bad input.
The build scratches under its own folder (`build/work`), and checks its tools and the kit before
it writes.

## Layout of the code

| folder | concern |
|---|---|
| `src/ebpcell/sky130.toml`, `tech.py` | the one rule table: layers, design rules by kit name, template, devices (with the model bins' W/L limits), latch-up tap spacing |
| `src/ebpcell/cli.py`, `files.py`, `build.py` | the `ebpcell` command; output files written whole (temporary name, rename) with the umask's permissions; the build and its progress |
| `src/ebpcell/pcells/` | the five primitives (fet, tap, guard_ring, poly_contact, via_stack): a plain drawing function and a `klayout.db` PCell each, in the `ebpcell` library |
| `src/ebpcell/cells/` | the library: template frame, generator (column placement given in the code over a schematic, grid router) and one module per cell family |
| `src/ebpcell/signoff/` | Magic and KLayout DRC, extraction and netgen LVS runners, test placements, LEF check, originality XOR, damaged copies |
| `src/ebpcell/char/`, `views/` | ngspice characterization, Liberty, LEF, Verilog writers |
| `block/` | Yosys + OpenROAD block that uses every cell; `block/spec.toml` is its timing spec (clock, I/O delays, load, limits, uncertainty, derates and the RC corner of each corner), from which the flow writes each corner's SDC and OpenRCX set-up |
| `schematics/` | the LVS references: SPICE written directly, not derived from the layout |

## Sign-off facts worth knowing

- Magic's default DRC style skips the latch-up and well-tap rules: the sign-off always runs `drc(full)`.
- The kit's KLayout deck `sky130A_mr.drc` checks nothing without its switches, and a rule group
  switched off says nothing (the floating-metal rules m1.x ... m5.x run inside BEOL and log no
  section of their own): the sign-off runs it with `feol=1 beol=1 offgrid=1 floating_met=1`, checks that its log shows
  the FEOL, BEOL and OFFGRID-ANGLES sections ran, and places beside the checked layout one probe per
  group, a shape that only that group reports: an nwell half as wide as nwell.1 (feol), li1 half as
  wide as li.1 (beol), li1 with a vertex 1 nm off the grid (offgrid), a met1 square touching no mcon
  or via (floating_met). A probe left unreported, or reported by another rule, fails the run
  (`src/ebpcell/signoff/drc.py`; `tests/test_drc_groups.py` switches each group off in turn, case
  c-drc-floating-met).
- netgen prints "Circuits match uniquely" even with wrong sizes: a match needs no property errors too.
  The sign-off uses its own netgen set-up for the four MOSFETs (`src/ebpcell/signoff/netgen_setup.tcl`): like the
  kit's, but nf is kept and summed over parallel fingers, so a finger count that differs fails.
- netgen pairs pins by name and never looks at their order, but a positional instance of a
  reference (`X1 a x ... ebpcell__buf_2`) connects by it. So a layout declares its port order: each
  port's pin text carries GDS property 1 (`port_attribute` in the rule table) = its position, 1
  first. The library's cells declare inputs, outputs, then VGND VNB VPB VPWR (the tap: VGND VPWR);
  a labelled fet PCell declares D G S B; a labelled one-pin PCell its one pin. LVS fails a reference
  whose `.subckt` line lists other ports or the same ports in another order, and names them
  (`X, A out of place`). A layout that declares no order (a GDS from elsewhere, a PCell drawn without
  labels) or a garbled declaration fails LVS too, since the order cannot then be checked
  (`tests/test_lvs_port_order.py`, case `c-lvs-portswap`).
- Tap spacing comes from the kit's latch-up rule LU.2/LU.3 (15 um, `sky130A.tech`, full style), recorded in
  the rule table; logic cells carry no taps.
- Placers alternate row orientation, so a cell meets a flipped copy of itself shape for shape. The
  library DRC places every cell between taps, in the abutment array (all cells side by side, rows
  alternately flipped) and in the mirror stacks (`signoff/arrays.py`: every cell right on top of its
  own mirror image and of every other cell, across the shared VPWR and the shared VGND rail), both
  engines. Cell met2 keeps half the met2 spacing (0.07 um) from the cell's top and bottom edges; a
  via pad 0.065 um from the edge, stacked on its mirror image, fails (`tests/test_mirror_stacks.py`).
- Originality (`src/ebpcell/signoff/originality.py`): every cell is compared with every cell of the
  kit's `sky130_fd_sc_hd` GDS (read by its `$PDK_ROOT` path) aligned on its devices, not on its frame
  (no kit cell is 4.08 um tall, so whole cells at a common origin never coincide). The kit cell is
  turned into each of the eight orientations and moved to the offset where its diffusion (diff and
  tap) and poly best coincide with ours: offsets where many vertices coincide or the bounding boxes
  line up, improved by descent on the 5 nm grid (a count of evaluations). A cell is a copy when the
  XOR of its diffusion and of its poly are each at most 0.25 of the two cells' union on that layer; a
  pair with no devices (fill, the kit's conb) is judged on li1. Planted and caught: the case
  c-xor-reframed-kit (the kit inv_1's shapes in our inv_1 frame, moved up 0.68 um), six kit cells put
  into our cells' frames in other orientations, kit cells copied whole, and one layer one grid step
  inside the limit (caught) and one step past it (not), by area added and by area moved
  (`tests/test_originality.py`). `python -m ebpcell.signoff.originality build/gds/ebpcell.gds` prints
  each cell's nearest kit cell; run on the build of a771f04 with the check of d83bcf7 (2026-12-17),
  the nearest of any library cell is buf_2 to `sky130_fd_sc_hd__clkbuf_2` (diffusion 0.540, poly
  0.496 of the union); every other cell scores 0.57 or more, or no kit cell is within the area bound.
  Not found by this check: a kit cell's devices that are only part of a larger cell of ours (the
  share is of the union of both cells), and an alignment that no starting offset descends to (the
  offsets tried are not every offset).
- Every gate has cases one step past its limit on each side that must fail and cases just inside that
  must pass, with the limit and the case in the test id (e.g. the tap distance at 15.005 / 15.000 /
  14.995 um, a LEF pin 5 nm off its shape, netgen's W/L tolerance at 1.01x / 0.99x, a one-error layout
  counted as 1, the SEU pass charge one bisection step over / under a damaged copy's Qcrit, the block's
  setup margin at -1 / +1 ps). Magic measures LU.2/LU.3 from the tap's licon, per axis, to the far edge
  of the diffusion, and equality passes (`tests/test_limits_physical.py`).
- The Liberty is checked by an independent bench (`src/ebpcell/signoff/libcheck.py`: one copy per deck,
  waveforms read back, crossings and integrals in Python, the input edge from the cell's function, never
  from the file's timing_sense): every entry type at every corner built, sampled points; an entry
  scaled 1.11 or 0.89 fails, 1.09 or 0.91 passes; a swapped edge, a wrong sense, a factor of 2 and min
  taken for max are planted and caught (`tests/test_liberty_bench.py`). Besides the tables: each input
  pin's `capacitance` against the mean of its measured rise and fall charge, `cell_leakage_power`
  against the mean of every state simulated, each pin's `max_transition` / `max_capacitance` against
  the greatest index of its tables (to the printed digit), and the header (units, the corner's voltage
  and temperature, `default_max_transition`, defaults at 0, the setup/hold criterion its comment
  states). Every number of every cell group must be
  judged by some check (`area` by the layout's boundary in `tests/test_liberty_views.py`): a number the
  bench has no check for fails, named (case c-liberty-capacitance: every pin's `capacitance` halved
  fails at each pin, at both corners). The header's `default_fanout_load` and `nom_process` are
  compared with nothing: the library sets no max_fanout and has one operating point. Table points are
  sampled (2 per delay/transition/energy table, 1 per pin-energy and constraint table, the same on
  every run): a fault confined to a point not sampled is not caught by the bench.
- The setup/hold criterion, stated: D fails when Q does not end settled at the intended value, or
  its delay is pushed out more than 10 % over its delay with D 3 ns on the safe side (a latch's
  hold: its held Q moves more than 10 % of VDD); an entry passes and 1 ps past it fails. The
  push-out is the kit's `violation_delay_degrade_pct` (10 in every constraint group of
  sky130_fd_sc_hd's Liberty at both corners). The characteriser (`char/seqchar.py`) and the Liberty
  bench (`signoff/libcheck.py`) each hold a copy of their own, every Liberty header states it, and
  the bench fails a header that states another (`criterion_checks`). `tests/test_constraint_criterion.py`
  holds both copies, the headers of `views/` and of the build, and this paragraph to the stated
  values. Planted (case c-constraint-criterion: a push-out of 30 %; and each copy's push-out and
  held-Q move one point off either way): each is named by the comparison; the patched
  characteriser's own searches fail the bench (dlat_1 at tt; the case also edff_1 at ss), and the
  patched bench fails the build's entries. A criterion one point off moves some entries by less than
  the 1 ps resolution (edff_1 setup with D rising: 0.1-1.5 ps at 11 % and 9 %), so whether the bench
  alone fails such a Liberty depends on the table points it samples; the comparison of the copies
  with the statement catches any change.
- A bug planted in the code for a test is a patch under `tests/patches/`, never a switch, mode or
  module of the product: each patch's first line says it is a deliberate test bug and names the test
  that applies it. That test copies `src/` into its scratch folder, applies the patch with GNU `patch`
  (no fuzz: a patch that no longer applies exactly fails its test) and runs its calls against the copy
  in a Python process of its own (`tests/patched.py`). The Liberty bench so catches the
  characteriser's three known defects, each written into a copy of the build's Liberty for one cell by
  the patched copy's own benches (`tests/planted_liberty.py`): the ERR arcs benched with D rising
  alone (edff_1, tt), ERR energies over a 20 ns window with no supply-current settle check (edff_1,
  ss) and leakage at ngspice's default gmin (inv_1, tt). The SEU charge of eq. 4.1 as printed, charge
  sources not zeroed between held states, and a variation alter that misses its device are planted
  the same way. `tests/test_patched.py` checks that every patch is marked, applies, changes only the
  facts it names, and that `src/` and `block/` hold no planted switch.
- The ERR windows (`src/ebpcell/char/errwindow.py`, in the Liberty build): D changes once at an
  offset from the active edge; both ends of the range that raises ERR by bisection to 1 ps on a
  fixed grid, per D edge; an "after" window's end is stated from the closing edge. Like the
  setup/hold searches, a window search first simulates the leaf of the committed view's entry
  (`--hints`) and bisects only where that leaf does not hold the end: the same ends come out
  (`tests/test_seqchar_function.py`). A canary's start depends on what the
  canary holds: after a cycle that flagged (the canary holding D's new value) D must change closer to
  the edge to raise ERR, so the Liberty holds that start too (`err_window_start_after_err_*`). The bench re-measures every
  end 10 ps inside and outside it with a 3 ns high phase, not the characteriser's 5 ns (the limits
  are `err_window_*` pairs in `tests/test_liberty_bench.py`). The models agree with the extracted cells
  on the case c-verilog-err at tt and ss, and on a sweep of every error cell, corner, D edge and window
  end 30 ps inside and outside it; a Liberty copy with one entry moved 60 ps makes the sweep disagree
  (`tests/test_verilog_err.py`); each output's delay in the model is the extraction's within 10 %.
- Characterisation runs one ngspice process per cell, corner and bench (NLDM, clocked arcs, pin
  energy, ERR arcs, setup search, hold search, leakage, function), one transient per table point.
  The clocked-arc, pin-energy and ERR runs that share their set-up edges start from one saved state
  0.1 ns before their first measured edge, and a flop's setup/hold probes from its state after the
  capture pulse (4.4 ns): the `.ic` of every node of a copy of the circuit (`Session.states`).
  A setup/hold entry is the passing end of a leaf of a fixed bisection; the search
  (`src/ebpcell/char/leafsearch.py`) probes the leaf of a hint first (the committed view's entry,
  `ebpcell build --hints DIR`, default `views/`; else the neighbouring table point's result), then
  gallops and narrows, and ends with both ends of the leaf simulated (and the narrow bracket's
  ends, where it chose that bracket): 3 to 5 transients a point where the bisection took 14. A hint
  decides only where a search looks: moved by several leaves either way, or absent, the same
  entries come out (`tests/test_constraint_search.py`). Where pass and fail are not monotone in the
  offset (tpdicelat_1's setup with D falling passes again closer to the edge), the entry lies
  above the highest failing offset simulated, and the Liberty and the build's log say so beside it.
- The accuracy spec (`src/ebpcell/char/accuracy.py`): on a fixed sample of every deck kind, the
  Liberty's entries against the same benches at reltol 1e-6 with Gear integration: delays and
  transitions within 0.5 %, energies within 0.2 % of the supply's energy plus 5 aJ, constraints
  within one 0.5 ps leaf (`tests/test_char_accuracy.py`, on every `make check`).
- What the characterisation costs: `build/cost.md` (every deck's ngspice CPU seconds, by cell,
  corner and kind); two builds compared by kind: `python -m ebpcell.costs A/cost.json B/cost.json`.
  The before/after table of issue 25 is in `reports/signoff.md`.
- Characterisation conventions the bench holds it to: a non_unate table holds the worse of both input
  edges per output edge; an energy window must end settled (output at its rail, supply current steady),
  else it is extended, else an error; leakage is simulated with gmin 1e-18 S (ngspice's default 1e-12 S
  puts ~1.8 pA across every junction, most of a cell's leakage); every latch leakage state is written
  through a GATE edge; a setup/hold point passes only with Q settled at its rail.
- Every table figure of `reports/release*.md`, `seu.md`, `variation.md` and `mc.md` is regenerated from
  the build by `tests/test_reports.py` and compared within the resolution each report states.
  Regenerate them with `make release1 release2 release3 seu variation mc` after `make` (they read
  `build/`; `make release2 BUILD=other` reads another build folder and writes its decks under it).
- No result depends on the machine's load: the cell generator's search and every other budget is a
  count; a tool's only time limit is a hang guard that reports "hang". Each pytest-xdist worker
  scratches in its own folder; what all workers read is built by `make` first.
- No tracked file says that a person did what the project does: the LVS references are SPICE written
  directly, not derived from the layout, and each cell's column placement is given in the code.
  `tests/test_wording.py` reads every tracked text file and fails on a phrase that credits a hand
  (the words it looks for are in its `PERSON_DID`), each kind planted alone in a scratch repository.
