Design review findings
======================

This table lists the faults that the review of the egrv plan found, serious
(R1 to R10) and minor (m1 to m9), with the fix taken into the design and the
state of each in this repository. A row that is not built yet names the part
of the plan that builds it and the rows of signoff/pending that stand for it
until then.

.. list-table::
   :header-rows: 1
   :widths: 5 8 25 27 20 15

   * - id
     - severity
     - failing case
     - fix
     - covered by
     - state
   * - R1
     - serious
     - The ihp-sg13g2 platform never reads ADDITIONAL_LIBS, so Yosys does not know our cells, and its whitebox read fails on the statetable.
     - Our Liberty goes in through ADDITIONAL_TYP_LIBS, ADDITIONAL_SLOW_LIBS and ADDITIONAL_FAST_LIBS, and the hand netlist skips synthesis through SYNTH_NETLIST_FILES.
     - tests/test_block.py asks the flow for its Liberty variables with ``make print-*`` and finds ours at every corner. ``egrv block pipeline`` runs in CI, and signoff's routed item passes on its result (doc/block.md).
     - Built.
   * - R2
     - serious
     - Timing-driven placement removes buffer chains and the resizer may swap C-elements of the same function, so the routed block is no longer the hand netlist.
     - Every hand instance is dont_touch, GPL_TIMING_DRIVEN = 0, SKIP_INCREMENTAL_REPAIR = 1, and each cell has its own cell_footprint. Our check requires 6_final.odb to hold the hand netlist with only fill and port buffers beside it.
     - The netlist check in egrv/block.py, which ``egrv block pipeline`` runs on 6_final.odb. tests/test_block.py removes an instance, swaps a master for another egrv cell and adds a buffer on an inner net, and gives a missing and a garbled .odb; each fails.
     - Built.
   * - R3
     - serious
     - Build commands that write over the committed views make [[rebuilt]] compare a file with itself, and the Verilog would take its delays from a Liberty that is written later.
     - Every command writes under build/, ``egrv views`` runs after ``egrv char``, ``make views`` copies the views, and [[rebuilt]] pairs each committed view with the one just built.
     - signoff rebuilt, with the lef/, lib/ and verilog/ pairs in signoff/egrv.toml. ``egrv views`` reads the typical Liberty that ``egrv char`` wrote under build/lib/ (tests/test_specify.py).
     - Built.
   * - R4
     - serious
     - With pSD under both rails the cell has no NWell tie and fails LU.a, and the edge keep-out leaves a pSD gap beside a kit cell that is narrower than pSD.b allows.
     - The template has separate entries for the VSS tie, VDD tie, NWell, P-half pSD and implant overhang, all read from the kit. Ties and implant bands run full width with the kit's overhang.
     - tests/test_template.py, and the drc and abutment items of ``signoff run signoff/egrv.toml``.
     - Built.
   * - R5
     - serious
     - With the starting keeper (1.2/0.13 um) the weak-feedback element never switches at dim 0.75 and 1, and a selector that fails on a missing delay would stop ``egrv sweep`` in CI.
     - dim leaves the keeper alone, and "does not switch in the window" is a result of its own. A missing or garbled number still fails.
     - reports/keeper_c2wk_1.md, the schematic-level keeper trial for eg_c2wk_1. tests/test_sweep_bench.py reads a genuine log of the weak-feedback element with the study's keeper at dim 0.75, in which Y never switches, and gets "does not switch" for every run; garbled and missing measures in the same logs fail. tests/test_sweep_select.py treats "does not switch" as the worst result and a missing delay as an error. The full sweep (reports/sweep_c2.md) finds no switch with that keeper below dim 4 at typ and dim 5 at slow.
     - Built.
   * - R6
     - serious
     - On two cores the CI run would take 63 to 115 minutes against its 60-minute bound.
     - The budget is set for two cores, with one ngspice session per cell and corner, windows from slew and load, grids of at most 7 points a side, the sweep at two dims, and a table of times measured under ``taskset -c 0,1``.
     - The README's table of step times, measured with all cores and under ``taskset -c 0,1`` for every step of ``.ci/run`` (characterisation, the block, the sweep at two dims and signoff's spec benches), with a projection of characterisation for eleven cells.
     - Built for the five drawn cells. The six cells still to come are in the projection only.
   * - R7
     - serious
     - At 1 ps request skew the arbiter sits at its metastability limit, and 0.3 fF of layout imbalance on one latch node reverses the winner.
     - Binding rows at 10 ps skew are timed on the named grant, and the 1 ps figure is a printed stretch row. The halves are mirror images with a balance test on the extracted netlist, and an arb_balance row bounds the offset.
     - Planned: rows arb_resolve_r1, arb_resolve_r2 and arb_balance, and the extracted balance test.
     - Not built yet (arbiter). Pending unbuilt:cell:eg_arb_1, egrv:spec:arb_resolve_r1, egrv:spec:arb_resolve_r2 and egrv:spec:arb_balance.
   * - R8
     - serious
     - Comparing Liberty's internal energy with C V squared of the load is 11 times off on a correct cell, and a halved energy still passes at three inv_1 loads.
     - Rise-plus-fall internal energy at the lightest load is compared with the extracted internal node capacitance times vdd squared, and the table may grow with load by less than 0.3 of the added C V squared.
     - tests/test_char_hand.py: rise-plus-fall internal energy of Y at the lightest load against the extracted internal node capacitance times vdd squared, and the growth of every energy table of Y with load against 0.3 of the added C V squared.
     - Built.
   * - R9
     - serious
     - Timed on Q, which is already low while EN=0, a bit that settles low after a long hang reads about 0 ps, and a fast low bit finds no crossing.
     - Q and QB are both low while EN=0, settle runs from EN to v(Q)+v(QB) at 90% of vdd, a loser row bounds the other output, and near-balanced .ic cases run in both senses.
     - Planned: rows rbit_settle and rbit_loser and the bench's unit test.
     - Not built yet (random-bit cell). Pending unbuilt:cell:eg_rbit_1, egrv:spec:rbit_settle and egrv:spec:rbit_loser.
   * - R10
     - serious
     - A measure that fails inside a .control loop keeps the previous value and ngspice exits 0, so a grid point is written wrong without notice.
     - Tables start as NaN, and the runner fails on a failed measure, an "Error" line or a NaN left in a table.
     - tests/test_char_session.py: a session whose middle grid point cannot be met fails. tests/test_ngspice.py: both log readers of the runner fail on a failed measure, an error line, a missing or repeated value, a value that is not a number and a missing log. tests/test_char_tables.py: a NaN left in a table fails.
     - Built.
   * - m1
     - minor
     - The asymmetric element taken from the conventional one keeps NB in the N feedback pair, so a falling A fights NB and NY.
     - Both networks are derived from ``Y = A&(B|Y)``.
     - signoff's logic and arcs items on eg_c2asym_1 in the ``signoff run signoff/egrv.toml`` of ``make test``: its Liberty has Y's fall from A alone as a clear arc and no arc from B's fall, and the fall takes 160.9 ps at typ (doc/cells.md). The fault c2asym_ab_swapped, caught by logic:eg_c2asym_1, checks that the function is tied to the right pins.
     - Built.
   * - m2
     - minor
     - A latch-form Liberty draws OpenSTA warning 1121 on every arc, and signoff allows no warning.
     - The Liberty uses the statetable form, confirmed on eg_c2wk_1 first.
     - signoff liberty on both corners, which OpenSTA and Yosys read with no warning. The form was run through signoff's liberty and logic items on eg_c2wk_1 alone before the other cells took it.
     - Built.
   * - m3
     - minor
     - A layout fault that names no build step leaves the old GDS in place, so the fault is never caught.
     - Each [[fault]] names the build step that remakes what it touches.
     - signoff faults, for keeper_cut, keeper_cut_design and c2asym_ab_swapped, each with its ``egrv build --cells`` step.
     - Built. worst_order_reversed is an own-test fault, which needs no build step.
   * - m4
     - minor
     - Pin text alone on 8/2 gives the LEF no pin shapes, since the kit draws shapes on 8/2 and labels on 8/25.
     - Pins are Metal1 shapes on 8/2 with their labels on 8/25.
     - signoff lef and lvs.
     - Built.
   * - m5
     - minor
     - The hold rows had no hold state for eg_rbit_1, eg_arb_1 and eg_c2asym_1.
     - Each cell has its own hold-state inputs.
     - benches/hold_CELL.sp of the five drawn cells, which hold eg_c2asym_1 with A=1 and B=0 only and eg_c2rst_1 with RESET_B high, and their rows in signoff's spec item.
     - Built for the drawn cells. The hold rows of eg_arb_1, eg_rbit_1 and the other undrawn cells stay pending.
   * - m6
     - minor
     - At dim 0.75 a scaled keeper would be 0.11 um wide, below the kit minimum and the model's range, and ngspice does not warn.
     - The keeper is not scaled. Any device below 0.15 um is held at 0.15 um and its point is marked.
     - tests/test_sweep_topology.py: the keeper keeps its size at every dim, widths just above and below 0.15 um are held or kept as they should be, and a keeper below the kit minimum fails. No point of the sweep's grid holds a device at 0.15 um.
     - Built.
   * - m7
     - minor
     - Near a tie the skewed corners are worse than ss for the keeper fight, and a keeper that flips at ss never flips at fs.
     - The sf and fs corners are added, and the contention rows run at slow, sf and fs.
     - reports/keeper_c2wk_1.md, which runs slow, sf and fs on the schematic, and the rows contention_c2wk_1_rise and _fall, which run benches/contention_c2wk_1.sp on the extracted cell at the same corners at -40 C.
     - Built for eg_c2wk_1. The rows of eg_c2wk_2 stay pending until that cell is drawn.
   * - m8
     - minor
     - A micropipeline whose stages lack reset cannot start empty, because each stage sees (0, 1) after reset and holds its power-up value.
     - The stage C-elements are eg_c2rst_1, and the UDPs have no initial value.
     - block/pipeline/testbench.v, which checks that reset clears every stage from unknown inputs and then runs six handshakes. tests/test_block.py runs it on a netlist with one stage's reset cut, where that stage shows x and the testbench fails.
     - Built.
   * - m9
     - minor
     - No bench showed that a short (1,1) glitch sets the alarm, and RESET_B low with T=F=1 was undefined.
     - A drchk_glitch row bounds the shortest glitch that sets the alarm, and set wins over reset.
     - Planned: the drchk_glitch row.
     - Not built yet (checker). Pending unbuilt:cell:eg_drchk_1 and egrv:spec:drchk_glitch.

Cases from the second review
----------------------------

A second reading of the plan raised two further cases. Both hold for the plan
as written. Their fixes are taken into the descriptions of eg_rbit_1 and
eg_arb_1 in doc/cells.md, and both cases stay open until those cells and their
benches are built.

.. list-table::
   :header-rows: 1
   :widths: 5 8 25 27 20 15

   * - id
     - severity
     - failing case
     - fix
     - covered by
     - state
   * - s1
     - serious
     - Before the latch of eg_rbit_1 decides, both latch nodes sit near vdd/2, where the plain output inverters switch, so Q and QB both rise part-way, v(Q)+v(QB) reaches 90% of vdd on an undecided bit, and rbit_loser, read only after settling, misses it.
     - A metastability filter on Q and QB, as in eg_arb_1, so neither output rises while the latch is undecided. The locked rbit_settle row now times the output that rises, at 90% of vdd, and rbit_loser reads the other output from the rise of EN.
     - Planned: rows rbit_settle and rbit_loser, with rbit_loser read from the rise of EN.
     - Not built yet (eg_rbit_1). Pending unbuilt:cell:eg_rbit_1, egrv:spec:rbit_settle and egrv:spec:rbit_loser.
   * - s2
     - serious
     - With R1=R2=1 and G1 driving a heavy load, a falling R1 lets G2 rise after two light gate delays while the loaded G1 pin stays above 50% for about 100 ps, and arb_overlap, which sweeps only arrivals, misses it.
     - Each filtered grant is gated by the other grant pin, a NOR-like interlock, so it rises only once that pin is low. The arbiter bench adds a release handover with unequal loads, in both orders, to the arb_overlap sweep.
     - Planned: row arb_overlap with the release handover.
     - Not built yet (eg_arb_1). Pending unbuilt:cell:eg_arb_1 and egrv:spec:arb_overlap.

Cases from the third reading
----------------------------

A third reading covered the work left after the first release: the remaining
C-elements, the security cells and the complete block. Its four cases concern
cells and block parts that are not built yet, so each stays open under the
pending rows named below. The same turn ran our characteriser on extracted kit
cells and found the energy fault in row t5, which is mended.

.. list-table::
   :header-rows: 1
   :widths: 5 8 25 27 20 15

   * - id
     - severity
     - failing case
     - fix
     - covered by
     - state
   * - t1
     - serious
     - The router sets the PUF bits. A chain that gets 10 um more wire than its partner is about 4.7 ps slower, more than the arbiter's 2 ps balance and the spread of an eight-buffer pair, so most dies read the same bit while DRC, LVS and the netlist check pass.
     - Each bit is a fixed mirror-image group placed before global placement, on the track period of 8 rows and 7 sites, with both chains on the same layers. An own check reads the routed parasitics into OpenSTA and holds the two chains of every bit within 0.5 ps at typ and slow, and fails on any instance added to a chain net.
     - Planned: the chain skew check with its tests (one buffer moved, parasitics missing or garbled), run on every routed block.
     - Not built yet (PUF array). Pending unbuilt:block:puf_array and unbuilt:cell:eg_arb_1.
   * - t2
     - serious
     - Two UDPs that each read the other grant give G1 = G2 = 1 when R1 and R2 rise in the same time step, as every bit of a zero-delay PUF array does, and eg_rbit_1 built the same way gives Q = QB = 1. The logic check moves one input at a time and misses it.
     - Each two-output cell is one behavioural state with a tie rule (a tie grants G1, and sets Q), named in the datasheet. The block testbench monitors every grant pair and Q with QB.
     - Planned: model tests that move both inputs in one step, and the mutual-exclusion monitor in the block testbench.
     - Not built yet (arbiter, random-bit cell, block). Pending unbuilt:cell:eg_arb_1, unbuilt:cell:eg_rbit_1, unbuilt:block:puf_array and unbuilt:block:rbit.
   * - t3
     - minor
     - The release handover of eg_arb_1 slows with the other grant's load, which Liberty cannot express, and a table made with equal loads still passes the arcs check.
     - The arbiter is characterised with equal grant loads, the Liberty file and the datasheet say so, and the block loads each grant pair alike.
     - Planned: the arbiter's Liberty and datasheet entries, and the matched loads of the PUF array.
     - Not built yet (arbiter). Pending unbuilt:cell:eg_arb_1, unbuilt:block:puf_array and unbuilt:doc:datasheet.
   * - t4
     - minor
     - The handover reading of arb_overlap had no end, and at sf, 1.08 V and 150 C a correct arbiter could fail a reading taken to the released grant's 10% point.
     - The waiting grant's highest level is read until the released grant falls through 50% of vdd, as the locked row now says.
     - Planned: the arbiter bench's handover window.
     - Not built yet (arbiter). Pending unbuilt:cell:eg_arb_1 and egrv:spec:arb_overlap.
   * - t5
     - serious
     - The characteriser took the supply current at the end of each window as the leakage. At a slow slew into a heavy load the output still charges there, so that current is mostly load current, and a kit a21oi_1 came out with a negative rise energy at 0.3 pF.
     - The leakage taken off is that of the run's settled final state, from an operating point of that state. A window whose output is not settled on its rail at either end, within the share that egrv/char/energy.py states, fails the run. The load's current is taken off a rise before the integral, so the C V squared of a heavy load leaves no integration error in the internal energy.
     - tests/test_char_energy.py: a trace still drawing ten times the settled leakage at the end of its window agrees with the full integral within 1% (the old rule misses by more), the settling share just inside and just past at both ends, and a missing trace and garbled ones, which fail. tests/test_char_tables.py: each run takes the leakage of its own final state, and a missing or unheld settled state fails. tests/test_char_session.py: eg_c2sym_1 at the slowest slew and largest load against a long window of the same runs, within 2%. The fault energy_end_current plants the old rule, and the still-charging test catches it.
     - Built.

Cases from the fourth reading
-----------------------------

A fourth reading covered the later work: the fast corner, the three-input and
dual-rail variants, the Monte Carlo study of the PUF bits and the 3.3 V set.
Its five cases concern work that is not built yet. The same turn ran OpenSTA
on our Liberty and found the fault in row f6, which is mended.

.. list-table::
   :header-rows: 1
   :widths: 5 8 25 27 20 15

   * - id
     - severity
     - failing case
     - fix
     - covered by
     - state
   * - f1
     - serious
     - The finished library misses the 60-minute CI bound on two cores. Three corners of eleven cells, the variants, the hv set and the hold runs come to about 95 minutes at today's rates, before the PUF study.
     - A release budget in the plan. Runs are shortened first (a run ends once settled, sessions are split for balance, hold runs take larger steps after settling), the hv Liberty is made at typ and slow only, and the fast corner is added only if the budget holds.
     - The README's step table at each landing. Hold runs now step up to 50 ns after the parting edge, delay runs stop once settled, and a corner is dealt to jobs of at most an eighth of its runs.
     - In part. .ci/run took 1265 s on two cores at 1f45f8a against 1886 s at 10acc71, and the README projects about 35 to 40 minutes for eleven cells, so the release still misses the bound at these rates. Pending unbuilt:later:fast_liberty and the rows of the cells still to come.
   * - f2
     - serious
     - A full transient of one die of 90-stage chains costs about 22 CPU minutes a temperature, so the PUF study at 200 dies and six conditions would take about 440 CPU hours.
     - A bit's difference is summed from stage delays, all stages of a die side by side in one run that keeps its mismatch over the conditions, and the sum is checked statistically against 30 full transients of one bit. CI runs short chains.
     - Planned: the PUF study's second measurement.
     - Not built yet. Pending unbuilt:later:puf_monte_carlo.
   * - f3
     - minor
     - ngspice draws mismatch in netlist order, so one seed is not one die, and a same-seed comparison of one bit alone against the same bit in a larger deck would disagree on about half the bits of a correct study.
     - No same-seed comparison. The check compares the standard deviation over 30 dies within 20%.
     - Planned: the PUF study's second measurement.
     - Not built yet. Pending unbuilt:later:puf_monte_carlo.
   * - f4
     - serious
     - The chain-length rule admitted a PUF that misses its goals. With a 2 ps arbiter offset and chains at exactly 10 ps, ones come out on 57.9% of dies, and 1 ps of drift over temperature flips about 4% of the bits.
     - Chains long enough that sigma is at least 8 times the signed offset and 40 times its drift, sigma taken from short-chain Monte Carlo and scaled by the square root of the length. The offset is kept small by the mirror layout.
     - Planned: the chain report and its test.
     - Not built yet. Pending unbuilt:block:puf_array and unbuilt:later:puf_monte_carlo.
   * - f5
     - serious
     - 3.3 V cells on CoreSite fail abutment with the kit's cells (TGO.b), and the flow fills hv rows with 1.2 V cells that signoff does not see.
     - A site of its own (CoreSiteHV), its own cells in ``library.abuts``, and a hv block that uses eghv fill and port buffers, marks the kit's cells dont_use and allows eghv masters only.
     - Planned: the hv block's netlist check and signoff's abutment on the hv library.
     - Not built yet. Pending unbuilt:later:hv_set.
   * - f6
     - serious
     - egrv char typed every arc whose input edge forces the output as ``clear`` or ``preset``. OpenSTA leaves such arcs untimed by default, so it found no path from A falling to Y falling through eg_c2asym_1, the completion element's return to zero in the pipeline block.
     - Only a pin that the cell names as asynchronous (RESET_B) carries clear or preset arcs. A forced arc from any other pin is combinational with no condition.
     - tests/test_char_arcs.py asks OpenSTA, as it comes, for a path through every data arc of both committed Liberty files, and a copy with the forced arc of eg_c2asym_1 typed ``clear`` loses that path. The fault data_arc_clear plants the old rule, and the plan test of the same file catches it.
     - Built.

Faults found in the built library
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 25 27 20 15

   * - id
     - severity
     - failing case
     - fix
     - covered by
     - state
   * - r1
     - serious
     - RESET_B's recovery and min_pulse_width were taken with 1 fF on Y, so heavier loads lost the reset.
     - Each entry is the largest over Y's loads up to max_capacitance.
     - tests/test_c2rst_constraints.py
     - Built.
   * - r2
     - minor
     - The clear arc's slew came from its slowest-delay state, and histories into A=B=1 crowded out the slower edge from A low.
     - Every start state gets a way, and each slew entry is the largest.
     - tests/test_c2rst_clear.py
     - Built.
