// ---------------------------------------------------------------------------
// reset_tb.sv  unknown outputs of sar_ctrl after reset
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps
`default_nettype none

module reset_tb;

  localparam real HALF = 12.5;

  reg         CLK = 1'b0;
  reg         RST_N = 1'b1;
  reg         RUN = 1'b0;
  reg  [15:0] ACT = 16'h00ff;
  reg         WE = 1'b0;
  reg  [3:0]  WADDR = 4'd0;
  reg         WDATA = 1'b0;
  reg         DOUT = 1'bx;

  wire        RSTC, DH, EN, WBL, WBLB, VALID, WERR;
  wire [15:0] RWL, WWL;
  wire [4:0]  DAC, CODE;

  sar_ctrl dut (
      .CLK(CLK), .RST_N(RST_N), .RUN(RUN), .ACT(ACT), .WE(WE), .WADDR(WADDR),
      .WDATA(WDATA), .DOUT(DOUT), .RSTC(RSTC), .RWL(RWL), .DAC(DAC), .DH(DH),
      .EN(EN), .WWL(WWL), .WBL(WBL), .WBLB(WBLB), .CODE(CODE), .VALID(VALID),
      .WERR(WERR));

  always #(HALF) CLK = ~CLK;

  // Comparator stand-in
  // DOUT stays unknown until the first decision, then follows the count of
  // active rows against the trial code less half a unit.
  integer count;
  always @(posedge EN) begin
    count = $countones(RWL);
    DOUT <= DH ? 1'bx : (count >= DAC);
  end

  // Every output bit, sampled just before each clock edge
  wire [48:0] outputs = {RSTC, RWL, DAC, DH, EN, WWL, WBL, WBLB, CODE, VALID, WERR};
  reg  [48:0] unknown = 49'd0;
  reg         watch = 1'b0;
  integer     samples = 0;

  always @(CLK) if (watch) begin
    #(HALF - 1.0);
    unknown = unknown | (outputs ^ outputs);
    samples = samples + 1;
  end

  integer i, unknown_outputs;

  initial begin
    // Reset with the clock running
    #(3 * HALF);
    RST_N = 1'b0;
    #(8 * HALF);
    @(negedge CLK) RST_N = 1'b1;
    watch = 1'b1;

    // Idle after reset, then the start-up wait and three frames with DOUT
    // unknown until the first decision
    repeat (4) @(posedge CLK);
    @(negedge CLK) RUN = 1'b1;
    repeat (8 + 3 * 8 + 2) @(posedge CLK);

    // A write after RUN falls, and WE while RUN is high
    @(negedge CLK) RUN = 1'b0;
    repeat (2) @(posedge CLK);
    @(negedge CLK) begin WE = 1'b1; WADDR = 4'd5; WDATA = 1'b1; end
    @(negedge CLK) WE = 1'b0;
    repeat (3) @(posedge CLK);
    @(negedge CLK) begin RUN = 1'b1; WE = 1'b1; end
    @(negedge CLK) WE = 1'b0;
    repeat (4) @(posedge CLK);
    watch = 1'b0;
    #(2 * HALF);

    unknown_outputs = 0;
    for (i = 0; i < 49; i = i + 1) unknown_outputs = unknown_outputs + (unknown[i] !== 1'b0);
    $display("sampled_edges = %0d", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    if (unknown_outputs != 0) $display("unknown output bits: %b", unknown);
    $finish;
  end

endmodule

`default_nettype wire
