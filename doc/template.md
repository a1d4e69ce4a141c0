# nushift cell template

Every nushift cell has this frame. Values are read from the kit by `nushift/kit.py` where the kit
sets them, and are otherwise the project's rules; `nushift/template.py` computes the frame from
both, and the table below gives what `python -m nushift.template` prints (integer nm in the code,
um in the table, nm in the printout). Rule names are those of the SG13G2 Layout Rules document (the kit's rule table keys
them as `Act_a` for Act.a, `Mn_a` for Metal2..Metal5).

## Outline, straps and pins

| item | value | source and reason |
|---|---|---|
| width | 80.00 um | kit: SIZE x of every CLASS PAD INPUT/OUTPUT/INOUT macro in the sg13g2_io LEF; the build stops if any differs |
| height | 30.24 um | project: the least common multiple of the core row (3.78 um) and both routing pitches (Metal1/3/5 0.42 um, Metal2/4 0.48 um), so pins and straps land on routing tracks in any row; it holds two bands with 3 um fingers and 8 tracks each, with 6.2 um to spare at the top |
| VSS strap | Metal5, y 5.88 to 7.56 um | project: across the full width, over the NMOS band, centred on a Metal5 track |
| VDDL strap | Metal5, y 14.28 to 15.96 um | project: over the PMOS band's channel |
| VDDH strap | Metal5, y 19.32 to 21.00 um | project: over the PMOS rows |
| strap width | 1.68 um | project: four Metal5 pitches; wider than 0.39 um, so Mn.e (0.24 um) is the spacing to any other wide Metal5 |
| strap to ring | 2 x 2 Via1..Via4 stack, 0.80 um pads | project: one stack on each vertical side of each ring under its own strap; pads meet Mn.d (0.144 um²) and Vn.c |
| IN pin | Metal2, bottom edge, x from the cell's intent file | plan, section 3 |
| OUT pin | Metal2, top edge, x from the cell's intent file | plan, section 3 |
| supply pins | the three straps, LEF SHAPE ABUTMENT | plan, section 3: abutted cells continue the buses |

No Metal1 or Metal2 supply reaches a side edge: the rings end 1.30 um inside them.

## Rings, bands and sensitive spacing

| item | value | source and reason |
|---|---|---|
| guard-ring width | 1.00 um | project, never under the kit's minimum: NBL.a (1.0 um), which signoff's drawn-layout notes name for an ntap1, and room for two contact rows (2 Cnt.a + Cnt.b + 2 Cnt.c = 0.64 um); contacts run the ring's full length, so LU.c/LU.d (6 um) hold |
| ring outer edge from any cell edge | 1.30 um | project: NWell 0.38 um beyond an ntap1 ring still leaves 0.92 um, over the NWell keep-out of 0.90 um |
| ring to device Activ | 0.80 um | project: over Act.b, pSD.d (0.18 um), pSD.j (0.30 um from a pSD ring to an NFET gate), and pSD.i (0.30 um around a PFET gate) plus pSD.d1 |
| NWell beyond an ntap1 ring | 0.38 um | kit NW.e (0.24 um) plus 0.14 um of margin |
| PMOS band to NMOS band | 0.62 um from the ptap1 ring to NWell | kit NW.f (0.24 um) and NW.d (0.31 um); 0.62 um taken as the larger NWell width rule NW.a |
| two PMOS regions side by side | 1.80 um of PWell between their NWells | kit NW.b1: NWells on VDDL and VDDH are different nets |
| sensitive-node spacing | 2.00 um, edge to edge between the S/D diffusions of a listed pair | project: room for a 1.0 um tap between the two nodes with 0.5 um on each side. Chosen, not derived from a measured charge-collection length; release 2's charge-injection table will judge it |
| finger width | at most 3.00 um | project: the row height each band reserves |
| tracks per channel | 8 Metal1 tracks at 0.48 um | project: Via1 (V1.a) with V1.c across and V1.c1 along a 0.26 um track, plus M1.b |

## Device rows

| item | value | source and reason |
|---|---|---|
| S/D strip width | 0.72 um | kit: at least 2 Cnt.f + Cnt.a (0.38 um), and wide enough that a Metal2 stub on a strip and one on the next gate (pitch (0.72 + L)/2) keep Mn.a + Mn.b (0.41 um) |
| gap between unshared neighbours | 0.21 um or 2.21 um | kit Act.b; the wider choice adds the sensitive-node spacing, so the placer can part two nodes without a spacer device |
| gate contact pad | 0.32 um GatPoly and Metal1 | kit: Cnt.a + 2 Cnt.d, and V1.a + 2 V1.c1; its Cont stays Cnt.e from Activ |
| gate end cap | 0.18 um | kit Gat.c |

## Side keep-out

Any cell abuts any other in either flip when each drawn layer keeps half its largest spacing rule
from the left and right edges (plan, section 3). Only the Metal5 straps and the prBoundary reach
the edges. The test `tests/test_template.py::test_keepout_on_drawn_gds` measures each layer on the
built GDS.

| layer | keep-out | rule |
|---|---|---|
| NWell | 0.90 um | NW.b1 / 2 (NWells of different nets) |
| Activ | 0.105 um | Act.b / 2 |
| pSD | 0.155 um | pSD.b / 2 |
| GatPoly | 0.09 um | Gat.b / 2 |
| Cont | 0.09 um | Cnt.b / 2 |
| Metal1 | 0.30 um | M1.f / 2 (wide-metal spacing, the largest of M1) |
| Metal2 to Metal4 | 0.30 um | Mn.f / 2 |
| Via1 | 0.11 um | V1.b / 2 |
| Via2 to Via4 | 0.11 um | Vn.b / 2 |

Every layer in fact starts at least 0.92 um in (NWell), and everything else at least 1.30 um.
