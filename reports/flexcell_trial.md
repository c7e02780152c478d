Made by `make flexcell-trial`, which runs `python -m egrv.layout.flexcell_trial [--set KEY=VALUE ...]` and then `signoff run build/flexcell_trial/trial.toml --only drc -v`.

# Layout backend trial: c4m-flexcell on eg_c2wk_1

## What was drawn

egrv/layout/flexcell_trial.py builds a StdCellCanvas from template/sg13g2_row.toml and draws eg_c2wk_1 as an ActiveColumnsCell with c4m-flexcell 0.4.7, PDKMaster 0.12.1 and c4m-pdk-ihpsg13g2 0.1.3. It writes build/flexcell_trial/eg_c2wk_1.gds. The template file existed when the runs were made, and the code read site.width, site.height, rails.width, nwell.bottom and layers.boundary from it.

The devices come from schematics/eg_c2wk_1.spice. The code checks every device's connections against the C-element's topology and stops on any difference. The cell is 5.76 um wide (12 sites) and has thirteen active columns, the same on the N and P sides:

| column | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| net or gate | Y | gate YB (NO, PO) | rail | gate Y (KN, KP) | YB | gate A | n1 / p1 | gate B | rail | gate B | n2 / p2 | gate A | YB |

Three poly rows carry the pads for YB, for A, and for the keeper gate and B. A Metal1 row at each pad height joins the YB pieces, the two A pads, and Y to the keeper gate. Pins A, B and Y are Metal1 pin shapes with labels, and the boundary is drawn on 189/4.

The keeper is drawn at the schematic's W = 0.30 um and L = 0.80 um. flexcell 0.4.7 gives every gate the canvas l and a width of either "min" or "max", so the public API cannot draw it. The trial code adds sized transistor elements, a copy of the package's column placer that leaves room for the longer gate and for the active jog beside the narrow keeper, and a wrapper that ends neighbouring source/drain active at the real gate edge. These use private parts of the package, so they can break on any flexcell release.

flexcell names the supplies vdd and vss in lower case, where the schematic and the kit use VDD and VSS. LVS was not run, so this naming is not tested here.

## How DRC was run

The trial module writes build/flexcell_trial/trial.toml, which lists eg_c2wk_1 with the trial GDS and the schematic. signoff's drc asks for a LEF, so the module also writes one from the GDS with egrv's LEF writer. In the two rounds below a scratch script wrote that LEF. Only the drc group ran. The counts below are the markers that the kit's KLayout deck reported, as given in build/signoff/flexcell_trial/report.json. Each round's report, GDS and LEF were kept under build/flexcell_trial/ on the machine that ran them, and are not committed.

## Canvas parameters

| parameter | round 1 | round 2 |
|---|---|---|
| cell_height | 3.78 | 3.78 |
| cell_horplacement_grid | 0.48 | 0.48 |
| m1_vssrail_width | 0.44 | 0.74 |
| m1_vddrail_width | 0.44 | 0.74 |
| well_edge_height | 1.75 | 1.75 |
| nmos_min_w, pmos_min_w | 0.74, 1.12 | 0.74, 1.12 |
| l | 0.13 | 0.13 |

Round 1 ran `python -m egrv.layout.flexcell_trial`, and round 2 added `--set m1_vssrail_width=0.74 --set m1_vddrail_width=0.74`. In round 1 the canvas is as the template gives it. flexcell draws its rails from the cell edge inwards (0 to 0.44 um and 3.34 to 3.78 um), where the template centres them on the edges (-0.22 to 0.22 um and 3.56 to 4.00 um). It also draws its own tie strips inside the cell, with Activ at 0.105 to 0.405 um and 3.375 to 3.675 um. The canvas has no parameter for the rail position or for the ties.

## Round 1: rails 0.44 um

| rule | markers | cause |
|---|---|---|
| Gat.c | 12 | N active starts at 0.21 um, inside the VSS tie strip, so the gate end caps end on tie Activ |
| Cnt.j | 14 | tie contacts under gate poly, at both rails |
| Cnt.d | 4 | tie contacts at the edge of the keeper gate and of the right-hand B gate, at both rails |
| Cnt.f | 8 | tie contacts closer than 0.11 um to gate poly |
| pSD.i | 8 | the VSS tie's pSD (up to 0.585 um) covers the whole 0.30 um keeper NMOS channel, which the deck reads as a PFET gate, and the six P gates cross the VDD tie, where the P-half pSD encloses them by only 0.195 um |
| CntB.a | 4 | the rail columns' source contacts overlap the tie contacts and merge into bars |
| CntB.a1 | 2 | the same bars |
| CntB.b2 | 6 | the same bars |
| CntB.f | 2 | the same bars |
| CntB.h1 | 2 | the same bars |
| M1.c1 | 2 | the same bars |
| Cnt.b | 4 | contacts of the two sets closer than 0.18 um |
| LU.a | 1 | the P-half pSD band reaches 3.87 um and covers the VDD tie, so the cell has no nSD NWell tie |

There are 13 rules with 69 markers. Every rule comes from the placement of the devices and contacts against flexcell's in-cell ties.

## Round 2: rails 0.74 um

By the kit's rules, the rails would have to be 0.885 um wide before the N gate end caps clear the tie Activ by 0.07 um. They would have to be 1.115 um wide before the N gates keep 0.30 um from the tie's pSD and the P-half pSD keeps 0.18 um from the VDD tie, and 1.12 um is the package's own rail width at 5.31 um. flexcell refused to draw the cell at 3.78 um with rails of 0.76, 0.78, 0.8, 0.885, 0.9, 1.0 and 1.12 um ("Not enough height for fitting one row", or a bare AssertionError). These refusals were drawing attempts, not DRC rounds. The second round therefore used 0.74 um, the widest rail tried that flexcell still draws. It moves the devices 0.30 um inwards and separates the rail-column contacts from the tie contacts.

| rule | markers |
|---|---|
| Act.b | 2 |
| Act.c | 13 |
| Gat.c | 3 |
| Gat.f | 2 |
| Cnt.c | 2 |
| Cnt.d | 4 |
| Cnt.f | 10 |
| Cnt.g1 | 18 |
| Cnt.g2 | 18 |
| Cnt.j | 17 |
| pSD.e | 2 |
| pSD.f | 1 |
| pSD.i | 12 |
| LU.c1 | 2 |
| M1.b | 3 |

There are 15 rules with 109 markers. The ContBar rules, Cnt.b, M1.c1 and LU.a are gone, but most of the new rules still come from the ties. The N gate end caps still reach the VSS tie Activ (Cnt.j, Cnt.d, Cnt.f, Act.c), and N gates lie under the tie's pSD (pSD.i, LU.c1). A 0.105 um notch now separates the device active from both tie strips (Act.b). The P-half pSD band ends at 3.57 um, across the VDD tie and its contacts (Cnt.g1, Cnt.g2, pSD.e, pSD.f). The widened VSS rail comes within 0.09 um of the Metal1 on the lowest signal contacts (M1.b). N active now reaches 1.25 um and P active starts at 2.15 um, so the poly rows and pads (1.12 to 2.38 um) land on active (Gat.c, Gat.f, Cnt.c, Act.c).

## Round 1 again, with the chosen keeper

The keeper was re-sized after these rounds to W = 0.30 um and L = 0.50 um (reports/keeper_c2wk_1.md). With it, round 1's canvas draws a 5.28 um cell, and the kit's DRC reports 12 rules: Gat.c, pSD.i, Cnt.f, Cnt.j, CntB.a, CntB.a1, CntB.b2, M1.c1, LU.a, Cnt.b, Cnt.d and CntB.h1. CntB.f is no longer among them. Round 2 was not run again.

## Conclusion

c4m-flexcell 0.4.7 cannot draw eg_c2wk_1 clean in the kit's 3.78 um row. The canvas keeps rails and ties inside the cell. Clearing the ties would need rails of at least 0.885 um, and 1.115 um for the implant rules, and at 3.78 um flexcell drew the cell with none of the rails tried above 0.74 um. The canvas has no parameter that places rails or ties on the cell edge as the template does. The cell also needed private-API code for its 0.80 um keeper. For the README's backend table, eg_c2wk_1 goes to klayout.db, and the rules that flexcell could not meet are those of round 1 with the chosen keeper: Gat.c, Cnt.j, Cnt.d, Cnt.f, Cnt.b, pSD.i, CntB.a, CntB.a1, CntB.b2, CntB.h1, M1.c1 and LU.a.

The package's own 5.31 um inv_x1 was not re-run in this trial.
