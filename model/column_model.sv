// ---------------------------------------------------------------------------
// column_model  the Yarcol column: sar_ctrl around the real-number analog part
// ---------------------------------------------------------------------------
// The column's pins (architecture section 2) with the supply and the corner's
// parameters as real inputs and the two lines as real outputs;
// model/column_analog.sv holds the equations.
// IBIAS is not modelled: the comparator decides while RUN is high.

`timescale 1ns / 1ps
`default_nettype none

module column_model (
    input  wire        CLK,
    input  wire        RST_N,
    input  wire        RUN,
    input  wire [15:0] ACT,
    input  wire        WE,
    input  wire [3:0]  WADDR,
    input  wire        WDATA,
    output wire [4:0]  CODE,
    output wire        VALID,
    output wire        WERR,
    input  real        VDD,
    input  real        CU_CCL,
    input  real        CU_CRL,
    input  real        E_CL,
    input  real        E_RL,
    input  real        V_OS,
    output real        V_CL,
    output real        V_RL
);

  wire        rstc, dh, en, wbl, wblb, dout;
  wire [15:0] rwl, wwl;
  wire [4:0]  dac;

  sar_ctrl control (
      .CLK(CLK), .RST_N(RST_N), .RUN(RUN), .ACT(ACT), .WE(WE), .WADDR(WADDR),
      .WDATA(WDATA), .DOUT(dout), .RSTC(rstc), .RWL(rwl), .DAC(dac), .DH(dh),
      .EN(en), .WWL(wwl), .WBL(wbl), .WBLB(wblb), .CODE(CODE), .VALID(VALID),
      .WERR(WERR));

  column_analog analog (
      .RSTC(rstc), .RWL(rwl), .DAC(dac), .DH(dh), .EN(en), .WWL(wwl), .WBL(wbl),
      .WBLB(wblb), .RUN(RUN), .DOUT(dout), .VDD(VDD), .CU_CCL(CU_CCL),
      .CU_CRL(CU_CRL), .E_CL(E_CL), .E_RL(E_RL), .V_OS(V_OS), .V_CL(V_CL), .V_RL(V_RL));

endmodule

`default_nettype wire
