Design review table
===================

The first review of the plan found R1 to R8. A second review of the plan added the cases C1 to C3, the review of the change to extracted netlists found E1 to E5, the review of the path and slew changes found P1 to P4, the review of the PBTI and HCI section found H1 to H5, the review of the HCI window found H6 to H10, the review of the sequential cells and the merged-slew class found S1 to S5 and P5, and the review of the sequential writes, clock phases and scan enables found Q1 to Q4. P5 stands below with the path findings, and S1 to S5 and Q1 to Q4 have their own tables at the end. Each row gives the case that fails, its severity, the fix, and the test or run that covers it. Where the stage is not built yet, the row names the stage that will carry the fix and the row of ``signoff/pending`` that stands for it.

Figures below come from these runs on the development machine (8 cores), on 2026-12-19:

Runs A, R, B and C were made on the kit's schematic netlists, before extraction; the ss trial configurations they name are gone, because the candidates replace them.

- **run A**: ``make test`` (``egad libs`` then ``signoff run signoff/egad.toml``), a21oi_1 and buf_8 at tt_025C_1v80 on the refined grids.
- **run R**: ``make refine`` at tt_025C_1v80, which wrote ``config/grids/tt_025C_1v80.toml``.
- **run B**: ``egad characterise --corner ss_n40C_1v28 --cells`` with the eight default cells, then ``signoff run signoff/trial_ss8.toml``.
- **run C**: ``egad characterise --corner ss_n40C_1v28`` (a21oi_1 and buf_8), then ``signoff run signoff/trial_ss.toml``.
- **run D**: ``doc/trials/derate_a21oi.py``, a21oi_1 A1 to Y at tt with a 25 mV gate offset on X1, X2 and X4.
- **run R2**: ``make refine`` at both corners on the netlists of ``signoff extract``, which wrote both files under ``config/grids/``.
- **run E**: ``egad extract``, ``egad characterise`` and ``egad release`` (the extract, characterise and release steps of ``make libs``) for the eight default cells at both corners on the grids of run R2, then ``signoff run signoff/egad.toml``.
- **run F**: ``egad libs`` with the aged tables, the aged candidates run and ``egad derates``, then ``signoff run`` of ``signoff/egad.toml`` and ``signoff/egad_aged.toml``.
- **run P**: ``egad paths`` (part of ``make libs``) on the libraries of run F.
- **run S**: ``egad stress`` (part of ``make libs``), the stress map and the operating-point check of the eight default cells at both corners, which wrote ``reports/stress.md``.
- **run R3** (2026-12-20): ``egad refine`` at both corners on the timing groups per state, which wrote both files under ``config/grids/`` (mux2i_1 at tt and a21oi_1 at ss gained grid points; 4 min 39 s on 6 workers).
- **run G** (2026-12-20): ``make test`` on a clean clone of the repairs change, on the grids of run R3.
- **run G2** (2026-12-20): ``make test`` on a clean clone of the change that adds the same-path figure and the chains to the path design.
- **run G3** (2026-12-20): ``make test`` on a clean clone of the change that adds PBTI on NMOS.
- **run G4** (2026-12-20): ``make test`` on a clean clone of the change that adds HCI on NMOS.
- **run G5** (2026-12-20): ``make test`` on a clean clone of the change that decides the class by the measured merged slew, adds ``egad paths --design`` and the HCI coupling marks.
- **run G6** (2026-12-20): ``make test`` on a clean clone of the change that adds the switch level with state, the recognised ff and latch models, the kit coverage check and the sequential arcs.
- **run G7** (2026-12-20): ``make test`` on a clean clone of the repairs from the fourth bad-input probe (stale report marks, second supplies refused after arcs, the unknown HCI part, user designs in the path study).
- **run T** (2026-12-20): ``doc/trials/hci_step.py`` after ``make libs`` of the HCI window change: every edge of the eight default cells at both corners with the stage's settings, a step ten and forty times finer, and the floor-only window.
- **run G8** (2026-12-20): ``make test`` on a clean clone of the change that runs each HCI edge until every device settles.
- **run G9** (2026-12-21): ``make test`` on a clean clone of the change that ages the flip-flops and latches (stress with the stored value and the clock, BTI and HCI, aged netlists and Id-Vg).
- **run G9b** (2026-12-21): ``make test`` on a clean clone of 73fba51, the commit before that change, run right after G9 on the same machine to compare the CPU time.
- **run G10** (2026-12-21): ``make test`` on a clean clone of the same change with its tidying commit (shared deck writer and union-find, tests of the hold and resume helpers).
- **run G11** (2026-12-21): ``make test`` on a clean clone of the commit that adds ``reports/hci.md`` as run G10 wrote it (its text on the write gap had changed with the tidying commit) and shares the made-up plots of the hold tests.
- **run L1** (2026-12-21): ``make libs`` in the default build of the change that holds each write until the cell settles, judges the clock phases per cell and corner, leaves out edges of count 0 and holds scan enables at their inactive level, which wrote the committed reports.
- **run G13** (2026-12-21): ``make test`` on a clean clone of that change (d2e674c): 4,145.9 s user and 231.9 s sys, 22 min 21 s wall.
- **run G13b** (2026-12-21): ``make test`` on a clean clone of baf6fec, run right after G13 on the same machine to compare the CPU time: 4,067.1 s user and 223.2 s sys, 20 min 10 s wall.
- **run U1** (2026-12-21): ``make libs`` in the default build of b3b3e4b, then ``egad paths`` with the slow-chain study added.
- **run U2** (2026-12-21): ``make libs`` in the default build of the change that writes each input pin's capacitance as its greatest charge to the delay threshold, which wrote the committed reports and samples.
- **run U3** (2026-12-21): ``make test`` on a clean clone of 0bf7051, the pin capacitance change with its notes: 4,509.9 s user and 241.8 s sys, 23 min 40 s wall.
- **run U3b** (2026-12-21): ``make test`` on a clean clone of b3b3e4b, run right after U3 on the same machine to compare the CPU time: 4,302.3 s user and 228.7 s sys, 24 min 26 s wall.
- **run Q** (2026-12-21): ``egad stress`` and ``egad hci`` over the default list on baf6fec and on the same change, each alone on this machine with eight workers and warm caches, for the stage times; and one-cell lists of edfxtp_1, edfxbp_1, sdfxbp_1, dfsbp_1, dfstp_2 (stress), sdfrtp_1 (stress, hci, shift, Id-Vg), dfxtp_1 with a 40 MHz clock and dlxtp_1 with a 30 MHz clock (hci), at both corners, under ``EGAD_BUILD`` folders of their own.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Correct PMOS ageing speeds up slow-input fall arcs of a21oi_1 (0.952 at 12.3 mV), so a test that asks fall derates to stay at 1 fails on the clean copy.
     - high
     - The NMOS-stress fault is judged at the two fastest slews and two largest loads: rise arcs slow by more than 0.5 %, fall arcs move by less than a third of that. A second test checks the offset sources sit on X1, X2 and X4 only.
     - ``tests/test_ageing.py`` runs the shift stage on the extracted a21oi_1 and splits the rule into three tests. ``::test_sources_on_pmos_through_the_map`` (sources on X1, X2 and X4 through the device map, none on an NMOS) and ``::test_rise_slows`` pass on the clean copy, and each catches the planted fault (``[[fault]]`` entries ``nmos_stress_sources`` and ``nmos_stress_rise`` in ``signoff/egad.toml``, ``tests/faults/nmos_stress.patch``). ``::test_fall_holds`` fails on the clean copy: with the default set's 42 to 45 mV on the extracted netlist, a21oi_1 A1 to Y fall moves by up to 0.275 % at the fastest slew and second-largest load, against the 0.167 % that the rule allows (it was set from run D's 25 mV). It stays in as a listed miss (``test:tests/test_ageing.py::test_fall_holds`` on ``signoff/pending``), run by ``tests/misses.py`` in ``make test``. Run D measured -0.06 % to -0.13 % at fast slews for 25 mV on the schematic netlist.
   * - R2
     - Aged over fresh is meaningless near zero and negative delays (a21oi_1 B1 fall at 1.5 ns reads 1.107 for an edge that arrives earlier).
     - high
     - The derate table gives aged minus fresh in ps everywhere and the ratio only where the fresh delay is at least max(2 ps, 10 % of the input slew), counts the points left out and flags sign changes.
     - ``egad/timing/derate_table.py`` and ``egad derates`` (make libs); ``tests/test_derate.py::test_floor_edges``, ``::test_row_counts_ratios_and_signs``. Run F: ``reports/derates.md`` with 44 rows per corner; a21oi_1 B1 to Y fall at tt leaves 23 points out and shows one sign change. The characteriser keeps signed delays (``tests/test_measure.py::test_delay_negative``).
   * - R3
     - The ss kit median misses the 25 % bound and the fallback left later stages reading a library that does not exist.
     - high
     - One manifest of written parts feeds signoff, derates, mapping and paths. A corner that misses is held back with its aged twin and listed with its error.
     - ``egad release`` writes ``build/manifest.json`` with the written and the held-back parts (E1, E5). Run E measured 16.77 % at ss on extracted netlists. Earlier, run B measured 26.88 % at ss_n40C_1v28 over the eight cells (maj3_1 furthest at 36.5 %), which already kept the corner off the written libraries. The corner is held back (``egad*:liberty:ss_n40C_1v28/present``). See C1 and C3.
   * - R4
     - The netlist grammar stopped at diodes, poly resistors, ``/`` in net names and ``special_nfet`` devices.
     - medium
     - A Lark grammar for every line of the kit file. ``special_`` models count as MOS. A requested cell with another device is refused by name.
     - ``tests/test_netlist.py::test_whole_kit_file``, ``::test_kit_constructs``, ``::test_special_models_are_mos``, ``::test_garbled_line_names_file_and_line``, ``tests/test_function.py::test_resistor_cell_refused``.
   * - R5
     - A fixed 10 ps step puts the main job at 115 to 145 minutes on 2 cores.
     - medium
     - The maximum step is the point's window over 400. The window is the input ramp plus three times the output tail seen at the previous point of the row, scaled by load, doubled at most three times. Raw files are read and deleted at once.
     - ``egad/spice/characterise.py``; ``tests/test_characterise.py::test_window_doubling_last_allowed`` and ``::test_window_doubling_past_limit``. Run A: 2,028 points in 31 s wall at tt; run B: 3,626 points on the kit grids in 49 s wall at ss. Against a run with 4,000 steps per window and reltol 1e-6, the delays of a21oi_1 A1 to Y fall on the kit grid differ by at most 0.4 % and the slews by 0.8 %.
   * - R6
     - α had no independent check.
     - medium
     - Hand figures for a21oi_1 and o2bb2a_2, and an ngspice operating point for every static vector.
     - Two checks, both run in full. Hand figures: ``tests/test_stress.py::test_a21oi_alpha`` (X1 and X4 0.5, X2 0.375), ``::test_o2bb2a_x12_alpha`` (X12 0.3125) and ``::test_a21oi_x2_weak_source`` (X2 with A1 = A2 = 1 and B1 = 0 has a weak-0 source and is not stressed). Second simulation: ``::test_operating_points_every_cell`` runs an ngspice operating point for all 52 static vectors of the eight default cells at both corners and fails on any mismatch. Run S: 284 PMOS states per corner, 262 agree, 22 listed with the Vgs that ngspice finds, no mismatch (``reports/stress.md``).
   * - R7
     - Only the fresh tt library was mapped by Yosys.
     - medium
     - ``make test`` maps the path design with every written library and fails on any ABC error.
     - ``egad paths`` maps the path design with every library of the manifest, written and held-back candidates, and fails on any Yosys or ABC error or foreign cell; ``tests/test_paths.py::test_library_without_floor_cells_fails`` removes inv_1 and nand2_1 from the committed sample and sees ABC fail. Run P: all four libraries map (3 a21oi_1, 2 inv_1, 4 maj3_1, 2 nand2_1, 8 xnor2_1) and all 56 paths lie within 10 % of their transistor-level runs (worst +3.5 %, ss aged candidate, ``reports/paths.md``).
   * - R8
     - A pass over edge midpoints alone misses table cell centres (a21oi_1 B1 rise centre at 0.68 of the bound).
     - low
     - The refinement run checks edge midpoints and cell centres. A centre charges the axis whose neighbouring edge midpoints miss more. Each pass adds the midpoint of the worst interval per axis over half the bound, until none is over or six are added per axis.
     - ``egad/timing/refine.py`` (``make refine``), ``tests/test_refine.py``. Run R: on the kit grids the worst midpoint or centre missed bilinear interpolation by 2.53 times the bound (a21oi_1 B1 to Y fall) and 4.18 times (buf_8 A to X rise at 3.39 ns), while signoff's one sampled point per table passed. With six points added per axis the worst is 0.49 and 0.64 of the bound. Run A: signoff's worst between-point delay error is 1.20 % and slew error 0.97 %.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - The 1.28 V corner misses the 25 % kit median on plain netlists, and extracted netlists are put off to a later release where the gap still exceeds the 10 % bound, so no release can be cut.
     - high
     - Still open. Run B reproduces the miss: 26.88 % over the eight cells, while every one of its 195 arcs items agrees with ngspice. Run C gives 22.90 % for a21oi_1 and buf_8 alone, so the corner's verdict turns on the cell mix, as the median is taken over every entry of the corner. The cause sits in the kit's ss tables against the combined models, not in our measurement. Extracted netlists are the proposed cure and are not built.
     - Extracted netlists are built (E1 to E5). Run E measures 16.77 % at ss_n40C_1v28 against the 10 % bound for extracted netlists, with 195 of 195 arcs items passing there, so the corner is held back. With the timing groups per state, run G measures 15.67 %, and ``egad*:liberty:ss_n40C_1v28/present`` carries that figure.
   * - C2
     - No proof checks the derates. A table within 5 % of ngspice can report half or twice the true shift.
     - high
     - Rule for the derate stage: per corner, one rise and one fall arc are simulated fresh and aged directly in ngspice, and the reported shift in ps must match the simulated difference within 20 % with the right sign. Run D shows why the table bound alone cannot serve: 25 mV on every PMOS of a21oi_1 slows A1 to Y rise by 4.1 %, less than the 5 % allowed per table.
     - ``egad derates`` runs the proof on a21oi_1 A1 to Y at both corners; ``tests/test_derate.py::test_proof_bound_edges`` (just past 20 % both ways, wrong sign, zero) and ``::test_proof_point_choice``. Run F: tt rise +75.99 ps in the tables against +75.98 ps in ngspice at (0.01653 ns, 0.06368 pF), tt fall -8.72 against -8.68 ps at (1.394 ns, 0.8252 fF), ss rise +657.08 against +657.17 ps, ss fall -5.98 against -6.00 ps, all within 0.5 %.
   * - C3
     - A corner held back from the written libraries drops out of signoff, so its error on the pending list goes stale and a later fix goes unseen.
     - medium
     - Rule for the flow: candidates of every required cell and corner are built on every run and judged by signoff in a configuration of their own. The manifest and the pending errors come from that result before the release configurations run.
     - ``egad release`` (E1, E5), measured on every run for the fresh and the aged candidates of both corners.

Findings of the review of the change to extracted netlists
-----------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - E1
     - A candidates run ends in SIGNOFF FAIL with exit 1 when a corner misses the kit median, and no pending row can cover it, so CI would be red on every run.
     - high
     - ``egad release`` accepts exit 1 only when report.json exists, was made from the candidates just built, holds a reference item for every corner, and its failed items are exactly the reference items of the held-back corners.
     - ``tests/test_release.py`` (held-back miss accepted; medians just under and just over the bound at either corner; an arcs miss on the held-back corner; exit codes 2, 3 and -9; exit code against the items; a missing report, corner or check; stale inputs; a crashed check). Run E: exit 1 with the one failed item ``reference:ss_n40C_1v28/extracted`` (16.77 % against 10 %), accepted.
   * - E2
     - One row ``egad:liberty:ss_n40C_1v28/present`` leaves the aged configuration at SIGNOFF FAIL.
     - high
     - The row is keyed ``egad*:liberty:ss_n40C_1v28/present`` and carries the measured median and its run. ``egad release`` fails when a held-back corner's candidate now meets its bound.
     - ``signoff/pending``; ``tests/test_release.py::test_held_back_median_either_side_of_bound``. Run F: ``signoff run signoff/egad.toml`` and ``signoff run signoff/egad_aged.toml`` each end in SIGNOFF OPEN with only that row open.
   * - E3
     - Matching extracted transistors to schematic devices by net name finds no partner for most devices, and the extracted X2 of a21oi_1 is the B1 NMOS.
     - high
     - The device map normalises net names as the extraction writes them and keys on kind, gate net, the unordered channel pair, W and L, with fingers as groups. The aged netlists and the Id-Vg check go through it.
     - ``tests/test_extract.py`` (a21oi_1, buf_8 fingers, o2bb2a_2, mux2i_1; a garbled and a truncated file; an unmatched, an ambiguous and a missing transistor; port order), ``tests/test_agednet.py::test_a21oi_sources_on_pmos_only`` and ``tests/test_idvg.py`` on the extracted a21oi_1. ``reports/extract.md`` lists every group.
   * - E4
     - With ss held back and the candidates run limited to ``reference``, no ss table was ever compared with direct runs.
     - high
     - The candidates run takes ``--only reference,arcs``; the aged candidates get their own configuration with ``--only arcs``.
     - Run E: 195 of 195 arcs items passed at each corner, ss included (``reports/corners.md``). Run F: ``signoff/candidates_aged.toml`` with ``--only arcs`` passed every arcs item of the aged candidates at both corners, accepted only with exit 0 and no failed item (``tests/test_release.py::test_aged_candidates``).
   * - E5
     - The release stages need the candidates' signoff figures before they exist, and a stale report would be read on a working tree.
     - medium
     - Fixed order in ``egad libs``: characterise every corner, then ``egad release`` runs signoff on the candidates, checks that report.json names their sha256 among its inputs, and only then writes the manifest, the released libraries and ``reports/corners.md``. The report file is deleted before each run.
     - ``egad/cli.py`` (``command_libs``, ``command_release``), ``tests/test_release.py::test_stale_inputs_fail``. Run E wrote the manifest from the report of its own candidates.


Findings of the review of the path and slew changes
---------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - P1
     - With the gate moved to the same-path figure, the xnor2_1 chain at ss passes at 0.9 and 1.4 % while the graph-based figure on the mapped design misses at 11.1 and 13.3 %, and that miss is neither gated nor listed.
     - serious
     - Both figures are gated: same-path 10 %, graph-based 10 %, or 20 % for the class of paths through two or more non-unate cells with the measured merged-slew share as its reason. The pruned copies are cut from the written library file, never rewritten from tables.
     - ``egad/timing/paths.py`` (``PathResult.misses``), ``egad/timing/samepath.py`` (``pruned_cell``); ``tests/test_samepath.py::test_class_bound_edges`` (just past 20 % in the class and 10 % outside it, and the class bound lost when the same-path figure misses), ``::test_pruned_copy_keeps_one_group_as_written``, ``::test_same_path_on_the_sample``. Run G2: the parity chain of ``tests/cases/paths/paths.v`` at ss_n40C_1v28 reads +11.1 and +13.3 % graph-based and +0.9 and +1.4 % same-path (fresh), every path of all four libraries within its bounds (``reports/paths.md``).
   * - P2
     - The xnor2_1 group B to Y ``when !A`` sets the 1.03 ns merged slew on the chain and lies on no same-path run, so a 50 % slew error there would move only the graph-based figure.
     - serious
     - The graph-based gate stays (P1), and the report lists every timing group of a mapped cell that no same-path run reaches.
     - ``egad/timing/paths.py`` (``PathRun.unreached``), section "Timing groups that no same-path run reaches" of ``reports/paths.md`` for each library in run G2.
   * - P3
     - The greatest slew over the states of a unate arc pairs a delay and a slew that no run produces (four mux2i_1 A1 stages up to 3.4 % high at tt, mux2i_1 slews up to 60 % higher at ss).
     - minor
     - Every arc with several sensitising states is written as one timing group per state with ``when`` and ``sdf_cond``, so no table mixes states.
     - Closed by the timing groups per state of the repairs change (``egad/timing/cellmodel.py``, ``timing_groups``); ``tests/test_characterise.py::test_crossing_states_give_one_group_each``. Run G: every arcs item of signoff passes on the groups per state at both corners.
   * - P4
     - The slew-step evidence came from mux2_1, a cell outside the project's list.
     - minor
     - The plan cites maj3_1's rise tables at tt (8 to 14 switches of the slowest state per table), and a test gives two crossing state tables in both orders.
     - ``tests/test_characterise.py::test_crossing_states_give_one_group_each`` (two state tables whose delays cross, in both orders, each group keeps its own delay and slew).
   * - P5
     - A design outside the project's test cases passed one xnor2_1 whose state slews lie 2.7 times apart into an a21oi_1 A2 input and read +13.5 % graph-based at ss against -0.3 % same-path, outside the class of two or more non-unate cells, so its 10 % bound failed on a known mechanism.
     - serious
     - The class is decided per path by the measured merged slew: a stage whose graph-based input slew exceeds the same-path one by more than 5 % puts its path in the 20 % class, which holds only while the same-path figure holds 10 %. The report gives the merged stages, both slews of every stage and the merged-slew share. The path design gains one xnor2_1 between two a21oi_1, and the stage checks on every library that a path through a single non-unate cell is in the class.
     - ``egad/timing/paths.py`` (``merged``, ``PathResult.merged_stages``, ``coverage_problems``); ``tests/test_samepath.py::test_merged_stage_just_under_and_over`` (5 % less and more by 0.0001 ns), ``::test_merged_stage_first_and_last``, ``::test_merged_stage_needs_both_runs``, ``::test_coverage_of_the_path_design``, ``::test_same_path_on_the_sample`` (the same-path slews against the table walk); ``tests/test_paths.py::test_report_read`` and ``::test_garbled_report`` (a stage without its slew). Run G5: gate_w timed at 0.7025 against 0.2618 ns at ss, +10.7 % graph-based and +0.7 % same-path fresh, +11.2 and +1.0 % aged, in the class on every library (``reports/paths.md``); the count of non-unate cells failed that path at 10 % on the same libraries.
   * - P6
     - inv_1 fed by a 1.5 ns ramp into an inv_1: paths +11.6 % at tt (run U1), the pin written as charge over the whole swing.
     - serious
     - Greatest charge to the delay threshold over the pin's tables.
     - ``reports/paths_slow_chain.md``, ``tests/test_characterise.py::test_written_pin_capacitance_loads_a_driver_as_a_real_pin``.

Findings of the review of the PBTI and HCI section
--------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - H1
     - H was to be solved from the mission profile's own clock and activity, so clock and lifetime cancel and an activity of 0 makes H 0/0.
     - moderate
     - The HCI parameter set holds its calibration conditions as numbers and H is solved once from them; doubling the clock doubles every age, and activity 0 gives no shift.
     - ``config/hci/default.toml`` holds the calibration conditions as numbers and H solved by ``egad hci --solve-h``; every ``egad hci`` simulates the calibration device again and fails when H misses the target by more than 0.1 % (``egad/ageing/hci.py``, ``check_calibration``). ``tests/test_hci.py::test_doubling_the_clock_doubles_every_age`` (every age exactly doubles), ``::test_activity_zero_gives_no_shift``. Run G4: the calibration device at 20.0000 mV (``reports/hci.md``).
   * - H2
     - With B1 tied low on a21oi_1 and the default activity, the B1 NMOS still got HCI from edges that never happen, and an impossible profile was accepted.
     - moderate
     - Activity above 2 · min(p, 1 - p) is refused with the input named; the default activity is 2 · p · (1 - p); the largest HCI age over several profiles per device.
     - ``egad/ageing/mission.py`` (``activity_limit``, ``Profile.activity_of``), ``egad/ageing/hci.py`` (``largest_age``); ``tests/test_hci.py::test_activity_limit_edges`` (0.6 allowed and 0.6001 refused at p = 0.3, a negative activity, an input tied low that can make no edge), ``::test_largest_age_either_order``, ``::test_edge_count_by_hand``.
   * - H3
     - A device-map swap of the HCI age (the extracted X2 of a21oi_1, the B1 NMOS, onto the schematic X2, the B1 PMOS) or two side states exchanging probabilities would pass every planned check.
     - moderate
     - A hand check of the a21oi_1 B1 NMOS age from per-edge integrals of a deck that finds the device by its nets, under unequal probabilities in both orders; the sources test extended to HCI.
     - ``tests/test_hci.py::test_b1_nmos_age_by_hand`` rebuilds the age of the a21oi_1 B1 NMOS at tt from per-edge integrals of that device, found by its gate and channel nets, under a profile with A1 and B1 at 0.2 and 0.7 and then swapped, within 1 % of the stage's figure in both orders, and checks that the orders give different ages; ``tests/test_ageing.py::test_hci_sources_on_nmos_through_the_map`` (with HCI alone the offset sources sit on X0, X3 and X5 through the map, all NMOS). The planted faults ``hci_on_pmos`` (entries named after the extracted instance, so the extracted X2's age lands on the schematic X2, the B1 PMOS) and ``hci_ratio`` (the ratio inverted) are caught by those tests and by ``::test_age_of_a_pulse_by_hand``.
   * - H4
     - PMOS HCI was added to NBTI as a further weakening, against section 3.1 of the dissertation (electron trapping in a p-channel device shortens the effective channel).
     - minor
     - PMOS HCI is left out of the default set, with the reason in the report.
     - Answered in the plan (section "PBTI and HCI"). ``egad hci`` takes ages of NMOS devices only, and ``reports/hci.md`` gives the reason for leaving PMOS out.
   * - H5
     - The additivity bound was 20 % of a signed sum that passes through zero on a21oi_1 A1 to Y fall, where NBTI speeds the arc and PBTI and HCI slow it.
     - minor
     - Fixed arcs and corners (A1 to Y rise and fall at the table centre, both corners), bound 20 % of the sum of magnitudes, floor 0.5 ps.
     - The per-mechanism study of ``egad derates`` (``egad/timing/derate_stage.py``, ``StudyResult``), which fails the stage when the bound is missed; ``tests/test_derate.py::test_study_bound_edges`` (just inside and just past the bound on either side, a sum through zero and the 0.5 ps floor). Run G3: the table in ``reports/derates.md``.

Findings of the review of the HCI window
----------------------------------------

The listed miss on xnor2_1 X5 showed the HCI age of coupling edges cut short by a window that closed 1 ns after the ramp. A review of the first fix, which integrated over the whole clock cycle, found H6 to H10 on the kit's schematic netlists; the stage now carries every fix.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - H6
     - Window and subtracted value both followed the clock: at 100 MHz the xnor2_1 X5 tail runs past the 10 ns cycle, the subtraction removes 24 % of the edge's age at tt, and doubling the clock from 50 to 100 MHz multiplies the age by 1.57.
     - serious
     - Each edge's window runs until every NMOS's integrand is back at its after-edge value or below the floor, doubled up to six times, then fails by name; the after-edge value comes from a DC operating point; a clock period shorter than the longest window is refused.
     - ``egad/ageing/hci.py`` (``run_edges``, ``after_values``, ``unsettled``, ``settle_time``, ``runs_of``, ``longest_window``, ``clock_fault``), ``egad/ageing/runner.py`` (``run_hci``). ``tests/test_hci.py::test_coupling_age_within_the_clock_cycle`` (the former listed miss, off ``signoff/pending``), ``::test_clock_against_the_longest_window_of_the_stage`` (a21oi_1 at clock periods 0.1 % either side of its longest window: refused and accepted, and every age scales with the clock exactly), ``::test_clock_just_past_the_longest_window``, ``::test_longest_window_either_order``, ``::test_calibration_clock_shorter_than_its_window_refused``, ``::test_unsettled_edge_fails_by_name``, ``::test_back_just_past_each_limit``, ``::test_settle_time_after_the_last_sample_not_back``. Run G8: longest window 24.434 ns at tt (xnor2_1 X5, A fall with B = 0), 1.361 ns at ss (maj3_1 X3, C fall with A = 0 and B = 1) (``reports/hci.md``).
   * - H7
     - 156 HCI transients per corner over 101 ns at the 10 ps step the finer-step proof needs cost 12.3 CPU-minutes for both corners.
     - serious
     - The settle window of H6, every edge of a cell and corner in one ngspice session, and a step of at most 10 ps with reltol 1e-6 and trtol 1, chosen by run T.
     - ``decks/hci.sp``, ``egad/ageing/hci.py`` (``MAX_STEP_S``); ``tests/test_hci.py::test_finer_step_and_another_rule`` (the xnor2_1 X5 coupling edge at tt against a step ten times finer, by Simpson's rule, within 5 %). Run T: every edge that carries 1 % or more of its cell's largest integral, and every device's sum, within 0.51 % of a 0.25 ps reference at both corners, but one edge: xnor2_1 X5 at ss after A falls with B = 0, 5.33 % off, where its current crosses the 1 nA floor between two samples (its sum of edges 0.28 %). ``egad hci`` over both corners: 115.0 CPU-s on 669d483, 64.1 with this change (``doc/method.md``).
   * - H8
     - At a 32.768 kHz clock a whole-cycle window costs about 40 CPU-hours per corner.
     - serious
     - The window of H6 does not grow with the cycle.
     - ``tests/test_hci.py::test_clock_against_the_longest_window_of_the_stage`` (the same windows at 10 MHz and at the fastest clock allowed). The window is bounded by six doublings of the ramp plus 1 ns, whatever the clock.
   * - H9
     - The nets-based rebuild sat on the a21oi_1 B1 NMOS, whose age the change leaves unchanged; a window cut back to 1 ns would have passed it.
     - moderate
     - A second nets-based rebuild on a21oi_1 X5, each edge integrated until the device settles, within 1 %.
     - ``tests/test_hci.py::test_a1_nmos_age_until_it_settles`` (the A1 NMOS found by its gate and its channel end on Y; every edge from a deck of its own, its window doubled from 2 ns until the device's current ends below 1 nA; both orders of the unequal profile).
   * - H10
     - No default NMOS has a settled integrand above 0 at 125 C, so the subtraction was never exercised, and a negative excess was not defined.
     - minor
     - A negative excess counts 0; the subtraction and the clip are tested on a synthetic pulse; the report names every group with an after-edge integrand above 0.
     - ``tests/test_hci.py::test_excess_over_the_after_edge_value_by_hand``, ``::test_edge_run_counts_the_excess_up_to_the_window``; section "Edge windows" of ``reports/hci.md`` (run G8: no group at either corner).

Findings of the review of the sequential cells
----------------------------------------------

S1 to S4 concern the benches and criteria of the sequential tables, which are not built yet; each stays open until the sequential characterisation stage carries its fix, and ``scope:sequential/tables`` in ``signoff/pending`` stands for them. S5 is closed by the function stage's rails.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - One criterion, the clock-to-output push-out, for every constraint: dlxtp_1 setup against the closing edge has no clock-to-output event, and dfrtp_1 removal passes only where Q never moves, so the bisection finds no pass and both cells drop out.
     - serious
     - A criterion per kind of constraint, as the plan's table in "Characterisation of sequential arcs" gives it, each with its own second-method test.
     - Open: the sequential characterisation stage (``scope:sequential/tables``). The arcs it will time are found now: setup and hold on the closing edge of dlxtp_1, recovery and removal of dfrtp_1 (``reports/arcs.md``).
   * - S2
     - The kit's dfxtp_1 pulse widths above the smallest slew are exactly slew / 0.6, two full ramps; such a pulse always writes, so a full-swing bracket has no failing width and a triangle value is not disturbed 30 % short.
     - serious
     - Pulses built from ramps at the table's slope and cut at the peak; the corners report says why ours lie under the kit's.
     - Open: the sequential characterisation stage (``scope:sequential/tables``).
   * - S3
     - A bracket scaled from the two slews at (0.01, 0.01) ns is tens of ps wide, while the 10 % setup of dfxtp_1 is 70.3 and 114.3 ps at tt and 498 to 1,248 ps at ss, so the first point of every setup table fails at both corners.
     - serious
     - A bracket of plus and minus the sum of both full ramps and the reference delay, one end passing and one failing, doubled at most four times, then the point fails by name.
     - Open: the sequential characterisation stage (``scope:sequential/tables``).
   * - S4
     - With the constraint kit median at 10 %, dfxtp_1 misses at tt (median 11.2 % over its 36 setup and hold entries, decided by entries near zero), so it would be left out at the only released corner.
     - moderate
     - The constraint tables are one class of arcs held to 20 %, twice the specification's, with this measured reason; their exact bound is a second method against our own tables at 5 % or 2 ps.
     - Open: the sequential characterisation stage (``scope:sequential/tables``), with the goal ``kit_median_error_CORNER_constraints_pct`` of signoff.
   * - S5
     - The coverage check over 416 kit cells took VPWR and VGND as the rails; 18 cells with a function draw from KAPWR, VPWRIN or LOWLVPWR (clkinvkapwr_1 pulls Y up from KAPWR alone, so Y reads Z at A = 0 against ``!A``), and "none may disagree" would fail on them.
     - moderate
     - Rails from each cell's ``pg_pin`` groups in the kit's Liberty; a cell with a second supply is refused by name with the pin named.
     - Closed. ``egad/logic/function.py`` (``rails_of``); ``tests/test_sequential.py::test_second_supply_refused_with_its_pin`` (KAPWR and VPWRIN named, no primary_power refused, rails named otherwise) and ``::test_kit_coverage`` (18 cells refused for a second supply, none disagree). Run G6: ``reports/kit_function.md``.

Findings of the review of the sequential writes, clock phases and scan enables
------------------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - Q1
     - At 30 MHz with duty 0.5 (16.7 ns phases) dlxtp_1 X16 settles 17.8 ns after D rises with GATE = 0 at tt, so a rule judged over the whole profile refuses the ss library too, although no counted ss edge lasts past 1.4 ns.
     - serious
     - The clock is judged per cell and corner; a failing corner is refused by name with device, edge, phase and share, and every other cell and corner is written.
     - Closed. ``egad/ageing/runner.py`` (``run_hci``, ``HciRun``), ``egad/ageing/hci.py`` (``Bench.phase``, ``clock_rule``, ``phase_fault``). ``tests/test_hci_clock.py::test_30_mhz_refuses_tt_and_builds_ss`` (dlxtp_1 through ngspice at 30 MHz: tt refused, X16 at 1.37 % after the 16.67 ns phase, ss written), ``::test_clock_rise_window_past_the_high_phase_at_40_mhz``, ``::test_failing_cell_leaves_the_others_written``, ``::test_refusal_named_by_every_later_stage``. Run Q: dfxtp_1 at 40 MHz refused at tt (X15, 8.56 % of its age after its phases, most after CLK fall (D=0 IQ=1), whose 15.62 ns window runs past the 12.5 ns low phase) and written at ss.
   * - Q2
     - A rule that counts an edge fully or not at all refuses dfrtp_1 at 20 MHz with RESET_B = 1 at probability 0.999999 (the 32.1 ns window of the D fall with RESET_B = 0, count 7.9e8 against 1.6e15) and accepts it at probability 1.
     - moderate
     - Per device and corner, the age gathered after the phases end, as a share of the device's age, must stay below 1 %.
     - Closed. ``egad/ageing/hci.py`` (``excess_until``, ``edge_run``, ``late_shares``, ``phase_fault``). ``tests/test_hci_clock.py::test_clear_held_inactive_at_35_mhz`` (probability 1 and 1 - 1e-6, the same verdict), ``::test_share_just_past_one_percent`` (both edge orders), ``::test_share_takes_the_largest_late_part_over_the_profiles`` (both profile orders), ``::test_late_part_of_a_pulse_by_hand``, ``::test_phase_of_each_edge``.
   * - Q3
     - The scan enable's ``signal_type : "test_scan_enable"`` stands only in each scan cell's ``test_cell`` group, which the kit reader skipped, so SCE sat at 0.5 silently; the scan input still matters in mission mode (sdfxtp_1 X15 from SCD falling with SCE = 0).
     - moderate
     - Both marks read and required to agree; a ``test_cell`` group without a scan enable refused by name; SCD stays a data input; every report that gives α or an HCI age names each scan enable's level and its source.
     - Closed. ``egad/kit/library.py`` (``scan_enable``), ``egad/ageing/states.py`` (``CellStates.probabilities``, ``scan_lines``). ``tests/test_hci_clock.py::test_scan_enable_held_off_still_ages_the_scan_mux`` (sdfxtp_1 at tt: no SCE edge counts with SCE held at 0, X15 ages from SCD falling), ``tests/test_kitlib.py::test_scan_enable_of_the_kit``, ``::test_scan_enable_refused``, ``tests/test_states.py::test_scan_mux_alpha_by_hand``, ``::test_an_inactive_scan_enable_cannot_toggle``, and the report tests in ``tests/test_stress.py``, ``tests/test_hci.py`` and ``tests/test_bti.py``.
   * - Q4
     - The settle holds add simulated time at the 10 ps HCI step with CI over its CPU budget, while 20 of dfrtp_1's 36 edges per corner have zero count under the default profile and were still simulated.
     - moderate
     - Edges with zero count under every profile are not simulated and are listed as not run; the stage times are restated from a measured run.
     - Closed. ``egad/ageing/runner.py`` (``edge_counts``, ``edges_to_run``), ``egad/ageing/hci.py`` (``not_run_section``). ``tests/test_hci_clock.py::test_edges_of_count_zero_are_not_run`` (dfrtp_1: 16 of 36 run, the 32.1 ns edge among those left out), ``::test_edges_to_run_under_any_profile``. Run Q: ``egad hci`` over the default list 171.5 CPU-s on baf6fec against 169.8 with this change, ``egad stress`` 20.6 against 19.1 (``doc/method.md``).
