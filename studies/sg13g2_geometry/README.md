# Drawn geometry of the SG13G2 pump devices

The SG13G2 pump puts each diode (sg13_lv_nmos, diode-connected) in its own
isolbox with one ptap1 strip as its body tie, and builds each capacitor from
square cmim units. This study draws those devices with the kit's own KLayout
PCells (library SG13_dev) and measures what the placement plan needs. It also
reads the rules that set the spacings, and checks the least sizes with the
kit's DRC decks on small test cells.

## Run

    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r studies/sg13g2_geometry/run.py
    $PYTHON_EXE studies/sg13g2_geometry/run.py

Either command prints the rows and figures below (`name = number`) and writes
four test cells to `sg13g2_geometry/` in the temporary folder ($TMPDIR) and nowhere in the repo. The run
takes 3 s under KLayout 0.30.8 and under 1 s with the klayout module 0.30.12
in `$PYTHON_EXE`, and the two print the same. The kit's PCells report a bad
parameter only by printing a traceback, and they still make a cell, so
`run.py` fails on any PCell that prints. Note that ptap1 never refuses a
narrow side, because it compares its least side in metres with a side in um.

The test cells were checked with the main deck and the extra deck, which
`run_drc.py` also runs unless told `--disable_extra_rules`. Each run takes
under 10 s.

    cd "${TMPDIR:-/tmp}/sg13g2_geometry" && mkdir -p drc
    DRC=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc
    for g in isolbox_least isolbox_tight cmim_least cmim_tight; do
      T=$(echo $g | tr a-z A-Z)
      klayout -b -r $DRC/ihp-sg13g2.drc -rd input=$PWD/$g.gds -rd topcell=$T \
        -rd report=$PWD/drc/${g}_main.lyrdb -rd log=$PWD/drc/${g}_main.log -rd threads=2
      klayout -b -r $DRC/rule_decks/sg13g2_maximal.drc -rd input=$PWD/$g.gds -rd topcell=$T \
        -rd report=$PWD/drc/${g}_extra.lyrdb -rd log=$PWD/drc/${g}_extra.log -rd threads=2
    done
    grep -o "<category>[^<]*</category>" drc/*.lyrdb | sort | uniq -c

The marker counts below are those of the deep-mode reports. Some markers are
given once in a shared subcell, so a count is not a count of sites.

## Diode

The nmos PCell draws its fingers side by side along x, each W long in y. For
a finger width of 8 um (`w` = 8u·ng) the Activ box along the row is

| L (um) | ng = 1 | 2 | 4 | 8 | 16 |
|---|---|---|---|---|---|
| 0.13 | 0.81 | 1.32 | 2.34 | 4.38 | 8.46 |
| 0.25 | 0.93 | 1.56 | 2.82 | 5.34 | 10.38 |
| 0.5 | 1.18 | 2.06 | 3.82 | 7.34 | 14.38 |
| 1 | 1.68 | 3.06 | 5.82 | 11.34 | 22.38 |
| 2 | 2.68 | 5.06 | 9.82 | 19.34 | 38.38 |

The cell's bounding box has the same length along the row. A least-squares
fit of all 25 points gives

    along = a + ng·(L + b),   a = 0.30 um,   b = 0.38 um

with a worst misfit of 7e-15 um, so the fit is exact. Here a is the first
contact row with the Activ beyond both end contacts (Cnt.a + 2·Cnt.c), and b
is a contact row with its two gate spaces (Cnt.a + 2·Cnt.f). Across the fingers the Activ is exactly W (c = 0)
and the bounding box is W + 0.36 um (c = 0.36 um, the GatPoly end caps of
0.18 um).

## Isolbox

The isolbox PCell was measured at l = 10 um, w = 8 um. Its l is drawn along x
and its w along y.

| feature | measured |
|---|---|
| NWell ring width | 1.05 um |
| inner p-well | (l − 2.10) × (w − 2.10) um |
| nBuLay past the ring's inner edge | 0.65 um (0.40 um short of its outer edge) |
| ring Activ past the inner edge, into the ring | 0.24 um |
| ptap1 least side (`ptap1_minLW`) | 0.78 um |
| ptap1 pSD beyond its Activ | 0.03 um |

Every Activ inside the box (the nmos's and the ptap1's) is Iso-PWell-Activ,
so the nmosi rules set its distance to the ring.

| gap | least (um) | rule |
|---|---|---|
| any inner Activ to the ring's inner edge | 0.59 | nmosi.b (nBuLay encloses it by 1.24, less the 0.65 of nBuLay under the ring) |
| the same, from the NWell rule alone | 0.39 | nmosi.c, weaker |
| ptap1 Activ beside the end diffusion | 0.21 | Act.b, and pSD.d 0.18 plus the pSD's 0.03 |
| ptap1 Activ beyond the poly ends | 0.33 | pSD.j 0.30 (pSD to NFET gate) plus 0.03 |

The nmosi rules are only in the extra deck (`rule_decks/sg13g2_maximal.drc`),
so the main deck alone does not check the 0.59 um margin.

With a = 0.30 um and b = 0.38 um, the least outer size for one diode of ng
fingers of W at L is as follows.

| ptap1 strip | l (along the row) | w (across the fingers) |
|---|---|---|
| beside the end diffusion, parallel to the fingers | 4.57 + ng·(L + 0.38) | W + 3.28 |
| along the row, beyond the poly ends | 3.58 + ng·(L + 0.38) | W + 4.39 |

Here l = 2.10 + 2·0.59 + a + ng·(L + b), with 0.21 + 0.78 added for the strip
beside the end diffusion, and w = 2.10 + 2·0.59 + W, with 0.33 + 0.78 added
for the strip along the row. They leave out the gate contacts that make the
diode connection, the ring's contacts (`cont_ring`) and the wiring.

For 4 fingers of 8 um at L = 1 um the least boxes are 10.09 × 11.28 um
(113.8 um²) with the strip beside the fingers and 9.10 × 12.39 um
(112.7 um²) with the strip along the row. The plan's 12.5 × 10.5 um
(131.25 um²) holds both only with its 12.5 um side across the fingers. It
then has 1.22 um across and 0.41 um along the row to spare (15 % more area)
over the first box, and 0.11 um and 1.40 um (16 % more area) over the second.
With its 10.5 um side across the fingers it holds neither.

| test cell | contents | main deck | extra deck |
|---|---|---|---|
| `isolbox_least` | boxes for ng = 4 at L = 1 um and ng = 16 at L = 0.13 um (W = 8 um), each with both strips, at the least size | clean | clean |
| `isolbox_tight` | the same with every gap 0.005 um less | Act.b 5 | nmosi.b 16, pSD.d 1, pSD.j 20 |

## Capacitor units

The cmim PCell draws the MIM square at the origin, the Metal5 bottom plate
Mim_c = 0.60 um beyond it on every side, and TopMetal1 over its Vmim array.
TopMetal1 covers the array with 0.42 um (TV1.d), so it overhangs the MIM by
0.06 um less the array's centring offset.

| u (um) | MIM (um) | Metal5 (um) | TopMetal1 (um) | TopMetal1 past MIM (um) | pitch, shared plate (um) | pitch, apart (um) |
|---|---|---|---|---|---|---|
| 5 | 5 | 6.2 | 5.04 | 0.02 | 6.68 | 6.68 |
| 10 | 10 | 11.2 | 10.08 | 0.04 | 11.72 | 11.80 |
| 20 | 20 | 21.2 | 18.90 | −0.55 | 20.60 | 21.80 |
| 36.5 | 36.5 | 37.7 | 36.54 | 0.02 | 38.18 | 38.30 |
| 75 | 75 | 76.2 | 74.34 | −0.33 | 75.98 | 76.80 |

With t the TopMetal1 overhang, the least gap between the MIM squares of two
units in a row is

    shared plate:  g = max(Mim_b 0.60, TM1.b 1.64 + 2t, MIM.e 0.60 + t)
    apart:         g = max(shared g, 2·0.60 + s5)

where s5 is M5.f 0.60 for plates wider than 10 um (u above 8.8 um) and M5.e
0.24 below that. The pitch is u + g. TopMetal1 sets the shared pitch except
at u = 20 um, where Mim_b does. Where the shared gap is above 1.20 um, the
two PCell plates are 0.48 um to 0.52 um apart, which is under M5.f, so units
that share a plate must have their Metal5 drawn as one piece (the test cell
bridges it).

MIM.g flags a MIM over 5625 um², so 75 um is the largest square side, and a
75 × 75 um unit is legal. The PCell's Cmax of 8 pF (`cmim_maxC`) is below
such a unit's 8.45 pF, but the PCell does not check it.

| test cell | contents | main deck | extra deck |
|---|---|---|---|
| `cmim_least` | a bridged pair at the shared pitch and a pair at the apart pitch for each u, and a 75 × 75 um unit | clean | clean |
| `cmim_tight` | every pitch 0.005 um less, and a 75.005 × 75 um unit | TM1.b 5 | MIM.b 1, MIM.g 1 |

The deck's M5.f did not flag the apart pairs of 10, 20, 36.5 and 75 um in
`cmim_tight`, whose plates are 0.595 um apart. It checks Metal5 against its
own wide part, and that check misses two separate plates. A plain check,
`input(67, 0).space(0.6.um, projection_limits(10.001.um, nil))`, flags all
four in `cmim_tight` and nothing in `cmim_least`. The apart pitch therefore
rests on the rule's text.

## Metal5 to substrate

The Magic extraction file (`ihp-sg13g2-extract.tech`) gives Metal5 over
p-well by `defaultoverlap allm5 metal5 pwell well` (area) and
`defaultsideoverlap` (perimeter), once for each group of variants. The
bottom plate of one 36.5 um unit is 37.7 × 37.7 um (1421.29 um², 150.8 um of
perimeter).

| variants | area (aF/um²) | perimeter (aF/um) | plate of a 36.5 um unit (fF) |
|---|---|---|---|
| nominal `()` | 7.136 | 27.527 | 14.29 |
| `(hrhc)`, `(lrhc)` | 7.782 | 30.269 | 15.63 |
| `(hrlc)`, `(lrlc)` | 6.480 | 24.897 | 12.96 |

The nominal 14.29 fF is 0.71 % of the unit's 2004 fF (1.5 fF/um² and
0.04 fF/um of the kit's cmim).

## What the placement plan takes

`discus_pump/layout/plan.py` (`GEOMETRY["sg13g2"]`) takes the finger pitch
L + 0.38 um, the isolbox with its ptap1 strip beside the end diffusion
(4.57 + ng (L + 0.38) by W + 3.28 um), and 0.6 um more across for the gate's
contact, which this study did not draw. It takes the unit's pitch as its side
plus 1.8 um, the separate-plate pitch of units over 8.8 um, and 0.6 um of
Metal5 beyond the MIM. The margins round the arrays and the edges to the buses
are assumed until a KLayout generator draws the cell.
