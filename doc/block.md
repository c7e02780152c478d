# The pipeline block

block/pipeline is a routed block that proves that our cells abut, route and pass the kit's DRC and LVS beside sg13g2_stdcell. It is the request and acknowledge control of a four-stage Sutherland micropipeline, with no data latches, written by hand in block/pipeline/pipeline.v. `egrv block pipeline` runs its testbench, places and routes it with the OpenROAD flow scripts on the ihp-sg13g2 platform, copies 6_final.odb and 6_final.gds to build/block/, and checks that the routed block still holds the hand netlist. signoff's routed item then runs DRC and LVS on the block and requires that it use every listed cell as it is now drawn.

## Design

Each stage is an eg_c2rst_1. Its A input is the request from the left and its B input the acknowledge from the right, inverted by an sg13g2_inv_1, so the stage output is both the request to the next stage and the acknowledge to the one before. RESET_B low clears all four stages, and the pipeline starts empty. Two request streams enter through a join (eg_c2wk_1) and share one input acknowledge. The output request is the completion join (eg_c2_1) of the last stage's request and DONE, a second completion signal such as the matched delay of a data path. Two sg13g2_buf_2 drive the output ports, so that no C-element output sees a port load.

The joins have no reset. They settle low during reset because the environment holds REQ_A, REQ_B and DONE low while RESET_B is low.

| port | direction | meaning |
|---|---|---|
| RESET_B | input | low clears every stage |
| REQ_A, REQ_B | input | the two request streams, joined |
| ACK_IN | output | input acknowledge, from stage 1, shared by both streams |
| DONE | input | second completion signal, joined with stage 4 |
| REQ_OUT | output | output request, from the completion join |
| ACK_OUT | input | output acknowledge, inverted into stage 4 |

| instance | cell | count |
|---|---|---|
| stage_1 to stage_4 | eg_c2rst_1 | 4 |
| request_join | eg_c2wk_1 | 1 |
| completion_join | eg_c2_1 | 1 |
| ack_inverter_1 to ack_inverter_4 | sg13g2_inv_1 | 4 |
| ack_in_buffer, request_out_buffer | sg13g2_buf_2 | 2 |

## Flow settings

block/pipeline/config.mk skips synthesis with SYNTH_NETLIST_FILES, so the flow starts from the hand netlist and Yosys never reads our statetables. The platform does not read ADDITIONAL_LIBS, so our Liberty goes in through ADDITIONAL_TYP_LIBS and ADDITIONAL_SLOW_LIBS. We have no fast-corner Liberty yet, and the fast corner takes the typical one, because link_design stops (STA-1112) where a corner has no Liberty for a cell. Typical data at the fast corner could hide a hold failure, but the block has no clock. Our LEF and GDS go in through ADDITIONAL_LEFS and ADDITIONAL_GDS.

The flow must not rewrite the netlist. GPL_TIMING_DRIVEN = 0 and SKIP_INCREMENTAL_REPAIR = 1 are set, each egrv cell has its own cell_footprint in our Liberty, and block/pipeline/dont_touch.tcl marks every instance dont_touch. It runs as POST_PDN_TCL, after the power step has connected the supplies. Marked earlier, every instance is skipped by global_connect (ODB-0383) and gets no VDD or VSS. The die is 145 um square with a core of at least 100 um on a side, which the platform's power ring needs. NUM_CORES follows the cores that the process may use, and OR_SEED is 42.

## Result

The picture below is the flow's final_all image (reports/ihp-sg13g2/pipeline/base/final_all.webp.png of the work folder build/block/flow), scaled to half size, from the `egrv block pipeline` run of `make test`. The power ring and the Metal stripes frame the core. Fill and decap cells cover the rows. The logic sits in five rows near the top edge, under the ports RESET_B, REQ_A, REQ_B and ACK_IN, and the completion join and its output buffer sit near the bottom edge, beside DONE, ACK_OUT and REQ_OUT. The stages abut the kit's inverters and buffers in the same rows, flipped and unflipped.

![routed pipeline block](pipeline_block.png)

| figure | value |
|---|---|
| die | 145 x 145 um (21025 um2) |
| core | 104.64 x 102.06 um (10680 um2, 27 rows) |
| cell area of the netlist | 189 um2 |
| utilisation | 2% |
| instances added by the flow | 818 sg13g2_decap_8, 3 sg13g2_decap_4, 30 sg13g2_fill_1, 7 sg13g2_fill_2 |
| router DRC violations | 0 |

The platform adds no tap, tie or port buffer cells here. Our check (egrv/block.py) compares the instance-to-master map of 6_final.odb with the hand netlist and allows only fill cells and kit buffers on port nets beside it. Its tests in tests/test_block.py remove an instance, swap a master for another egrv cell and add a buffer on an inner net in copies of the routed database, and give a missing and a garbled .odb; each must fail.

## Testbench

block/pipeline/testbench.v runs the netlist in Icarus Verilog with the UDP models in verilog/ and the kit's models of the inverter and buffer. Every input starts unknown. The environment drives the inputs low under reset, checks that every stage and both joins are 0, then sends six four-phase handshakes on the two request streams, leading with each stream in turn, and answers REQ_OUT with DONE and ACK_OUT. It checks the order of the request and acknowledge edges at both ends and prints PASS or FAIL. tests/test_block.py also runs it on three broken netlists (a stage without reset, which shows x, no completion join, and a wrong acknowledge tap), and each must fail.
