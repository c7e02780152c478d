// Four-stage micropipeline control, structural netlist written by hand
//
// The control is Sutherland's four-phase request and acknowledge chain with no
// data latches. Stage N is an eg_c2rst_1 whose A input is the request from the
// left and whose B input is the inverted acknowledge from the right, so its
// output is both the request to stage N+1 and the acknowledge to stage N-1.
// RESET_B low clears every stage, and the pipeline starts empty.
//
// Two request streams enter through a join (eg_c2wk_1) and share ACK_IN.
//
// On the output side, the three parts of the data path report completion on
// DONE_A, DONE_B and DONE_C, and eg_c3_1 joins them in one level. The
// completion gate (eg_c2asym_1, Y = A&(B|Y)) raises the output request when
// stage 4 and the joined completion are both high, and lowers it when stage 4
// falls, without waiting for the matched delays to return to zero. The output
// request forks to five consumers. Their acknowledges are joined in pairs
// (eg_c2sym_1 for A and B, eg_c2rs_1 for C and D), eg_c2_1 adds E to the C and
// D pair, and eg_c2wk_2 joins the A and B pair with the other three. Its output
// forks to stage 4, inverted, and to ACK_OUT_ALL, which tells the consumers'
// side that every consumer has taken or released the token.
//
// The joins have no reset. They settle low during reset because the
// environment holds every input low while RESET_B is low. The environment must
// also return DONE_A, DONE_B and DONE_C to zero before stage 4 takes the next
// token, because the gate would otherwise pass the old completion.
//
// `egrv block pipeline` checks that the routed block holds exactly these
// instances, beside fill and port buffers.

module pipeline (RESET_B, REQ_A, REQ_B, ACK_IN, DONE_A, DONE_B, DONE_C, REQ_OUT, ACK_OUT_A, ACK_OUT_B,
	ACK_OUT_C, ACK_OUT_D, ACK_OUT_E, ACK_OUT_ALL);

	input RESET_B;
	input REQ_A;
	input REQ_B;
	output ACK_IN;
	input DONE_A;
	input DONE_B;
	input DONE_C;
	output REQ_OUT;
	input ACK_OUT_A;
	input ACK_OUT_B;
	input ACK_OUT_C;
	input ACK_OUT_D;
	input ACK_OUT_E;
	output ACK_OUT_ALL;

	wire request_in;
	wire request_1, request_2, request_3, request_4;
	wire ack_b_1, ack_b_2, ack_b_3, ack_b_4;
	wire done;
	wire request_done;
	wire ack_ab, ack_cd, ack_cde;
	wire ack_out;

	// Join of the two request streams
	eg_c2wk_1 request_join (.A(REQ_A), .B(REQ_B), .Y(request_in));

	// Stages
	eg_c2rst_1 stage_1 (.A(request_in), .B(ack_b_1), .RESET_B(RESET_B), .Y(request_1));
	eg_c2rst_1 stage_2 (.A(request_1), .B(ack_b_2), .RESET_B(RESET_B), .Y(request_2));
	eg_c2rst_1 stage_3 (.A(request_2), .B(ack_b_3), .RESET_B(RESET_B), .Y(request_3));
	eg_c2rst_1 stage_4 (.A(request_3), .B(ack_b_4), .RESET_B(RESET_B), .Y(request_4));

	// Acknowledges from the right, inverted
	sg13g2_inv_1 ack_inverter_1 (.A(request_2), .Y(ack_b_1));
	sg13g2_inv_1 ack_inverter_2 (.A(request_3), .Y(ack_b_2));
	sg13g2_inv_1 ack_inverter_3 (.A(request_4), .Y(ack_b_3));
	sg13g2_inv_1 ack_inverter_4 (.A(ack_out), .Y(ack_b_4));

	// Completion of the three data path parts
	eg_c3_1 done_join (.A(DONE_A), .B(DONE_B), .C(DONE_C), .Y(done));

	// Output request, up with stage 4 and the completion, down with stage 4 alone
	eg_c2asym_1 completion_gate (.A(request_4), .B(done), .Y(request_done));

	// Acknowledge tree of the five consumers
	eg_c2sym_1 ack_join_ab (.A(ACK_OUT_A), .B(ACK_OUT_B), .Y(ack_ab));
	eg_c2rs_1 ack_join_cd (.A(ACK_OUT_C), .B(ACK_OUT_D), .Y(ack_cd));
	eg_c2_1 ack_join_cde (.A(ack_cd), .B(ACK_OUT_E), .Y(ack_cde));
	eg_c2wk_2 ack_root (.A(ack_ab), .B(ack_cde), .Y(ack_out));

	// Port drivers, so that the C-element outputs do not see the port loads
	sg13g2_buf_2 ack_in_buffer (.A(request_1), .X(ACK_IN));
	sg13g2_buf_2 request_out_buffer (.A(request_done), .X(REQ_OUT));
	sg13g2_buf_2 ack_out_buffer (.A(ack_out), .X(ACK_OUT_ALL));

endmodule
