# Drawn diffusion of one diode finger

The schematic and the integral model give each finger of the pump diode the
mean source and drain diffusion that the kit generator draws
(`discus_pump.kits.finger_diffusion`). This study shows what the diffusion
does to one finger at slow_cold, where the pump is weakest.

## Deck

`run.py` writes one operating-point deck with the kit's combined library at
slow_cold (`kits.corner_lines`, process ss at -40 °C with high resistors and
capacitors). It holds two fingers of nfet_01v8_lvt (W = 8 um, L = 0.15 um,
nf = 1) with the sizes of `designs/frontend_sky130.toml`. Each is
diode-connected with its body on the anode, its anode at 0.5 V and its source
on ground.

| finger | ad, as | pd, ps |
|---|---|---|
| bare | not given | not given |
| drawn | 1.3432 um² | 8.4958 um (`kits.finger_diffusion(8, 50)`) |

It prints the anode current of each finger, and the channel current (`id`) and
source junction current (`ibs`) of its BSIM4 instance. The run folder is
`build/studies/finger_diffusion/`.

    .venv/bin/python studies/finger_diffusion/run.py

It needs ngspice and the kit under `PDK_ROOT`, and takes under a second.

## Results

Made by `./run.py` in `studies/finger_diffusion` and by
`.venv/bin/python studies/finger_diffusion/run.py`, each in 0.3 s.

| finger | anode current (uA) | channel (uA) | source junction (uA) |
|---|---|---|---|
| bare | 4.177 | 1.893 | 2.28 |
| drawn | 1.895 | 1.895 | 1.6e-5 |

Without the diffusion, the forward-biased source junction passes 2.28 uA
beside a channel current of 1.89 uA, so the finger passes 2.2 times the
current of the drawn one. The drawn finger's 1.895 uA is also the point at
0.5 V of the I-V table that `make build` writes
(`build/sky130/models/iv_slow_cold.csv`).
