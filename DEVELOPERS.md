# Developers

## Tests

Every check or measurement is product code and has short tests under `tests/`:

- a case just past each limit, on both sides where the limit can be reached;
- unequal values in both orders wherever code picks a worst, least or greatest;
- a missing or garbled input, which must fail with a named error;
- each interpolation off the grid in both axes and in the last interval, on a table whose corners all differ;
- each kind of reported figure that signoff does not simulate again, compared at one point with a worked figure or a second simulation.

A check that cannot run fails. A missing tool, file or report section, an unparsed line, a crash or an undecided result is never a pass, a zero or a silent skip. A test case that fails stays in and is listed on `signoff/pending`: it carries the `listed_miss` mark and a row `test:PATH::NAME` with its measured error, `make unit` leaves it out, and `tests/misses.py` (the `misses` stage of `make test`) runs it and fails when it passes, when it stops on anything but an assertion, or when mark and row disagree.

Test inputs written here go in `tests/cases/`, files taken from elsewhere in `tests/fixtures/`. Planted bugs are patches under `tests/faults/` applied by signoff to a copy of the project (`[[fault]]` in `signoff/egad.toml`); the product holds no switch for them. The fixture `extracted` in `tests/conftest.py` runs `signoff extract` on the default cells once per session, so tests that name devices work on the extracted netlists through the device map. The fixture `build` gives a command-line run a build folder under the test's own temporary folder; `project_build` gives one inside the project, for the commands that refuse a build folder outside it (`egad release`, `egad libs`), and removes it afterwards.

## Runs

One run folder per worker under `build/runs/`, one thread per ngspice process (`decks/spiceinit`), `.option seed=1`, and limits by count. `EGAD_JOBS` sets the number of workers (default: all cores).

## Open items

`signoff/pending` is the one list of unmet items. Rows whose key starts with `egad` are signoff items (`egad*` covers both release configurations). Rows starting with `test:` are listed misses of our own tests, with their measured error. Rows starting with `scope:` are parts of the plan not built yet.
