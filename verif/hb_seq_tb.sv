// hb_seq testbench
`timescale 1ns / 1ps

module hb_seq_tb;

  localparam int unsigned Seed = 32'h4b1d_2e07;
  localparam int RandomCycles = 1500;
  localparam int MaxReported = 20;
  // The outputs are sampled this long after each stimulus change, well past any model delay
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

  // Reference model: rising TCK edges counted since TEST_EN rose
  int unsigned edges;
  int failures;
  int checks;
  integer seed;

  // Outputs {TM, S1P, S1N, S2P, S2N} after a given number of edges
  function automatic logic [4:0] expected(input logic enabled, input int unsigned count);
    logic [3:0] cycle[5];
    cycle = '{4'b1010, 4'b1001, 4'b0110, 4'b0101, 4'b0000};  // (+,+) (+,-) (-,+) (-,-) ZERO
    if (!enabled || count < 2) return 5'b0_0000;
    if (count == 2) return 5'b1_0000;
    return {1'b1, cycle[(count-3)%5]};
  endfunction

  // Compare every output with the model
  task automatic check(input string when);
    logic [4:0] want, got;
    want = expected(test_en, edges);
    got = {tm, s1p, s1n, s2p, s2n};
    checks++;
    if (got !== want) begin
      failures++;
      if (failures <= MaxReported)
        $display("FAIL at %t, %s, TEST_EN %b, edge %0d: {TM,S1P,S1N,S2P,S2N} = %b, expected %b",
                 $realtime, when, test_en, edges, got, want);
    end
  endtask

  // Drive one TCK period; TEST_EN is never moved here
  task automatic clock(input realtime high, input realtime low);
    tck = 1'b1;
    if (test_en) edges++;
    #Settle check("after rising TCK");
    #(high - Settle) tck = 1'b0;
    #Settle check("after falling TCK");
    #(low - Settle);
  endtask

  // Move TEST_EN while TCK is low
  task automatic enable(input logic level);
    if (tck !== 1'b0) $fatal(1, "TEST_EN moved while TCK is not low");
    if (level && !test_en) edges = 0;
    test_en = level;
    #Settle check(level ? "after TEST_EN rose" : "after TEST_EN fell");
  endtask

  task automatic clocks(input int count);
    repeat (count) clock(10us, 10us);
  endtask

  // Random half periods between 0.1 and 25 us
  function automatic realtime half_period();
    return (100 + ({$random(seed)} % 24_901)) * 1ns;
  endfunction

  initial begin
    $timeformat(-6, 3, " us", 0);
    seed = Seed;
    failures = 0;
    checks = 0;
    edges = 0;

    // Power up with TEST_EN unknown, then driven low
    tck = 1'b0;
    test_en = 1'bx;
    #1us test_en = 1'b0;
    #Settle check("power-up");

    // Normal mode: TCK runs, nothing moves
    $display("directed: normal mode");
    clocks(8);

    // Released for 0 to 14 edges, reset from each step
    $display("directed: reset after 0 to 14 edges");
    for (int n = 0; n <= 14; n++) begin
      enable(1'b1);
      clocks(n);
      enable(1'b0);
      clocks(2);
    end

    // Long run: eight turns of the cycle
    $display("directed: 42 edges");
    enable(1'b1);
    clocks(42);
    enable(1'b0);

    // Short low pulse on TEST_EN within one low phase, at each step
    $display("directed: TEST_EN low pulse within a low phase");
    for (int n = 1; n <= 8; n++) begin
      enable(1'b1);
      clocks(n);
      #2us enable(1'b0);
      #1us enable(1'b1);
      clocks(9);
      enable(1'b0);
    end

    // TEST_EN moved with no TCK edge at all
    $display("directed: TEST_EN without TCK");
    repeat (3) begin
      enable(1'b1);
      #5us enable(1'b0);
      #5us;
    end

    // Random TCK periods and TEST_EN moves, fixed seed
    $display("random: %0d cycles, seed %0h", RandomCycles, Seed);
    for (int i = 0; i < RandomCycles; i++) begin
      int unsigned pick;
      realtime low;
      low = half_period();
      pick = {$random(seed)} % 100;

      // Release, reset, or a reset pulse, somewhere in the low phase
      #(low / 3);
      if (!test_en && pick < 30) enable(1'b1);
      else if (test_en && pick < 4) enable(1'b0);
      else if (test_en && pick < 7) begin
        enable(1'b0);
        #(low / 6) enable(1'b1);
      end
      #(low / 3);
      clock(half_period(), low / 3);
    end
    enable(1'b0);

    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $finish;
  end

endmodule
