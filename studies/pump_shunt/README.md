# The pump bench's node shunt

`python3 studies/pump_shunt/run.py`, after `make build`, runs the pump bench of
the build (`build/sky130/benches/pump.sp`) on its merged extraction with the
well junctions, at tt and slow_cold, once as built (`.option rshunt=1e12`) and
once without the shunt, four runs side by side. It prints each run's figures,
or the simulator's reason when a run stops. Its runs go to
`build/studies/pump_shunt/`.
