// PRBS7 link block that proves the knitshift flip-flops in a routed design.
// The transmitter sends a PRBS7 stream at twice the CLK frequency on SER_OUT,
// and the receiver checks the stream that returns on SER_IN. Every register
// is a knitshift cell instantiated by name, except the error flag and the
// start counter, which Yosys maps to the kit's reset flip-flops.

module kn_link_blk (
    input  wire CLK,
    input  wire RST_DIV,
    input  wire RST,
    input  wire SER_IN,
    output wire SER_OUT,
    output wire ERR
);

    // Word clock, CLK divided by two
    wire clkw;
    wire clkw_n;
    wire clk_n_tx;
    wire clk_n_rx;

    // The feedback comes from a copy of the divider, because clock tree
    // synthesis crashes on a clock net that feeds back to its own source.
    wire divider_next;
    wire divider_copy;

    sg13g2_nor2_1 divider_feedback (.A(divider_copy), .B(RST_DIV), .Y(divider_next));
    kn_tspc_dff_2 divider (.CLK(CLK), .D(divider_next), .Q(clkw));
    kn_tspc_dff_1 divider_shadow (.CLK(CLK), .D(divider_next), .Q(divider_copy));

    sg13g2_inv_1 clkw_inverter (.A(clkw), .Y(clkw_n));
    sg13g2_inv_1 tx_clock_inverter (.A(CLK), .Y(clk_n_tx));
    sg13g2_inv_1 rx_clock_inverter (.A(CLK), .Y(clk_n_rx));

    // PRBS7 generator, x^7 + x^6 + 1, four bits a word.
    // lfsr[0] is the newest bit, and RST fills the register with ones.
    wire [6:0] lfsr;
    wire [3:0] feedback;

    assign feedback[3] = (lfsr[5] ^ lfsr[6]) | RST;
    assign feedback[2] = (lfsr[4] ^ lfsr[5]) | RST;
    assign feedback[1] = (lfsr[3] ^ lfsr[4]) | RST;
    assign feedback[0] = (lfsr[2] ^ lfsr[3]) | RST;

    kn_tspc_dff_1 lfsr_0 (.CLK(clkw), .D(feedback[0]), .Q(lfsr[0]));
    kn_tspc_dff_1 lfsr_1 (.CLK(clkw), .D(feedback[1]), .Q(lfsr[1]));
    kn_tspc_dff_1 lfsr_2 (.CLK(clkw), .D(feedback[2]), .Q(lfsr[2]));
    kn_tspc_dff_1 lfsr_3 (.CLK(clkw), .D(feedback[3]), .Q(lfsr[3]));
    kn_tspc_dff_1 lfsr_4 (.CLK(clkw), .D(lfsr[0]), .Q(lfsr[4]));
    kn_tspc_dff_1 lfsr_5 (.CLK(clkw), .D(lfsr[1]), .Q(lfsr[5]));
    kn_tspc_dff_1 lfsr_6 (.CLK(clkw), .D(lfsr[2]), .Q(lfsr[6]));

    // Serialiser, first stage at CLKW.
    // Each 2:1 stage shows its first input while its clock is low and its
    // second, delayed half a cycle, while its clock is high, so that each
    // multiplexer input is steady while it is selected. The word leaves in
    // the order lfsr[3], lfsr[2], lfsr[1], lfsr[0].
    wire even_first, even_second, even_held, even_stream;
    wire odd_first, odd_second, odd_held, odd_stream;

    kn_nstspc_dff_1 ser_even_first (.CLK(clkw), .D(lfsr[3]), .Q(even_first));
    kn_nstspc_dff_1 ser_even_second (.CLK(clkw), .D(lfsr[1]), .Q(even_second));
    kn_nstspc_dff_1 ser_even_hold (.CLK(clkw_n), .D(even_second), .Q(even_held));
    sg13g2_mux2_1 ser_even_mux (.A0(even_first), .A1(even_held), .S(clkw), .X(even_stream));

    kn_nstspc_dff_1 ser_odd_first (.CLK(clkw), .D(lfsr[2]), .Q(odd_first));
    kn_nstspc_dff_1 ser_odd_second (.CLK(clkw), .D(lfsr[0]), .Q(odd_second));
    kn_nstspc_dff_1 ser_odd_hold (.CLK(clkw_n), .D(odd_second), .Q(odd_held));
    sg13g2_mux2_1 ser_odd_mux (.A0(odd_first), .A1(odd_held), .S(clkw), .X(odd_stream));

    // Serialiser, last stage at CLK
    wire out_first, out_second, out_held;

    kn_nstspc_dff_2 ser_out_first (.CLK(CLK), .D(even_stream), .Q(out_first));
    kn_nstspc_dff_2 ser_out_second (.CLK(CLK), .D(odd_stream), .Q(out_second));
    kn_nstspc_dff_2 ser_out_hold (.CLK(clk_n_tx), .D(out_second), .Q(out_held));
    sg13g2_mux2_1 ser_out_mux (.A0(out_first), .A1(out_held), .S(CLK), .X(SER_OUT));

    // Receiver: SER_IN sampled on both edges of CLK, the falling sample
    // retimed to the rising edge.
    wire rise_sample, fall_sample, fall_retimed;

    kn_tspc_dff_1 rx_rise (.CLK(CLK), .D(SER_IN), .Q(rise_sample));
    kn_tspc_dff_1 rx_fall (.CLK(clk_n_rx), .D(SER_IN), .Q(fall_sample));
    kn_tspc_dff_1 rx_fall_retimed (.CLK(CLK), .D(fall_sample), .Q(fall_retimed));

    // Pairs moved to the falling edge, so that CLKW, whose edges follow the
    // rising edges of CLK, takes them in the middle of their bit.
    wire [1:0] recent_pair, earlier_pair;

    kn_nstspc_dff_1 rx_recent_0 (.CLK(clk_n_rx), .D(fall_retimed), .Q(recent_pair[0]));
    kn_nstspc_dff_1 rx_recent_1 (.CLK(clk_n_rx), .D(rise_sample), .Q(recent_pair[1]));
    kn_nstspc_dff_1 rx_earlier_0 (.CLK(clk_n_rx), .D(recent_pair[0]), .Q(earlier_pair[0]));
    kn_nstspc_dff_1 rx_earlier_1 (.CLK(clk_n_rx), .D(recent_pair[1]), .Q(earlier_pair[1]));

    // Received word at CLKW, word[0] the oldest bit
    wire [3:0] word;

    kn_nstspc_dff_1 rx_word_0 (.CLK(clkw), .D(earlier_pair[0]), .Q(word[0]));
    kn_nstspc_dff_1 rx_word_1 (.CLK(clkw), .D(earlier_pair[1]), .Q(word[1]));
    kn_nstspc_dff_1 rx_word_2 (.CLK(clkw), .D(recent_pair[0]), .Q(word[2]));
    kn_nstspc_dff_1 rx_word_3 (.CLK(clkw), .D(recent_pair[1]), .Q(word[3]));

    // Checker: the seven bits before the word, history[0] the oldest.
    // Bit n of the stream must equal bit n-6 XOR bit n-7, which holds for
    // any seven consecutive bits, so the word needs no alignment.
    wire [6:0] history;
    wire [10:0] stream = {word, history};

    kn_tspc_dff_1 chk_history_0 (.CLK(clkw), .D(stream[4]), .Q(history[0]));
    kn_tspc_dff_1 chk_history_1 (.CLK(clkw), .D(stream[5]), .Q(history[1]));
    kn_tspc_dff_1 chk_history_2 (.CLK(clkw), .D(stream[6]), .Q(history[2]));
    kn_tspc_dff_1 chk_history_3 (.CLK(clkw), .D(stream[7]), .Q(history[3]));
    kn_tspc_dff_1 chk_history_4 (.CLK(clkw), .D(stream[8]), .Q(history[4]));
    kn_tspc_dff_1 chk_history_5 (.CLK(clkw), .D(stream[9]), .Q(history[5]));
    kn_tspc_dff_1 chk_history_6 (.CLK(clkw), .D(stream[10]), .Q(history[6]));

    wire [3:0] mismatch;

    assign mismatch[0] = stream[7] ^ stream[1] ^ stream[0];
    assign mismatch[1] = stream[8] ^ stream[2] ^ stream[1];
    assign mismatch[2] = stream[9] ^ stream[3] ^ stream[2];
    assign mismatch[3] = stream[10] ^ stream[4] ^ stream[3];

    // PRBS7 never holds seven zeros, a dead or stuck link does
    wire all_zero = ~|history;

    // Start window: the ones that fill the generator during RST reach the
    // checker START_WORDS word clocks after RST falls (doc/block.md).
    localparam START_WORDS = 3'd5;

    reg [2:0] start_count;
    reg error_flag;

    wire armed = (start_count == START_WORDS);

    always @(posedge clkw or posedge RST) begin
        if (RST)
            start_count <= 3'd0;
        else if (!armed)
            start_count <= start_count + 3'd1;
    end

    always @(posedge clkw or posedge RST) begin
        if (RST)
            error_flag <= 1'b0;
        else if (armed && (|mismatch || all_zero))
            error_flag <= 1'b1;
    end

    assign ERR = error_flag;

endmodule
