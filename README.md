# egrv

egrv is a cell library for the IHP SG13G2 process: Muller C-elements and, later, three security cells (an arbiter PUF bit, a random-bit cell and a dual-rail checker) for secure self-timed blocks. The cells sit in the kit's 3.78 um rows beside sg13g2_stdcell and abut its cells in every flip. egrv is also the Python package and command that draws them, writes their views and checks them.

## Cells

| cell | pins | function | state |
|---|---|---|---|
| eg_c2wk_1 | A B -> Y | Y rises when A=B=1, falls when A=B=0, else holds | drawn, characterised and routed in the pipeline block; signoff's drawn, logic, liberty, arcs and routed checks pass |
| eg_c2_1 | A B -> Y | as eg_c2wk_1 | as eg_c2wk_1 |
| eg_c2sym_1 | A B -> Y | as eg_c2wk_1 | as eg_c2wk_1 |
| eg_c2rst_1 | A B RESET_B -> Y | RESET_B=0 forces Y=0, else as eg_c2_1 | as eg_c2wk_1 |
| eg_c2asym_1 | A B -> Y | Y rises when A=B=1, falls when A=0, so Y = A&(B\|Y) | as eg_c2wk_1 |
| eg_c2rs_1 | A B -> Y | as eg_c2wk_1 | as eg_c2wk_1 |
| eg_c2wk_2 | A B -> Y | as eg_c2wk_1, with twice the output drive | as eg_c2wk_1 |
| eg_c3_1 | A B C -> Y | Y rises when A=B=C=1, falls when A=B=C=0, else holds | as eg_c2wk_1 |

eg_c2wk_1 is the weak-feedback element of the C-element study (section 2.2), with a weak keeper inverter from Y back to the internal node YB. eg_c2_1 is the conventional element (section 2.3), whose YB is the inverted majority of A, B and Y. Both pull YB through two series chains of A and B whose pull-down and pull-up are no weaker than the kit's unit inverter, and both drive Y through an inverter of sg13g2_inv_1's size. eg_c2sym_1 is the symmetric element (section 2.4): its two chains run in opposite order, and a bridge gated by Y joins their middle nodes, so A and B are interchangeable and a static path holds YB in every hold state. eg_c2rst_1 is eg_c2_1 with the study's reset (section 3.1): RESET_B gates a P pull-up on YB and an N footer under the whole N network, so a low RESET_B sets Y to 0 with no device fighting another. eg_c2asym_1 is the study's asymmetric element (section 3.2), which does not await B on the return to 0. Both of its networks are derived from Y = A&(B|Y), so that a falling A raises YB through PA with no N device in its way. eg_c2rs_1 is the study's RS-latch element (section 2.5), the circuit of the kit-gate C-element (sg13g2_nand2_1, sg13g2_o21ai_1 and sg13g2_nand2_1) drawn as one cell in 11 sites instead of 13: Y = NAND(NAND(A, B), OAI21(A, B, Y)), with the output gate in two chains so that it pulls Y as sg13g2_inv_1 does. eg_c2wk_2 is eg_c2wk_1 with a two-finger output inverter of twice the unit size and a keeper of W 0.30 um and L 0.40 um from its own keeper trial, for a net that forks to several receivers. eg_c3_1 is the three-input conventional element, Y = ABC + Y(A+B+C), which joins three signals in one level: three chains of A, B and C pull YB as the unit inverter does, beside a narrow feedback network as in eg_c2_1. doc/cells.md is the datasheet. The other cells of the plan are listed in signoff/pending until they are drawn.

## Layout backends

Every cell is drawn from source. Device sizes come from the hand-written schematic in schematics/CELL.spice, and the rule values from the c4m-pdk-ihpsg13g2 technology. The row template (template/sg13g2_row.toml) is read from the kit by `egrv template`.

| cell | backend | why |
|---|---|---|
| eg_c2wk_1 | klayout.db (egrv/layout/columns.py and egrv/cells/c2wk.py) | c4m-flexcell's StdCellCanvas could not draw it clean in the 3.78 um row. The kit's DRC reported Gat.c, Cnt.j, Cnt.d, Cnt.f, Cnt.b, pSD.i, CntB.a, CntB.a1, CntB.b2, CntB.h1, M1.c1 and LU.a on the trial (reports/flexcell_trial.md) |
| eg_c2_1 | klayout.db (egrv/cells/c2.py) | not drawn with flexcell. The rules that eg_c2wk_1 failed come from the canvas's rails and ties, which lie inside the cell where the kit centres them on the edges, and every cell on that canvas has them |
| eg_c2sym_1 | klayout.db (egrv/cells/c2sym.py) | not drawn with flexcell, for the same reason as eg_c2_1. Its A and B gates alternate, so YB and the inner nodes n2 and p2 also cross the other wires on Metal2 |
| eg_c2rst_1 | klayout.db (egrv/cells/c2rst.py) | not drawn with flexcell, for the same reason as eg_c2_1. Its footer and reset pull-up also use N and P strips of several heights in one island |
| eg_c2asym_1 | klayout.db (egrv/cells/c2asym.py) | not drawn with flexcell, for the same reason as eg_c2_1. Its islands also have gates that cross only the N or only the P strip |
| eg_c2rs_1 | klayout.db (egrv/cells/c2rs.py) | not drawn with flexcell, for the same reason as eg_c2_1. Its three gates share one island in the gate order A B Q S S Q Y A B, whose wiring needs Metal1 lines over the strips and a Metal2 wire for B, which the canvas does not draw |
| eg_c2wk_2 | klayout.db (egrv/cells/c2wk2.py) | not drawn with flexcell, for the same reason as eg_c2_1. Its keeper shares the stack island's diffusion on strips that step down to the keeper's width |
| eg_c3_1 | klayout.db (egrv/cells/c3.py) | not drawn with flexcell, for the same reason as eg_c2_1. Its chains and feedback share one island whose strips narrow for the feedback, and its A and C gates meet over Metal2 |

PDKMaster and c4m-pdk-ihpsg13g2 provide the technology data for both backends. The flexcell trial stays in egrv/layout/flexcell_trial.py, and `make flexcell-trial` draws it and runs the kit's DRC on it through signoff, which fails as the report describes.

## Set-up and use

On a fresh clone, two commands do everything. The first builds the library, and the second runs every test and ends with the sign-off.

```
make lib
make test
```

`make lib` makes a venv in .venv with the pinned packages (PDKMaster 0.12.1, c4m-flexcell 0.4.7, c4m-pdk-ihpsg13g2 0.1.3, klayout, numpy, liberty-parser, matplotlib, pytest). It draws the cells into build/gds, build/lef, build/cdl and build/verilog, characterises them at the typical and slow corners into build/lib, and rewrites build/verilog with delays from the typical Liberty. `make test` builds again, places and routes the pipeline block (`egrv block pipeline`, which runs the block's handshake testbench first), runs the energy-delay sweep at two dims (`egrv sweep c2 --dim 1,1.73`), runs pytest, prints signoff/pending and runs `signoff run signoff/egrv.toml`, whose spec item runs the contention and hold benches on the extracted cells. `.ci/run` calls the same command.

Other commands, from the project's root:

| command | what it does |
|---|---|
| `egrv template` | reads the kit's LEF and GDS into template/sg13g2_row.toml |
| `egrv build --cells all` | draws the cells and writes GDS, LEF, CDL and Verilog under build/ |
| `egrv check CELL` | builds one cell and prints signoff's drawn and logic items for it |
| `egrv char --corner typ --temp 27` | runs `signoff extract`, characterises every listed cell with ngspice and writes build/lib/egrv_typ_1p20V_27C.lib (likewise `--corner slow --temp 125`) |
| `egrv views` | writes build/verilog/ with `specify` delays from the typical Liberty, after `egrv char` |
| `egrv block pipeline` | runs the block's testbench, places and routes block/pipeline with the OpenROAD flow scripts into build/block/6_final.odb and .gds, and checks that the result holds the hand netlist (doc/block.md) |
| `make views` | copies the built LEF, CDL, Liberty and Verilog into lef/, cdl/, lib/ and verilog/, to be committed |
| `python -m egrv.char.summary` | writes reports/liberty_summary.md from lib/ and the kit's Liberty |
| `egrv sweep c2 --dim 0.75:6` | runs the C-element study's energy-delay bench on every two-input topology over the grid of dims, and on the extracted cells beside the kit's, into build/sweep/c2 (doc/sweep.md) |
| `make sweep` | the full sweep, with reports/sweep_c2.md and reports/sweep_c2.png copied into reports/; not part of `make test` |
| `make temps` | runs every bench at every corner from -40 to 150 C in 10 C steps and writes reports/temps.md; not part of `make test` |
| `make keeper-trial` | the schematic-level keeper trial of eg_c2wk_1 in studies/ (reports/keeper_c2wk_1.md), or of eg_c2wk_2 with `KEEPER_CELL=eg_c2wk_2` (reports/keeper_c2wk_2.md) |
| `make bridge-trial` | the schematic-level bridge trial of eg_c2sym_1 in studies/ (reports/bridge_c2sym_1.md) |

The commands run from the project's root with .venv/bin on PATH, which the Makefile sets. `egrv` runs the package of the project in the current folder, so a copy of the project that signoff makes for a planted fault is built with its own code.

## Required tools

The machine must have `signoff`, ngspice with the kit's OSDI models, OpenSTA (`sta`), OpenROAD with the OpenROAD flow scripts in $FLOW_HOME (default /opt/orfs/flow), Magic, Netgen, KLayout, Icarus Verilog and the ihp-sg13g2 kit under $PDK_ROOT. `signoff` is the project's sign-off. A build is signed off only when the last line of `signoff run signoff/egrv.toml` is SIGNOFF PASS. Until every row of signoff/pending is met, the verdict is SIGNOFF OPEN, and no release is cut. The specification is the locked file signoff/egrv.limits.toml, and signoff/pending lists everything that is not met or not built yet.

ngspice needs PDK=ihp-sg13g2, because the kit's .spiceinit reads it and the machine's default kit is sky130A. The Makefile and .ci/run set it.

## Step times

Each step prints its wall time. The table holds the times that `.ci/run` printed on clean clones of main with an empty HOME, on this 8-core machine, on an otherwise idle machine. The five-cell runs are at 1f45f8a, with all cores and under `taskset -c 0,1`, and the eight-cell run (eg_c2rs_1, eg_c2wk_2 and eg_c3_1 added) is at 5fd2a9a under `taskset -c 0,1`. The last column is at 8c56077, also under `taskset -c 0,1`, after eg_c2rst_1's constraints came to be searched over the load range. Before the shorter runs of 1f45f8a, .ci/run took 1397 s with all cores and 1886 s on two (at 10acc71).

| step | five cells, all cores | five cells, taskset -c 0,1 | eight cells, taskset -c 0,1 | eight cells at 8c56077, taskset -c 0,1 |
|---|---|---|---|---|
| install (venv and pinned packages) | 71 s | 85 s | 75 s | 53 s |
| build | 4 s | 4 s | 5 s | 2 s |
| char typ | 95 s | 360 s | 454 s | 353 s |
| char slow | 89 s | 338 s | 482 s | 333 s |
| views | 2 s | 3 s | 3 s | 1 s |
| block (testbench and flow) | 88 s | 94 s | 81 s | 54 s |
| sweep at two dims (38 ngspice runs with five cells, 42 with eight) | 30 s | 95 s | 64 s | 59 s |
| pytest | 84 s | 87 s | 72 s | 90 s |
| signoff run, with the contention and hold benches and seven faults (eleven at 8c56077) | 114 s | 198 s | 302 s | 172 s |
| within it, signoff's spec item, which runs the benches (as signoff prints it, alongside its other items) | 42 s | 152 s | 209 s | 123 s |
| total of .ci/run | 577 s | 1265 s | 1538 s | 1117 s |

eg_c3_1 has 761 main runs a corner, three times a two-input element's 245. It has six timing groups against four, each start state of them is reached along two paths instead of one, and it has 18 input energy tables against four. At 5fd2a9a the eight cells came to about 3,900 runs a corner with eg_c2rst_1's constraint searches, so characterisation took 0.24 CPU seconds a run on two cores. eg_c2rst_1 now searches its recovery and removal with 1 fF and 300 fF on Y and its pulse width at all seven loads, 114 searches a corner instead of 42, so it has about 2,380 runs a corner instead of 1,440 and the eight cells about 4,850. In the run at 8c56077 that took 0.14 CPU seconds a run, but the steps that did not change ran faster too (the block 54 s against 81 s), so the machine was quicker than at 5fd2a9a and the two rates do not compare. A run of .ci/run with all cores at 0f57012 (seven cells) took 600 s.

A hold run used to step at most 1 ns through its 10 us hold and took 26 to 30 s. Once the parting edge has settled nothing moves faster than the droop, so it now steps up to 50 ns and takes about 1 s, with every hold figure unchanged to the printed digit. The contention runs step up to 10 ps instead of 1 ps (31 s to 4 s a run), and their figures moved by at most 0.35 ps.

A characterisation run spends its time in the steps that ngspice takes around each edge, and each run replays its whole history. In the main session of eg_c2_1 at typ, run alone on one core, a run took 190 ms at 1 fF and 290 ms at 300 fF, with 360 to 510 time points, nearly whatever its window. The step cap of a hundredth of the window set about a third of those points in the flat parts, and the reset before every run, which re-reads the circuit, cost another 68 ms. The session took 74 s before and 50 s after these changes:

- the step is capped at a fortieth of a history slot, so a run has about 290 points
- the sources and the load are altered in place, with no reset, except before an operating point
- a delay run stops once Y lies within half the settled share of its new rail, and fails with its key if one slot after the edge has passed without that
- a slot is 2 ns plus 80 kohm times the load, which lets a two-high stack (sg13g2_a21oi_1 at slow and 300 fF) settle before the next edge

The rest of a run's cost is set by the charge tolerance. chgtol=1e-15 instead of 1e-16 took a quarter off the runs of eg_c2_1 and eg_c2rst_1 at typ, but moved delays by up to 1.2% and slews by 3%, so it stays. A corner is dealt to jobs of at most an eighth of its runs, the main runs of a cell in turn and its constraint searches in groups, so no session holds more than about 11% of a corner. With all cores a corner now takes about as long as the three parts of eg_c2rst_1's main runs (86 to 90 s each at typ).

On two cores characterisation is bound by the runs themselves, 0.32 CPU seconds a run before the shorter runs and 0.24 to 0.26 after, session loads included. For eleven cells we count about 7,700 runs a corner (five two-input elements of 245 runs, eg_c2asym_1 480, eg_c3_1 761, eg_c2rst_1 and eg_drchk_1 about 2,380 each with their constraints, eg_arb_1 about 500, and eg_rbit_1 none, since its bench judges it). At 0.24 s a run that is about 62 CPU minutes for both corners, so about 31 minutes on two cores. The other steps took about 10 minutes on two cores in the eight-cell run at 5fd2a9a, and the benches of the security cells and signoff's items on three more cells will add to them, so eleven cells should take about 40 to 45 minutes on two cores. A third corner of the same size would add about 15 minutes. For the release (14 cells at three corners, the hv set at two, both blocks, both signoff runs and the PUF study at four dies) the plan's release budget came to about 150 CPU minutes at these rates, and the wider constraint searches of the two reset cells add about 23 CPU minutes at three corners, so about 175 CPU minutes or 88 minutes on two cores. The release still does not fit in 60 minutes on two cores.

`make temps` is not part of `.ci/run`. It ran its 1000 ngspice runs in 6.7 minutes with all eight cores, partly beside a signoff run, at 2a1a907 (the run that wrote reports/temps.md). The hold runs take about 1 s each since their larger step.

`make sweep` is not part of `.ci/run` either. It ran its 162 ngspice runs in 86 s with all eight cores, in the run at e56bc73 that wrote reports/sweep_c2.md.

## Repository

| folder | contents |
|---|---|
| egrv/ | the package: cli.py, kit.py, template.py, schematic.py, build.py, check.py, block.py (the routed block), ngspice.py (the one ngspice runner), temps.py (make temps), sweep/ (the energy-delay sweep), cells/ (layout plans), layout/ (placer and rules), views/ (LEF, CDL and Verilog writers, Verilog delays from Liberty), char/ (characterisation and the Liberty writer) |
| schematics/ | hand-written cell schematics, one CELL.spice for each cell |
| studies/ | the schematic-level keeper and bridge trials, with their decks and runners |
| benches/ | the specification's contention and hold benches, which signoff runs on the extracted cells |
| block/pipeline/ | the pipeline block: hand netlist, flow configuration, constraints, dont_touch hook and testbench |
| template/ | sg13g2_row.toml, generated by `egrv template` |
| cdl/, lef/, lib/, verilog/ | committed copies of the built views |
| signoff/ | egrv.toml, the locked egrv.limits.toml and pending |
| tests/ | pytest, with tests/cases (our inputs) and tests/faults (planted faults) |
| doc/ | cells.md (datasheet), block.md (the routed block), sweep.md (the energy-delay sweep) and design_review.rst |
| reports/ | short generated reports, each naming the command that made it |
