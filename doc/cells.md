# egrv cell datasheet

This datasheet covers the cells drawn so far, eg_c2wk_1, eg_c2_1 and eg_c2rst_1. Timing, power and pin capacitance come with characterisation and are not in it yet. Figures name the run that made them.

## Function

All three cells are two-input Muller C-elements. Y rises when A and B are both 1, falls when both are 0, and holds its value while they differ. eg_c2rst_1 adds an active-low reset: while RESET_B is low, Y is 0 whatever A and B are, and once RESET_B is high again the cell behaves as eg_c2_1 from that state. The Verilog model is a UDP with no initial value, so an element that neither an input pair nor a reset has set reads x in simulation.

| pin | direction | layer | notes |
|---|---|---|---|
| A | input | Metal1 (and Metal2 in eg_c2_1 and eg_c2rst_1) | pad between the N and P devices, centred 1.13 um from the left edge |
| B | input | Metal1 (and Metal2 in eg_c2_1 and eg_c2rst_1) | pad between the N and P devices, centred 0.65 um from the left edge |
| RESET_B | input, eg_c2rst_1 only | Metal1 | pad above the YB line, centred 3.615 um from the left edge and 2.225 um above the bottom |
| Y | output | Metal1 | line above the VSS rail, joined to the N drain of the output inverter |
| VDD, VSS | supply | Metal1 | rails 0.44 um wide, centred on the cell's top and bottom edges |

| A | B | Y next |
|---|---|---|
| 0 | 0 | 0 |
| 0 | 1 | Y |
| 1 | 0 | Y |
| 1 | 1 | 1 |

| RESET_B | A | B | Y next (eg_c2rst_1) |
|---|---|---|---|
| 0 | any | any | 0 |
| 1 | 0 | 0 | 0 |
| 1 | 0 | 1 | Y |
| 1 | 1 | 0 | Y |
| 1 | 1 | 1 | 1 |

## Circuits

All three cells pull the internal node YB through two series chains of B and A transistors, each chain of unit width, so that the stack is as strong as the kit's unit inverter (N 0.74 um, P 1.12 um, L 0.13 um). In eg_c2rst_1 a reset footer lies under the chains and costs some of that strength, as the section on its reset explains. The output inverter is of sg13g2_inv_1's size. The schematics in schematics/ are the design source and give every device's W and L.

| cell | topology (study section) | devices | what holds YB |
|---|---|---|---|
| eg_c2wk_1 | weak feedback (2.2) | 12 | a weak keeper inverter from Y back to YB, W 0.30 um, L 0.50 um |
| eg_c2_1 | conventional, YB = not MAJ(A, B, Y) (2.3) | 16 | a feedback network NY in series with NA and NB in parallel, and its mirror, N 0.40 um and P 0.50 um |
| eg_c2rst_1 | conventional with reset (3.1): eg_c2_1's element, a P pull-up on YB and an N footer under the whole N network, both gated by RESET_B | 20 | as eg_c2_1 |

The feedback network of eg_c2_1 and eg_c2rst_1 only holds YB and never fights the stacks, so its devices are narrow. In eg_c2wk_1 the stacks must overpower the keeper whenever Y changes, which sets the keeper size.

## Reset of eg_c2rst_1

eg_c2rst_1 is eg_c2_1 with two additions, as the study's section 3.1 describes. A P device from VDD to YB is gated by RESET_B, and an N footer gated by RESET_B lies between the node nf and VSS. The sources of both chains and of the N feedback meet at nf, so every N path of YB reaches VSS only through the footer. While RESET_B is low, the P device pulls YB up and the footer cuts the whole N network from VSS, so nothing fights the pull-up and Y falls to 0 whatever A, B and Y were. While RESET_B is high, the P device is off, the footer conducts, and the cell is eg_c2_1 with the footer in series under its pull-down.

| device | size | why |
|---|---|---|
| footer XNR1 to XNR3 | three fingers of 0.96 um each, 2.88 um in all, L 0.13 um | The footer is in series with the chains, so it is as wide as the row allows. 0.96 um is the tallest N device that fits where no wire runs beneath it (an N gate keeps 0.30 um from the VSS tie's pSD), and with three fingers the last one's VSS is the output inverter's source. Adding conductances in series, the chains (0.74 um) over the footer pull YB down like one device of about 0.59 um, 80% of the unit inverter's 0.74 um. Two more fingers, to keep the inverter's VSS shared, would add about two sites and raise the estimate only to 0.64 um. |
| reset pull-up XPR | 0.50 um, L 0.13 um | It conducts only while the footer is off, so it fights nothing and needs no strength. A narrow device keeps the load that it adds to YB and to the RESET_B pin small. |

These estimates are hand calculations, not simulations. signoff's logic item runs the extracted netlist through every input vector and state, reset included, and compares the settled output with the Verilog function. In `egrv check eg_c2rst_1` it agreed in all 96 steps at each of the five corners. The timing of the reset arcs comes with characterisation.

## Keeper of eg_c2wk_1

The study starts the keeper at eight times the minimum width at minimum length (1.2/0.13 um). In the schematic-level trial of reports/keeper_c2wk_1.md (`make keeper-trial`) that keeper does not let Y fall at the slow, sf and fs corners at -40 C: the two PB-PA chains cannot lift YB past the output inverter's threshold against an N keeper of that size. We take W 0.30 um and L 0.50 um, as narrow as the kit's own bus keeper sg13g2_sighold (0.30/0.70 um), so that its contacts need no dog-bone. The trial's figures for this keeper are in the report's table: the later input to Y takes at most 205 ps at the three contention corners against the 400 ps limit, and Y droops by at most 1.23% of vdd over 10 us at 150 C.

These are schematic figures without layout parasitics. The contention and hold benches of the specification (rows contention_c2wk_1_rise and _fall, hold_c2wk_1_high and _low) will measure the extracted cell.

## Layout

All three cells are drawn with klayout.db by egrv/layout/columns.py and the plans in egrv/cells/. N devices lie between y = 0.70 and 1.44 um, P devices between 2.06 and 3.18 um, and gate contacts sit in the channel at y = 1.75 um. The stack uses the gate order B A A B. Its two A gates are joined by a poly bridge in the channel, and its outer B gates meet on a Metal1 line just above the VSS rail. Y leaves the output inverter on that line from the N drain and on a second line from the P drain, and the gate of the keeper (eg_c2wk_1) or of the feedback Y devices (eg_c2_1 and eg_c2rst_1) joins the two across the channel. The YB line can then run along the channel from the stack to the far devices.

In eg_c2_1 the feedback A and B gates lie beyond the output inverter, where every Metal1 path back to the pins crosses a supply strap or the Y and YB lines. Two Metal2 wires carry A and B from the pin pads to contacts above the P devices, and the LEF lists that Metal2 in the pins' ports. Both wires run in the upper half of the cell, so a router can leave Y's pin line on Metal2 upwards as well as downwards.

eg_c2rst_1 keeps eg_c2_1's chains, inverter and feedback and places the footer between the chains and the inverter, in the order nf VSS nf VSS. Its first nf is the second chain's source and its last VSS is the inverter's source, both in shared diffusion. Nothing runs under the footer, so its N strip steps down to y = 0.48 um there, an Activ extension (0.23 um) past the outer footer gates. The first footer gate also crosses a narrow P strip from the chains' VDD to a YB contact, which is the reset pull-up, and its YB strap meets the YB line in the channel. The three RESET_B gates are joined in poly above the channel, and the pin pad sits there between the pull-up's YB strap and the inverter's VDD strap, low enough to leave room for a Via1 under the Metal2 of A. The two chain sources, the footer's middle contact and the feedback source meet on a Metal2 line at y = 1.175 um, which the LEF lists as an obstruction. That line passes over Y's pin line, so a router reaches Y in eg_c2rst_1 on Metal2 sideways or downwards.

| cell | sites | size (um) | area (um2) |
|---|---|---|---|
| eg_c2wk_1 | 10 | 4.80 x 3.78 | 18.14 |
| eg_c2_1 | 12 | 5.76 x 3.78 | 21.77 |
| eg_c2rst_1 | 15 | 7.20 x 3.78 | 27.22 |
| kit gates for one C-element: sg13g2_nand2_1, sg13g2_o21ai_1, sg13g2_nand2_1 | 13 | 6.24 x 3.78 | 23.59 |

The kit-gate C-element is Y = NAND(NAND(A, B), O21AI(A, B, Y)), the gate-level form of the conventional element, with widths from the kit's LEF.

## Planned cells

The random-bit cell and the arbiter are not drawn yet (rows unbuilt:cell:eg_rbit_1 and unbuilt:cell:eg_arb_1 in signoff/pending). A second reading of the plan found two cases that their design must meet, and doc/design_review.rst records them.

- eg_rbit_1 puts a metastability filter on Q and on QB, as eg_arb_1 does, so that neither output rises until the latch has decided. With plain inverters both outputs climb towards vdd/2 while the latch sits near its metastable point, and v(Q)+v(QB) can pass 90% of vdd on an undecided bit. Our bench reads the losing output's highest level from the rise of EN, not only after settling.
- eg_arb_1 gates each filtered grant with the other grant pin, so that a grant rises only once the other grant is low. Without it, when one request falls while the other waits, the waiting grant can rise after two light gate delays while a heavily loaded grant is still high. Our arbiter bench adds that release handover, with unequal loads in both directions, to the arb_overlap sweep.
