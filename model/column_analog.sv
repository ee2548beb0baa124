// ---------------------------------------------------------------------------
// column_analog  real-number model of the column's analog part
// ---------------------------------------------------------------------------
// The weight array, the reference DAC and the comparator of the Yarcol column
// as the charge equations of doc/model.md (architecture section 6):
//
//   V_CL    = VDD * (Cu/C_CL) * n           + e_CL     n = sum of RWL_i & W_i
//   V_RL(c) = VDD * (Cu/C_RL) * (c - 1/2)   + e_RL     c = DAC[4:0], DH low
//   DOUT    = V_CL - V_RL(c) > V_os                    at each rising EN
//
// Both lines are 0 V while RSTC is high. The half unit adds VDD * Cu/C_RL / 2
// while DH is high, so V_RL(c) carries the -1/2 once DH falls. Every level is
// a fraction of VDD (ratiometric) plus the line's error, which is in volts.
// The parameters come from block simulations of each corner (benches/model.py):
// CU_CCL = Cu/C_CL and CU_CRL = Cu/C_RL without unit, E_CL, E_RL and V_OS in
// volts. DOUT is unknown until the first decision, and a decision on an
// unknown count or code leaves it unknown. The SR stage holds it otherwise.

`timescale 1ns / 1ps
`default_nettype none

module column_analog #(
    parameter real T_DECIDE = 5.0      // ns from EN rising to DOUT
) (
    // logic side, as the pins of column/column.sp
    input  wire        RSTC,
    input  wire [15:0] RWL,
    input  wire [4:0]  DAC,
    input  wire        DH,
    input  wire        EN,
    input  wire [15:0] WWL,
    input  wire        WBL,
    input  wire        WBLB,
    input  wire        RUN,
    output reg         DOUT,
    // supply and the corner's parameters
    input  real        VDD,
    input  real        CU_CCL,
    input  real        CU_CRL,
    input  real        E_CL,
    input  real        E_RL,
    input  real        V_OS,
    // the two lines, for benches
    output real        V_CL,
    output real        V_RL
);

  // ------------------------------ weight cells ------------------------------
  // A cell takes the bit line while its word line is high.
  reg [15:0] weight;

  always_latch begin : write
    integer row;
    for (row = 0; row < 16; row = row + 1)
      if (WWL[row] === 1'b1)
        weight[row] = (WBL === 1'b1 && WBLB === 1'b0) ? 1'b1 :
                      (WBL === 1'b0 && WBLB === 1'b1) ? 1'b0 : 1'bx;
  end

  // --------------------------------- lines ----------------------------------
  wire [15:0] products = RWL & weight;
  wire        count_known = ^products !== 1'bx;
  wire        code_known  = ^{DAC, DH} !== 1'bx;
  wire [4:0]  count = $countones(products);
  real        n, c;

  always @* begin
    n = count;
    c = DAC;
    if (RSTC === 1'b1) begin
      V_CL = 0.0;
      V_RL = 0.0;
    end else begin
      V_CL = VDD * CU_CCL * n + E_CL;
      V_RL = VDD * CU_CRL * (c - (DH === 1'b1 ? 0.0 : 0.5)) + E_RL;
    end
  end

  // ------------------------------- comparator -------------------------------
  initial DOUT = 1'bx;

  always @(posedge EN) begin : decide
    reg decision;
    if (RUN === 1'b1) begin
      if (count_known && code_known && RSTC === 1'b0)
        decision = (V_CL - V_RL > V_OS);
      else
        decision = 1'bx;
      DOUT <= #(T_DECIDE) decision;
    end
  end

endmodule

`default_nettype wire
