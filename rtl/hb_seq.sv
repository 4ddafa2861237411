// hb_seq: test-mode sequencer of the hornbeam-mixer macro.
//
// Tester's contract. TEST_EN rises and falls only while TCK is low. TEST_EN low resets every flop
// asynchronously: TM = 0 and S1P = S1N = S2P = S2N = 0 (normal mode). Rising TCK edges are counted
// from the rising edge of TEST_EN; the outputs below hold from that edge until the next one.
//
//   TCK edge      step      TM  S1P S1N S2P S2N   injected (input 1, input 2)
//   (none yet)    normal     0   0   0   0   0
//   1             normal     0   0   0   0   0    reset release, first synchroniser flop
//   2             ZERO       1   0   0   0   0    second synchroniser flop: TM rises
//   3             (+,+)      1   1   0   1   0
//   4             (+,-)      1   1   0   0   1
//   5             (-,+)      1   0   1   1   0
//   6             (-,-)      1   0   1   0   1
//   7             ZERO       1   0   0   0   0
//   8, 9, ...     (+,+), (+,-), ... : the cycle of edges 3 to 7 repeats, period 5 edges.
//
// Every output is a flop's Q, so no output glitches through logic. S1P and S1N (likewise S2P and
// S2N) are never set together in any state: an illegal state (either pair both high) steps to ZERO.
// On a swap of one input's sign (edges 4, 5, 6 and their repeats) one flop falls and the other rises
// on the same TCK edge; neither is high together with the other beyond the clock-to-Q difference.
//
// The reset release is synchronised to TCK by two flops (sync_q, TM). The step flops are held in
// ZERO by TEST_EN and then by TM low, so they leave ZERO only on the edge after TM is high: the
// release of TEST_EN never meets their clock edge.

module hb_seq (
    input  logic TCK,
    input  logic TEST_EN,
    output logic TM,
    output logic S1P,
    output logic S1N,
    output logic S2P,
    output logic S2N
);

  // Reset synchroniser: D of the first flop is a tie-high.
  logic sync_q;

  always_ff @(posedge TCK or negedge TEST_EN) begin
    if (!TEST_EN) begin
      sync_q <= 1'b0;
      TM     <= 1'b0;
    end else begin
      sync_q <= 1'b1;
      TM     <= sync_q;
    end
  end

  // The four outputs are the state. Next step from the present one.
  logic [3:0] step_q;  // {S1P, S1N, S2P, S2N}
  logic [3:0] step_d;

  localparam logic [3:0] ZERO = 4'b0000;
  localparam logic [3:0] PP = 4'b1010;
  localparam logic [3:0] PN = 4'b1001;
  localparam logic [3:0] NP = 4'b0110;
  localparam logic [3:0] NN = 4'b0101;

  always_comb begin
    case (step_q)
      ZERO:    step_d = PP;
      PP:      step_d = PN;
      PN:      step_d = NP;
      NP:      step_d = NN;
      default: step_d = ZERO;  // NN, and any illegal state
    endcase
  end

  always_ff @(posedge TCK or negedge TEST_EN) begin
    if (!TEST_EN) step_q <= ZERO;
    else if (TM) step_q <= step_d;
  end

  assign {S1P, S1N, S2P, S2N} = step_q;

endmodule
