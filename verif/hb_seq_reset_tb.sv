// hb_seq reset test
`timescale 1ns / 1ps

module hb_seq_reset_tb;

  localparam realtime Settle = 5ns;

  logic tck;
  logic test_en;
  wire tm, s1p, s1n, s2p, s2n;

  hb_seq dut (
      .TCK(tck),
      .TEST_EN(test_en),
      .TM(tm),
      .S1P(s1p),
      .S1N(s1n),
      .S2P(s2p),
      .S2N(s2n)
  );

  int unknowns;
  int samples;

  // Count output bits that are x or z
  task automatic sample(input string when);
    logic [4:0] got;
    got = {tm, s1p, s1n, s2p, s2n};
    samples++;
    for (int i = 0; i < 5; i++)
      if (got[i] !== 1'b0 && got[i] !== 1'b1) unknowns++;
    if (^got === 1'bx)
      $display("UNKNOWN at %t, %s: {TM,S1P,S1N,S2P,S2N} = %b", $realtime, when, got);
  endtask

  task automatic clocks(input int count);
    repeat (count) begin
      tck = 1'b1;
      #Settle sample("after rising TCK");
      #10us tck = 1'b0;
      #10us;
    end
  endtask

  initial begin
    $timeformat(-6, 3, " us", 0);
    unknowns = 0;
    samples = 0;

    // Power-up: every flop starts unknown and TCK is still
    $display("power-up: TEST_EN unknown, then low");
    tck = 1'b0;
    test_en = 1'bx;
    #1us test_en = 1'b0;
    #Settle sample("power-up, TEST_EN low");
    clocks(3);

    // Fall and rise again from each step of the cycle
    for (int n = 1; n <= 8; n++) begin
      $display("TEST_EN falls after %0d edges and rises again", n);
      test_en = 1'b1;
      #Settle sample("after TEST_EN rose");
      clocks(n);
      test_en = 1'b0;
      #Settle sample("after TEST_EN fell");
      #5us test_en = 1'b1;
      #Settle sample("after TEST_EN rose again");
      clocks(8);
      test_en = 1'b0;
      #Settle sample("after TEST_EN fell");
    end

    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknowns);
    $finish;
  end

endmodule
