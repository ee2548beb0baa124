// ---------------------------------------------------------------------------
// column_model  the Yarcol column: sar_ctrl around the real-number analog part
// ---------------------------------------------------------------------------
// The column's pins (README, section 1), with the supply and the
// corner's parameters as real parameters (model/column_analog.sv holds the
// equations). A bench reads the weights as u_analog.w and the lines as
// u_analog.v_cl and u_analog.v_rl. IBIAS is not modelled.

`timescale 1ns / 1ps
`default_nettype none

module column_model #(
    parameter real VDD      = 1.8,      // supply, V
    parameter real CU       = 9.245,    // unit capacitor, fF
    parameter real C_CL     = 416.0,    // column line, fF (45 Cu)
    parameter real C_RL     = 416.0,    // reference line, fF (45 Cu)
    parameter real E_CL     = 0.0,      // column line error, V
    parameter real E_RL     = 0.0,      // reference line error, V
    parameter real V_OS     = 0.0,      // comparator trip, V
    parameter real T_DECIDE = 5.0       // EN rising to DOUT, ns
) (
    input  wire        CLK,
    input  wire        RST_N,
    input  wire        RUN,
    input  wire [15:0] ACT,
    input  wire        WE,
    input  wire [3:0]  WADDR,
    input  wire        WDATA,
    output wire [4:0]  CODE,
    output wire        VALID,
    output wire        WERR
);

  wire        rstc, dh, en, wbl, wblb, dout;
  wire [15:0] rwl, wwl;
  wire [4:0]  dac;

  sar_ctrl u_ctrl (
      .CLK(CLK), .RST_N(RST_N), .RUN(RUN), .ACT(ACT), .WE(WE), .WADDR(WADDR),
      .WDATA(WDATA), .DOUT(dout), .RSTC(rstc), .RWL(rwl), .DAC(dac), .DH(dh),
      .EN(en), .WWL(wwl), .WBL(wbl), .WBLB(wblb), .CODE(CODE), .VALID(VALID),
      .WERR(WERR));

  column_analog #(
      .VDD(VDD), .CU(CU), .C_CL(C_CL), .C_RL(C_RL), .E_CL(E_CL), .E_RL(E_RL),
      .V_OS(V_OS), .T_DECIDE(T_DECIDE)
  ) u_analog (
      .RSTC(rstc), .RWL(rwl), .DAC(dac), .DH(dh), .EN(en), .WWL(wwl), .WBL(wbl),
      .WBLB(wblb), .DOUT(dout));

endmodule

`default_nettype wire
