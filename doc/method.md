# Characterisation method

Egad builds each library from the kit's cells and its own ngspice runs. Timing is characterised on the netlists that `signoff extract` writes from the kit's layout (C only), while function, arcs and the stress map work on the kit's schematic netlist. The kit's Liberty of the same corner supplies only the thresholds, the slew derate, the units and each cell's index grids, and the function strings that the function stage compares with. No table or value of the shipped library reaches ours.

Besides its eight combinational cells, the default cell list holds three flip-flops and latches (dfxtp_1, dfrtp_1 and dlxtp_1). They run through function, arcs, stress, extract, hci, shift and Id-Vg, so they get their aged netlists; characterise, release, derates and paths name them as not yet built and go on with the combinational cells, so the libraries hold the eight combinational cells.

## Stages

| stage | module | reads | writes |
|---|---|---|---|
| netlist | `egad.kit.netlist` | `sky130_fd_sc_hd.spice` (Lark grammar `egad/grammars/spice.lark`) | subcircuits with ports and devices |
| function | `egad.logic.switchlevel`, `egad.logic.sequential`, `egad.logic.function` | cell graph, kit function strings, ff and latch groups, pg_pins | truth tables, recognised models, `reports/function.md` |
| kit coverage | `egad.logic.kitcheck` | every kit cell with a function or a state group | `reports/kit_function.md` |
| arcs | `egad.logic.arcs` | truth tables, recognised models, kit timing groups | arcs, senses, side states, `reports/arcs.md` |
| stress | `egad.ageing.stress`, `egad.ageing.mission` | cell graph, `config/mission.toml` | stress map, α per PMOS (NBTI) and NMOS (PBTI), `reports/stress.md`, `build/stress/alpha.json` |
| hci | `egad.ageing.hci`, `egad.ageing.runner` | extracted netlists, device map, `config/hci/NAME.toml`, mission profile | HCI age and shift per NMOS and corner, `reports/hci.md`, `build/hci/CORNER.json` |
| shift | `egad.ageing.bti`, `egad.ageing.agednet`, `egad.ageing.runner` | α, `config/MECHANISM/NAME.toml`, mission profile | ΔVth per device, mechanism and corner, summed per device, `reports/shift.md`, `build/aged/CORNER/CELL.sp` |
| Id-Vg check | `egad.ageing.idvg` | aged netlists, shift tables | `reports/idvg.md` |
| extract | `egad.kit.extract` | kit layout through `signoff extract` | `build/extracted/CELL.spice`, device map, `reports/extract.md` |
| kit header | `egad.kit.library` | kit Liberty and LEF | `build/kit/CORNER.json` |
| refine | `egad.timing.refine` | kit grids, arcs | `config/grids/CORNER.toml` (by `make refine` only) |
| characterise | `egad.spice.characterise` | extracted netlist of the cell, arcs, committed grids | delay, slew and pin capacitance per table |
| liberty | `egad.timing.liberty`, `egad.timing.cellmodel`, `egad.timing.candidates` | tables per cell, arcs, header | tables `build/char/VARIANT/CORNER/CELL.json`, candidates `build/candidates/VARIANT/CORNER/egad.lib`, `build/candidates/index.json` |
| release | `egad.timing.release` | candidates, runs of `signoff/candidates.toml` and `signoff/candidates_aged.toml` | `build/manifest.json`, `build/lib/VARIANT/CORNER/egad.lib`, `reports/corners.md` |
| paths | `egad.timing.paths`, `yosys/map.ys`, `sta/paths.tcl` | libraries of the manifest, `tests/cases/paths/paths.v` and `slow_chain.v` | `reports/paths.md`, `reports/paths_slow_chain.md` |
| derates | `egad.timing.derate_table`, `egad.timing.derate_stage` | fresh and aged libraries of the manifest | `reports/derates.md`, `build/derates/CORNER.csv`, the derate proof |

## Extracted netlists and the device map

`egad extract` runs `signoff extract signoff/egad.toml` on the cells of the list and reads every netlist back with the kit grammar, which also takes the extraction's capacitors. A missing or unreadable netlist stops the stage with the cell named. The extracted netlist keeps the schematic's port order and renames internal nets (`#` dropped, `/` to `_`), and Magic numbers the transistors in its own order.

The device map normalises the schematic's net names the same way and keys every transistor on both sides by kind, gate net, the unordered pair of channel nets, W and L. Fingers that share a key form one group, and a group must hold as many extracted as schematic transistors. A group is named after its first schematic device (X6 for the o2bb2a_2 fingers X6 and X10) in the shift table and report, in the offset sources of the aged netlists and in the Id-Vg report. An extracted transistor without a partner, a schematic device without one, a group of unequal counts and a different port order each stop the stage with the names. The aged netlists, the Id-Vg check and the tests that name devices all go through the map. `reports/extract.md` lists every group.

## Candidates and the release

`egad characterise` first sets up every table of every corner and variant it was asked for: the netlists, the grids, the kit's header and the mission profile and parameter set are read and checked before the first table runs. The tables of each cell go to `build/char/VARIANT/CORNER/CELL.json` with a sha256 of every input they came from (the cell's netlist, and for the aged variant the mission profile and the parameter set). The candidate library of the cell list (`build/candidates/VARIANT/CORNER/egad.lib`) is then written from the stored tables of its cells, and `build/candidates/index.json` records it with the union of those digests. Every path in these records is relative to the project root, so a copied checkout reads its own files. A run on cells outside the list writes their tables and a library of their own under `build/candidates/VARIANT/CORNER/cells/` and leaves the list's library alone. The shift and stress tables are merged per cell in the same way.

`egad release` refuses a candidate whose recorded inputs are gone or differ now, naming the files, and copies the digests into the manifest together with the digest of each library it lists; `egad derates` and `egad paths` refuse the manifest on the same test. Every run builds the fresh candidate library of every corner. `egad release` then runs `signoff run signoff/candidates.toml --only reference,arcs` and reads its `report.json`. The run is accepted only when the report exists, was made from the candidates just built (their sha256 among its inputs), holds a reference item for every corner and items of both checks, and its failed items are exactly the reference items of the corners that `config/cells.toml` marks `held_back`. Exit 1 is accepted only in that case and exit 0 only with no failure; any other exit code, another failed item (an arcs miss on a held-back corner too), an item of unknown status or a check that failed without a failing item stops the release. A held-back corner whose median now passes also stops it, because its pending row must come off and its `lib` go back into `signoff/egad.toml` in the same change.

Only after that are the manifest, the released libraries (`build/lib/fresh/CORNER/egad.lib`, not for held-back corners) and `reports/corners.md` written. The report takes signoff's kit median per corner and the worst arcs items, and draws its histograms and the signed breakdown from signoff's `models/reference.CORNER.csv`. The same histograms go to `build/reports/histogram_CORNER.png`. The release configuration `signoff/egad.toml` runs last, in `make test`.

A cell list other than `config/cells.toml` (`egad --cells-file FILE`), or a build folder other than `build/`, gets its own signoff configurations: `egad release` writes them into `EGAD_BUILD/signoff/config/` from the committed ones, with the list's cells and corners and the build's paths, and runs signoff with `--out` in the same build folder. They are named `user_candidates`, `user_candidates_aged`, `user_egad` and `user_egad_aged`, so no row of `signoff/pending` applies to them. The planted faults and the committed samples belong to the project's own list and are left out, and so is a held-back corner from the two release configurations. The build folder must lie inside the project, because signoff records only the inputs it finds there.

## Switch level and arcs

Devices are grouped into channel-connected components with the rails left out of the join. The rails are the cell's `pg_pin` groups in the kit's Liberty (primary_power, primary_ground, nwell, pwell); a cell with a second supply (KAPWR, VPWRIN, LOWLVPWR) is refused with the pin named, because with one rail clkinvkapwr_1 would read Z where the kit says `!A`. The refusal names the extra rail by its pg_type: a `backup_power` pin as such, and of two `primary_power` pins the one the outputs do not relate to (LOWLVPWR beside VPWR in lsbuf_lh_isowell_tap_1), or both where the outputs do not tell. Every stage after arcs refuses a cell list holding such a cell by the same rule before any work, so no later stage takes the extra rail for an ordinary net.

The evaluator is a relaxation. Every net holds a value (0, 1 or X) and a strength: strong from a rail through devices of the right kind, weak through one of the wrong kind, and charge where no conducting path reaches a rail. A net that drives a gate or a port holds more charge than a node inside a stack and wins a charge share against it. Each component is solved from its gate values and its nets' charges: a net takes a value where its surest path to that value is stronger than every path that could give the other value, else X. Each vector is applied to the state the previous one left, and the components are solved in passes, in gate order with the loops after the gates that feed them, until no net changes. A pass solves each waiting component once, so a clock's buffers have switched before the storage loops see the clock. The limit is 200 passes by count; passing it fails with the cell, the vector and the nets still moving. From an all-X start, a cell whose outputs are S0 or S1 in every vector is combinational, and every output must then be S0 or S1. The pass-gate xor3_1 and xnor3_1 come out combinational this way and agree with the kit. An arc from input p to output o is sensitised by a side state s where o(p=0, s) differs from o(p=1, s). An arc with one sensitising state is written as one timing group without a `when`. An arc with several states, unate or not, gets one group per state with its `when` and `sdf_cond`, so that no table mixes states. A single group taking the slowest state at each point put a step into its slew table wherever two states' delays crossed (maj3_1's rise tables at tt switched state 8 to 14 times per table). With the groups per state and the grids refined again on them (run R3), the kit median moved from 4.37 to 4.71 % at tt and from 16.77 to 15.67 % at ss (run E against run G, `reports/corners.md`), and every arcs item of signoff passes.

### Flip-flops and latches

A cell with an output left X from the all-X start in some vector holds state. Its state graph is explored: from the all-X start of every vector, every single input change is applied to each settled state reached, up to 20,000 settled states by count. IQ is what the first output in name order that takes both values shows, and the model is read from the graph in this order.

- Clear and preset: an input level that forces IQ in every state reached with it, whatever the other inputs; with both found, the states where both are asserted give `clear_preset_var1` (IQ) and `clear_preset_var2` (the output that shows IQ_N).
- With every clear and preset released, the input changes that change IQ: a single input in a single direction is the clock of an ff and its active edge, and `next_state` is IQ after every such edge as a function of the other synchronous inputs and IQ before it, which every assignment must reach. Otherwise the input and level under which IQ follows the other inputs, and under the other level no change of them moves IQ, is the enable of a latch, and `data_in` is what IQ follows.
- Each output is IQ, IQ_N or a constant over the states reached.

A graph that fits neither form is refused by name with up to six of the states or changes that did not fit. The recognised group and output functions are compared with the kit's `ff` or `latch` group by truth table, over every input vector with IQ_N = !IQ for the group and over all four values of IQ and IQ_N for the outputs. dfxtp_1, dfrtp_1 and dlxtp_1 agree, and so do the test cases dlxtn_1, dfrtn_1 and edfxtp_1 (`next_state` with IQ).

The sequential arcs follow from the model as the plan's table gives them: clock to output on the active edge (a latch's opening edge), setup and hold of every input `next_state` or `data_in` depends on against the active or closing edge, clear and preset on each output with their sense, recovery and removal of each clear or preset against the clock, `min_pulse_width` of the clock (high and low) and of each asserted clear or preset, and a latch's data arc while open with `when`. A constraint of an input that matters in several states of the other synchronous inputs gets one group per state. The arc list of each sequential cell is compared with the kit's timing groups by pin, related pin and timing type, with the sense where both give one, and every difference fails the arcs stage. A cell with both a clear and a preset also gets `non_seq_setup` and `non_seq_hold` of each against the other's release edge. The three default cells have no difference (`reports/arcs.md`), and neither has any of the kit's 63 flip-flops and latches (`tests/test_sequential.py::test_sequential_arcs_of_every_kit_flip_flop_and_latch`).

### The kit coverage check

`egad function --kit` runs the function stage over every cell of the kit's tt Liberty with a function or a state group (416 of 428) and writes `reports/kit_function.md`: each cell agrees, disagrees or is refused by name, with counts by kind. Three-state cells are compared with the kit's `three_state` condition as well (Z exactly where it holds). A disagreement, or a comparison that cannot run, fails it; it runs in `make libs` and as a unit test, and took 12.0 s with the kit's models cached in `build/kit/models_CORNER.json`, and 5.3 s more for the first parse of the kit's Liberty by `read_kit_models` (both timed on the development machine on 2026-12-20, after run G6). The refused cells are the integrated clock gates (dlclkp, sdlclkp), refused by the kit's `clock_gating_integrated_cell` mark before their latch is looked for, the cells with a second supply, conb_1 (resistors), macro_sparecell (instances of cells) and fah_1, whose outputs follow its inputs in every state reached but stay X from the all-X start, a loop of pass gates that X does not settle.

## Stress map and duty cycle

The stress stage works on the kit's schematic netlist, where devices and nets carry the kit's names. For every static input vector the switch-level values are known. A PMOS is under NBTI stress when its gate is a strong 0 and its higher channel end a strong 1, so that Vgs = -VDD. An NMOS is under PBTI stress when its gate is a strong 1 and its lower channel end a strong 0, so that Vgs = +VDD; the code is the PMOS code with the rails' roles swapped, and the mission profile's `mechanisms` decide which kinds are mapped. A device that is on with a weak or floating source is not stressed, and the report marks it. A gate or channel end at X or Z in a static vector stops the stage with the device named.

- The duty cycle α of a device is the summed probability of the vectors that stress it, with independent inputs and each input's signal probability from the profile (0.5 unless given).
- The stress time is α times the lifetime, with no recovery between stress phases and no dependence on switching rate.
- Where `config/mission.toml` gives several profiles, each device takes its largest α over them.
- A probability outside 0 to 1, an unknown cell or pin, a corner without a stress supply, a stress supply at or below 0 or above 1.95 V (the highest supply among the kit's corners of the library, ff_100C_1v95, beyond which no corner is shipped), an unknown key and a file that does not parse are refused with `MissionError`.

The operating-point check runs `decks/op.sp` once per cell and corner and sets the inputs of each vector with `alter`. The deck holds VPWR, VPB, VGND and VNB at their rails, and every other supply pin of the cell at the rail of its pg_type in the kit's Liberty (power and nwell at VDD, ground and pwell at 0). A stressed PMOS must show Vgs within 50 mV of -VDD, with Vgs taken against the higher channel end, and a stressed NMOS within 50 mV of +VDD against the lower end. Every other device is a mismatch when ngspice puts its Vgs within that band or past the rail, whatever its gate and source read at switch level, because its α would leave out stress that ngspice shows. Short of the band, an unstressed device whose gate and source are both strong agrees, and the others are listed in the report with the Vgs that ngspice finds, because a threshold drop or leakage sets their voltage. α counts none of the partial stress of a listed device. The default cells show the same counts under this rule as under the earlier one, which left every weak or floating source unjudged (`reports/stress.md`, run G7). In a one-off run of the stage while building this change (not committed), the unstressed device nearest the band was a weak source at -0.50 V (maj3_1 X6, PMOS, tt), and no unstressed device read past its rail. `sky130_fd_sc_hd__lpflow_clkinvkapwr_1`, run through the check directly, fails it: the switch level takes KAPWR as an ordinary net, so its PMOS X0 and X2 read a floating source at A = 0, while ngspice with KAPWR at its rail gives Vgs = -1.80 V (`tests/test_stress.py::test_kapwr_pull_up_fails`).

### Flip-flops and latches

A sequential cell's static states are its input vectors with the stored value IQ (`egad/ageing/states.py`). The state graph of the function stage gives them: every (vector, IQ) reached with every net decided, each written by the shortest sequence of single input changes from the all-X start. Since X stands for either value, that sequence writes the state from any start. A net that keeps charge with no path to a rail counts as floating, and every other sequence found that reaches the same vector and IQ must give every net the same level, else the cell is refused. dfxtp_1 has 8 states, dfrtp_1 12 (IQ = 0 only while RESET_B = 0) and dlxtp_1 6 (IQ = D while GATE = 1).

- Probabilities (both assumptions, stated in `config/mission.toml`): the clock or enable is 1 for `clock_duty` (0.5), and a clear or preset sits at its inactive level unless the profile gives it a probability. A profile that gives the clock another probability, or an activity, is refused with the pin named and the clock's own rule, and so is an activity above 2 min(p, 1 - p) of a data input or of a clear at its inactive level (p = 1, so no toggle). Each stage checks the bound on the cells it runs, whose clock pins it knows, while a negative activity is refused when the mission is read.
- A scan enable sits at its inactive level for the whole mission unless the profile gives it a probability, because a sensor chip spends its life in mission mode. It is read from the two marks of the kit's Liberty. The cell's `test_cell` group gives the pin `signal_type : "test_scan_enable"` (inactive at 0) or `"test_scan_enable_inverted"` (inactive at 1), and in 16 of the kit's 24 scan cells the pin itself also carries `nextstate_type : "scan_enable"` (sdfbbn, sdfbbp, sedfxtp and sedfxbp carry the `test_cell` mark only). A pin that one mark names and the other calls something else, two marked pins, and a `test_cell` group without a scan enable are refused with the cell named. The scan input stays a data input. An activity on a scan enable held inactive is refused as for a clear, and the refusal names the pin's role. The stress, HCI and shift reports give each scan enable's level under every profile and where it comes from.
- With SCE = 0 under the default profile, sdfrtp_1's X20, X23 and X3 go from α = 0.5 to 1, X32 from 0.5 to 0, X17 and X18 from 0.25 to 0, and X4 and X16 (gated by D) from 0.375 to 0.5. The same devices of sdfxtp_1 (X4, X8, X27 to 1, X14, X15, X23 to 0, X12, X13 to 0.5) move alike, and no other device of either cell changes. `tests/test_states.py::test_scan_mux_alpha_by_hand` works these figures out from the mux of each cell.
- P(IQ = 1) is the stationary probability π = P(next = 1 | IQ = 0) / (1 - P(next = 1 | IQ = 1) + P(next = 1 | IQ = 0)) over one cycle, with the data inputs independent of IQ, a clear or preset forcing IQ where asserted, and `data_in` for a latch. For next_state = D it is p(D); for edfxtp_1's (D&DE) | (IQ&!DE) it is p(D) too. A next state that never moves IQ is refused.
- A state's probability is its vector's times P(IQ | vector): 1 where the vector admits one stored value (clear asserted, latch open), else π or 1 - π. α per device is the summed probability of the states that stress it, the worst over profiles as for combinational cells.
- A floating net is held at a rail by leakage where every leakage path of its island (nets joined by conducting channels) leads there: the off channels to nets outside it and the junctions of its diffusions to their well. A device whose floating source is held at its stress rail is stressed (mark L). This came from the operating-point check: in dfrtp_1 with RESET_B = 0 and CLK = 0, X27's channel ends float between two off NMOS, and ngspice put its Vgs at VDD within 1e-7 V at both corners, a mismatch under the floating-source rule alone.

The hand figures of dfxtp_1 (`tests/test_states.py::test_dfxtp_1_alpha_by_hand`, duty 0.5, π = p(D)):

| device | kind, place | stressed in | α | p = 0.5 | p = 0.2 |
|---|---|---|---|---|---|
| X6 | PMOS, master inverter on M | M = 0: CLK = 0 with D = 1, CLK = 1 with IQ = 1 | (1 - duty) p + duty π | 0.5 | 0.2 |
| X15 | NMOS, master keeper, gate CLK buffered | CLK = 1 with IQ = 1 (X14 holds its lower end at 0) | duty π | 0.25 | 0.1 |
| X0 | PMOS, slave keeper, gate CLK buffered | CLK = 0 with IQ = 1 (X22 holds its upper end at 1) | (1 - duty) π | 0.25 | 0.1 |
| X12 | NMOS, slave keeper, gate CLK inverted | CLK = 0 with IQ = 0 (X8 holds its lower end at 0) | (1 - duty) (1 - π) | 0.25 | 0.4 |

With π taken as 0.5 whatever the profile (the planted fault `stored_half`), the p = 0.2 column would read 0.35, 0.25, 0.25 and 0.25.

The operating-point check of a sequential state runs `decks/write.sp`: a transient (gear, 10 ps step) writes the state with its sequence, each change a 100 ps ramp, and every device is judged at its end by the rules above (`egad/ageing/writes.py`).

- The start and each change are held until every net that the switch level drives strongly in the state reached moves by less than 1 mV over the last half of the hold. The hold starts 2 ns after the ramp and doubles at most five times (64 ns); a state that has not settled then fails with the cell, corner, state, step and net named.
- The transient stops at the end of each hold (`stop when time > T`) and is resumed with the next change's source altered, so each state takes one transient. A source altered while stopped gets no breakpoint, so the write ramps are sampled at the 10 ps step.
- Every output must then be within 10 % of the supply of its rail in the state, else the sequence is reported as not writing the state.
- A weak or floating net is left out of the hold, because subthreshold current moves it by about the same amount in every doubling. In dfstp_2 at tt after CLK rises with D = 0, a_956_413# (a weak 0 passed by a PMOS), a_1136_413# and a_586_47# still moved by 18 to 40 mV over each last half from a 2 ns to a 1,024 ns hold (a one-off run while building this change), so a rule over every net never settles there. α counts no stress on a weak or floating source, and the check still judges every device at the end.

A fixed gap of 2 ns did not write every state at ss_n40C_1v28. On baf6fec it left edfxtp_1's X4 at Vgs = 1.1462 V (CLK=0 D=0 DE=1 IQ=1), edfxbp_1 and sdfxbp_1 with 2 and 9 such mismatches, and dfsbp_1 and dfstp_2 unwritten (Q at 0.6479 V after the clock rose with D = 1). With the holds all five cells pass at both corners with no mismatch (run Q in the design review table), and so do the default cells (`reports/stress.md`, run L1).

## Threshold shift and aged netlists

The shift of each device follows Eq. (2.1) with the parameter set of each mechanism that ages it and the calibrations shown in `doc/bti.md`, and the shifts of one device add. The aged netlist moves the gate of every device with a shift above 0 to a new net and drives it from the original gate through one DC source of the summed shift: the new net sits ΔVth above the original gate of a PMOS and ΔVth below that of an NMOS, so that either kind gets weaker. The cell keeps its name and port order, and every other line stays as the kit wrote it. The Id-Vg check (`decks/idvg.sp`) first compares the aged netlist with its extracted netlist line by line: the only differences allowed are a device line whose gate moved to its offset net and the offset source right after it, and any other difference fails with the line named. It then reads the aged netlist back, refuses a source on anything but a transistor, a source without a target and a target without a source, and sweeps each aged device, PMOS or NMOS, against its fresh copy at the same |Vgs|.

The header of an aged netlist names every mechanism and parameter set applied, and records the digests of the mission profile, every parameter set, the extracted netlist and the cell's HCI entry at that corner (`* input NAME sha256 DIGEST`, the HCI entry as `build/hci/CORNER.json:CELL`). `egad characterise` and `egad idvg` compute the same digests from the current files and refuse an aged netlist whose record differs, before any run, so a mission changed after `egad shift` (HCI taken off, another lifetime, another clock) can neither reach a library nor pass the Id-Vg check.

A parameter set is checked when it is read. A, Ea and γ must be above 0, n must lie between 0 and 1, each value table may hold only `value`, `unit` and `source`, the set must hold one or more `[[target]]`, each above absolute zero, and each must be reproduced by the stored A and γ within 0.1 %. Each refusal names the parameter. A shift that reaches the stress supply of its corner is refused with the cell, device and mechanism named, for BTI and HCI alike.

## Hot-carrier injection

`egad hci` takes the HCI age of every NMOS by the AC lifetime model of Study of Oxide Breakdown, Hot Carrier and NBTI Effects on MOS Device and Circuit Reliability, section 3.2 (Eq. 3.10), and its shift as Age^n in volts (Eqs. 3.1 and 3.3). The deck template `decks/hci.sp` holds the extracted cell with a 5 fF load on each output. One ngspice session per cell and corner runs every input, both edges and every side state of the other inputs (156 transients per corner for the default cells), at the corner's process and stress supply and the mission's stress temperature, and saves `@m.xdut.INSTANCE.mMODEL[id]`, `[isub]` and `[vds]` of every NMOS and the voltage of its gate net. The model name follows the device, and the instance comes from the extracted netlist. Before each edge's transient the session takes the DC operating point of the state after the edge and keeps each NMOS's integrand there, the after-edge value.

Each edge's window runs until every NMOS is back (design review H6):

- a device is back at a sample when its |Ids| is below the 1 nA floor (integrand 0), or its integrand lies within 1 % of its after-edge value or within 1e-30 A/um of it;
- the first window is the full input ramp, after a lead of a tenth of it and 20 ps, and then 1 ns, at both corners;
- a window whose last sample has some device not back, or some output not within 10 % of the supply of a rail, is run again twice as long, at most six times, and then the edge fails with the cell, edge and devices named, with each device's integrand and current at the end;
- the edge's window ends at the first sample from which every device stays back, and not before the ramp ends; each device's integral is taken up to there.

The window does not depend on the clock, so doubling the clock doubles every age exactly (H8). The 1e-30 A/um is our reading of "back at its value" where that value is 0 and the current is still above the floor. With the floor alone, devices with no substrate current to speak of hold the window open: xnor2_1 X4 after A falls with B = 0 carries about 1 nA for over 60 ns with an integrand near 1e-53 A/um, and mux2i_1 X3 was still at 1.05 nA after six doublings (77 ns) at tt. Run T below gives the windows and the effect of either rule.

The step is at most 10 ps, with reltol 1e-6 and trtol 1 in `decks/hci.sp`; ngspice writes every time point it takes. A 10 ps step at the deck's former reltol of 1e-4 read the switching edges of a21oi_1, nand2_1, o2bb2a_2 and xnor2_1 17 to 25 % off a 1 ps run, because the integrand is a steep power of Isub / Ids and the trapezoids miss its peak; the tighter tolerances make ngspice take short steps on the ramp and long ones in the tail (H7).

Run T (`doc/trials/hci_step.py`) runs every edge of the eight default cells at both corners with the stage's settings, with a step ten times finer (1 ps) under the same deck, with a reference step forty times finer (0.25 ps) at the former reltol of 1e-4, and with the floor-only window rule (QUIET = 0, up to eight doublings). The columns give the worst difference from the reference over the edges that carry 1 % or more of the cell's largest integral and over each device's sum of integrals, the longest window of the stage and of the floor rule, the largest change the floor rule makes to any integral as a share of the cell's largest, and the CPU time of the stage's ngspice runs:

| cell | corner | stage, edges | stage, device sums | tenth, edges | tenth, device sums | window (ns) | floor-rule window (ns) | floor-rule change | stage CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| a21oi_1 | tt_025C_1v80 | 0.35 % | 0.35 % | 0.32 % | 0.32 % | 23.00 | 67.35 | 1.6e-16 | 2.5 |
| a21oi_1 | ss_n40C_1v28 | 0.04 % | 0.04 % | 0.05 % | 0.05 % | 0.23 | 75.67 | 5.6e-14 | 1.6 |
| o2bb2a_2 | tt_025C_1v80 | 0.51 % | 0.51 % | 0.40 % | 0.40 % | 6.03 | 43.54 | 2.4e-16 | 9.5 |
| o2bb2a_2 | ss_n40C_1v28 | 0.13 % | 0.11 % | 0.03 % | 0.02 % | 0.87 | 2.39 | 9.4e-15 | 8.8 |
| mux2i_1 | tt_025C_1v80 | 0.11 % | 0.03 % | 0.08 % | 0.04 % | 23.21 | 80.47 | 2.2e-16 | 4.8 |
| mux2i_1 | ss_n40C_1v28 | 0.05 % | 0.05 % | 0.05 % | 0.05 % | 0.38 | 86.05 | 3.1e-14 | 2.8 |
| xnor2_1 | tt_025C_1v80 | 0.35 % | 0.35 % | 0.31 % | 0.31 % | 24.43 | 61.92 | 1.2e-16 | 3.1 |
| xnor2_1 | ss_n40C_1v28 | 5.33 % | 0.28 % | 3.32 % | 0.20 % | 0.47 | 68.07 | 4.8e-15 | 1.3 |
| maj3_1 | tt_025C_1v80 | 0.16 % | 0.06 % | 0.11 % | 0.05 % | 16.42 | 42.24 | 1.5e-16 | 12.7 |
| maj3_1 | ss_n40C_1v28 | 0.09 % | 0.08 % | 0.01 % | 0.01 % | 1.36 | 3.71 | 2.8e-14 | 4.5 |
| buf_8 | tt_025C_1v80 | 0.03 % | 0.03 % | 0.03 % | 0.03 % | 0.24 | 0.53 | 1.2e-16 | 1.1 |
| buf_8 | ss_n40C_1v28 | 0.06 % | 0.06 % | 0.07 % | 0.07 % | 0.39 | 0.92 | 1.2e-15 | 1.0 |
| inv_1 | tt_025C_1v80 | 0.02 % | 0.02 % | 0.04 % | 0.04 % | 0.17 | 0.36 | 2.6e-16 | 0.6 |
| inv_1 | ss_n40C_1v28 | 0.01 % | 0.01 % | 0.05 % | 0.05 % | 0.20 | 0.53 | 0.0e+00 | 0.6 |
| nand2_1 | tt_025C_1v80 | 0.51 % | 0.51 % | 0.39 % | 0.39 % | 23.51 | 28.60 | 7.6e-18 | 1.4 |
| nand2_1 | ss_n40C_1v28 | 0.02 % | 0.02 % | 0.03 % | 0.03 % | 0.22 | 32.54 | 1.2e-13 | 0.9 |

- Every edge and every device sum lies within 0.51 % of the reference but one edge: xnor2_1 X2 (group X5) at ss after A falls with B = 0, 5.33 % off (3.32 % at 1 ps), where the current crosses the 1 nA floor about 0.47 ns in and the integrand drops from its value at the floor to 0 between two samples. That edge carries 4.9 % of the cell's largest integral at ss, and the device's sum stays within 0.28 %.
- The floor rule holds windows open for 29 to 86 ns on devices that carry no age; it would change no integral by more than 1.2e-13 of its cell's largest, and mux2i_1 at tt needs seven doublings under it.
- The stage's ngspice runs take 57.2 CPU-s over both corners.

`egad hci` over both corners (eight workers, the calibration included) took 110.8 + 4.2 = 115.0 CPU-s (33.0 s wall) on 669d483 and 60.8 + 3.3 = 64.1 CPU-s (19.2 s wall) with this change, each run alone on this machine.

- Per NMOS and edge the integral of (|Ids| / W) (|Isub| / |Ids|)^m less the after-edge value over the window's points is taken by the trapezoid rule, with W in um and the integrand 0 where |Ids| is below 1 nA. An edge whose excess comes out below 0 counts 0 (H10).
- Each edge counts clock times the input's activity, times the side state's probability, times the lifetime, over 2. The activity is the profile's, in toggles per cycle, else 2 p (1 - p); an activity above 2 min(p, 1 - p) is refused with the cell and input named.
- The age is the sum of count times integral over H. Over several profiles each device takes its largest age, so the profile behind it can differ between groups and corners. `reports/hci.md` then names it per corner, and `reports/shift.md` names the profile of each mechanism's part (the HCI one per corner where the corners differ), as does the `profile` entry of `build/shift/CORNER.json`. Fingers of one group share one entry, named after the first schematic device.
- The parameter set `config/hci/default.toml` holds m = 2.846 (3.7 eV over 1.3 eV, the energies given with Eq. (2.2) in section 2.2.2 of Aging Assessment and Reliability Aware Computing Platforms), n = 0.5, and H, solved once by `egad hci --solve-h` from one assumed target with its conditions as numbers: 20 mV after ten years for the inv_1 NMOS at 1.80 V, 125 C, tt models, a 0.1 ns edge, 5 fF, a 10 MHz clock and 0.5 toggles per cycle. Every `egad hci` simulates the calibration device again and fails when the stored H misses the target by more than 0.1 %. The mission profile never enters the calibration, so doubling its clock doubles every age.
- PMOS HCI is left out; `reports/hci.md` gives the reason (no gate current in the sky130 models at these biases, a channel term under a millionth of the NMOS one, and electron trapping in a p-channel device, after section 3.1 of the dissertation).

Each cell's entry in `build/hci/CORNER.json` records the digests of the mission profile, the HCI set and the cell's extracted netlist it was made from. `egad shift` computes the same digests for the run and refuses an entry that differs, naming the cell and the file, so an entry of another clock, or of an own list's mission in the same build, never passes for the current one. `egad shift` adds the HCI shift of each NMOS to its BTI shifts in its one offset source.

The mission's stress edge must fit within one clock cycle (its full ramp, slew / 0.6, under the period), and where the run holds a flip-flop or latch, within the shorter clock phase (min(duty, 1 - duty) times the period); at 10 MHz a duty of 0.0001 leaves 10 ps against the 0.167 ns ramp and is refused before any run. The calibration's edge and clock are held to the edge rule, its temperature to the kit's -40 to 125 C, its supply to above 0 and at most 1.95 V, as the mission's stress supplies, and its target below its supply.

After the runs the clock is judged per cell and corner, and a cell that fails is refused at that corner alone, with the reason; every other cell and corner is written, so each aged library depends only on its own corner's windows.

- A combinational cell is refused where the clock period is shorter than its longest window, with the group, edge and corner named, since the next edge would start inside the last one's tail. The calibration's clock is held against the calibration edges' windows in the same way.
- A flip-flop's or latch's edge is held against the time until the next edge of the clock, counted from the start of its ramp: the high phase (duty times the period) after a rising clock, the low phase after a falling one, and the shorter of the two for a data, asynchronous or scan input, whose place in the cycle is not modelled. The age at stake is judged, not the window alone. Per device, the part of its age that its edges gather after their phases end (the integral of the excess from the phase's end to the end of the window, times the edge's count), under any profile, must stay below 1 % of its age, the largest over the profiles. A rare edge with a long tail so weighs by its count, and a clear asserted with probability 1e-6 gives the same verdict as one never asserted. A refusal names the device, the edge that gathers most after its phase, the phase and the share.
- A cell whose transients fail (a state not written, an edge that does not settle) or whose shift reaches the stress supply is refused at that corner in the same way.

`build/hci/CORNER.json` records each refusal with the reason and the digests of the inputs it was made from. `egad shift`, and `egad idvg` and `egad characterise` through the aged netlists, name a refusal made from the current inputs without sending the user back to `egad hci`, which would refuse again, and `egad hci` exits with status 1 after writing the rest.

An edge whose count is 0 under every profile is not simulated: an input that never toggles (a clear, preset or scan enable at its inactive level), or a state of probability 0 before the edge. `reports/hci.md` lists these edges as not run. In dfrtp_1 under the default profile that is 20 of its 36 edges per corner, among them the D fall with CLK = 0 and RESET_B = 0 whose 32.118 ns window at tt (5.148 ns at ss) was the longest of run G9.

### Flip-flops and latches

A flip-flop or latch makes every edge of every input from each of its static states (dfxtp_1 16 edges, dfrtp_1 36, dlxtp_1 12 per corner), so the side state includes IQ (`hci.state_edges`).

- Each transient first writes the state with its sequence from the stress map, each change a full ramp of the stress edge, held by the rule of the operating-point check above: until every strong net moves by less than 1 mV over the last half of a hold that starts at 2 ns and doubles at most five times. The schedule is found once per state in a transient at the edges' own 10 ps step, which also gives the held integrand of every NMOS in the state; each edge's transient then writes the state on that schedule, with breakpoints, and the edge starts at the end of the last hold. The transient checks there that every output is at the state's rail, every strong net still over the last half of the last hold and every integrand back at its held value, and fails with the cell, corner and state named where not. A sequence that settles with an output off the state's rail is reported as not writing the state.
- With a hold of the state at a 100 ps step and the edge 1.25 times its settle time after the last write step, sdfrtp_1 at ss started CLK fall (D=1 RESET_B=1 SCD=0 SCE=0 IQ=1) at 2.25 ns with Q at 1.145 V, 1 ps before it passed 1.152 V, and edfxtp_1 at ss held Q at the supply after a 1 ns write (both on baf6fec). A schedule found at 100 ps and used at 10 ps still left a_1079_413 of sdfrtp_1 moving by 1.008 mV at ss while building this change, so the schedule is found at the edges' step.
- The integral, the window and its settle time start there. The after-edge value is the held integrand of the state after the edge, since an operating point could land in either stable state, and the window also waits for every NMOS gate and the outputs of that state at their rails: at ss the master node of dfxtp_1 after D falls with CLK = 0 was still at 1.14 V when the integrands were back.
- The window is extended by resuming the same transient (`stop when time > T`, then `resume`), so the write runs once. Against rerunning from the start, dfxtp_1 at tt took 24.4 s in place of 60.8 s (one worker) with the same integrals to four digits, in one-off runs with the 2 ns write gap of the first draft. Combinational edges are run as before.
- The clock or enable makes each of its edges once a cycle: count = f · T · P(other inputs) · P(IQ | vector before the edge). Data and asynchronous inputs take f · activity / 2 instead of f; a clear at its inactive level never toggles.

`tests/test_hci.py::test_dfxtp_1_clock_rise_age_by_hand` rebuilds the age that the four clock rises give dfxtp_1's output pull-down at tt under p(D) = 0.2 from a deck of its own (`tests/cases/hci_dfxtp_clock.sp`) that writes each state with its own pulses, finds the device by its channel's nets and runs 8 ns past the edge, with the counts written out in the test; it agrees within 1 %.

`egad hci` over the default list at both corners (eight workers, warm caches, each run alone on this machine, run Q) took 171.5 CPU-s (42.4 s wall) on baf6fec and 169.8 CPU-s (38.1 s wall) with the held writes, the edges of count 0 left out and the clock judged per cell and corner; `egad stress` took 20.6 and 19.1 CPU-s. The holds add simulated time: each write step is held at least 2 ns after its ramp where the fixed gap was 1 ns, and the last hold of a state runs until its integrands settle (dfxtp_1's CLK=0 D=0 IQ=1 holds 32 ns at tt, where the leakage of X15 beside a drifting weak node stays above the 1 nA floor until then). Leaving out dfrtp_1's 20 edges of count 0 per corner, the longest window among them, takes about as much away again.

An edge next to a weak node depends on how long its state was held, because the node keeps drifting. dfxtp_1 X12's integral over CLK fall (D=0 IQ=1) at tt is 2.32e-25 with the edge at 36.4 ns against 3.22e-25 at 20.4 ns on baf6fec, with its current before the edge at 0.50 and 0.84 nA (one-off runs of the edge while building this change); X14 and X16 agree within 0.2 % on the same edge.

In run L1 the sequential cells reach 83.86 mV at tt (dfxtp_1 X16, the second clock inverter, which switches twice every cycle). Their longest window is 17.822 ns at tt (dlxtp_1 X16 after D rises with GATE = 0 and IQ = 1) and 1.308 ns at ss (dfrtp_1 X5 after CLK rises with D = 0, RESET_B = 1 and IQ = 1), so at 10 MHz every edge ends within its 50 ns phase and no group gathers age after it. The 32.118 ns (tt) and 5.148 ns (ss) windows of dfrtp_1 X9 after D falls with CLK = 0 and RESET_B = 0, the longest of run G9, belong to an edge of count 0 and are no longer run. 17 of the 35 NMOS groups of the three cells, all 0.42 um wide, get no substrate current from their model bin at ss, as the 0.42 um devices of o2bb2a_2 and maj3_1 (`hci:ss_n40C_1v28/no-isub` in `signoff/pending`).

### Coupling edges

An edge is a coupling edge of a device when it leaves the device's own gate unchanged. We decide this from the simulated gate voltage: the gate net must lie within 10 % of the supply of the same rail at the first sample (the operating point before the edge) and at the last. A gate near neither rail at either end fails the stage with the cell, edge, device and net named. For a gate on an input pin this is the switch-level answer, and it covers gates on internal nets as well.

A coupling edge ages a device through the node below it in a stack. When the lower NMOS turns off, its channel charge goes into the node it shares with the upper one, which floats and goes below ground. The upper NMOS then conducts with its gate at 0, a positive Vgs against that node and a Vds above the supply. In xnor2_1 the B NMOS (extracted X2, group X5) sits on the A NMOS (extracted X5) through net `a_129_47`, and a falling A with B = 0 takes that node to -0.206 V at tt.

For every device group and corner, `reports/hci.md` gives:

- the share of the age that comes from coupling edges, under the profile that gives the age;
- the largest |Vds| among the samples that carry the age (integrand above 0, on an edge whose count is above 0), and how far it lies above the corner's stress supply.

`build/hci/CORNER.json` holds the same figures per entry as `coupling_share`, `vds_max_v` and `no_isub`. A run on part of a cell list (`egad hci --cells`) writes the list's report with its own cells and every other listed cell whose entry at every corner was made from the same mission profile, HCI set and extracted netlist. A note at the top names the cells taken from earlier runs and any listed cell left out, with its reason and the command that adds it.

In run G8 (`make libs` of the window change) the largest age from coupling edges of the default cells is that of xnor2_1 X5, with 67.0 % of its age from coupling edges and |Vds| up to 2.0225 V at tt (223 mV above the stress supply), and 4.4 % and 1.4782 V at ss (198 mV above). a21oi_1 X5 (71.7 %) and nand2_1 X3 (70.2 %) have the same stack. maj3_1 X10, X1 and X2, o2bb2a_2 X4 and mux2i_1 X9 take 20.1 to 36.9 % at tt, and every other group less than 0.05 %. At ss every group but xnor2_1 X5 takes less than 0.05 %. `test_coupling_edge_by_its_nets` finds the node and the device from the connectivity of the extracted netlist, runs every edge of xnor2_1 again from decks of its own over the whole 100 ns cycle in 2 ps steps, and requires the node below ground, and the age, share and |Vds| within 5, 5 and 1 % of the stage's; `test_coupling_age_within_the_clock_cycle`, once a listed miss, holds the age of the same runs to 5 %.

Until this change the window closed 1 ns after the ramp at tt (4 ns at ss), and the coupling current of xnor2_1 X2 stays above the 1 nA floor for about 24 ns after A falls with B = 0. The shifts of the devices with coupling tails moved as follows (`egad hci` of 669d483 against run G8):

| group | tt before (mV) | tt after (mV) | age ratio | ss before (mV) | ss after (mV) |
|---|---|---|---|---|---|
| xnor2_1 X5 | 16.0058 | 24.8487 | 2.41 | 0.4413 | 0.4428 |
| a21oi_1 X5 | 8.8140 | 14.7644 | 2.81 | 0.0945 | 0.0946 |
| nand2_1 X3 | 13.5031 | 22.0757 | 2.67 | 0.1834 | 0.1835 |
| maj3_1 X10 | 13.9030 | 23.4596 | 2.85 | no Isub | no Isub |
| o2bb2a_2 X4 | 14.3889 | 16.8248 | 1.37 | no Isub | no Isub |

At ss no tail outlasts 1.4 ns, because the coupling current at 1.28 V stays under the floor, so the ss figures move by less than 0.4 %.

### Devices without substrate current

At ss the model bin of the 0.42 um NMOS gives Isub = 0 exactly, so Eq. (3.10) gives those devices no age. A group whose Isub is exactly 0 on every sample of every edge is marked `no Isub` in the report, and the summary line of the corner counts such groups. Its shift is unknown rather than 0, so the report leaves its age and shift blank and does not take it as unstressed. In run G8 this holds for 11 groups at ss (o2bb2a_2 X2, X4, X5, X7 and X13, and maj3_1 X1, X2, X4, X5, X9 and X10) and none at tt, where the same groups reach 0.67 to 28.14 mV. Their aged netlists at ss carry no HCI shift. The shift report gives such a group's HCI part as `no Isub (model bin)` and its sum as the other mechanisms plus `HCI unknown`, never as 0.000, and the header of the aged netlist names the groups and corner whose offset source holds the other mechanisms alone. `test_model_bin_without_substrate_current_at_ss` runs one edge of maj3_1 at both corners and requires Isub = 0 exactly on every sample for the 0.42 um NMOS at ss only.

## Decks and points

The deck template `decks/transition.sp` holds the extracted cell, its rails, the side inputs at the rails through DC sources, the switching source and the load capacitor. The models come from `decks/models.sp`, which includes the files of `libs.tech/combined` for the corner's process directly. One ngspice process in pipe mode serves one table (cell, corner, variant, side state and edge) and runs its points row by row. Each point is one `tran` written to a binary raw file with three vectors, read by `egad.spice.rawfile` and deleted.

- The input is a straight ramp whose lower-to-upper threshold part equals the table's transition times the slew derate.
- The window is the ramp plus three times the output tail (the time from the ramp's end to the output's far slew threshold) seen at the previous point of the row, scaled by load. The first point of a row takes the tail of the row above.
- The maximum time step is the window over 400, with gear integration and reltol 1e-4.
- Delay runs from the input's threshold crossing to the output's last crossing and is signed. Slew is the time between the output's slew thresholds divided by the slew derate. Crossings are interpolated linearly.
- A point whose output does not end within 10 % of its rail is run again with the window doubled, at most three times, and then fails with the cell, arc and point named. The library is written only when every point has a value.
- Pin capacitance is the load that a driving stage's delay sees: the charge through the switching source from the start of the point until the pin crosses its input threshold, over the swing to that threshold. It is taken at every point of every table in which the pin switches, and each edge writes the greatest over the side states, transitions and loads, so the load is never understated at a characterised point. `capacitance` is the mean of the two edges.

The charge over the whole swing is larger, because a receiver draws much of it after it has crossed its threshold, as its own output switches, and a driver's delay never sees that part. In run U2 inv_1 A at tt draws 1.852 to 1.975 fF to the threshold when falling and 1.985 to 2.628 fF when rising (more as the input slows, since the output has moved further when the input reaches the threshold), against 2.421 to 2.423 fF over the whole swing in signoff's own reading of the same pin (`signoff/candidates.toml`, run U2). `test_written_pin_capacitance_loads_a_driver_as_a_real_pin` drives an inv_1 with a 1.5 ns ramp into an inv_1 pin and into capacitors around the sample's written value; on the sample of run U2 the capacitor that gives the same delay lies at 1.000 of the written fall value and 0.888 of the written rise value, and the test holds it between 0.85 and 1.02. signoff's arcs check compares the written value with its own charge over the whole swing within a factor of 1.35, and every input pin of both corners and variants passes it in run U2.

## Grids

The kit's 7 by 7 grids are too coarse for the 5 % or 2 ps bound between points. `make refine` starts each cell from the kit's own index values and simulates every edge midpoint and cell centre of its tables. Where one misses bilinear interpolation of the grid by more than half the bound, the midpoint of the worst interval is added on that axis, one per axis and pass, until no interval is over or six points are added per axis. Points already simulated are kept between passes. An edge midpoint charges its own axis, and a centre charges the axis whose neighbouring edge midpoints miss more. Refinement runs on the extracted netlists at both corners. The result is committed in `config/grids/CORNER.toml` and read by the main job and CI, which do not refine. `egad refine --cells` merges its cells into the grid file and keeps every other entry as it stands. A grid file that does not parse, a grid without `index_1` or `index_2`, an axis that does not increase or holds something other than a number, and a grid that lacks a kit index value are refused with the file and cell named. `egad refine` shows progress as the characteriser does, says which file it wrote, and exits non-zero when a cell still misses the full bound after the last pass.

## Aged tables and derates

The aged candidates are characterised on the aged netlists with the same committed grids as the fresh ones. `signoff/candidates_aged.toml` names those netlists with its `netlist` key and sets `unlike_kit`, and `egad release` runs it with `--only arcs`. It is accepted only with exit 0, no failed item, arcs items at every corner and the aged candidates and netlists of this run among its inputs. An aged library is released where its fresh twin is, and `signoff/egad_aged.toml` judges it whole in `make test`.

`egad derates` reads the fresh and aged libraries from the manifest (the candidates, labelled so, where a corner is held back) and writes one row per timing group and output edge. The shift is aged minus fresh at every point. The ratio is taken only where the fresh delay is at least max(2 ps, 10 % of the input slew), and the row counts the points left out and the points where fresh and aged delays differ in sign. Minimum, median and maximum ratio are taken over the points that qualify, and the centre is the middle entry of the table.

The derate proof (case C2 of the design review table) simulates a21oi_1 A1 to Y fresh and aged with the characterisation runner at one point per edge and corner. The point is the first interval midpoint in both axes, searched from the fastest slew and largest load for rise and from the slowest slew for fall, where the tables shift the arc by at least 1 ps. The table shift there must match the simulated one within 20 % and have its sign, or `egad derates` fails.

The per-mechanism study (design review H5) runs the same arc at the centre of its table at both corners, on the fresh netlist, on a netlist aged by each mechanism of the mission alone (written by the stage from the per-mechanism shifts of the shift table) and on the aged netlist of all mechanisms. The shift of all together must differ from the sum of the single shifts by at most 20 % of the sum of their magnitudes, or 0.5 ps, or `egad derates` fails. The bound is of magnitudes because the fall arc passes through zero: in run G3 NBTI alone moves a21oi_1 A1 to Y fall by -0.61 ps at tt and -1.14 ps at ss, PBTI alone by +2.42 and +2.80 ps, and both together by +1.80 and +1.68 ps, within 0.02 ps of the sums. With HCI added (run G4), HCI alone moves the same arc by +2.33 ps at tt and +0.05 ps at ss, and all three together by +4.15 and +1.74 ps, within 0.01 ps of the sums. `reports/derates.md` holds the table.

## Timed paths

`egad paths` maps `tests/cases/paths/paths.v` (a 4-bit adder, a select, and-or logic, an 8-input parity tree, a select chain, and one xnor2_1 between two a21oi_1) with Yosys and ABC onto every library of the manifest, written or held-back candidate, and fails on any Yosys or ABC error and on any mapped cell outside the library. OpenSTA reads the library and the mapped netlist, takes an input transition of 0.1 ns and a 5 fF load on every output, reports the worst path to every output for both output edges, and writes SDF and reads it back. Any error or warning line, a missing SDF or an unreadable report line fails the stage.

Each reported path is then simulated on the netlists that were characterised (extracted, or aged for the aged libraries). The bench holds the path's cells in a chain, driven by a ramp of the same transition, with every other gate that the mapped netlist hangs on a path net as real fanout (its other inputs grounded) and the output load. Each cell's side pins sit on DC sources set to a sensitising state of its arc, taken from the discovered functions, whose sense gives the edges STA reports. The combinations of those states are run in order, at most 16 per path, and the slowest simulated run is the reference. The side pins are set per cell, as STA assumes, rather than from primary inputs, because reconvergent logic can make STA's slowest state unreachable from the inputs.

Every path is timed twice by OpenSTA, and both figures are gated on every library, fresh and aged, written or candidate.

| figure | how it is made | against | bound |
|---|---|---|---|
| graph-based | the worst path as OpenSTA reports it on the mapped design with the library as written | slowest simulated run | 10 %; 20 % for a path with a stage timed at a merged slew |
| same-path | OpenSTA on the same mapped design, with each instance on the path bound to a copy of its cell that keeps only the path's own timing group (its arc, in the state of the slowest simulated run); the copies are cut from the library file with every other timing group deleted and no value rewritten (`sta/samepath.tcl`, `-through` every pin of the path) | slowest simulated run | 10 % |
| table walk | each stage looked up in the written tables at the slew of the stage before it (0.1 ns at the first) and the load on its output net, the rise or fall capacitance of every pin on it plus the 5 fF set on an output, with bilinear interpolation that extends the edge interval outside the grid | same-path figure | 0.5 % |

OpenSTA keeps one rise and one fall slew per pin, the worst over every timing group that ends there, and times every path through the pin with it. Where the groups of a pin belong to other states or other input edges than the path's, that slew is not the path's own. We call a stage timed at a merged slew when the input slew that OpenSTA reports for it in the graph-based run exceeds the one in the same-path run by more than 5 %, and a path with such a stage belongs to the class of the wider bound, 20 %. The bound holds only while the same-path figure of the path holds 10 %. The report gives, per path, the merged stages, each stage's two slews and the merged-slew share (graph-based less same-path delay, over the simulated delay).

The class used to be the paths through two or more non-unate cells. That count misses a single non-unate cell whose states' slews lie far apart, so the path design now holds one: gate_n (a21oi_1) drives the A input of gate_x (xnor2_1), which drives the A2 input of gate_w (a21oi_1). The three cells are instantiated directly in the Verilog, because ABC would otherwise fold them into other gates. The slow rise of gate_n makes the worst path to a falling w pass gate_x on A rising with B high, the state with the fast rise slew, while the pin carries the slew of A falling with B low. In run G5 at ss_n40C_1v28, gate_w is timed at 0.7025 ns against the path's own 0.2618 ns (fresh), and the path reads +10.7 % graph-based against +0.7 % same-path (+11.2 % against +1.0 % aged). Counted by non-unate cells, that path would have missed its 10 % bound. The parity tree maps to three xnor2_1 deep. Its third stage is timed at 1.0297 ns against 0.4013 ns, and its paths read +11.1 and +13.3 % graph-based against +0.9 and +1.4 % same-path (fresh; +11.5 and +13.9 % against +1.0 and +1.6 % aged). The merged slews add 10.1 to 12.3 % of the simulated delay over those paths at ss. At tt every stage difference is smaller, so 14 of the 20 paths of each tt library fall in the class with shares of +0.6 to +5.7 %, against 3 of 20 at ss.

For the path design, the stage also checks on every library that some path runs through three or more non-unate cells and that some path through a single non-unate cell has a stage timed at a merged slew, so that the class is exercised on every run.

The path design is timed at 0.1 ns, where a first stage's delay barely depends on its load. A second design, `tests/cases/paths/slow_chain.v`, holds three chains of fanout 1 from input `a`, each stage driving the one input of the next and nothing else:

| output | cells from `a` |
|---|---|
| y1 | inv_1, inv_1, inv_1 |
| y2 | inv_1, nand2_1 (A; B on `s`), inv_1 |
| y3 | nand2_1 (A; B on `s`), inv_1, inv_1 |

It is timed at the top of the input-transition axis of its cells' tables (1.5 ns at tt, 5 ns at ss) with 5 fF on every output, on every library and with the same figures and bounds, and writes `reports/paths_slow_chain.md`. A stage fed by the slow ramp into a light load is very sensitive to that load, so these paths measure the input capacitance that the libraries write. The side input `s` is held at 1 by case analysis and given a transition of 0, because the installed OpenSTA still times the arc from a constant input and would otherwise set the nand2_1 output's slew from an edge of `s` that never happens.

| study | corner | graph-based, fresh and aged | same-path, fresh and aged |
|---|---|---|---|
| path design, 0.1 ns | tt | +9.1 and +9.6 % (in the class) | +4.1 and +4.3 % |
| path design, 0.1 ns | ss | +11.1 and +11.2 % (in the class) | -4.9 and -5.4 % |
| slow chain, 1.5 ns | tt | +4.0 and +3.6 % | +4.0 and +3.6 % |
| slow chain, 5 ns | ss | +1.6 and +1.4 % | +1.2 and +0.9 % |

The table gives the worst path of each library in run U2, where all 104 paths hold.

`egad paths --design FILE --top NAME` runs the same study on a design of the user's, mapped onto the written libraries of the cell list (own lists too), with the same figures and bounds. Its report goes to `EGAD_BUILD/reports/paths_NAME.md` and its work to `build/paths/NAME/`. A design that places a kit cell the list does not hold is refused with the cell named, and so is one that maps to a cell outside the library (a register, as `$_DFF_P_`). `tests/test_cli.py::test_paths_on_a_design_of_the_user` runs it on `tests/cases/design/trim_select.v` with the committed tt sample.

A user's design is checked before any tool runs. An escaped identifier (`\a/b`) is refused by name, because it cannot be passed to OpenSTA's Tcl as written, and `--top` must be a plain identifier. Yosys's `synth` runs first. Where gates are then left for ABC and the library lacks an inverter, a buffer, or a two-input AND, NAND, OR or NOR cell, the stage names what it lacks and ABC is not started, because ABC fails on such a library ("Current library is not available", or an abort with more cells). We found this by experiment with the Yosys 0.69 and ABC on this machine. A combinational loop in the mapped netlist is refused with its cells and nets. A missing top or a module with no output is refused naming the design file. An output that OpenSTA reaches with no cell (`assign w = a;`) is left out of the study, and the report names every output without a timed path (constant, wired to an input, or not reached from an input) and every input that starts none.

The table walk gives the same-path figure to within 0.01 % on every path of run G2, so the pruned copies time the path as its own tables do. `reports/paths.md` gives every path with all four figures, the worst of each per corner and variant, the stages of every path in the class with their slews and loads, and each timing group of a mapped cell that no same-path run reaches. At ss the first xnor2_1 of the parity chain is 5.5 % slow in STA against its simulated stage (1,118.7 against 1,059.9 ps, fresh, run U2), while the second is 2.9 to 5.1 % fast and the third 5.9 to 6.8 % fast. The first stage drives the B pin of the second, written at 3.868 fF, its greatest charge to the threshold with A = 0, while in the path's state (A = 1) the pin draws 3.286 to 3.432 fF; one value per edge cannot follow the pin's side state.

