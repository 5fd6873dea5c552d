Test inputs written by this project (hand-made netlists, some broken on purpose). Nothing here is taken from
elsewhere; files taken from elsewhere would go in `tests/fixtures/`.

`make_copy_cases.py` writes the copy check's own cases at test time, from the kit's standard-cell GDS, into the
test's temporary folder (kit cells mirrored, turned, moved, with specks or drawing of their own beside them; no
GDS is kept here): tests/test_05_damage.py runs each through the `check-copy` command (`abrail.cli.main`).

`planted/*.patch`: deliberate test bugs, one exchanged min/max, sign or first/second rail each, as unified
diffs; tests/test_16_extremes.py applies each to a copy of the module in a temporary folder, never to the
project.

`planted_independent/*.patch`: deliberate test bugs in what every simulation stands on (the specification's slow
corner on the typical process section; the extraction wrapper writing every capacitor at half its value), as
unified diffs; tests/test_17_corners_and_parasitics.py applies each to a copy of the source in a temporary
folder, never to the project.
