// Handshake testbench of the pipeline control
//
// `egrv block pipeline` runs it first, as below from the project root (K is
// $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog):
//   iverilog -g2012 -o build/block/pipeline_testbench.vvp block/pipeline/testbench.v \
//     block/pipeline/pipeline.v verilog/*.v -l $K/sg13g2_stdcell.v -l $K/sg13g2_udp.v
//   vvp -n build/block/pipeline_testbench.vvp
//
// Every input starts unknown, as at power-up. The environment drives the
// inputs low under reset, then sends TOKENS four-phase handshakes on the two
// request streams. On the output side it raises DONE_A, DONE_B and DONE_C for
// each token, and five consumers answer REQ_OUT on ACK_OUT_A to ACK_OUT_E. The
// consumers hold their first acknowledge until the pipeline is full, which for
// four stages is two tokens. It prints a PASS or FAIL line, and vvp exits 1 on
// FAIL.

`timescale 1ns/1ps

module testbench;

	localparam integer TOKENS = 9;
	localparam integer CAPACITY = 2;
	localparam real LIMIT_NS = 2000.0;

	reg RESET_B;
	reg REQ_A;
	reg REQ_B;
	reg DONE_A;
	reg DONE_B;
	reg DONE_C;
	reg ACK_OUT_A;
	reg ACK_OUT_B;
	reg ACK_OUT_C;
	reg ACK_OUT_D;
	reg ACK_OUT_E;
	wire ACK_IN;
	wire REQ_OUT;
	wire ACK_OUT_ALL;

	integer errors = 0;
	integer sent = 0;
	integer acks_in = 0;
	integer completions = 0;
	integer received = 0;
	integer acks_out = 0;
	integer early_completions = 0;
	integer late_completions = 0;
	integer falls_before_done = 0;
	reg running = 1'b0;
	reg released = 1'b0;

	pipeline dut (
		.RESET_B(RESET_B), .REQ_A(REQ_A), .REQ_B(REQ_B), .ACK_IN(ACK_IN),
		.DONE_A(DONE_A), .DONE_B(DONE_B), .DONE_C(DONE_C), .REQ_OUT(REQ_OUT),
		.ACK_OUT_A(ACK_OUT_A), .ACK_OUT_B(ACK_OUT_B), .ACK_OUT_C(ACK_OUT_C), .ACK_OUT_D(ACK_OUT_D),
		.ACK_OUT_E(ACK_OUT_E), .ACK_OUT_ALL(ACK_OUT_ALL)
	);

	// Input orders seen by the joins
	join_orders ab_orders (.enable(running), .a(dut.ACK_OUT_A), .b(dut.ACK_OUT_B));
	join_orders cd_orders (.enable(running), .a(dut.ACK_OUT_C), .b(dut.ACK_OUT_D));
	join_orders cde_orders (.enable(running), .a(dut.ack_cd), .b(dut.ACK_OUT_E));
	join_orders root_orders (.enable(running), .a(dut.ack_ab), .b(dut.ack_cde));
	join3_orders done_orders (.enable(running), .a(dut.DONE_A), .b(dut.DONE_B), .c(dut.DONE_C));

	task automatic fail(input [8*96-1:0] what);
		begin
			errors = errors + 1;
			$display("%0t ps  error: %0s", $realtime, what);
		end
	endtask

	// Reset
	task automatic check_reset;
		begin
			if (dut.request_1 !== 1'b0) fail("stage_1 not cleared by reset");
			if (dut.request_2 !== 1'b0) fail("stage_2 not cleared by reset");
			if (dut.request_3 !== 1'b0) fail("stage_3 not cleared by reset");
			if (dut.request_4 !== 1'b0) fail("stage_4 not cleared by reset");
			if (dut.request_in !== 1'b0) fail("request join not low in reset");
			if (dut.done !== 1'b0) fail("done join not low in reset");
			if (dut.ack_ab !== 1'b0) fail("ack_join_ab not low in reset");
			if (dut.ack_cd !== 1'b0) fail("ack_join_cd not low in reset");
			if (dut.ack_cde !== 1'b0) fail("ack_join_cde not low in reset");
			if (dut.ack_out !== 1'b0) fail("ack_root not low in reset");
			if (dut.request_done !== 1'b0) fail("completion gate not low in reset");
			if (ACK_IN !== 1'b0) fail("ACK_IN not low in reset");
			if (REQ_OUT !== 1'b0) fail("REQ_OUT not low in reset");
			if (ACK_OUT_ALL !== 1'b0) fail("ACK_OUT_ALL not low in reset");
		end
	endtask

	function automatic acks_are(input value);
		acks_are = ACK_OUT_A === value && ACK_OUT_B === value && ACK_OUT_C === value && ACK_OUT_D === value
		           && ACK_OUT_E === value;
	endfunction

	function automatic dones_are(input value);
		dones_are = DONE_A === value && DONE_B === value && DONE_C === value;
	endfunction

	// One line for all five joins, because egrv shows only the last 40 lines of a failed run.
	task automatic check_orders;
		reg [8*96-1:0] message;
		begin
			if (!(ab_orders.covered && cd_orders.covered && cde_orders.covered && root_orders.covered
			      && done_orders.covered)) begin
				$sformat(message, "input orders missed by%0s%0s%0s%0s%0s", ab_orders.covered ? "" : " ack_join_ab",
				         cd_orders.covered ? "" : " ack_join_cd", cde_orders.covered ? "" : " ack_join_cde",
				         root_orders.covered ? "" : " ack_root", done_orders.covered ? "" : " done_join");
				fail(message);
			end
		end
	endtask

	// Request streams A and B
	// Each token alternates which stream leads, so the join sees both orders.
	initial begin : sender
		integer token;
		wait (running);
		for (token = 0; token < TOKENS; token = token + 1) begin
			wait (ACK_IN === 1'b0);
			#(1.0 + 0.3 * (token % 3));
			if (token % 2) begin
				REQ_A = 1'b1;
				#0.7 REQ_B = 1'b1;
			end else begin
				REQ_B = 1'b1;
				#0.7 REQ_A = 1'b1;
			end
			sent = sent + 1;
			wait (ACK_IN === 1'b1);
			#(0.8 + 0.2 * (token % 2));
			if (token % 2) begin
				REQ_B = 1'b0;
				#0.5 REQ_A = 1'b0;
			end else begin
				REQ_A = 1'b0;
				#0.5 REQ_B = 1'b0;
			end
		end
	end

	// Completion
	// The data path of a token starts once the previous REQ_OUT has fallen.
	// Token N raises the three DONE inputs in order N mod 6 of ABC, ACB, BAC,
	// BCA, CAB and CBA, and lowers them in order 5 - (N mod 6). Tokens 0, 1, 4, 5
	// and 8 complete before stage 4 rises and tokens 2, 3, 6 and 7 after it. The
	// last DONE input of these four is C, A, C and B, so REQ_OUT would rise early
	// if the join missed any one of them. Tokens 0, 3 and 6 return to zero while
	// REQ_OUT is high, and the others only after REQ_OUT has fallen. The
	// consumers' slower acknowledge keeps stage 4 empty until the completion is
	// back at zero, as the completion gate requires.
	function automatic integer done_input(input integer order, input integer place);
		integer first;
		begin
			first = order / 2;
			if (place == 0)
				done_input = first;
			else if ((place == 1) == (order % 2 == 0))
				done_input = first == 0 ? 1 : 0;
			else
				done_input = first == 2 ? 1 : 2;
		end
	endfunction

	task automatic drive_done(input integer index, input value);
		case (index)
			0: DONE_A = value;
			1: DONE_B = value;
			default: DONE_C = value;
		endcase
	endtask

	initial begin : completion
		integer token;
		integer rise_order;
		integer fall_order;
		wait (running);
		for (token = 0; token < TOKENS; token = token + 1) begin
			rise_order = token % 6;
			fall_order = 5 - token % 6;
			wait (received == token && REQ_OUT === 1'b0);
			if ((token / 2) % 2) begin
				wait (dut.request_4 === 1'b1);
				#0.4;
			end else
				#0.1;

			drive_done(done_input(rise_order, 0), 1'b1);
			#0.2 drive_done(done_input(rise_order, 1), 1'b1);
			#(0.3 + 0.3 * (token % 3));
			if (dut.request_4 === 1'b1) late_completions = late_completions + 1;
			else early_completions = early_completions + 1;
			completions = completions + 1;
			drive_done(done_input(rise_order, 2), 1'b1);

			wait (REQ_OUT === 1'b1);
			if (token % 3) wait (REQ_OUT === 1'b0);
			#0.2 drive_done(done_input(fall_order, 0), 1'b0);
			#0.1 drive_done(done_input(fall_order, 1), 1'b0);
			#0.1 drive_done(done_input(fall_order, 2), 1'b0);
		end
	end

	// Consumers A and B
	// Each token one consumer acknowledges after 0.8 ns and the other after
	// 2.3 ns, and they return to zero after 0.9 and 2.1 ns. The faster one
	// alternates every token on the rise and every two tokens on the fall, so
	// ack_join_ab sees both orders on both edges.
	initial begin : consumer_a
		integer token;
		token = 0;
		wait (running);
		forever begin
			wait (REQ_OUT === 1'b1 && released);
			#(token % 2 ? 2.3 : 0.8) ACK_OUT_A = 1'b1;
			wait (REQ_OUT === 1'b0);
			#((token / 2) % 2 ? 2.1 : 0.9) ACK_OUT_A = 1'b0;
			token = token + 1;
		end
	end

	initial begin : consumer_b
		integer token;
		token = 0;
		wait (running);
		forever begin
			wait (REQ_OUT === 1'b1 && released);
			#(token % 2 ? 0.8 : 2.3) ACK_OUT_B = 1'b1;
			wait (REQ_OUT === 1'b0);
			#((token / 2) % 2 ? 0.9 : 2.1) ACK_OUT_B = 1'b0;
			token = token + 1;
		end
	end

	// Consumers C and D
	// The faster one acknowledges after 1.1 ns and returns after 0.6 ns. It
	// alternates every token on the rise, and on the fall every two tokens, one
	// token out of step with A and B, so ack_join_cd sees both orders. The slower
	// one takes 1.6 or 3.0 ns on the rise and 1.4 or 3.2 ns on the fall.
	function automatic real late_rise(input integer token);
		late_rise = token % 3 == 1 ? 3.0 : 1.6;
	endfunction

	function automatic real late_fall(input integer token);
		late_fall = token % 3 == 2 ? 3.2 : 1.4;
	endfunction

	initial begin : consumer_c
		integer token;
		token = 0;
		wait (running);
		forever begin
			wait (REQ_OUT === 1'b1 && released);
			#(token % 2 ? late_rise(token) : 1.1) ACK_OUT_C = 1'b1;
			wait (REQ_OUT === 1'b0);
			#(((token + 1) / 2) % 2 ? 0.6 : late_fall(token)) ACK_OUT_C = 1'b0;
			token = token + 1;
		end
	end

	initial begin : consumer_d
		integer token;
		token = 0;
		wait (running);
		forever begin
			wait (REQ_OUT === 1'b1 && released);
			#(token % 2 ? 1.1 : late_rise(token)) ACK_OUT_D = 1'b1;
			wait (REQ_OUT === 1'b0);
			#(((token + 1) / 2) % 2 ? late_fall(token) : 0.6) ACK_OUT_D = 1'b0;
			token = token + 1;
		end
	end

	// Consumer E
	// E comes before and after the C and D pair on both edges, so ack_join_cde
	// sees both orders. The three are complete before the 2.3 and 2.1 ns of the A
	// and B pair on some tokens and after them on others, so ack_root sees both
	// orders too. On every third token E is the last of all five consumers (2.6 ns
	// on the rise and 2.4 ns on the fall). Over the nine tokens every consumer is
	// the last one on each edge at least once (C on the fall only on token 8), so
	// a join that missed any acknowledge on either edge lets REQ_OUT or
	// ACK_OUT_ALL move early.
	function automatic real e_rise(input integer token);
		e_rise = token % 3 == 0 ? 2.6 : token % 2 ? 1.3 : 1.9;
	endfunction

	function automatic real e_fall(input integer token);
		e_fall = token % 3 == 1 ? 2.4 : token % 2 ? 1.0 : 1.7;
	endfunction

	initial begin : consumer_e
		integer token;
		token = 0;
		wait (running);
		forever begin
			wait (REQ_OUT === 1'b1 && released);
			#(e_rise(token)) ACK_OUT_E = 1'b1;
			wait (REQ_OUT === 1'b0);
			#(e_fall(token)) ACK_OUT_E = 1'b0;
			token = token + 1;
		end
	end

	// Capacity
	// The first acknowledge waits until the senders are blocked with a full
	// pipeline, and the count must then stay at CAPACITY.
	initial begin : capacity
		wait (running);
		wait (REQ_OUT === 1'b1);
		wait (acks_in == CAPACITY && REQ_A === 1'b1 && REQ_B === 1'b1 && ACK_IN === 1'b0);
		#20;
		if (acks_in != CAPACITY) fail("pipeline did not stop at its capacity");
		released = 1'b1;
	end

	// Protocol monitors
	// ACK_IN may rise only when both requests are high and fall only when
	// both are low. REQ_OUT may rise only with all three DONE inputs high and
	// all five acknowledges low, on a completion of its own token, and fall only
	// with all five acknowledges high. Its fall does not wait for DONE. The done
	// join follows the three DONE inputs once all of them agree, and ACK_OUT_ALL
	// follows the five acknowledges in the same way.
	always @(ACK_IN) if (running) begin
		if (ACK_IN === 1'b1 && !(REQ_A === 1'b1 && REQ_B === 1'b1)) fail("ACK_IN rose before both requests");
		else if (ACK_IN === 1'b0 && !(REQ_A === 1'b0 && REQ_B === 1'b0)) fail("ACK_IN fell before both requests fell");
		else if (ACK_IN !== 1'b0 && ACK_IN !== 1'b1) fail("ACK_IN unknown");
		if (ACK_IN === 1'b1) acks_in = acks_in + 1;
	end

	always @(REQ_OUT) if (running) begin
		if (REQ_OUT === 1'b1) begin
			if (!dones_are(1'b1)) fail("REQ_OUT rose before all three DONE inputs");
			if (!acks_are(1'b0)) fail("REQ_OUT rose before all five acknowledges fell");
			if (completions != received + 1) fail("REQ_OUT rose without a completion of its token");
			if (received >= acks_in) fail("REQ_OUT rose with no token inside");
			received = received + 1;
		end else if (REQ_OUT === 1'b0) begin
			if (!acks_are(1'b1)) fail("REQ_OUT fell before all five acknowledges");
			if (DONE_A === 1'b1 || DONE_B === 1'b1 || DONE_C === 1'b1) falls_before_done = falls_before_done + 1;
		end else
			fail("REQ_OUT unknown");
	end

	always @(dut.done) if (running) begin
		if (dut.done === 1'b1) begin
			if (!dones_are(1'b1)) fail("done join rose before all three DONE inputs");
		end else if (dut.done === 1'b0) begin
			if (!dones_are(1'b0)) fail("done join fell before all three DONE inputs fell");
		end else
			fail("done join unknown");
	end

	always @(ACK_OUT_ALL) if (running) begin
		if (ACK_OUT_ALL === 1'b1) begin
			if (!acks_are(1'b1)) fail("ACK_OUT_ALL rose before all five acknowledges");
			acks_out = acks_out + 1;
		end else if (ACK_OUT_ALL === 1'b0) begin
			if (!acks_are(1'b0)) fail("ACK_OUT_ALL fell before all five acknowledges fell");
		end else
			fail("ACK_OUT_ALL unknown");
	end

	// Sequence
	initial begin : run
		#1;
		RESET_B = 1'b0;
		REQ_A = 1'b0;
		REQ_B = 1'b0;
		DONE_A = 1'b0;
		DONE_B = 1'b0;
		DONE_C = 1'b0;
		ACK_OUT_A = 1'b0;
		ACK_OUT_B = 1'b0;
		ACK_OUT_C = 1'b0;
		ACK_OUT_D = 1'b0;
		ACK_OUT_E = 1'b0;
		#5 check_reset;
		RESET_B = 1'b1;
		#5 check_reset;
		running = 1'b1;

		fork : wait_for_tokens
			begin
				// Icarus does not wake a wait on the signals read inside a function, so the
				// acknowledges are named here one by one.
				wait (received == TOKENS && REQ_OUT === 1'b0 && ACK_IN === 1'b0 && ACK_OUT_ALL === 1'b0
				      && ACK_OUT_A === 1'b0 && ACK_OUT_B === 1'b0 && ACK_OUT_C === 1'b0 && ACK_OUT_D === 1'b0
				      && ACK_OUT_E === 1'b0 && DONE_A === 1'b0 && DONE_B === 1'b0 && DONE_C === 1'b0);
				disable wait_for_tokens;
			end
			begin
				#(LIMIT_NS);
				fail("handshakes did not finish in the simulation window");
				disable wait_for_tokens;
			end
		join

		#5;
		if (sent != TOKENS) fail("not every token was sent");
		if (acks_in != TOKENS) fail("ACK_IN count differs from the tokens sent");
		if (completions != TOKENS) fail("completion count differs from the tokens sent");
		if (received != TOKENS) fail("REQ_OUT count differs from the tokens sent");
		if (acks_out != TOKENS) fail("ACK_OUT_ALL count differs from the tokens sent");
		if (early_completions == 0) fail("no completion came before stage 4");
		if (late_completions == 0) fail("no completion came after stage 4");
		if (falls_before_done == 0) fail("REQ_OUT never fell before the completion returned to zero");
		if (dut.request_1 !== 1'b0 || dut.request_2 !== 1'b0 || dut.request_3 !== 1'b0 || dut.request_4 !== 1'b0)
			fail("pipeline not empty at the end");
		if (dut.done !== 1'b0) fail("done join not low at the end");
		if (dut.ack_ab !== 1'b0 || dut.ack_cd !== 1'b0 || dut.ack_cde !== 1'b0 || dut.ack_out !== 1'b0)
			fail("an acknowledge join not low at the end");
		if (ACK_OUT_ALL !== 1'b0) fail("ACK_OUT_ALL not low at the end");
		check_orders;

		// vvp exits 0 after $finish, so a failure ends in $fatal.
		if (errors == 0) begin
			$display("input orders, A first and B first on the rise, then on the fall:",
			         " ack_join_ab %0d %0d %0d %0d,", ab_orders.a_first_rise, ab_orders.b_first_rise,
			         ab_orders.a_first_fall, ab_orders.b_first_fall,
			         " ack_join_cd %0d %0d %0d %0d,", cd_orders.a_first_rise, cd_orders.b_first_rise,
			         cd_orders.a_first_fall, cd_orders.b_first_fall,
			         " ack_join_cde %0d %0d %0d %0d,", cde_orders.a_first_rise, cde_orders.b_first_rise,
			         cde_orders.a_first_fall, cde_orders.b_first_fall,
			         " ack_root %0d %0d %0d %0d", root_orders.a_first_rise, root_orders.b_first_rise,
			         root_orders.a_first_fall, root_orders.b_first_fall);
			$display("input orders of done_join, ABC ACB BAC BCA CAB CBA on the rise: %0d %0d %0d %0d %0d %0d,",
			         done_orders.rise[0], done_orders.rise[1], done_orders.rise[2], done_orders.rise[3],
			         done_orders.rise[4], done_orders.rise[5],
			         " on the fall: %0d %0d %0d %0d %0d %0d", done_orders.fall[0], done_orders.fall[1],
			         done_orders.fall[2], done_orders.fall[3], done_orders.fall[4], done_orders.fall[5]);
			$display("PASS pipeline testbench: reset, %0d handshakes in, %0d out, %0d early and %0d late completions, %0d REQ_OUT falls before DONE",
			         acks_in, received, early_completions, late_completions, falls_before_done);
			$finish;
		end else begin
			$display("FAIL pipeline testbench: %0d errors, %0d handshakes in, %0d out", errors, acks_in, received);
			$fatal(1, "pipeline testbench failed");
		end
	end

endmodule

// Counts, for one join, which input got to each edge first
module join_orders (input enable, input a, input b);

	integer a_first_rise = 0;
	integer b_first_rise = 0;
	integer a_first_fall = 0;
	integer b_first_fall = 0;

	always @(posedge b) if (enable && a === 1'b1) a_first_rise = a_first_rise + 1;
	always @(posedge a) if (enable && b === 1'b1) b_first_rise = b_first_rise + 1;
	always @(negedge b) if (enable && a === 1'b0) a_first_fall = a_first_fall + 1;
	always @(negedge a) if (enable && b === 1'b0) b_first_fall = b_first_fall + 1;

	wire covered = a_first_rise > 0 && b_first_rise > 0 && a_first_fall > 0 && b_first_fall > 0;

endmodule

// Counts, for a three-input join, the order in which its inputs got to each edge
module join3_orders (input enable, input a, input b, input c);

	// Orders ABC ACB BAC BCA CAB CBA
	integer rise [0:5];
	integer fall [0:5];
	integer rise_first = -1;
	integer rise_second = -1;
	integer fall_first = -1;
	integer fall_second = -1;
	reg covered = 1'b0;

	integer order;
	initial for (order = 0; order < 6; order = order + 1) begin
		rise[order] = 0;
		fall[order] = 0;
	end

	// Index of the order first, second, last, or -1 unless these are three different inputs
	function automatic integer order_of(input integer first, input integer second, input integer last);
		if (first < 0 || second < 0 || first == second || first == last || second == last)
			order_of = -1;
		else
			order_of = 2 * first + (second > last ? 1 : 0);
	endfunction

	task automatic arrive(input integer index, input value);
		integer count;
		integer seen;
		integer each;
		begin
			count = (a === value ? 1 : 0) + (b === value ? 1 : 0) + (c === value ? 1 : 0);
			if (enable && value === 1'b1) begin
				if (count == 1) rise_first = index;
				else if (count == 2) rise_second = index;
				else begin
					seen = order_of(rise_first, rise_second, index);
					if (seen >= 0) rise[seen] = rise[seen] + 1;
					rise_first = -1;
					rise_second = -1;
				end
			end else if (enable && value === 1'b0) begin
				if (count == 1) fall_first = index;
				else if (count == 2) fall_second = index;
				else begin
					seen = order_of(fall_first, fall_second, index);
					if (seen >= 0) fall[seen] = fall[seen] + 1;
					fall_first = -1;
					fall_second = -1;
				end
			end
			covered = 1'b1;
			for (each = 0; each < 6; each = each + 1)
				if (rise[each] == 0 || fall[each] == 0) covered = 1'b0;
		end
	endtask

	always @(a) arrive(0, a);
	always @(b) arrive(1, b);
	always @(c) arrive(2, c);

endmodule
