`timescale 1ns/1ps
module lfsr_order_bench;
  reg CLK = 1'b0;
  reg RST_DIV = 1'b1;
  reg RST = 1'b1;
  wire SER_OUT, ERR;
  integer cycle;

  kn_link_blk dut (.CLK(CLK), .RST_DIV(RST_DIV), .RST(RST), .SER_IN(1'b0), .SER_OUT(SER_OUT), .ERR(ERR));

  // Clock at 2 ns and resets, counted in CLK cycles
  initial begin
    for (cycle = 0; cycle < 120; cycle = cycle + 1) begin
      #1 CLK = 1'b1;
      #1 CLK = 1'b0;
      if (cycle == 3)
        RST_DIV = 1'b0;
      if (cycle == 23) begin
        RST = 1'b0;
        $display("RELEASE");
      end
    end
    $finish(0);
  end

  // Register lfsr[6:0] after each word clock edge
  always @(posedge dut.divider.Q)
    #0.5 $display("STATE %b%b%b%b%b%b%b", dut.lfsr_6.Q, dut.lfsr_5.Q, dut.lfsr_4.Q, dut.lfsr_3.Q,
                  dut.lfsr_2.Q, dut.lfsr_1.Q, dut.lfsr_0.Q);

  // Serial output in the middle of each bit
  always @(CLK)
    #0.5 $display("SERIAL %b", SER_OUT);
endmodule
