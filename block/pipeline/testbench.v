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
// request streams and answers REQ_OUT with DONE and ACK_OUT. The output side
// holds its first acknowledge until the pipeline is full, which for four
// stages is two tokens. It prints a PASS or FAIL line, and vvp exits 1 on FAIL.

`timescale 1ns/1ps

module testbench;

	localparam integer TOKENS = 6;
	localparam integer CAPACITY = 2;
	localparam real LIMIT_NS = 2000.0;

	reg RESET_B;
	reg REQ_A;
	reg REQ_B;
	reg DONE;
	reg ACK_OUT;
	wire ACK_IN;
	wire REQ_OUT;

	integer errors = 0;
	integer sent = 0;
	integer received = 0;
	integer acks_in = 0;
	reg running = 1'b0;

	pipeline dut (
		.RESET_B(RESET_B), .REQ_A(REQ_A), .REQ_B(REQ_B), .ACK_IN(ACK_IN),
		.DONE(DONE), .REQ_OUT(REQ_OUT), .ACK_OUT(ACK_OUT)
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
			if (dut.request_done !== 1'b0) fail("completion join not low in reset");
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

	// Output side
	// DONE comes early for even tokens and late for odd ones, so that the
	// completion join must wait for it. ACK_OUT answers REQ_OUT. The first
	// acknowledge waits until the senders are blocked with a full pipeline,
	// and the count must then stay at CAPACITY.
	initial begin : receiver
		wait (running);
		forever begin
			wait (ACK_OUT === 1'b0);
			#(received % 2 ? 15.0 : 1.5) DONE = 1'b1;
			wait (REQ_OUT === 1'b1);
			if (received == 0) begin
				wait (acks_in == CAPACITY && REQ_A === 1'b1 && REQ_B === 1'b1 && ACK_IN === 1'b0);
				#20;
				if (acks_in != CAPACITY) fail("pipeline did not stop at its capacity");
			end
			#1.2 ACK_OUT = 1'b1;
			received = received + 1;
			#0.6 DONE = 1'b0;
			wait (REQ_OUT === 1'b0);
			#0.9 ACK_OUT = 1'b0;
		end
	end

	// Protocol monitors
	// ACK_IN may rise only when both requests are high and fall only when
	// both are low. REQ_OUT may rise only with DONE high and ACK_OUT low, and
	// fall only with DONE low and ACK_OUT high.
	always @(ACK_IN) if (running) begin
		if (ACK_IN === 1'b1 && !(REQ_A === 1'b1 && REQ_B === 1'b1)) fail("ACK_IN rose before both requests");
		else if (ACK_IN === 1'b0 && !(REQ_A === 1'b0 && REQ_B === 1'b0)) fail("ACK_IN fell before both requests fell");
		else if (ACK_IN !== 1'b0 && ACK_IN !== 1'b1) fail("ACK_IN unknown");
		if (ACK_IN === 1'b1) acks_in = acks_in + 1;
	end

	always @(REQ_OUT) if (running) begin
		if (REQ_OUT === 1'b1 && ACK_OUT !== 1'b0) fail("REQ_OUT rose while ACK_OUT was high");
		else if (REQ_OUT === 1'b0 && ACK_OUT !== 1'b1) fail("REQ_OUT fell while ACK_OUT was low");
		else if (REQ_OUT !== 1'b0 && REQ_OUT !== 1'b1) fail("REQ_OUT unknown");
		if (REQ_OUT === 1'b1 && DONE !== 1'b1) fail("REQ_OUT rose before DONE");
		if (REQ_OUT === 1'b0 && DONE !== 1'b0) fail("REQ_OUT fell before DONE fell");
		if (REQ_OUT === 1'b1 && received >= acks_in) fail("REQ_OUT rose with no token inside");
	end

	// Sequence
	initial begin : run
		#1;
		RESET_B = 1'b0;
		REQ_A = 1'b0;
		REQ_B = 1'b0;
		DONE = 1'b0;
		ACK_OUT = 1'b0;
		#5 check_reset;
		RESET_B = 1'b1;
		#5 check_reset;
		running = 1'b1;

		fork : wait_for_tokens
			begin
				wait (received == TOKENS && REQ_OUT === 1'b0 && ACK_OUT === 1'b0 && ACK_IN === 1'b0);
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
		if (received != TOKENS) fail("REQ_OUT count differs from the tokens sent");
		if (dut.request_1 !== 1'b0 || dut.request_2 !== 1'b0 || dut.request_3 !== 1'b0 || dut.request_4 !== 1'b0)
			fail("pipeline not empty at the end");

		// vvp exits 0 after $finish, so a failure ends in $fatal.
		if (errors == 0) begin
			$display("PASS pipeline testbench: reset, %0d handshakes in, %0d out", acks_in, received);
			$finish;
		end else begin
			$display("FAIL pipeline testbench: %0d errors, %0d handshakes in, %0d out", errors, acks_in, received);
			$fatal(1, "pipeline testbench failed");
		end
	end

endmodule
