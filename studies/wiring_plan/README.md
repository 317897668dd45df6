# The placement plan's wiring against Magic's extraction

`discus_pump/layout/plan.py` gives the wiring capacitance of each pump node
before any layout, from the generator's geometry and the coefficients of the
kit's Magic technology file (`doc/models.md`). This study draws cells with the
generator (`discus_pump.cli.write_layout`: Magic's layout and merged
extraction), reads each middle node's capacitors from the extraction
(`plan.read_extracted_wiring`) and sets the plan beside them.

The cells: attempt 0 (`tests/cases/attempt0_extracted/design.toml`), attempt 1
(`designs/frontend_sky130.toml`) and seven three-stage cells B to H over W,
L and finger count (`SMALL` in `run.py`). Each has a folder under
`build/studies/wiring_plan/`; four draw at once.

    .venv/bin/python studies/wiring_plan/run.py

It needs Magic and the kit under `PDK_ROOT`, and takes about 3 minutes, most
of it attempt 1's layout.

## Results

Made by the command above on the tree that brought the plan in; the table is
in `doc/attempts_sky130.md` (attempt 1 laid out, "The wiring").

- The middle node's wiring but that to RF reads 2 % to 3 % low at attempt 0,
  16 % to 21 % low at attempt 1, and 5 % to 32 % low on B to H. The wiring to
  RF reads 5 % high on every cell.
- The plan's terms were chosen while reading these cells, so the figures are
  no held-out check.

## Limits

- The plan leaves out a middle node's wires to VSS (the junction's drop, the
  columns' edges) and the ends of the strips, so it reads low wherever L is
  long or W narrow.
