# Attempt 1 as laid out

`values.csv` holds the vout_dc rows of `spec/values.csv` of the whole
`signoff run signoff/frontend_sky130.toml` in the clean-clone CI run of commit
f1e720f (attempt 1 on the compact floorplan, the extraction without the wells'
capacitors that the bench adds as junctions, `doc/attempts_sky130.md`):
pump.vout after extraction, 210 us runs. The design is
`designs/frontend_sky130.toml` as that commit left it. `tests/test_models_kit.py`
holds the integral model with the placement plan's wiring to these figures.
