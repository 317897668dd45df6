# discus-pump

Sizes the UHF rectifier (a Dickson multiplier of diode-connected NMOS) and the
wake-up comparator of a passive tag front end, and proves each sizing in ngspice
and in layout, on SKY130 and IHP SG13G2. The plan is `docs/` and the project's
architecture; the locked specification is `signoff/frontend_KIT.limits.toml`.

## Two commands
- `make run`: sets up a local venv (`.venv`, numpy scipy jinja2 pytest) if it is
  missing, then reads and checks `designs/frontend_sky130.toml` and renders the
  proving design into `build/sky130/`.
- `make test`: the test command (pytest); `.ci/run` calls it.

A bad design file stops with one line naming the key and exit status 2; a run
writes into a temporary folder and renames it to `build/KIT/` only when every
step passed.

## What is built now
- `templates/cells/dickson.spice.j2`: the N-stage multiplier, nfet_01v8_lvt
  diodes and cap_mim_m3_1 capacitors, no ideal element.
- Until the tool's own sizing lands, the multiplier's sizes (unit width, L,
  fingers, coupling and storage capacitor units, body tie) come from the
  `[dickson]` table of the design file.
- Not built yet, each a row of `signoff/pending`: the Magic layout, the pump
  bench, the comparator, the whole front end, the models, the sizing, the views
  and the faults.

## Sign-off
The project needs the `signoff` command (on PATH; `signoff help`). CI runs
`signoff run signoff/frontend_sky130.toml` whole and prints `signoff/pending`.
Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every
failing item stands in `signoff/pending` with its reason.

Needs: ngspice, Magic, netgen, KLayout and `signoff` on PATH, and the kits in
`$PDK_ROOT`.
