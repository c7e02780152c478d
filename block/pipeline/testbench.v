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
// token, and two consumers answer REQ_OUT on ACK_OUT_A and ACK_OUT_B. The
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
	wire ACK_IN;
	wire REQ_OUT;

	integer errors = 0;
	integer sent = 0;
	integer acks_in = 0;
	integer completions = 0;
	integer received = 0;
	integer early_completions = 0;
	integer late_completions = 0;
	integer falls_before_done = 0;
	reg running = 1'b0;
	reg released = 1'b0;

	pipeline dut (
		.RESET_B(RESET_B), .REQ_A(REQ_A), .REQ_B(REQ_B), .ACK_IN(ACK_IN),
		.DONE_A(DONE_A), .DONE_B(DONE_B), .REQ_OUT(REQ_OUT),
		.ACK_OUT_A(ACK_OUT_A), .ACK_OUT_B(ACK_OUT_B)
	);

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
			if (dut.ack_out !== 1'b0) fail("ack join not low in reset");
			if (dut.request_done !== 1'b0) fail("completion gate not low in reset");
			if (ACK_IN !== 1'b0) fail("ACK_IN not low in reset");
			if (REQ_OUT !== 1'b0) fail("REQ_OUT not low in reset");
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

	// Consumers
	// Each token one consumer acknowledges after 0.8 ns and the other after
	// 2.3 ns, and they return to zero after 0.9 and 2.1 ns. The faster one
	// alternates every token on the rise and every two tokens on the fall, so
	// the ack join sees both orders on both edges.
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
	// both are low. REQ_OUT may rise only with both DONE inputs high and both
	// acknowledges low, on a completion of its own token, and fall only with
	// both acknowledges high. Its fall does not wait for DONE.
	always @(ACK_IN) if (running) begin
		if (ACK_IN === 1'b1 && !(REQ_A === 1'b1 && REQ_B === 1'b1)) fail("ACK_IN rose before both requests");
		else if (ACK_IN === 1'b0 && !(REQ_A === 1'b0 && REQ_B === 1'b0)) fail("ACK_IN fell before both requests fell");
		else if (ACK_IN !== 1'b0 && ACK_IN !== 1'b1) fail("ACK_IN unknown");
		if (ACK_IN === 1'b1) acks_in = acks_in + 1;
	end

	always @(REQ_OUT) if (running) begin
		if (REQ_OUT === 1'b1) begin
			if (!(DONE_A === 1'b1 && DONE_B === 1'b1)) fail("REQ_OUT rose before both DONE inputs");
			if (!(ACK_OUT_A === 1'b0 && ACK_OUT_B === 1'b0)) fail("REQ_OUT rose before both acknowledges fell");
			if (completions != received + 1) fail("REQ_OUT rose without a completion of its token");
			if (received >= acks_in) fail("REQ_OUT rose with no token inside");
			received = received + 1;
		end else if (REQ_OUT === 1'b0) begin
			if (!(ACK_OUT_A === 1'b1 && ACK_OUT_B === 1'b1)) fail("REQ_OUT fell before both acknowledges");
			if (DONE_A === 1'b1 || DONE_B === 1'b1) falls_before_done = falls_before_done + 1;
		end else
			fail("REQ_OUT unknown");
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
		#5 check_reset;
		RESET_B = 1'b1;
		#5 check_reset;
		running = 1'b1;

		fork : wait_for_tokens
			begin
				wait (received == TOKENS && REQ_OUT === 1'b0 && ACK_IN === 1'b0
				      && ACK_OUT_A === 1'b0 && ACK_OUT_B === 1'b0 && DONE_A === 1'b0 && DONE_B === 1'b0);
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
		if (early_completions == 0) fail("no completion came before stage 4");
		if (late_completions == 0) fail("no completion came after stage 4");
		if (falls_before_done == 0) fail("REQ_OUT never fell before the completion returned to zero");
		if (dut.request_1 !== 1'b0 || dut.request_2 !== 1'b0 || dut.request_3 !== 1'b0 || dut.request_4 !== 1'b0)
			fail("pipeline not empty at the end");
		if (dut.done !== 1'b0 || dut.ack_out !== 1'b0) fail("a join not low at the end");

		// vvp exits 0 after $finish, so a failure ends in $fatal.
		if (errors == 0) begin
			$display("PASS pipeline testbench: reset, %0d handshakes in, %0d out, %0d early and %0d late completions, %0d REQ_OUT falls before DONE",
			         acks_in, received, early_completions, late_completions, falls_before_done);
			$finish;
		end else begin
			$display("FAIL pipeline testbench: %0d errors, %0d handshakes in, %0d out", errors, acks_in, received);
			$fatal(1, "pipeline testbench failed");
		end
	end

endmodule
