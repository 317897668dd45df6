# The integral model of attempt 0

Attempt 0's schematic transients (`doc/attempts_sky130.md`) were run before
the schematic carried the diodes' source and drain diffusion and before the
pump bench added the well junctions. `run.py` runs the integral model on that
device: it writes the model's tables for the proving design with no diffusion
on the diode into `build/studies/model_attempt0/`, sets C_well to zero, and
prints the model beside the three transient figures. Its last column takes
every stage output as an AC ground, as the architecture's form of the model
does.

    .venv/bin/python studies/model_attempt0/run.py

It needs the venv of `make setup`, ngspice and the kit under `PDK_ROOT`, and
takes a few seconds. Its output on the tree that brought the model in is the
first table of the errors in `doc/models.md`.
