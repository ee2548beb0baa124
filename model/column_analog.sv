// ---------------------------------------------------------------------------
// column_analog  real-number model of the column's analog part
// ---------------------------------------------------------------------------
// The weight array, the reference DAC and the comparator of the Yarcol column
// as the charge equations of doc/model.md, section 2:
//
//   V_CL    = VDD * Cu * n / C_CL           + e_CL     n = sum of w_i & RWL_i
//   V_RL(c) = VDD * Cu * (c - 1/2) / C_RL   + e_RL     c = DAC[4:0], DH low
//   DOUT    = V_CL - V_RL(c) > V_os                    at each rising EN
//
// Both lines are 0 V while RSTC is high. The half unit adds VDD * Cu / C_RL / 2
// while DH is high, so V_RL(c) carries the -1/2 once DH falls. Every level is
// a fraction of VDD (ratiometric) plus the line's error, in volts. The line
// capacitances are effective ones, the input pair's coupling counted; only
// Cu / C_CL and Cu / C_RL enter. benches/model.py sets the parameters from
// block simulations at each corner. A cell takes WBL while its word line is
// high (X while WBL and WBLB do not differ; X until written). DOUT is X until
// the first decision, and a decision on an unknown count or code, or during
// the reset, gives X; it holds between decisions, as the SR stage does.

`timescale 1ns / 1ps
`default_nettype none

module column_analog #(
    parameter real VDD      = 1.8,      // supply, V
    parameter real CU       = 9.245,    // unit capacitor, fF
    parameter real C_CL     = 416.0,    // column line, fF (45 Cu)
    parameter real C_RL     = 416.0,    // reference line, fF (45 Cu)
    parameter real E_CL     = 0.0,      // column line error, V
    parameter real E_RL     = 0.0,      // reference line error, V
    parameter real V_OS     = 0.0,      // comparator trip, V
    parameter real T_DECIDE = 5.0       // EN rising to DOUT, ns
) (
    input  wire        RSTC,
    input  wire [15:0] RWL,
    input  wire [4:0]  DAC,
    input  wire        DH,
    input  wire        EN,
    input  wire [15:0] WWL,
    input  wire        WBL,
    input  wire        WBLB,
    output reg         DOUT
);

  // ------------------------------ weight cells ------------------------------
  logic [15:0] w;

  initial w = 16'bx;

  always_latch begin : write
    integer row;
    for (row = 0; row < 16; row = row + 1)
      if (WWL[row] === 1'b1)
        w[row] = (WBL === 1'b1 && WBLB === 1'b0) ? 1'b1 :
                 (WBL === 1'b0 && WBLB === 1'b1) ? 1'b0 : 1'bx;
  end

  // --------------------------------- lines ----------------------------------
  wire [15:0] products    = RWL & w;
  wire        count_known = ^products !== 1'bx;
  wire        code_known  = ^{DAC, DH} !== 1'bx;
  wire [4:0]  count       = $countones(products);
  real        n, c;
  real        v_cl, v_rl;              // volts

  always @* begin
    n = count;
    c = DAC;
    if (RSTC === 1'b1) begin
      v_cl = 0.0;
      v_rl = 0.0;
    end else begin
      v_cl = VDD * CU * n / C_CL + E_CL;
      v_rl = VDD * CU * (c - (DH === 1'b1 ? 0.0 : 0.5)) / C_RL + E_RL;
    end
  end

  // ------------------------------- comparator -------------------------------
  initial DOUT = 1'bx;

  always @(posedge EN) begin : decide
    reg decision;
    if (count_known && code_known && RSTC === 1'b0)
      decision = (v_cl - v_rl > V_OS);
    else
      decision = 1'bx;
    DOUT <= #(T_DECIDE) decision;
  end

endmodule

`default_nettype wire
