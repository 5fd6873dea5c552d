Test inputs written by this project (hand-made netlists, some broken on purpose). Nothing here is taken from
elsewhere; files taken from elsewhere would go in `tests/fixtures/`.
