# The energy-delay sweep

`egrv sweep c2` runs the bench of section 4.1 of the C-element study ("Evaluation of different transistor structures of C-Element gates") on SG13G2. It sizes schematics of the study's five two-input topologies over a factor dim, and it runs the same bench on the extracted netlists of our cells and of the kit's nearest cells. reports/sweep_c2.md holds the tables and reports/sweep_c2.png the energy-delay plot. Neither the optimum nor the ranking is a pass mark.

## Bench

Two sg13g2_inv_1 drivers feed A and B from ideal sources, and three sg13g2_inv_1 load Y. Drivers and loads are the kit's schematic cells, so every element sees the same input slope and the same load. The element has a supply of its own, and the energy is the charge drawn from it times vdd.

| item | value |
|---|---|
| source edges | 20 ps from rail to rail |
| arrival orders | A first by 300 ps, B first by 300 ps, and together |
| events per order | the inputs rise (Y rises), then they fall (Y falls), 4 ns apart |
| delay | later source edge at 50% to Y at 50% |
| energy | charge from the element's supply over the event's window, less the settled leakage of the state it ends in, times vdd |
| corners | typ (tt, 1.20 V, 27 C) and slow at -40 C (ss, 1.08 V) |
| time step | at most 20 ps, with ngspice's own error control |

Each arrival order is a copy of the bench in one deck, so one ngspice run gives all six runs of a point. Two more copies hold the inputs high and low for the whole run, and their supply currents are the settled leakage that the windows leave out. A point's delay is the worst of its six runs, reported with the label of the run that gave it, and its energy is the mean of the six, so it is the energy per output transition. The worst-case selector is egrv/sweep/select.py.

A run whose Y does not cross 50% inside its window, or crosses and is turned back by its keeper, does not switch. That is a result of its own in the tables and the plot, and a point with such a run has no delay and no energy. Any other gap fails the sweep: a missing or garbled measure, a window that starts or ends with Y off its rail by more than 1e-4 of vdd, and a held copy that is not in its state.

At dim = 1 every N device of an element is 0.74 um and every P device 1.12 um, at L = 0.13 um. dim scales every device but the keeper. A device that dim would take below 0.15 um is held there and the point is marked, which happens nowhere on the grid from 0.75 to 6.

| curve | study section | devices | notes |
|---|---|---|---|
| dynamic | 2.1 | 6 | one chain of A over B in each network onto YB, output inverter |
| weak feedback, study keeper | 2.2 | 8 | the dynamic element with a keeper of 1.2/0.13 um in each network |
| weak feedback, eg_c2wk_1 keeper | 2.2 | 8 | the same with eg_c2wk_1's keeper (0.30/0.50 um), read from its schematic |
| conventional | 2.3 | 12 | YB = not MAJ(A, B, Y), with the Y device next to YB |
| symmetric | 2.4 | 12 | chains in both orders, joined by a bridge that Y turns on |
| RS latch | 2.5 | 14 | S = NAND(A, B), Q = OAI21(A, B, Y), Y = NAND(S, Q) |

The extracted rows run eg_c2wk_1, eg_c2wk_2, eg_c2_1, eg_c2sym_1, eg_c2rst_1 (RESET_B high) and eg_c2rs_1 as `signoff extract` writes them. eg_c2wk_2 takes the same three loads as the others, which is half the fan-out that it is drawn for. The kit's cells are extracted by the same command from the kit's GDS. The kit-gate C-element is what a user builds from kit cells: sg13g2_nand2_1 for S, sg13g2_o21ai_1 for Q and sg13g2_nand2_1 for Y. sg13g2_inv_1 and sg13g2_a21oi_1 have one switched input, so they run one order. The AOI is switched through A1, with A2 high and B1 low, so its path is the two-high N stack that the RS form fuses.

## Results

The figures below are from the `make sweep` run that wrote reports/sweep_c2.md, at the typical corner unless named.

| curve | optimum dim | worst delay (ps) | energy (fJ) |
|---|---|---|---|
| dynamic | 1.73 | 118.3 | 20.0 |
| symmetric | 1 | 127.0 | 21.2 |
| conventional | 1.25 | 182.6 | 24.6 |
| weak feedback, eg_c2wk_1 keeper | 3 | 139.1 | 32.9 |
| RS latch | 1.5 | 195.8 | 33.0 |
| weak feedback, study keeper | 6 | 232.8 | 84.6 |

Ranked by the energy-delay product at each optimum, the order is dynamic, symmetric, conventional, weak feedback with our keeper, RS latch and weak feedback with the study's keeper, at both corners. The study's order is dynamic, weak feedback, symmetric, RS latch, conventional.

Our extracted cells are 0.56 to 0.90 times the kit-gate C-element's delay at both corners. eg_c2sym_1 is the fastest (112.8 ps at typ) and the smallest (16.33 um2 against 23.59 um2). eg_c2rst_1 is 1.15 times the kit-gate element's area, for its reset footer and pull-up. The five single-drive elements other than eg_c2rs_1 take 0.71 to 0.96 times the kit-gate element's energy.

eg_c2rs_1 is the kit-gate element's own circuit drawn as one cell, so it shows what drawing the three gates together gains. It takes 0.85 times the area (11 sites against 13) and 0.85 times the delay at typ (0.90 at slow), but 1.21 times the energy (1.20 at slow). Its output NAND pulls Y down as sg13g2_inv_1 does, with two series chains where the kit's sg13g2_nand2_1 has one, and its P devices come in pairs because they share the chains' gate columns. So S and Q each drive four gates instead of two, and that is where the extra energy goes. eg_c2wk_2 doubles eg_c2wk_1's output inverter. Into the bench's three loads that saves 3.9 ps at typ for 2.3 fJ more, and at slow it is 1.5 ps slower. Its keeper is stronger (L 0.40 um against 0.50 um) and its YB heavier, and both lengthen the keeper fight.

## Why the ranking differs from the study's

The dynamic element leads, as in the study. It has the fewest devices, two gates on each input and nothing that fights its stacks, and its optimum falls on sqrt(3).

The symmetric element comes second. Once both inputs have arrived, both of its chains conduct in parallel, so at a given dim YB is pulled twice as hard as in the dynamic element. Each input also drives twice the gate area, so its optimum moves down by about sqrt(2), to dim 1 on our grid. There it is 9 ps slower than the dynamic element at its own optimum, for about 1 fJ more.

The weak-feedback element loses its place through keeper contention. Its keeper conducts against the stack until Y flips, so the stack must first sink the keeper's current, and that current also flows as a crowbar for the whole fight. With eg_c2wk_1's keeper, the element is slow at small dim (295 ps at dim 0.75 at typ, and 2.56 ns at slow) and reaches its best delay at dim 3, where the input capacitance has grown to 1.7 times that of the dynamic element at its optimum, with 65% more energy. With the study's starting keeper of 1.2/0.13 um, which is about 15 times stronger in W/L, the stacks do not flip Y below dim 4 at typ and dim 5 at slow. So the study's finding that this keeper makes the best weak-feedback element does not hold on SG13G2 at 1.2 V.

The conventional element beats the RS latch, which the study placed above it. Its feedback devices add one unit load to Y and two drains to YB, but they never fight the stacks. When both inputs have arrived, the feedback branch towards the old rail is already cut by the inputs' own devices. The RS latch instead takes two gates from the inputs to Y, and its Y fall waits for Q to rise through the two-high P stack of the OAI and then for the two-high N stack of the output NAND. Every worst case of the RS latch, at both corners, is a Y fall. It also has the most devices, 14, with four gates on each input, so it draws the most energy at every dim. The study notes that the RS form pays off where the inputs and outputs are dual rail, which this single-rail bench does not exercise.

## eg_c2_1 against eg_c2wk_1

A review bench found eg_c2_1 faster than eg_c2wk_1 after extraction (95 against 107 ps at tt). This bench agrees on the order, 129.3 against 132.7 ps at typ and 198.8 against 216.3 ps at slow. The delays are longer because they include the driving inverter. The reason is the same contention as above. eg_c2wk_1's keeper stays on against its stacks until Y flips. eg_c2_1's feedback devices (0.40 um N, 0.50 um P) are cut off by A and B before YB moves, so they only load YB and Y, and they are narrow enough that the load costs less than the fight. The fight also shows in the energy, 22.1 fJ for eg_c2wk_1 against 18.7 fJ for eg_c2_1. The schematic curves give the same order near unit size (183 against 206 ps at dim 1, typ). At large dim the weak-feedback curve wins, because its keeper stays small while the conventional element's feedback grows with dim.

## Checks of the sweep's own figures

| figure | second measurement | test |
|---|---|---|
| delay | the later source's and Y's 50% crossings read from the waveform of the same run (conventional element, dim 1.73, typ), for all six runs, within 1 ps | tests/test_sweep_second.py |
| energy | the rise plus fall of each order of the dynamic element at dim 1, typ, against vdd squared times the gate and junction capacitance of Y, YB, the inner nodes and the loads' gates, from the kit's PSP cards. The measured energy is 1.27 to 1.38 times the sum, inside a band of 0.9 to 1.8 | tests/test_sweep_second.py |
| worst case | unequal delays in both orders keep their own label, a missing or garbled measurement fails, and "does not switch" is a result | tests/test_sweep_select.py |
| bench log | genuine logs of a switching point and of a point that never switches, and edited copies just past each limit | tests/test_sweep_bench.py |
| report | the optimum, the ranking and the ratios from small results in both orders, and garbled or missing results | tests/test_sweep_report.py |

The hand sum leaves out the short-circuit current and the extra charge of the loads' gate-drain overlap, so the measured energy lies above it. We compared the 20 ps step once with steps of 5 and 1 ps at the slow corner, at -40 C, for the dynamic element and the RS latch at dim 1.73 and the weak-feedback element with our keeper at dim 1. The delays agreed within 3 ps (0.7%) and the energies within 0.5%.

The fault worst_order_reversed plants a selector that pairs each delay with the label of the other order. signoff/egrv.toml lists it twice, once for each order in which the unequal delays are presented, and signoff's faults item requires the matching case of tests/test_sweep_select.py to fail in each.

## Running it

`make sweep` runs the full grid of 12 points, both corners and the extracted rows, 162 ngspice runs, and copies the report and the plot into reports/. The README gives its time. `make test` runs `egrv sweep c2 --dim 1,1.73` into build/sweep/c2 only, so that CI runs the whole path on every change.
