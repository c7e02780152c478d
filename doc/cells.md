# egrv cell datasheet

This datasheet covers the cells drawn so far, eg_c2wk_1, eg_c2wk_2, eg_c2_1, eg_c2sym_1, eg_c2rst_1, eg_c2asym_1, eg_c2rs_1 and eg_c3_1. Their timing, power and pin capacitance are in the committed Liberty files lib/egrv_typ_1p20V_27C.lib and lib/egrv_slow_1p08V_125C.lib, and reports/liberty_summary.md lists the main figures beside the kit's inverter and NAND. Each cell also has a LEF view in lef/, a CDL netlist in cdl/ in the kit's form, written from the hand schematic, and a Verilog model in verilog/. Figures name the run that made them.

## Function

eg_c2wk_1, eg_c2wk_2, eg_c2_1, eg_c2sym_1, eg_c2rst_1 and eg_c2rs_1 are two-input Muller C-elements. eg_c2wk_2 is eg_c2wk_1 with twice the output drive, for a net that forks to several receivers. eg_c3_1 is the three-input element: Y rises when A, B and C are all 1, falls when all three are 0, and holds while they differ, so Y = ABC + Y(A+B+C). Y rises when A and B are both 1, falls when both are 0, and holds its value while they differ. eg_c2rst_1 adds an active-low reset: while RESET_B is low, Y is 0 whatever A and B are, and once RESET_B is high again the cell behaves as eg_c2_1 from that state. eg_c2asym_1 is the asymmetric element, which awaits both inputs on the way up but only A on the way down, so Y = A&(B|Y). Y rises when A and B are both 1 and falls as soon as A is 0, whatever B is. The Verilog model is a UDP with no initial value, so an element that neither an input pair nor a reset has set reads x in simulation.

| pin | direction | layer | notes |
|---|---|---|---|
| A | input | Metal1 (and Metal2 in eg_c2_1 and eg_c2rst_1) | pad between the N and P devices, centred 1.13 um from the left edge. In eg_c2sym_1 a line along the channel from 0.765 to 2.25 um |
| B | input | Metal1 (and Metal2 in eg_c2_1 and eg_c2rst_1) | pad between the N and P devices, centred 0.65 um from the left edge, 0.48 um in eg_c2sym_1 |
| A in eg_c2asym_1 | input | Metal1 and Metal2 | pad above the channel over the A gates, centred 0.77 um from the left edge and 2.225 um above the bottom, with Metal2 to the gate of PA |
| B in eg_c2asym_1 | input | Metal1 | pad above the P devices, centred 2.155 um from the left edge and 2.78 um above the bottom |
| A in eg_c2rs_1 | input | Metal1 | pad between the N and P devices, centred 0.405 um from the left edge, on a line across the P devices (y = 2.52 to 2.68 um) that reaches the second A gate at 4.21 um |
| B in eg_c2rs_1 | input | Metal1 and Metal2 | pad between the N and P devices, centred 1.135 um from the left edge, with Metal2 over the N devices (y = 0.97 to 1.17 um) to the second B gate |
| A in eg_c3_1 | input | Metal1 and Metal2 | line above the VSS rail (y = 0.44 to 0.65 um) from 1.43 to 2.60 um, with a Metal2 hop over the middle VSS strap to the feedback's A gate |
| B in eg_c3_1 | input | Metal1 | line across the P devices (y = 2.52 to 2.68 um) from 0.83 to 4.58 um, which steps down to the feedback's B gate, widened to 2.81 um between 1.82 and 2.60 um to take a Via1 |
| C in eg_c3_1 | input | Metal1 and Metal2 | pad between the N and P devices, centred 0.43 um from the left edge, with Metal2 along the channel to the other C gates |
| RESET_B | input, eg_c2rst_1 only | Metal1 | pad above the YB line, centred 3.615 um from the left edge and 2.225 um above the bottom |
| Y | output | Metal1 | line above the VSS rail, joined to the N drain of the output inverter |
| Y in eg_c2wk_2 | output | Metal1 | the drain column of both inverter fingers, 3.045 um from the left edge, and a line along the channel (y = 1.645 to 1.855 um) from there to 4.105 um, over the keeper gate |
| Y in eg_c3_1 | output | Metal1 | line between the N and P devices (y = 1.92 to 2.13 um) from 4.42 to 6.99 um, joined to the output inverter's drains at 6.91 um |
| Y in eg_c2rs_1 | output | Metal1 | line along the foot of the P devices (y = 2.06 to 2.27 um) from 1.71 to 3.61 um, with the N drain's column at 2.32 um |
| VDD, VSS | supply | Metal1 | rails 0.44 um wide, centred on the cell's top and bottom edges |

| A | B | Y next |
|---|---|---|
| 0 | 0 | 0 |
| 0 | 1 | Y |
| 1 | 0 | Y |
| 1 | 1 | 1 |

| A | B | C | Y next (eg_c3_1) |
|---|---|---|---|
| 0 | 0 | 0 | 0 |
| 1 | 1 | 1 | 1 |
| any other | | | Y |

| RESET_B | A | B | Y next (eg_c2rst_1) |
|---|---|---|---|
| 0 | any | any | 0 |
| 1 | 0 | 0 | 0 |
| 1 | 0 | 1 | Y |
| 1 | 1 | 0 | Y |
| 1 | 1 | 1 | 1 |

| A | B | Y next (eg_c2asym_1) |
|---|---|---|
| 0 | 0 | 0 |
| 0 | 1 | 0 |
| 1 | 0 | Y |
| 1 | 1 | 1 |

## Circuits

eg_c2wk_1, eg_c2wk_2, eg_c2_1, eg_c2sym_1 and eg_c2rst_1 pull the internal node YB through two series chains of B and A transistors, each chain of unit width, so that the stack is as strong as the kit's unit inverter (N 0.74 um, P 1.12 um, L 0.13 um). In eg_c2sym_1 the two chains run in opposite order. In eg_c2rst_1 a reset footer lies under the chains and costs some of that strength, as the section on its reset explains. eg_c2asym_1 and eg_c2rs_1 have networks of their own, which their sections below describe. The output inverter of every _1 cell is of sg13g2_inv_1's size, and that of eg_c2wk_2 has two such fingers. The schematics in schematics/ are the design source and give every device's W and L.

| cell | topology (study section) | devices | what holds YB |
|---|---|---|---|
| eg_c2wk_1 | weak feedback (2.2) | 12 | a weak keeper inverter from Y back to YB, W 0.30 um, L 0.50 um |
| eg_c2wk_2 | weak feedback (2.2) with a drive-2 output inverter | 14 | a weak keeper inverter, W 0.30 um, L 0.40 um |
| eg_c2_1 | conventional, YB = not MAJ(A, B, Y) (2.3) | 16 | a feedback network NY in series with NA and NB in parallel, and its mirror, N 0.40 um and P 0.50 um |
| eg_c2sym_1 | symmetric (2.4): one chain with A nearer YB and one with B nearer YB, their middle nodes joined by a bridge gated by Y, in each network | 12 | the chains themselves, through the bridge that the last output left on, N and P 0.30 um |
| eg_c2rst_1 | conventional with reset (3.1): eg_c2_1's element, a P pull-up on YB and an N footer under the whole N network, both gated by RESET_B | 20 | as eg_c2_1 |
| eg_c2asym_1 | asymmetric (3.2), both networks derived from Y = A&(B\|Y) | 10 | NY in series with NA, N 0.74 um, and PB in series with PY, P 0.50 um |
| eg_c3_1 | conventional with three inputs, YB = not (ABC + Y(A+B+C)) | 28 | a feedback network NY in series with NA, NB and NC in parallel, and its mirror, N 0.40 um and P 0.50 um |
| eg_c2rs_1 | RS latch (2.5): Y = NAND(S, Q) with S = NAND(A, B) and Q = OAI21(A, B, Y) | 18 | the latch of the output NAND and the OAI21, which hold each other while A and B differ |

The feedback network of eg_c2_1 and eg_c2rst_1 only holds YB and never fights the stacks, so its devices are narrow. In eg_c2wk_1 the stacks must overpower the keeper whenever Y changes, which sets the keeper size. The bridges of eg_c2sym_1 fight nothing either, as the next section shows.

## Bridges of eg_c2sym_1

eg_c2sym_1 is the study's symmetric element (section 2.4). Its pull-down of YB is a chain with A above B (XNA1 over XNB1, middle node n1) beside a chain with B above A (XNB2 over XNA2, middle node n2), and the N bridge XNY, gated by Y, joins n1 and n2. The pull-up is the mirror, with middle nodes p1 and p2 and the P bridge XPY. Swapping A and B swaps the two chains, so the inputs are interchangeable. When A and B agree, both chains of one network conduct and the other network is cut, as in the dynamic element, and Y follows. The bridge of the network that has just pulled YB then turns on with the new Y, and the bridge of the other network turns off.

Take the hold state A=0, B=1 after a rise. While A and B were both 1, both N chains pulled YB to VSS, Y rose and XNY turned on. When A falls, XNA1 and XNA2 turn off, so neither chain reaches VSS by itself: the first has lost its upper device and the second its lower one. Their other devices and the bridge still form a path, from YB through XNB2 to n2, through XNY to n1 and through XNB1 to VSS, and all three gates are high (B, Y and B). On the P side XPA1 and XPA2 turn on, but XPA1 leads only to p1, which XPB1 (B high) and XPY (Y high) cut off from VDD, and XPB2 is off. So nothing pulls YB up, and a static path holds it low against leakage alone. A=1, B=0 is the mirror case through XNA1, XNY and XNA2, and after a fall XPY holds YB high in the same way. Without the bridge both chains would be open in this state and YB would float, as in the dynamic element.

The chains are sized as in eg_c2_1, N 0.74 um and P 1.12 um. Two such devices in series pull like one of half the width, and the two chains in parallel like one device of the unit inverter's width. The bridges come from the schematic-level trial of reports/bridge_c2sym_1.md (`make bridge-trial`), which holds each state for 10 us at 150 C at all five corners and times the later input to Y at the slow corner and -40 C, with inv_1 drivers and three inv_1 loads. We take the narrowest bridge that holds, W 0.30 um for both, the kit's narrowest device, whose contacts need no dog-bone. Its worst droop is 0.93% of vdd (fs, Y high, A=1 B=0) against the 10% limit, and its slowest later-input delay is 139 ps (Y falling), against 144 ps with 0.74 um bridges. A 0.15 um bridge also holds, but it would need a dog-bone at each contact. The droop grows with the bridge's width, from 0.75% at 0.15 um to 1.37% at 0.74 um at fs. It is set at the parting edge, not by leakage, since with the chosen bridge less than 0.01% of vdd is left at the end of the hold. We read the growth as coupling through the bridge's gate, which is Y, from the middle nodes that swing at that edge; the trial does not measure those nodes.

These are schematic figures. The hold rows of the specification (hold_c2sym_1_high and _low) will measure the extracted cell.

## Reset of eg_c2rst_1

eg_c2rst_1 is eg_c2_1 with two additions, as the study's section 3.1 describes. A P device from VDD to YB is gated by RESET_B, and an N footer gated by RESET_B lies between the node nf and VSS. The sources of both chains and of the N feedback meet at nf, so every N path of YB reaches VSS only through the footer. While RESET_B is low, the P device pulls YB up and the footer cuts the whole N network from VSS, so nothing fights the pull-up and Y falls to 0 whatever A, B and Y were. While RESET_B is high, the P device is off, the footer conducts, and the cell is eg_c2_1 with the footer in series under its pull-down.

| device | size | why |
|---|---|---|
| footer XNR1 to XNR3 | three fingers of 0.96 um each, 2.88 um in all, L 0.13 um | The footer is in series with the chains, so it is as wide as the row allows. 0.96 um is the tallest N device that fits where no wire runs beneath it (an N gate keeps 0.30 um from the VSS tie's pSD), and with three fingers the last one's VSS is the output inverter's source. Adding conductances in series, the chains (0.74 um) over the footer pull YB down like one device of about 0.59 um, 80% of the unit inverter's 0.74 um. Two more fingers, to keep the inverter's VSS shared, would add about two sites and raise the estimate only to 0.64 um. |
| reset pull-up XPR | 0.50 um, L 0.13 um | It conducts only while the footer is off, so it fights nothing and needs no strength. A narrow device keeps the load that it adds to YB and to the RESET_B pin small. |

These estimates are hand calculations, not simulations. signoff's logic item runs the extracted netlist through every input vector and state, reset included, and compares the settled output with the Verilog function. In `egrv check eg_c2rst_1` it agreed in all 96 steps at each of the five corners. The timing of the reset arcs is in the section on timing and power.

## Asymmetric element eg_c2asym_1

eg_c2asym_1 follows the study's section 3.2, where B is not awaited on the return to 0. The study removes the B transistor from the series P branch of the dynamic element. Applied to the conventional element alone, that leaves NB in the N feedback pair, so a falling A has to raise YB against NB and NY. The architecture's schematic trial put that fall at 426 ps against 171 ps at the ss corner, 1.08 V and -40 C. We therefore derive both networks from the function Y = A&(B|Y). YB is pulled down when A&(B|Y) holds and pulled up when it does not, that is when A=0, or B=0 and Y=0.

| network | devices | conducts when |
|---|---|---|
| pull-down of YB | NA (two fingers) from n1 to VSS, under NB (two fingers) and NY in parallel from YB to n1 | A=1, and B=1 or Y=1 |
| pull-up of YB | PA from YB to VDD, beside PB from VDD to p1 in series with PY from p1 to YB | A=0, or B=0 and Y=0 |
| output | inverter from YB to Y | always |

Y rises through NA and NB once A and B are both high, and PA alone raises YB once A falls. NY and the PB-PY pair hold YB in the states with A=1 and B=0. No device opposes a change of Y: PA and PB are off while NA and NB pull YB down, and NA, which every N path passes, is off while PA pulls YB up.

| device | size | why |
|---|---|---|
| NA, NB | two fingers each of 0.74 um, L 0.13 um | They are in series when Y rises. Two fingers of unit width on each side pull YB down like one device of 0.74 um, the unit inverter's N width. |
| NY | 0.74 um | It only holds YB low, but it shares the N strip of NA and NB and so takes their width. |
| PA | 1.12 um | It alone raises YB when A falls, so it has the unit inverter's P width. |
| PB, PY | 0.50 um | They only hold YB high while A=1 and B=Y=0, so they are narrow, as the feedback devices of eg_c2_1 are. |

The order of each series pair is chosen against charge sharing in the events that leave Y alone. NA lies at VSS, so when A rises while B and Y are low, NB and NY are off and YB shares no charge with n1. PB lies at VDD, so when B falls while A and Y are high, p1 charges from VDD while PY keeps it off YB.

These widths come from adding conductances by hand, not from a simulation. signoff's logic item runs the extracted cell through every input vector and state, and in `egrv check eg_c2asym_1` it agreed with the Verilog model in all 48 steps at each of the five corners.

## RS-latch element eg_c2rs_1

eg_c2rs_1 is the study's RS-latch element (section 2.5). The set gate S = NAND(A, B) and the latch gate Q = OAI21(A, B, Y), in which the reset OR(A, B) is fused, drive the output gate Y = NAND(S, Q). When A and B are both 1, S falls and Y rises, and Q then falls because Y and A+B are both high. When both are 0, Q rises through its A-B pull-up, and with S high Y falls. While A and B differ, S is high and Q = not Y, so the OAI21 and the output NAND form a latch that holds Y. It is the circuit of the kit-gate C-element (sg13g2_nand2_1, sg13g2_o21ai_1 and sg13g2_nand2_1) drawn as one cell.

| gate | devices | size |
|---|---|---|
| S = NAND(A, B) | NSA over NSB, PSA beside PSB | N 0.74 um, P 1.12 um, the kit's nand2_1 |
| Q = OAI21(A, B, Y) | NQA beside NQB from Q to q1, over NQY; PQY beside PQA over PQB | N 0.74 um, P 1.12 um, the kit's o21ai_1 widths |
| Y = NAND(S, Q) | two chains of NYS over NYQ, and four P devices, two on S and two on Q | N 0.74 um, P 1.12 um |

The sweep's RS-latch curve (reports/sweep_c2.md) is flat near unit size: at typ its worst delay is 200.3 ps at dim 1, 195.8 ps at its optimum dim 1.5 and 199.6 ps at dim 2, while its energy grows from 25.0 to 33.0 and 40.8 fJ. So the set and latch gates take the unit widths. The output gate must pull Y no weaker than sg13g2_inv_1, and a two-high N stack of unit devices pulls like a device of half the width, so the output NAND has two chains. Its four P devices are stronger than needed (one of them alone pulls like inv_1's P device), but they share the gate columns of the chains in the one diffusion island that the cell is drawn in. Nothing in the cell fights another device. Each gate is static CMOS, so the held state has a static path in every hold case.

The cell takes 11 sites (19.96 um2) against the 13 sites (23.59 um2) of the three kit cells. In the Liberty of `make lib` at the point of the Verilog models (96.6 ps input slew, 23.4 fF), the later input reaches Y in 144.1 ps rising and 202.0 ps falling at typ, against 172.0 and 276.2 ps composed from the kit's own tables, and in 213.7 and 309.9 ps at slow against 253.8 and 418.1 ps (reports/liberty_summary.md). The energy goes the other way. On the sweep's bench of the extracted netlists (reports/sweep_c2.md, `make sweep` at e56bc73) it takes 0.85 times the kit-gate element's delay and 1.21 times its energy per output transition at typ, 0.90 and 1.20 at slow. The output gate's doubled chains and P devices make S and Q drive four gates each where the kit's nand2_1 has two, and they draw that energy on every edge. A and B load their drivers with 6.0 and 5.6 fF at typ, against 7.3 to 8.1 fF for eg_c2_1.

## Three-input element eg_c3_1

eg_c3_1 is the conventional element with three inputs, YB = not (ABC + Y(A+B+C)). It joins three signals in one level, where a tree of two-input elements needs two. YB is pulled down by three series chains of NA over NB over NC, beside NY in series with NA4, NB4 and NC4 in parallel, and pulled up by the mirror. Once all three inputs agree, the chains of one network conduct and the feedback branch towards the old rail is already cut by the inputs' own devices, so nothing fights the chains. While the inputs differ, the feedback branch that the stored Y turns on holds YB through the inputs that are still at the old level.

| devices | size | why |
|---|---|---|
| chains NA1 to NC3, PA1 to PC3 | three chains of three, N 0.74 um and P 1.12 um, L 0.13 um | Three devices in series pull like one of a third of the width, and three such chains in parallel like one of full width, so YB is pulled as the unit inverter pulls. |
| feedback NY, NA4 to NC4, PY, PA4 to PC4 | N 0.40 um, P 0.50 um | They only hold YB, as in eg_c2_1. |
| output inverter | N 0.74 um, P 1.12 um | the kit's sg13g2_inv_1 |

The strength costs input capacitance. Each input drives three chain gates of N 0.74 um and P 1.12 um and one feedback pair, 6.48 um of gate width against 4.62 um in eg_c2_1 and 1.86 um in sg13g2_inv_1. In the Liberty of `make lib` at 2a1a907 the inputs take 9.2 to 9.4 fF at typ, against 7.3 to 8.1 fF for eg_c2_1 and 2.9 fF for sg13g2_inv_1, so a driver sees about 1.2 times the load of a two-input element's input.

The same Liberty compares eg_c3_1 with two eg_c2_1 in series, the first joining A and B and the second its output and C (reports/liberty_summary.md). The pair's delay is composed stage by stage from our tables, and tests/test_summary.py finds OpenSTA equal to it within 5% (it agreed to 0.1 ps).

| corner | cells | later input to Y, rise (ps) | fall (ps) | area (um2) | input capacitance (fF) |
|---|---|---|---|---|---|
| typ | eg_c3_1 | 167.8 | 175.5 | 27.22 | A 9.23, B 9.19, C 9.44 |
| typ | two eg_c2_1 | 238.4 | 241.6 | 43.55 | A 7.25, B 8.10, C 8.10 |
| slow | eg_c3_1 | 250.8 | 266.9 | 27.22 | A 8.92, B 8.90, C 9.05 |
| slow | two eg_c2_1 | 360.1 | 370.3 | 43.55 | A 7.02, B 7.83, C 7.83 |

eg_c3_1 is 70 ps faster on a rise and 66 ps on a fall at typ, and takes 15 sites against 24. Its inputs load their drivers by 0.5 to 2 fF more, which at a unit driver costs a few ps of the gain. signoff's logic item runs the extracted cell through every input vector and state, and in `egrv check eg_c3_1` it agreed with the Verilog model in all 96 steps at each of the five corners.

## Timing and power

`egrv char` characterises each cell at the typical corner (tt, 1.20 V, 27 C) and the slow corner (ss, 1.08 V, 125 C) on the netlist that `signoff extract` writes, with the kit's device models. The Liberty header follows sg13g2_stdcell: times in ns, capacitance in pF, energy in pJ and leakage in pW, delays from 50% of the input to 50% of the output, and slews from 20% to 80%. The delay tables use the kit's own index of seven input slews (18.6 ps to 2.51 ns) and seven loads (1 fF to 300 fF), so our tables and the kit's line up in OpenSTA.

The state is a statetable on A and B (and RESET_B), with Y's function IQ. Each arc from A or B carries a `when` condition on the other input, because a C-element's input moves Y only when the other input already agrees. RESET_B falling is a `clear` arc with no condition, and RESET_B rising raises Y when A and B are both high. Only a pin that the cell names as asynchronous (RESET_B) carries clear or preset arcs, with its recovery and removal. Every other arc is combinational, so OpenSTA times it with its default settings (tests/test_char_arcs.py asks it for a path through every data arc of both Liberty files). Where a state can be reached in several ways, the inner nodes hold different charges, so each delay and slew entry is the largest over up to six ways into its start state, and the energy entry is that of the way with the slowest delay. An arc with no condition starts from every state that it moves, and it takes the first way into each of them before any second way. The clear of eg_c2rst_1 from A low and B high is quicker than from A and B high but ends in a slower edge, so its delay and slew come from different states (tests/test_c2rst_clear.py prints both).

| figure | how egrv char measures it |
|---|---|
| delay and slew | the input ramps linearly over its 20% to 80% slew divided by 0.6, into a capacitor load |
| output energy (internal_power of Y) | energy drawn from VDD over the edge, less the leakage of the state that the edge settles in (an operating point of that state) and, on a rising output, less the charge that the load takes, times vdd. The run stops once the input ramp has ended and Y lies within half the settled share of vdd (egrv/char/energy.py) of its new rail. It must lie on its rail within that share at the start of the window, and a run that is not settled one history slot after its edge fails |
| input energy (internal_power of an input) | energy drawn from VDD when the input moves and Y stands, less the settled leakage as above, one table for each state of the other pins |
| pin capacitance | charge that the input source delivers over its swing, at a 50 ps slew, over the edges of the pin that do and do not move Y. The figure is the geometric mean of the largest and the smallest |
| leakage | DC operating point in three states (all inputs low, all high, and a held 1 with the inputs parted), from VDD and the input sources |
| recovery, removal and pulse width of RESET_B | the shortest time at which Y still ends right with its delay pushed out by at most 10%, or at which a Y that must stand moves by at most 10% of vdd. Each entry is the largest over loads on Y of 1 fF and 300 fF (Y's max_capacitance) for recovery and removal, and over all seven loads of the delay tables for the pulse width |

The characterisation plan of eg_c2asym_1 (egrv/char/plan.py) has three output arcs. Y rises from A when B is high and from B when A is high, and A falling lowers Y from every state, so its arc has no condition. It is a combinational arc, not a `clear`, because A is a data pin and OpenSTA leaves clear arcs out of timing by default. B falling moves Y in no state, so it has no arc. The statetable has three rows: A low sets IQ low, A and B high set it high, and A high with B low holds it.

A C-element stores when its inputs part, so the recovery and removal of RESET_B are taken against the falling edge of A and of B. Releasing RESET_B while A and B are high raises Y, and the later falling input then holds it high. If that input falls first, Y stays low.

In eg_c2rst_1 Y is the stored state, because the feedback devices are gated by Y. A heavier Y must swing further before the new state latches, so it needs a longer reset pulse and an earlier release. A constraint table has no load axis and OpenSTA applies it at every load, so each entry is taken over the whole load range. At the quickest slews 300 fF sets the recovery and the pulse width, and 1 fF sets the removal, where Y glitches furthest. The pulse width at the slowest slew peaks inside the load range, so it is searched at every load. tests/test_c2rst_constraints.py runs each figure again with three sg13g2_inv_1, 1 fF, 23.4 fF and 300 fF on Y.

The table gives the delay from the later input to Y at the point that the Verilog models use (96.6 ps input slew, 23.4 fF load), the slowest of A and B for each edge. The figures of our cells come from lib/, through reports/liberty_summary.md (written by `python -m egrv.char.summary` from the Liberty that `make lib` wrote for commit 2a1a907). The kit-gate C-element is composed by hand in that report from the kit's own tables, stage by stage, and tests/test_summary.py finds OpenSTA within 5% of it.

| cell | typ rise (ps) | typ fall (ps) | slow rise (ps) | slow fall (ps) | area (um2) |
|---|---|---|---|---|---|
| eg_c2wk_1 | 157.3 | 177.1 | 229.5 | 254.5 | 18.14 |
| eg_c2wk_2 | 126.1 | 156.7 | 179.5 | 219.3 | 18.14 |
| eg_c2_1 | 152.1 | 150.7 | 222.9 | 224.8 | 21.77 |
| eg_c2sym_1 | 142.5 | 139.2 | 209.9 | 209.0 | 16.33 |
| eg_c2rst_1 | 163.2 | 155.4 | 240.5 | 232.0 | 27.22 |
| eg_c2asym_1, fall from A alone | 155.3 | 160.9 | 230.7 | 236.6 | 18.14 |
| eg_c2rs_1 | 144.1 | 202.0 | 213.7 | 309.9 | 19.96 |
| eg_c3_1, the slowest of A, B and C | 167.8 | 175.5 | 250.8 | 266.9 | 27.22 |
| kit gates: sg13g2_nand2_1, sg13g2_o21ai_1, sg13g2_nand2_1 | 172.0 | 276.2 | 253.8 | 418.1 | 23.59 |

Every two-input element of ours is faster than the kit-gate C-element, at typ by 9 to 46 ps on a rise and by 74 to 137 ps on a fall, and at slow by 13 to 74 ps and 108 to 209 ps. eg_c2rs_1 gains least on a fall, since its fall passes the same two gates as the kit's, and eg_c2wk_2 most on a rise, since its inverter is twice as strong into the same load. The kit's fall passes through an O21AI, whose rising output has two P devices in series. eg_c2sym_1 is the fastest and the smallest, since its chains need no separate feedback network. The weak-feedback element is the slowest on a falling output, because its stacks fight the keeper. B of eg_c2asym_1 loads its driver least, 2.7 fF, and the inputs of eg_c2wk_1 and eg_c2sym_1 and A of eg_c2asym_1 take 4.6 to 5.2 fF, where the feedback devices of eg_c2_1 and eg_c2rst_1 bring theirs to 7.3 to 8.1 fF. The footer of eg_c2rst_1 adds about 11 ps to its rise over eg_c2_1, and a low RESET_B clears Y in 262 ps (typ) through the 0.50 um reset pull-up. In eg_c2asym_1 only A can lower Y, and B has no arc on its fall.

The internal energy of Y at the same point, in reports/liberty_summary.md from the same run, is 4.1 to 13.4 fJ on a rise and 13.7 to 26.5 fJ on a fall at typ, the largest over the `when` conditions of each input. eg_c2rs_1 takes the most on a rise, for its doubled output gate, and eg_c2wk_2 the most on a fall, for its keeper fight and its larger inverter. The kit's inverter and NAND take 1.7 to 4.2 fJ, since a C-element moves YB, its stacks and the output inverter on every edge. At the heaviest grid point (2.51 ns input slew, 300 fF) the energy grows, most in eg_c2wk_1, whose stacks fight the keeper for as long as the slow input edge lasts: 108.6 fJ on a falling Y at typ. Each energy is what VDD gives over the window less the leakage of the state that the edge leaves and, on a rise, less the charge that the load takes. The Liberty before these rules took the supply current at the end of the window as the leakage and C V squared for the load, which at the slow corner put the rise energy of eg_c2sym_1 at 2.9 fJ with an 18.6 ps slew into 300 fF, against 3.8 fJ now. tests/test_char_session.py compares the slowest slew and largest load of eg_c2sym_1 with a window 50 ns longer.

Our output energy is split between the edges by where the charge from VDD goes. A rise carries what VDD gives over the window, so it holds the charge of the inner nodes and of Y's own capacitance, less the leakage of the settled final state and less what the load takes (the load's C V squared is left to the net). A fall carries only what VDD gives during the fall, less the same leakage, and at a fast input edge it can come out negative, because the input lifts Y above VDD through the gate-drain capacitance and the P device returns that charge to VDD. The kit's tables give the two edges about equal shares, so per edge ours differ from the kit's by a factor of two or more and only the sum of rise and fall compares. For sg13g2_inv_1 at typ and 25 C (the kit's corner), 18.6 ps and 1 fF, tests/test_char_kit.py measures 3.76 fJ on a rise and -0.54 fJ on a fall against the kit's 1.52 and 1.55 fJ, and a sum of 3.22 fJ against 3.07 fJ (ratio 1.05, checked within a factor of 1.2), and it keeps the negative fall as a listed miss.

signoff's arcs item simulates every table again at drawn grid points and compares delays and slews within 5% or 2 ps, capacitance, leakage and energy within a factor of 1.35, and checks that the cell works at each recovery, removal and pulse width and is disturbed 30% short of it. It runs these with 1 fF on Y, where the recovery and pulse width of eg_c2rst_1 that heavier loads set are longer than needed, so those items fail and stay open in signoff/pending with tests/test_c2rst_constraints.py in their place. Our own tests in tests/test_char_*.py compare OpenSTA's interpolation between grid points with fresh runs, pin capacitance and internal energy with hand estimates from the extracted netlists, and the growth of the energy tables with load.

## Keeper of eg_c2wk_1

The study starts the keeper at eight times the minimum width at minimum length (1.2/0.13 um). In the schematic-level trial of reports/keeper_c2wk_1.md (`make keeper-trial`) that keeper does not let Y fall at the slow, sf and fs corners at -40 C: the two PB-PA chains cannot lift YB past the output inverter's threshold against an N keeper of that size. We take W 0.30 um and L 0.50 um, as narrow as the kit's own bus keeper sg13g2_sighold (0.30/0.70 um), so that its contacts need no dog-bone. The trial's figures for this keeper are in the report's table: the later input to Y takes at most 205 ps at the three contention corners against the 400 ps limit, and Y droops by at most 1.23% of vdd over 10 us at 150 C.

These are schematic figures. The specification's benches measure the extracted cell, as the next section shows, and find it faster: 139 ps rising and 179 ps falling at the slow corner at -40 C, against the trial's 154 and 205 ps. The schematic devices take the model's pre-layout estimate of their diffusion parasitics, which the extracted netlist replaces with the drawn ones (pre_layout=0). We have not run a trial that separates this effect from the wiring.

## Keeper of eg_c2wk_2

eg_c2wk_2 is eg_c2wk_1 with the output inverter drawn as two fingers of the unit inverter, so it drives six sg13g2_inv_1 loads as fast as eg_c2wk_1 drives three. Its YB carries twice the inverter gate, so the keeper was sized again with the same schematic trial (reports/keeper_c2wk_2.md, `make keeper-trial KEEPER_CELL=eg_c2wk_2`). The trial's contention bench loads Y with six sg13g2_inv_1, as does benches/contention_c2wk_2.sp. The description of the contention rows names three loads, and the bench takes six because that is the fan-out the cell is for. Its hold benches keep three loads, as the other hold benches do.

The study's starting keeper (1.2/0.13 um) again does not let Y fall at the slow, sf and fs corners. Among the keepers of W 0.30 um that switch within the limit and droop by at most half of it, the trial takes the shortest whose margin lies within 10 ps of their best, W 0.30 um and L 0.40 um. The cell has room for a keeper gate of at most 0.55 um within its 11 sites, so the longer candidates are run but never chosen. In the trial the chosen keeper lets Y fall in at most 235 ps (slow, -40 C) and droops by at most 0.98% of vdd at 150 C. On the extracted cell the contention bench measures 200.0 ps, as the next section shows. The keeper of L 0.50 um would have been 7 ps faster in the trial. The rule prefers the shorter one, which keeps the cell at 10 sites either way.

## Contention and hold

The specification's benches in benches/ run on the extracted netlists at the locked corners. contention_c2wk_1.sp drives A and B through sg13g2_inv_1 drivers, fed ideal 50 ps ramps, into three sg13g2_inv_1 loads and times the later input at 50% to Y at 50%, in both orders, at -40 C. contention_c2wk_2.sp does the same for eg_c2wk_2 into six loads. With 2.5 ns edges into the drivers, the falling delay of both cells at the slow corner at -40 C reaches or passes the 400 ps limit, so the rows hold only for drivers fed fast edges. Each hold bench sets Y high and low through the inputs, parts the inputs in both orders (eg_c2asym_1 only with A=1 and B=0, eg_c2rst_1 with RESET_B high, and eg_c3_1 in each of its six mixed states) and takes the largest excursion of Y from its rail over the 10 us that follow, at 150 C. The figures below are the worst over the rows' corners, from `signoff run signoff/egrv.toml` on this machine at commit e56bc73 with the committed views, and for eg_c3_1 at 2a1a907 (the rows of the earlier cells read the same in both runs).

| row | worst figure | at | limit |
|---|---|---|---|
| contention_c2wk_1_rise | 138.9 ps | slow, -40 C | 400 ps |
| contention_c2wk_1_fall | 179.3 ps | slow, -40 C | 400 ps |
| hold_c2wk_1_high, _low | 1.05%, 0.82% | fs, sf, 150 C | 10% |
| hold_c2_1_high, _low | 0.99%, 1.14% | fs, slow, 150 C | 10% |
| hold_c2sym_1_high, _low | 0.90%, 0.81% | fs, slow, 150 C | 10% |
| hold_c2rst_1_high, _low | 1.08%, 1.10% | fs, sf, 150 C | 10% |
| hold_c2asym_1_high, _low | 1.04%, 1.41% | fs, slow, 150 C | 10% |
| contention_c2wk_2_rise | 143.7 ps | slow, -40 C | 400 ps |
| contention_c2wk_2_fall | 200.0 ps | slow, -40 C | 400 ps |
| hold_c2wk_2_high, _low | 0.77%, 2.03% | fs, slow, 150 C | 10% |
| hold_c2rs_1_high, _low | 3.10%, 1.45% | typ, sf, 150 C | 10% |
| hold_c3_1_high, _low | 2.51%, 1.87% | fs, sf, 150 C | 10% |

The keeper of eg_c2wk_1 loses its fight with 221 ps of margin on a falling Y, and that of eg_c2wk_2 with 200 ps into its six loads. Every cell holds its output within 3.2% of vdd. eg_c2rs_1 droops most, 3.10% with Y held high at typ. Its output NAND has inner nodes y1 and y2 under the S devices, which are cut off while S is low, and when an input falls S turns those devices on and Y shares its charge with y1 and y2. That is our reading of the figure, since the bench does not measure y1 and y2. A hand estimate of leakage alone gives about a fifth of the eg_c2wk_1 figure (a listed miss in tests/test_benches.py), so most of the droop comes at the parting edge itself. With the keeper cut from YB (the fault keeper_cut_design) Y droops by nearly 100% at four corners.

The rows judge contention at -40 C and hold at 150 C. reports/temps.md, written by `make temps`, runs every bench at every corner from -40 to 150 C in 10 C steps. In the run of commit 2a1a907 (1000 runs), the falling contention delay of eg_c2wk_1, the binding one, is worst at -40 C as the rows assume, while the rising delay grows slightly with temperature, to 140 ps at the slow corner at 150 C. Both contention delays of eg_c2wk_2 are worst at -40 C, 143.7 ps rising and 200.0 ps falling at the slow corner. The hold droops peak at various temperatures, since they come mostly from the parting edge. Among the first five cells the largest is 1.67% of vdd (eg_c2asym_1 holding low, slow corner, 10 C). eg_c2wk_2 droops by at most 2.04% (holding low, slow corner, 130 C), eg_c2rs_1 by at most 3.13% (holding high, typ, 130 C) and 1.76% holding low (fs, -40 C), and eg_c3_1 by at most 2.59% (holding high, fs, 50 C) and 1.87% holding low (sf, 150 C).


## Layout

All eight cells are drawn with klayout.db by egrv/layout/columns.py and the plans in egrv/cells/. N devices lie between y = 0.70 and 1.44 um, P devices between 2.06 and 3.18 um, and gate contacts sit in the channel at y = 1.75 um. The stack of eg_c2wk_1, eg_c2_1 and eg_c2rst_1 uses the gate order B A A B. Its two A gates are joined by a poly bridge in the channel, and its outer B gates meet on a Metal1 line just above the VSS rail. Y leaves the output inverter on that line from the N drain and on a second line from the P drain, and the gate of the keeper (eg_c2wk_1) or of the feedback Y devices (eg_c2_1 and eg_c2rst_1) joins the two across the channel. The YB line can then run along the channel from the stack to the far devices.

In eg_c2_1 the feedback A and B gates lie beyond the output inverter, where every Metal1 path back to the pins crosses a supply strap or the Y and YB lines. Two Metal2 wires carry A and B from the pin pads to contacts above the P devices, and the LEF lists that Metal2 in the pins' ports. Both wires run in the upper half of the cell, so a router can leave Y's pin line on Metal2 upwards as well as downwards.

eg_c2rst_1 keeps eg_c2_1's chains, inverter and feedback and places the footer between the chains and the inverter, in the order nf VSS nf VSS. Its first nf is the second chain's source and its last VSS is the inverter's source, both in shared diffusion. Nothing runs under the footer, so its N strip steps down to y = 0.48 um there, an Activ extension (0.23 um) past the outer footer gates. The first footer gate also crosses a narrow P strip from the chains' VDD to a YB contact, which is the reset pull-up, and its YB strap meets the YB line in the channel. The three RESET_B gates are joined in poly above the channel, and the pin pad sits there between the pull-up's YB strap and the inverter's VDD strap, low enough to leave room for a Via1 under the Metal2 of A. The two chain sources, the footer's middle contact and the feedback source meet on a Metal2 line at y = 1.175 um, which the LEF lists as an obstruction. That line passes over Y's pin line, so a router reaches Y in eg_c2rst_1 on Metal2 sideways or downwards.

eg_c2asym_1 has two islands. The first holds the five N devices of YB in the order n1 A VSS A n1 B YB B n1 Y YB, with a narrow P strip for PB and PY that begins at the YB column. The second holds the output inverter, from its Y drain on the left to its supplies, and then PA, a gate with no N device beside the inverter's VDD. The node n1 lies in three columns. The first two meet in the channel over the VSS column and the last two on the low track under the YB column, so the YB line has the channel from the first island's drains past the inverter gate to PA's drain. Y returns to the gate of NY and PY on the low track and on a line above the narrow P strip, as in eg_c2_1. The second B gate crosses no P strip. It stops in the channel, where a poly bridge joins it to the first B gate, whose pin pad lies above the P strip. The A pin pad sits on a poly bar over the two A gates above the channel, where the first island has no P strip, and a Metal2 wire at y = 2.225 um carries A to PA's gate contact under the channel. That wire passes above Y's pin line, so a router reaches Y in eg_c2asym_1 on Metal2 sideways or downwards.

eg_c2sym_1 has the diffusion columns VSS n1 YB n2 VSS Y under the gates B A B A and the inverter's YB, and then a bridge island n1 Y n2, the P side being the same with VDD, p1 and p2. The bridge's gate carries Y across the channel, as the keeper of eg_c2wk_1 does. The A and B gates alternate, so neither input can be joined in poly. B's two gates meet on the line above the VSS rail, with the pin pad over the first B gate, and A's two gates meet on a Metal1 line along the channel, which is the A pin. That leaves YB no Metal1 way from its drains to the inverter gate, so YB runs on Metal2, in a column over its N and P drains and along the channel above the A pin. n1 and p1 reach the bridge on Metal1 lines over the top of the N devices and the foot of the P devices, and n2 and p2 on Metal2. The columns that the n1 and p1 lines cross keep their contacts clear of them, so the N drains of YB and n2 have one contact each, between the B line and the n1 line. The LEF lists the Metal2 as an obstruction. A router reaches A on the part of its line left of the YB column, which keeps a Metal2 space from a Via1 on the Metal2 track 0.96 um from the cell's left edge, and it reaches Y on Metal2 sideways or downwards, because the n2 line passes above it.

The plan reads every width from the schematic and stops with a message where its wires no longer fit: bridges below 0.30 um or above 0.64 um (N) and 0.97 um (P), stacks below 0.68 um (N) or 0.60 um (P), and devices of one strip with unequal widths. `egrv check eg_c2sym_1` passed on copies of the schematic at both ends of these ranges.

eg_c2wk_2 keeps eg_c2wk_1's stack and puts both inverter fingers and the keeper on the same island, in the columns YB Y YB VSS Y YB after the stack's second VSS (gates c5, c6 and k over the drains d5, d6 and e0). The fingers share the Y drain, and the keeper shares the second finger's source on strips that step down to the keeper's 0.30 um past it. Y joins its N and P drains across the channel and runs along the channel, over the second finger and its source, to the keeper gate. That line is the Y pin, 0.21 um high, so a router can drop a Via1 anywhere along it. The source's straps stop short of the channel. YB comes along the channel from the stack to a contact beside the first finger's gate, and a poly bar under the N strip joins both finger gates and the keeper's YB contact. The cell uses no Metal2 and takes 10 sites. The plan reads the keeper's W and L from the schematic, and it would take 11 sites for a keeper gate from 0.55 to 1.025 um and refuses a longer one.

eg_c2rs_1 is one island with no diffusion break, in the gate order A B | Q S S Q | Y A B, which a search of Euler paths over the set, latch and output gates found. The N strip carries S, s1, VSS, y1, Y, y2, VSS, q1, Q and q1 between the gates, and the P strip VDD, S, VDD, Y, VDD, Y, VDD, Q, q2 and VDD, so the set gate's VSS and VDD are shared with the output gate's first chain and the output gate's second chain with the latch gate. S runs on a Metal1 line over the top of the N strip from its drains to a pad on the first S gate, whose poly bridge reaches the second one. Q meets both Q gates on the line above the VSS rail, climbs between them to the line over the N strip, whose left part carries S, and runs on it to its drains. Y joins its three drains on a line over the foot of the P strip, which is the Y pin and reaches the latch gate's Y input. A runs on a third line across the P strip, and B on Metal2 from its pin pad to the second B gate. Where the A line crosses the P strip, the VDD columns keep their contacts above it and the other columns below it, so many columns have a single contact (four VDD columns, four P drains, both VSS columns and one q1 column). signoff extracts no resistance, so characterisation does not see the difference from the two or three contacts of a kit cell. The cell takes 11 sites.

eg_c3_1 is one island with no diffusion break, in the gate order C B A | A B C | C B A for the chains, Y A B C for the feedback and then the output inverter's gate. The chains' N strip carries VSS, n2, n1, YB, n3, n4, VSS, n6, n5 and YB, so each VSS and YB column serves two chains and the inner nodes need no contact. The strips narrow to the feedback's 0.40 and 0.50 um for n7, VSS, n7 and VSS and widen again for the inverter's Y drain. The narrow feedback strips leave room for five lines between them (n7, YB, Y, B and p7). A poly bar under the first YB column joins the first two A gates, and the line above the VSS rail carries A on to the third and to the feedback's, with a Metal2 hop over the middle VSS strap. The B gates climb from the channel to a line across the P strip, which is the B pin. The first C gate holds the C pin pad, and Metal2 joins it to the bridged second and third C gates and to the feedback's. YB joins its drains on a line over the N strip and runs through the feedback to the inverter gate, and Y comes back above it, as the Y pin, to the feedback's Y gate. Several columns have a single contact, and signoff extracts no resistance. The cell takes 15 sites, with 0.03 um to spare.

| cell | sites | size (um) | area (um2) |
|---|---|---|---|
| eg_c2wk_1 | 10 | 4.80 x 3.78 | 18.14 |
| eg_c2_1 | 12 | 5.76 x 3.78 | 21.77 |
| eg_c2sym_1 | 9 | 4.32 x 3.78 | 16.33 |
| eg_c2rst_1 | 15 | 7.20 x 3.78 | 27.22 |
| eg_c2asym_1 | 10 | 4.80 x 3.78 | 18.14 |
| eg_c2rs_1 | 11 | 5.28 x 3.78 | 19.96 |
| eg_c2wk_2 | 10 | 4.80 x 3.78 | 18.14 |
| eg_c3_1 | 15 | 7.20 x 3.78 | 27.22 |
| kit gates for one C-element: sg13g2_nand2_1, sg13g2_o21ai_1, sg13g2_nand2_1 | 13 | 6.24 x 3.78 | 23.59 |

The kit-gate C-element is Y = NAND(NAND(A, B), O21AI(A, B, Y)), the gate-level form of the conventional element, with widths from the kit's LEF.

## Planned cells

The random-bit cell and the arbiter are not drawn yet (rows unbuilt:cell:eg_rbit_1 and unbuilt:cell:eg_arb_1 in signoff/pending). A second reading of the plan found two cases that their design must meet, and doc/design_review.rst records them.

- eg_rbit_1 puts a metastability filter on Q and on QB, as eg_arb_1 does, so that neither output rises until the latch has decided. With plain inverters both outputs climb towards vdd/2 while the latch sits near its metastable point, and v(Q)+v(QB) can pass 90% of vdd on an undecided bit. Our bench reads the losing output's highest level from the rise of EN, not only after settling.
- eg_arb_1 gates each filtered grant with the other grant pin, so that a grant rises only once the other grant is low. Without it, when one request falls while the other waits, the waiting grant can rise after two light gate delays while a heavily loaded grant is still high. Our arbiter bench adds that release handover, with unequal loads in both directions, to the arb_overlap sweep.
