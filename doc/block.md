# The pipeline block

block/pipeline is a routed block that proves that our cells abut, route and pass the kit's DRC and LVS beside sg13g2_stdcell. It is the request and acknowledge control of a four-stage Sutherland micropipeline with no data latches, whose output side joins three completion signals and five consumers, written by hand in block/pipeline/pipeline.v. `egrv block pipeline` runs its testbench, places and routes it with the OpenROAD flow scripts on the ihp-sg13g2 platform, copies 6_final.odb and 6_final.gds to build/block/, and checks that the routed block still holds the hand netlist. signoff's routed item then runs DRC and LVS on the block and requires that it use every listed cell as it is now drawn.

## Design

Each stage is an eg_c2rst_1. Its A input is the request from the left and its B input the acknowledge from the right, inverted by an sg13g2_inv_1, so the stage output is both the request to the next stage and the acknowledge to the one before. RESET_B low clears all four stages, and the pipeline starts empty. Two request streams enter through a join (eg_c2wk_1) and share one input acknowledge.

The output side is the completion logic of a bundled-data stage. The data path finishes in three parts, which report completion on DONE_A, DONE_B and DONE_C, typically from matched delays. The done join (eg_c3_1) combines them in one level. Its output rises when all three are high and falls only when all three are low, so the last part to arrive decides each edge. A tree of two-input elements would do the same with one more cell and one more gate delay on the way to REQ_OUT. The completion gate (eg_c2asym_1, Y = A&(B|Y)) takes the last stage's request on A and the joined completion on B. REQ_OUT rises when both are high and falls when the last stage falls, so the matched delays' return to zero is not awaited.

The output request forks to five consumers, and a tree of four joins combines their acknowledges. ack_join_ab (eg_c2sym_1) joins ACK_OUT_A and ACK_OUT_B, ack_join_cd (eg_c2rs_1, the RS-latch element) joins ACK_OUT_C and ACK_OUT_D, ack_join_cde (eg_c2_1) adds ACK_OUT_E to the C and D pair, and ack_root (eg_c2wk_2) joins the A and B pair with the other three. The root's output is the joint acknowledge. Inverted by ack_inverter_4, it is the B input of the last stage, and through a buffer it leaves the block on ACK_OUT_ALL, which tells the consumers' side that all five have taken the token (high) or released it (low). We use the drive-2 element at the root because its net forks to stage 4's inverter and to the port buffer, and either branch can be long. In the routed block the placer put both receivers beside the root and the long wire after the inverter (see the result below). Three sg13g2_buf_2 drive the output ports, so that no C-element output sees a port load.

Before the data path was split in three, eg_c2_1 joined DONE_A and DONE_B. The block must place every listed cell, so eg_c2_1 moved to the acknowledge tree, where the fifth consumer gives it a plain two-input join with no need for reset, asymmetry or extra drive. We put eg_c3_1 on the completion rather than on three of the acknowledges because every cell of the acknowledge tree already has its reason there (the symmetric and RS-latch elements on the pairs, the drive-2 element at the fork), and a three-input acknowledge join would have pushed one of them out.

The joins have no reset. They settle low during reset because the environment holds every input low while RESET_B is low, and ack_join_cde and ack_root follow once their inputs are low. The completion gate is cleared through its A input by the last stage. The environment must return DONE_A, DONE_B and DONE_C to zero before the last stage takes the next token, because the gate would otherwise pass the old completion to the new request.

| port | direction | meaning |
|---|---|---|
| RESET_B | input | low clears every stage |
| REQ_A, REQ_B | input | the two request streams, joined |
| ACK_IN | output | input acknowledge, from stage 1, shared by both streams |
| DONE_A, DONE_B, DONE_C | input | completion of the three data path parts, joined |
| REQ_OUT | output | output request, from the completion gate, to all five consumers |
| ACK_OUT_A to ACK_OUT_E | input | the five consumers' acknowledges, joined and inverted into stage 4 |
| ACK_OUT_ALL | output | joint acknowledge of the five consumers, from ack_root |

| instance | cell | count |
|---|---|---|
| stage_1 to stage_4 | eg_c2rst_1 | 4 |
| request_join | eg_c2wk_1 | 1 |
| done_join | eg_c3_1 | 1 |
| completion_gate | eg_c2asym_1 | 1 |
| ack_join_ab | eg_c2sym_1 | 1 |
| ack_join_cd | eg_c2rs_1 | 1 |
| ack_join_cde | eg_c2_1 | 1 |
| ack_root | eg_c2wk_2 | 1 |
| ack_inverter_1 to ack_inverter_4 | sg13g2_inv_1 | 4 |
| ack_in_buffer, request_out_buffer, ack_out_buffer | sg13g2_buf_2 | 3 |

## Flow settings

block/pipeline/config.mk skips synthesis with SYNTH_NETLIST_FILES, so the flow starts from the hand netlist and Yosys never reads our statetables. The platform does not read ADDITIONAL_LIBS, so our Liberty goes in through ADDITIONAL_TYP_LIBS and ADDITIONAL_SLOW_LIBS. We have no fast-corner Liberty yet, and the fast corner takes the typical one, because link_design stops (STA-1112) where a corner has no Liberty for a cell. Typical data at the fast corner could hide a hold failure, but the block has no clock. Our LEF and GDS go in through ADDITIONAL_LEFS and ADDITIONAL_GDS.

The flow must not rewrite the netlist. GPL_TIMING_DRIVEN = 0 and SKIP_INCREMENTAL_REPAIR = 1 are set, each egrv cell has its own cell_footprint in our Liberty, and block/pipeline/dont_touch.tcl marks every instance dont_touch. It runs as POST_PDN_TCL, after the power step has connected the supplies. Marked earlier, every instance is skipped by global_connect (ODB-0383) and gets no VDD or VSS. The die is 145 um square with a core of at least 100 um on a side, which the platform's power ring needs. NUM_CORES follows the cores that the process may use, and OR_SEED is 42.

## Result

The picture below is the flow's final_all image (reports/ihp-sg13g2/pipeline/base/final_all.webp.png of the work folder build/block/flow), scaled to half size, from an `egrv block pipeline` run after `make lib` at commit 2a1a907 on this machine. The power ring and the Metal stripes frame the core, and fill and decap cells cover the rows. The request join, the four stages, three of their inverters and the input acknowledge buffer sit in a column of rows above the middle of the core, under REQ_A, REQ_B, RESET_B and ACK_IN on the top edge, where the stages abut the kit's inverters and buffers, flipped and unflipped. The three-input done join, the completion gate and the output buffer sit near the bottom edge, by DONE_A, DONE_B, DONE_C and REQ_OUT. The acknowledge tree (ack_join_ab, ack_join_cd, ack_join_cde and ack_root), the fourth inverter and the ACK_OUT_ALL buffer sit near the left edge, by the five acknowledge inputs, so the inverted joint acknowledge runs about 35 um to stage 4.

![routed pipeline block](pipeline_block.png)

| figure | value |
|---|---|
| die | 145 x 145 um (21025 um2) |
| core | 104.64 x 102.06 um (10680 um2, 27 rows) |
| cell area of the netlist | 298 um2 |
| utilisation | 3% |
| instances added by the flow | 805 sg13g2_decap_8, 10 sg13g2_decap_4, 33 sg13g2_fill_1, 7 sg13g2_fill_2 |
| router DRC violations | 0 |

The platform adds no tap, tie or port buffer cells here. Our check (egrv/block.py) compares the instance-to-master map of 6_final.odb with the hand netlist and allows only fill cells and kit buffers on port nets beside it. Its tests in tests/test_block.py remove an instance, swap a master for another egrv cell and add a buffer on an inner net in copies of the routed database, and give a missing and a garbled .odb; each must fail. signoff's routed item runs the kit's DRC and LVS on 6_final.gds and finds every listed cell in it as now drawn.

## Testbench

block/pipeline/testbench.v runs the netlist in Icarus Verilog with the UDP models in verilog/ and the kit's models of the inverter and buffer. egrv compiles every model in verilog/, so the testbench needs verilog/eg_c3_1.v, which `make views` copies there once eg_c3_1 is built. Icarus ignores specify blocks unless given -gspecify, which egrv does not pass, so the cells switch in zero time and only the environment's delays order the edges. Every input starts unknown. The environment drives the inputs low under reset and checks that every stage, all six joins, the completion gate and ACK_OUT_ALL are 0. It then sends nine four-phase handshakes on the two request streams, leading with each stream in turn.

On the output side, the environment raises DONE_A, DONE_B and DONE_C for each token and lowers them again, in a new order each time. Token N raises them in order N mod 6 of ABC, ACB, BAC, BCA, CAB and CBA and lowers them in order 5 - (N mod 6), so the done join sees all six orders on both edges. For example, token 1 raises A, C and B and lowers C, A and B. The completion comes before the last stage rises on five tokens and after it on four (2, 3, 6 and 7). The last DONE input of those four is C, A, C and B, so a join that missed any one input would let REQ_OUT rise early. On tokens 0, 3 and 6 the completion returns to zero while REQ_OUT is high, and on the other six only after REQ_OUT has fallen.

Five consumers answer REQ_OUT. They hold the first acknowledge until the pipeline is full, and the number of accepted tokens must then stay at two. After that each consumer answers with the delay below, counted from the REQ_OUT edge (for the first rise, from the end of that wait). The faster consumer of each pair changes across tokens on both edges, so ack_join_ab and ack_join_cd see both input orders. E comes before and after the C and D pair on both edges, so ack_join_cde sees both orders. The C, D and E side is complete before the A and B pair on some tokens and after it on others, so ack_root sees both orders as well. For example, on token 1 that side is complete at 3.0 ns, after the A and B pair at 2.3 ns, and on token 2 it is complete at 1.9 ns, before it. Every consumer is the last of the five on each edge at least once, so a join that misses one acknowledge on either edge lets REQ_OUT or ACK_OUT_ALL move early. C is the last to fall only on token 8, which is why the testbench runs nine tokens.

| token | rise A, B (ns) | rise C, D (ns) | rise E (ns) | fall A, B (ns) | fall C, D (ns) | fall E (ns) |
|---|---|---|---|---|---|---|
| 0 | 0.8, 2.3 | 1.1, 1.6 | 2.6 | 0.9, 2.1 | 1.4, 0.6 | 1.7 |
| 1 | 2.3, 0.8 | 3.0, 1.1 | 1.3 | 0.9, 2.1 | 0.6, 1.4 | 2.4 |
| 2 | 0.8, 2.3 | 1.1, 1.6 | 1.9 | 2.1, 0.9 | 0.6, 3.2 | 1.7 |
| 3 | 2.3, 0.8 | 1.6, 1.1 | 2.6 | 2.1, 0.9 | 1.4, 0.6 | 1.0 |
| 4 | 0.8, 2.3 | 1.1, 3.0 | 1.9 | 0.9, 2.1 | 1.4, 0.6 | 2.4 |
| 5 | 2.3, 0.8 | 1.6, 1.1 | 1.3 | 0.9, 2.1 | 0.6, 3.2 | 1.0 |
| 6 | 0.8, 2.3 | 1.1, 1.6 | 2.6 | 2.1, 0.9 | 0.6, 1.4 | 1.7 |
| 7 | 2.3, 0.8 | 3.0, 1.1 | 1.3 | 2.1, 0.9 | 1.4, 0.6 | 2.4 |
| 8 | 0.8, 2.3 | 1.1, 1.6 | 1.9 | 0.9, 2.1 | 3.2, 0.6 | 1.7 |

Monitors check the order of the edges at both ends. ACK_IN may rise only with both requests high and fall only with both low. REQ_OUT may rise only with all three DONE inputs high, all five acknowledges low and a completion of its own token, and fall only with all five acknowledges high. The done join's output may rise only with all three DONE inputs high and fall only with all three low. This is the only check that sees the done join fall, because the completion gate ignores that edge. ACK_OUT_ALL may rise only with all five acknowledges high and fall only with all five low, and it must rise once for each token. The testbench counts the tokens whose REQ_OUT fell while a DONE input was still high and requires at least one, and it requires completions both before and after the last stage. It also watches the inputs of the four acknowledge joins and requires that each join saw each of its inputs arrive first on both edges at least once, and that the done join saw all six orders on the rise and all six on the fall. It prints PASS or FAIL, and vvp exits 1 on FAIL.

tests/test_block.py also runs it on broken netlists, and each must fail with the error below.

| broken netlist | error |
|---|---|
| stage_3 without reset | stage_3 not cleared by reset |
| completion gate replaced by a buffer of the last stage | REQ_OUT rose before all three DONE inputs |
| completion gate replaced by eg_c2_1, which waits for the completion's fall | REQ_OUT never fell before the completion returned to zero |
| done join with DONE_B ignored | REQ_OUT rose before all three DONE inputs |
| done join with its C input on DONE_B | done join rose before all three DONE inputs |
| done join replaced by eg_c2_1 on DONE_A and DONE_B | REQ_OUT rose before all three DONE inputs |
| done join replaced by an AND gate, which falls with the first DONE input | done join fell before all three DONE inputs fell |
| ack_join_ab with ACK_OUT_B ignored | REQ_OUT fell before all five acknowledges |
| ack_join_cd with ACK_OUT_D ignored | REQ_OUT fell before all five acknowledges |
| ack_join_cd replaced by an AND gate, which falls with the first acknowledge | ACK_OUT_ALL fell before all five acknowledges fell |
| ack_join_cd replaced by eg_c2asym_1, which falls with ACK_OUT_D alone | ACK_OUT_ALL fell before all five acknowledges fell |
| ack_join_cde with ACK_OUT_E ignored | REQ_OUT fell before all five acknowledges |
| ack_root with the C, D and E side ignored | REQ_OUT fell before all five acknowledges |
| ACK_OUT_ALL taken from the A and B pair | ACK_OUT_ALL rose before all five acknowledges |
| acknowledge of stage_2 taken from stage 4 | handshakes did not finish in the simulation window |
