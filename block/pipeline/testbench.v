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
// request streams. On the output side it raises DONE_A and DONE_B for each
// token, and four consumers answer REQ_OUT on ACK_OUT_A to ACK_OUT_D. The
// consumers hold their first acknowledge until the pipeline is full, which for
// four stages is two tokens. It prints a PASS or FAIL line, and vvp exits 1 on
// FAIL.

`timescale 1ns/1ps

module testbench;

	localparam integer TOKENS = 6;
	localparam integer CAPACITY = 2;
	localparam real LIMIT_NS = 2000.0;

	reg RESET_B;
	reg REQ_A;
	reg REQ_B;
	reg DONE_A;
	reg DONE_B;
	reg ACK_OUT_A;
	reg ACK_OUT_B;
	reg ACK_OUT_C;
	reg ACK_OUT_D;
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
		.DONE_A(DONE_A), .DONE_B(DONE_B), .REQ_OUT(REQ_OUT),
		.ACK_OUT_A(ACK_OUT_A), .ACK_OUT_B(ACK_OUT_B), .ACK_OUT_C(ACK_OUT_C), .ACK_OUT_D(ACK_OUT_D),
		.ACK_OUT_ALL(ACK_OUT_ALL)
	);

	// Input orders seen by the acknowledge joins
	join_orders ab_orders (.enable(running), .a(dut.ACK_OUT_A), .b(dut.ACK_OUT_B));
	join_orders cd_orders (.enable(running), .a(dut.ACK_OUT_C), .b(dut.ACK_OUT_D));
	join_orders root_orders (.enable(running), .a(dut.ack_ab), .b(dut.ack_cd));

	task automatic fail(input [8*64-1:0] what);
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
			if (dut.ack_out !== 1'b0) fail("ack_root not low in reset");
			if (dut.request_done !== 1'b0) fail("completion gate not low in reset");
			if (ACK_IN !== 1'b0) fail("ACK_IN not low in reset");
			if (REQ_OUT !== 1'b0) fail("REQ_OUT not low in reset");
			if (ACK_OUT_ALL !== 1'b0) fail("ACK_OUT_ALL not low in reset");
		end
	endtask

	function automatic acks_are(input value);
		acks_are = ACK_OUT_A === value && ACK_OUT_B === value && ACK_OUT_C === value && ACK_OUT_D === value;
	endfunction

	// One line for all three joins, because egrv shows only the last 20 lines of a failed run.
	task automatic check_orders;
		reg [8*64-1:0] message;
		begin
			if (!(ab_orders.covered && cd_orders.covered && root_orders.covered)) begin
				$sformat(message, "input orders missed by%0s%0s%0s", ab_orders.covered ? "" : " ack_join_ab",
				         cd_orders.covered ? "" : " ack_join_cd", root_orders.covered ? "" : " ack_root");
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
	// DONE_A leads on even tokens and DONE_B on odd ones. Tokens 0, 1, 4 and 5
	// complete before stage 4 rises and tokens 2 and 3 after it. Tokens 0 and 3
	// return to zero while REQ_OUT is high, and the others only after REQ_OUT
	// has fallen. The consumers' slower acknowledge keeps stage 4 empty until
	// the completion is back at zero, as the completion gate requires.
	initial begin : completion
		integer token;
		wait (running);
		for (token = 0; token < TOKENS; token = token + 1) begin
			wait (received == token && REQ_OUT === 1'b0);
			if ((token / 2) % 2) begin
				wait (dut.request_4 === 1'b1);
				#0.4;
			end else
				#0.1;

			if (token % 2) DONE_B = 1'b1;
			else DONE_A = 1'b1;
			#(0.3 + 0.3 * (token % 3));
			if (dut.request_4 === 1'b1) late_completions = late_completions + 1;
			else early_completions = early_completions + 1;
			completions = completions + 1;
			if (token % 2) DONE_A = 1'b1;
			else DONE_B = 1'b1;

			wait (REQ_OUT === 1'b1);
			if (token % 3) wait (REQ_OUT === 1'b0);
			#0.2;
			if (token % 2) DONE_B = 1'b0;
			else DONE_A = 1'b0;
			#0.1;
			if (token % 2) DONE_A = 1'b0;
			else DONE_B = 1'b0;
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
	// one takes 1.6 or 3.0 ns on the rise and 1.4 or 3.2 ns on the fall, around
	// the 2.3 and 2.1 ns of the A and B pair, so ack_root sees both orders too.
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
	// both are low. REQ_OUT may rise only with both DONE inputs high and all
	// four acknowledges low, on a completion of its own token, and fall only
	// with all four acknowledges high. Its fall does not wait for DONE.
	// ACK_OUT_ALL follows the four acknowledges once all of them agree.
	always @(ACK_IN) if (running) begin
		if (ACK_IN === 1'b1 && !(REQ_A === 1'b1 && REQ_B === 1'b1)) fail("ACK_IN rose before both requests");
		else if (ACK_IN === 1'b0 && !(REQ_A === 1'b0 && REQ_B === 1'b0)) fail("ACK_IN fell before both requests fell");
		else if (ACK_IN !== 1'b0 && ACK_IN !== 1'b1) fail("ACK_IN unknown");
		if (ACK_IN === 1'b1) acks_in = acks_in + 1;
	end

	always @(REQ_OUT) if (running) begin
		if (REQ_OUT === 1'b1) begin
			if (!(DONE_A === 1'b1 && DONE_B === 1'b1)) fail("REQ_OUT rose before both DONE inputs");
			if (!acks_are(1'b0)) fail("REQ_OUT rose before all four acknowledges fell");
			if (completions != received + 1) fail("REQ_OUT rose without a completion of its token");
			if (received >= acks_in) fail("REQ_OUT rose with no token inside");
			received = received + 1;
		end else if (REQ_OUT === 1'b0) begin
			if (!acks_are(1'b1)) fail("REQ_OUT fell before all four acknowledges");
			if (DONE_A === 1'b1 || DONE_B === 1'b1) falls_before_done = falls_before_done + 1;
		end else
			fail("REQ_OUT unknown");
	end

	always @(ACK_OUT_ALL) if (running) begin
		if (ACK_OUT_ALL === 1'b1) begin
			if (!acks_are(1'b1)) fail("ACK_OUT_ALL rose before all four acknowledges");
			acks_out = acks_out + 1;
		end else if (ACK_OUT_ALL === 1'b0) begin
			if (!acks_are(1'b0)) fail("ACK_OUT_ALL fell before all four acknowledges fell");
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
		ACK_OUT_A = 1'b0;
		ACK_OUT_B = 1'b0;
		ACK_OUT_C = 1'b0;
		ACK_OUT_D = 1'b0;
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
				      && DONE_A === 1'b0 && DONE_B === 1'b0);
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
		if (dut.done !== 1'b0 || dut.ack_ab !== 1'b0 || dut.ack_cd !== 1'b0 || dut.ack_out !== 1'b0)
			fail("a join not low at the end");
		if (ACK_OUT_ALL !== 1'b0) fail("ACK_OUT_ALL not low at the end");
		check_orders;

		// vvp exits 0 after $finish, so a failure ends in $fatal.
		if (errors == 0) begin
			$display("input orders, A first and B first on the rise, then on the fall:",
			         " ack_join_ab %0d %0d %0d %0d,", ab_orders.a_first_rise, ab_orders.b_first_rise,
			         ab_orders.a_first_fall, ab_orders.b_first_fall,
			         " ack_join_cd %0d %0d %0d %0d,", cd_orders.a_first_rise, cd_orders.b_first_rise,
			         cd_orders.a_first_fall, cd_orders.b_first_fall,
			         " ack_root %0d %0d %0d %0d", root_orders.a_first_rise, root_orders.b_first_rise,
			         root_orders.a_first_fall, root_orders.b_first_fall);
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
