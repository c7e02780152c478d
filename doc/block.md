# The pipeline block

block/pipeline is a routed block that proves that our cells abut, route and pass the kit's DRC and LVS beside sg13g2_stdcell. It is the request and acknowledge control of a four-stage Sutherland micropipeline with no data latches, whose output side joins two completion signals and four consumers, written by hand in block/pipeline/pipeline.v. `egrv block pipeline` runs its testbench, places and routes it with the OpenROAD flow scripts on the ihp-sg13g2 platform, copies 6_final.odb and 6_final.gds to build/block/, and checks that the routed block still holds the hand netlist. signoff's routed item then runs DRC and LVS on the block and requires that it use every listed cell as it is now drawn.

## Design

Each stage is an eg_c2rst_1. Its A input is the request from the left and its B input the acknowledge from the right, inverted by an sg13g2_inv_1, so the stage output is both the request to the next stage and the acknowledge to the one before. RESET_B low clears all four stages, and the pipeline starts empty. Two request streams enter through a join (eg_c2wk_1) and share one input acknowledge.

The output side is the completion logic of a bundled-data stage. The two halves of the data path report completion on DONE_A and DONE_B, typically from matched delays, and the done join (eg_c2_1) combines them. The completion gate (eg_c2asym_1, Y = A&(B|Y)) takes the last stage's request on A and the joined completion on B. REQ_OUT rises when both are high and falls when the last stage falls, so the matched delays' return to zero is not awaited.

The output request forks to four consumers, and a tree of three joins combines their acknowledges. ack_join_ab (eg_c2sym_1) joins ACK_OUT_A and ACK_OUT_B, ack_join_cd (eg_c2rs_1, the RS-latch element) joins ACK_OUT_C and ACK_OUT_D, and ack_root (eg_c2wk_2) joins the two pairs. The root's output is the joint acknowledge. Inverted by ack_inverter_4, it is the B input of the last stage, and through a buffer it leaves the block on ACK_OUT_ALL, which tells the consumers' side that all four have taken the token (high) or released it (low). We use the drive-2 element at the root because its net forks to stage 4's inverter and to the port buffer, and either branch can be long. In the routed block the placer put both receivers beside the root and the long wire after the inverter (see the result below). Three sg13g2_buf_2 drive the output ports, so that no C-element output sees a port load.

The joins have no reset. They settle low during reset because the environment holds every input low while RESET_B is low, and ack_root follows once both pairs are low. The completion gate is cleared through its A input by the last stage. The environment must return DONE_A and DONE_B to zero before the last stage takes the next token, because the gate would otherwise pass the old completion to the new request.

| port | direction | meaning |
|---|---|---|
| RESET_B | input | low clears every stage |
| REQ_A, REQ_B | input | the two request streams, joined |
| ACK_IN | output | input acknowledge, from stage 1, shared by both streams |
| DONE_A, DONE_B | input | completion of the two data path halves, joined |
| REQ_OUT | output | output request, from the completion gate, to all four consumers |
| ACK_OUT_A to ACK_OUT_D | input | the four consumers' acknowledges, joined and inverted into stage 4 |
| ACK_OUT_ALL | output | joint acknowledge of the four consumers, from ack_root |

| instance | cell | count |
|---|---|---|
| stage_1 to stage_4 | eg_c2rst_1 | 4 |
| request_join | eg_c2wk_1 | 1 |
| done_join | eg_c2_1 | 1 |
| completion_gate | eg_c2asym_1 | 1 |
| ack_join_ab | eg_c2sym_1 | 1 |
| ack_join_cd | eg_c2rs_1 | 1 |
| ack_root | eg_c2wk_2 | 1 |
| ack_inverter_1 to ack_inverter_4 | sg13g2_inv_1 | 4 |
| ack_in_buffer, request_out_buffer, ack_out_buffer | sg13g2_buf_2 | 3 |

## Flow settings

block/pipeline/config.mk skips synthesis with SYNTH_NETLIST_FILES, so the flow starts from the hand netlist and Yosys never reads our statetables. The platform does not read ADDITIONAL_LIBS, so our Liberty goes in through ADDITIONAL_TYP_LIBS and ADDITIONAL_SLOW_LIBS. We have no fast-corner Liberty yet, and the fast corner takes the typical one, because link_design stops (STA-1112) where a corner has no Liberty for a cell. Typical data at the fast corner could hide a hold failure, but the block has no clock. Our LEF and GDS go in through ADDITIONAL_LEFS and ADDITIONAL_GDS.

The flow must not rewrite the netlist. GPL_TIMING_DRIVEN = 0 and SKIP_INCREMENTAL_REPAIR = 1 are set, each egrv cell has its own cell_footprint in our Liberty, and block/pipeline/dont_touch.tcl marks every instance dont_touch. It runs as POST_PDN_TCL, after the power step has connected the supplies. Marked earlier, every instance is skipped by global_connect (ODB-0383) and gets no VDD or VSS. The die is 145 um square with a core of at least 100 um on a side, which the platform's power ring needs. NUM_CORES follows the cores that the process may use, and OR_SEED is 42.

## Result

The picture below is the flow's final_all image (reports/ihp-sg13g2/pipeline/base/final_all.webp.png of the work folder build/block/flow), scaled to half size, from an `egrv block pipeline` run after `make lib` at commit e56bc73 on this machine. The power ring and the Metal stripes frame the core, and fill and decap cells cover the rows. The request join, the four stages, three of their inverters and the input acknowledge buffer sit in a column of rows above the middle of the core, under REQ_A, REQ_B, RESET_B and ACK_IN on the top edge, where the stages abut the kit's inverters and buffers, flipped and unflipped. The done join, the completion gate and the output buffer sit near the bottom edge, by DONE_A, DONE_B and REQ_OUT. The acknowledge tree (ack_join_ab, ack_join_cd and ack_root), the fourth inverter and the ACK_OUT_ALL buffer sit near the left edge, by the four acknowledge inputs, so the inverted joint acknowledge runs about 40 um to stage 4.

![routed pipeline block](pipeline_block.png)

| figure | value |
|---|---|
| die | 145 x 145 um (21025 um2) |
| core | 104.64 x 102.06 um (10680 um2, 27 rows) |
| cell area of the netlist | 270 um2 |
| utilisation | 3% |
| instances added by the flow | 807 sg13g2_decap_8, 10 sg13g2_decap_4, 24 sg13g2_fill_1, 12 sg13g2_fill_2 |
| router DRC violations | 0 |

The platform adds no tap, tie or port buffer cells here. Our check (egrv/block.py) compares the instance-to-master map of 6_final.odb with the hand netlist and allows only fill cells and kit buffers on port nets beside it. Its tests in tests/test_block.py remove an instance, swap a master for another egrv cell and add a buffer on an inner net in copies of the routed database, and give a missing and a garbled .odb; each must fail. signoff's routed item runs the kit's DRC and LVS on 6_final.gds and finds every listed cell in it as now drawn.

## Testbench

block/pipeline/testbench.v runs the netlist in Icarus Verilog with the UDP models in verilog/ and the kit's models of the inverter and buffer. Icarus ignores specify blocks unless given -gspecify, which egrv does not pass, so the cells switch in zero time and only the environment's delays order the edges. Every input starts unknown. The environment drives the inputs low under reset and checks that every stage, all five joins, the completion gate and ACK_OUT_ALL are 0. It then sends six four-phase handshakes on the two request streams, leading with each stream in turn.

On the output side, the environment raises DONE_A and DONE_B for each token, in both orders, before the last stage rises on four tokens and after it on two. On two tokens the completion returns to zero while REQ_OUT is high, and on the other four only after REQ_OUT has fallen.

Four consumers answer REQ_OUT. They hold the first acknowledge until the pipeline is full, and the number of accepted tokens must then stay at two. After that each consumer answers with the delay below, counted from the REQ_OUT edge (for the first rise, from the end of that wait). The faster consumer of each pair changes across tokens on both edges, so ack_join_ab and ack_join_cd see both input orders. The slower of C and D comes before the A and B pair on some tokens and after it on others, so ack_root sees both orders as well. For example, on token 1 the C and D pair is complete at 3.0 ns, after the A and B pair at 2.3 ns, and on token 3 it is complete at 1.6 ns, before it.

| token | rise A, B (ns) | rise C, D (ns) | fall A, B (ns) | fall C, D (ns) |
|---|---|---|---|---|
| 0 | 0.8, 2.3 | 1.1, 1.6 | 0.9, 2.1 | 1.4, 0.6 |
| 1 | 2.3, 0.8 | 3.0, 1.1 | 0.9, 2.1 | 0.6, 1.4 |
| 2 | 0.8, 2.3 | 1.1, 1.6 | 2.1, 0.9 | 0.6, 3.2 |
| 3 | 2.3, 0.8 | 1.6, 1.1 | 2.1, 0.9 | 1.4, 0.6 |
| 4 | 0.8, 2.3 | 1.1, 3.0 | 0.9, 2.1 | 1.4, 0.6 |
| 5 | 2.3, 0.8 | 1.6, 1.1 | 0.9, 2.1 | 0.6, 3.2 |

Monitors check the order of the edges at both ends. ACK_IN may rise only with both requests high and fall only with both low. REQ_OUT may rise only with both DONE inputs high, all four acknowledges low and a completion of its own token, and fall only with all four acknowledges high. ACK_OUT_ALL may rise only with all four acknowledges high and fall only with all four low, and it must rise once for each token. The testbench counts the tokens whose REQ_OUT fell while a DONE input was still high and requires at least one, and it requires completions both before and after the last stage. It also watches the inputs of the three acknowledge joins and requires that each join saw each of its inputs arrive first on both edges at least once. It prints PASS or FAIL, and vvp exits 1 on FAIL.

tests/test_block.py also runs it on broken netlists, and each must fail with the error below.

| broken netlist | error |
|---|---|
| stage_3 without reset | stage_3 not cleared by reset |
| completion gate replaced by a buffer of the last stage | REQ_OUT rose before both DONE inputs |
| completion gate replaced by eg_c2_1, which waits for the completion's fall | REQ_OUT never fell before the completion returned to zero |
| done join with DONE_B ignored | REQ_OUT rose before both DONE inputs |
| ack_join_ab with ACK_OUT_B ignored | REQ_OUT fell before all four acknowledges |
| ack_join_cd with ACK_OUT_D ignored | REQ_OUT fell before all four acknowledges |
| ack_join_cd replaced by an AND gate, which falls with the first acknowledge | ACK_OUT_ALL fell before all four acknowledges fell |
| ack_root with the C and D pair ignored | REQ_OUT fell before all four acknowledges |
| ACK_OUT_ALL taken from the A and B pair | ACK_OUT_ALL rose before all four acknowledges |
| acknowledge of stage_2 taken from stage 4 | handshakes did not finish in the simulation window |
