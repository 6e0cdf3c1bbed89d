# egad

Egad characterises sky130_fd_sc_hd cells from their transistors. It reads the kit's SPICE netlists, works out each cell's function and timing arcs by switch-level evaluation, runs ngspice on the netlists that `signoff extract` writes from the kit's layout with the kit's combined device models, and writes NLDM Liberty per corner. Later stages add libraries aged for ten years by NBTI on the PMOS and by PBTI and hot-carrier injection on the NMOS, and their derates, at the kit's lowest supply (ss_n40C_1v28, 1.28 V) as at the nominal corner.

The default cell list holds eight combinational cells and three flip-flops and latches (dfxtp_1, dfrtp_1 and dlxtp_1). The flip-flops and latches run through function, arcs, stress, extract, hci, shift and Id-Vg, with the stored value and the clock as stress inputs, so they get aged netlists; characterise and the stages after it name them as not yet built and go on with the combinational cells, so the libraries hold the eight combinational cells.

## Set-up and use

On a fresh machine these two commands do all of the set-up:

```
make libs    # the main job: function and arcs reports, characterisation, Liberty under build/lib/
make test    # unit tests, listed misses, the main job, both signoff runs, the pending list
```

Both create `.venv` and install the package into it. The machine must provide ngspice, OpenSTA (`sta`), Yosys, the sky130A kit under `$PDK_ROOT` and the sign-off command `signoff`. The project needs `signoff` for its extraction (`signoff extract`) and for its sign-off: `make libs` has it judge the candidate libraries of every corner, and `make test` runs `signoff run signoff/egad.toml` and `signoff run signoff/egad_aged.toml` on the libraries it has just released. Only `SIGNOFF PASS`, the last line of that run, is signed off. `SIGNOFF OPEN` means that rows stand on `signoff/pending`.

`EGAD_JOBS` sets the number of worker processes, each running one ngspice at a time; the default is every core. `EGAD_BUILD` moves the build folder (default `build/`). Only one egad command runs at a time in one build folder, and a second is refused at once. `egad --help` and `egad COMMAND --help` describe each command and option. While tables run, `egad characterise` shows tables done out of the total on a terminal, and otherwise prints one line per finished cell.

The committed reports under `reports/` come only from runs over the whole default cell list in the default build folder. A command run with `--cells` on part of the list, on another cell list, or with `EGAD_BUILD` set to another folder writes its report under `EGAD_BUILD/reports/` (`build/reports/` by default). Such a run adds to the build and never removes another cell's products: tables are kept per cell, the shift and stress tables are merged per cell, and the candidate library of the cell list is rewritten only from the tables of its own cells. Cells outside the list get a library of their own under `build/candidates/VARIANT/CORNER/cells/`. The stress, HCI, shift and Id-Vg reports of a run on part of the list say which cells the run covered and which cells of the list they leave out, with the reason and the command that adds them.

Every product records what it was made from, and the stage that reads it refuses one made from other inputs than the current ones, naming the file:

| product | records | refused by |
|---|---|---|
| HCI entry of a cell in `build/hci/CORNER.json` | digests of the mission profile, the HCI set and the cell's extracted netlist | `egad shift` |
| aged netlist `build/aged/CORNER/CELL.sp` | in its header: the mechanisms and parameter sets applied, and digests of the mission profile, every parameter set, the extracted netlist and the cell's HCI entry | `egad characterise`, `egad idvg` |
| candidate library | digests of every netlist, the mission profile and the parameter sets | `egad release`, `egad derates`, `egad paths` |
| `build/manifest.json` | the cell list, its cells and its released and held-back corners | `egad derates`, `egad paths` |

A message that names a command to run gives it with the `EGAD_BUILD` and `--cells-file` of the run that printed it.

Before a command does any work, each report it would rewrite gets a line at its top that starts `> **Stale:**`. A run that ends normally rewrites the report without it. A run that is refused, fails or is interrupted leaves the line, which then gives the refusal, so a report never shows the figures of an earlier run as current. `egad paths --design` also empties its work folder `build/paths/NAME/` first. A command line that does not parse (an unknown option, a bad `--jobs` or `--top`) is refused before any report is touched.

Every stage after `arcs` refuses a cell list that holds a cell with a second supply (a `backup_power` pin such as KAPWR, or a second `primary_power` such as VPWRIN or LOWLVPWR), by the rule of the function and arcs stages and with the pin named, before any work. Integrated clock gates (dlclkp and sdlclkp, which the kit's Liberty marks with `clock_gating_integrated_cell`) are refused by name in the same way, by every stage, the function and arcs stages included.

## A cell list of your own

A cell list of your own is a file in the form of `config/cells.toml`, with two optional keys: `grids`, the folder of its grid files (default `config/grids`), and `mission`, its mission profile (default `config/mission.toml`). It runs in a build folder of its own, so the committed defaults are never touched:

```
make libs CELLS=tests/cases/own/cells.toml EGAD_BUILD=build/own
signoff run build/own/signoff/config/egad.toml --out build/own/signoff/user_egad
signoff run build/own/signoff/config/egad_aged.toml --out build/own/signoff/user_egad_aged
```

`make libs CELLS=...` runs `egad --cells-file FILE libs`: every stage up to the derates, whose proof needs sky130_fd_sc_hd__a21oi_1 in the list. The path design times the project's own list only; a design of yours runs on any list with `egad paths --design FILE --top NAME` (below). Grids for new cells come from `egad --cells-file FILE refine`, which extracts the cells it needs and merges their grids into the list's grid folder; `characterise` names every cell and corner without a grid in one message. `egad hci` extracts the calibration cell of the HCI set into the list's build folder when the list does not hold it. An `egad extract` on part of a list merges its cells into the list's extract report, which keeps every row whose netlist is still in the build folder, the calibration cell's among them. `egad release` writes the signoff configurations of the list into `EGAD_BUILD/signoff/config/`, made from the committed ones with the list's cells, corners and paths (named `user_*`, without the planted faults and the committed samples, and without a held-back corner). The build folder must lie inside the project, because signoff records only the inputs it finds there; `egad libs` and `egad release` refuse one outside it before the first stage. `tests/cases/own/` holds such a list of two cells at one corner, aged by all three mechanisms without the HCI calibration cell in the list, which `tests/test_own_list.py` takes through both release configurations to `SIGNOFF PASS` and through `egad paths --design` on `bias_enable.v`, a design that instantiates its two cells directly.

A design of yours that instantiates only cells of the list maps onto any list, because Yosys then leaves nothing for ABC. A design with logic of its own (an `assign` or an `always` block) needs ABC, and ABC maps onto a list only when it holds an inverter, a buffer and a two-input AND, NAND, OR or NOR cell (an inverted input, as in nand2b, will do). This was found by experiment with the Yosys and ABC on this machine. Where the list lacks one of them, `egad paths --design` names what it lacks before ABC runs. The design must use plain Verilog names, since an escaped identifier (`\a/b`) cannot reach OpenSTA's Tcl, and `--top` must be a plain identifier. A combinational loop is refused with its cells and nets. An output wired straight to an input, a constant output and an input on no timed path are left out of the study and named in the report.

## Layout

| path | what |
|---|---|
| `egad/` | the package: `cli` (the one entry point) and `flow` (cell lists, corners, grid files), and one subpackage per concern below |
| `egad/kit/` | the kit netlist (`netlist`), Liberty and LEF (`library`) readers, and the extraction with its device map (`extract`) |
| `egad/logic/` | switch level with state, function, recognised ff and latch models, the kit coverage check, arcs |
| `egad/ageing/` | mission profile, stress map, BTI shifts, aged netlists, Id-Vg, and the stage runner |
| `egad/spice/` | ngspice session, raw files, measurement and the characterisation runner |
| `egad/timing/` | interpolation, cell models and the Liberty writer, candidates, release, derate tables (`derate_table`) and the derate stage (`derate_stage`), paths, same-path timing, refinement |
| `egad/grammars/` | Lark grammars for the kit SPICE and for Liberty function strings |
| `decks/` | SPICE deck templates |
| `yosys/`, `sta/` | Yosys script and OpenSTA Tcl of the path study (graph-based, same-path, shared constraints) |
| `config/cells.toml` | default cells and corners (the project's own cell list) |
| `config/mission.toml` | mission profile: mechanisms and their parameter sets, lifetime, stress temperature, stress supply per corner, clock and stress edge of HCI, the clock duty of flip-flops and latches (whose clears, presets and scan enables sit at their inactive level unless a profile gives them a probability), input profiles with probabilities and activities |
| `config/nbti/`, `config/pbti/`, `config/hci/` | NBTI and PBTI parameter sets for Eq. (2.1) and the HCI set with its calibration target, each value with its source or stated assumption |
| `config/grids/` | refined index grids per corner, written by `make refine` |
| `signoff/` | `egad.toml` and `egad_aged.toml` (release), `candidates.toml` and `candidates_aged.toml` (every corner, run by `egad release`) and `pending`, the one list of unmet items |
| `tests/` | unit tests; `cases/` written here (the path design and the slow chain in `cases/paths/`), `fixtures/` taken from elsewhere, `faults/` planted bugs, `misses.py` for the listed misses |
| `reports/` | function, arcs, stress, shift and Id-Vg reports, written by the commands below over the default cells |
| `libs/` | small committed Liberty samples |
| `doc/` | method notes, the note on bias temperature instability with both parameter derivations, and the design review table |

## Commands

| command | writes |
|---|---|
| `egad function` | `reports/function.md`; derives each cell's function, or the `ff` or `latch` group of a flip-flop or latch, from its transistors and exits non-zero on any vector that disagrees with the kit |
| `egad function --kit` | `reports/kit_function.md`; the same over every cell of the kit's Liberty with a function or a state group (416 of 428), each agreeing, disagreeing or refused by name, with counts by kind; exits non-zero on any disagreement |
| `egad arcs` | `reports/arcs.md`, with the sequential arcs of the flip-flops and latches compared with the kit's timing groups; exits non-zero on any difference |
| `egad stress [--cells ...]` | `reports/stress.md` and `build/stress/alpha.json`: stressed PMOS (NBTI) and NMOS (PBTI) per static vector, or per vector and stored value of a flip-flop or latch with its write sequence, α per device, and the operating-point check at every corner (a transient that writes each sequential state, each step held until the cell settles); exits non-zero on a mismatch |
| `egad shift [--cells ...]` | `reports/shift.md`, `build/shift/CORNER.json` and the aged netlists `build/aged/CORNER/CELL.sp`: ΔVth per device by Eq. (2.1) for each mechanism of the mission profile, summed per device into one offset source |
| `egad hci [--cells ...] [--solve-h]` | `reports/hci.md` and `build/hci/CORNER.json`: HCI age and shift of every NMOS from one transient per input, edge and side state (with the stored value, the state written first and held until the cell settles, for a flip-flop or latch), each run until every NMOS is back at its value after the edge, leaving out the edges whose count is 0 under every profile, with the share of each age from coupling edges (its own gate unchanged), the largest |Vds| of the samples that carry it, and a mark on every device group whose model bin gives no substrate current, after the stored H of the HCI set is checked against its calibration target (`--solve-h` prints the H that meets it); the calibration cell is extracted first where the build lacks it. The clock is judged per cell and corner (a combinational cell's longest window against the period, a flip-flop's or latch's age gathered after its clock phases against 1 % of its age), and a cell that fails there, or whose transients fail, is refused at that corner by name while every other cell and corner is written; the stage then exits 1 |
| `egad idvg [--cells ...]` | `reports/idvg.md`: Id-Vg sweep of every aged device, PMOS and NMOS, against its summed target; exits non-zero on a miss |
| `egad extract [--cells ...]` | `build/extracted/CELL.spice` by `signoff extract` (C only), the device map, `reports/extract.md` |
| `egad characterise [--corner C] [--cells ...]` | tables per cell under `build/char/`, and the candidate libraries `build/candidates/VARIANT/CORNER/egad.lib` of the cell list, fresh on the extracted netlists and aged on the aged ones; every input of every table is checked before the first table runs |
| `egad release` | runs `signoff/candidates.toml` with `--only reference,arcs` and `signoff/candidates_aged.toml` with `--only arcs`, accepts them only when their failures are exactly the held-back corners' medians, then writes `build/manifest.json`, `build/lib/fresh/CORNER/egad.lib` and `build/lib/aged/CORNER/egad.lib` for the released corners, and `reports/corners.md` |
| `egad paths` | `reports/paths.md`: the path design mapped by Yosys onto every written library and held-back candidate, timed by OpenSTA (worst path to every output, both edges, SDF written and read back), and each path timed again with only its own timing groups (cell copies cut from the library); both figures, and a walk of the written tables, against transistor-level runs (10 %, 20 % graph-based on a path with a stage timed at a merged slew, its graph-based input slew more than 5 % above the same-path one); `reports/paths_slow_chain.md`: the same study of three chains of fanout 1 driven at the top of their cells' input-transition axis |
| `egad paths --design FILE --top NAME` | `EGAD_BUILD/reports/paths_NAME.md`: the same study on a design of yours, mapped onto the written libraries of the cell list (own lists too); a design that places a kit cell outside the list, or maps to a cell outside it (a register), is refused with the cell named, and so are escaped names, a combinational loop and a list that ABC cannot map onto |
| `egad derates` | `reports/derates.md` and `build/derates/CORNER.csv`: aged minus fresh per point and the ratio where it means something, per timing group and edge, the per-mechanism study of a21oi_1 (each mechanism alone against all of them) and the derate proof of a21oi_1 against direct ngspice runs |
| `egad refine [--corner C] [--cells ...]` | the cells' grids merged into `config/grids/CORNER.toml` (or the list's own grid folder) on the extracted netlists, extracting the cells the build lacks; every other entry is kept (run by `make refine`, not by CI) |
| `egad libs` | function, the kit coverage check, arcs, stress, extract, hci (where the mission lists it), shift, Id-Vg, characterise, release, derates and paths for the default cells and both corners (paths only for the project's own list) |
| `make sample` | `libs/egad_fresh_tt_025C_1v80.lib` and `libs/egad_aged_tt_025C_1v80.lib`, copies of the released tt libraries; signoff's rebuilt checks compare them with the build |
