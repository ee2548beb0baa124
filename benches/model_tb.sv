// ---------------------------------------------------------------------------
// model_tb  the column model under sar_ctrl, counts 0 to 16 (benches/model.py)
// ---------------------------------------------------------------------------
// Writes 1 into the 16 weight cells through sar_ctrl's write path, then
// converts counts 0 to 16 in that order with the activation rows of
// benches/column_sequence.py (spread: rows (count + 7 i) mod 16), on the clock
// and input timing of the column benches: 40 MHz, inputs moved 10.5 ns ahead
// of the rising edge that takes them. The supply and the corner's parameters
// are the bench's own parameters, which model.py sets when it compiles it
// (iverilog -P model_tb.VDD=... and so on). Prints the parameters, then per
// conversion in VALID order:
//   model conversion N count N code C vcl_mv X
// with X the column line at the first EN rise of that frame (the MSB decision).

`timescale 1ns / 1ps

module model_tb #(
    parameter real VDD  = 1.8,
    parameter real CU   = 9.245,
    parameter real C_CL = 416.0,
    parameter real C_RL = 416.0,
    parameter real E_CL = 0.0,
    parameter real E_RL = 0.0,
    parameter real V_OS = 0.0
);

  localparam real PERIOD     = 25.0;
  localparam real FIRST_EDGE = 12.5;
  localparam real LEAD       = 10.5;
  localparam integer WARM_UP = 8;
  localparam integer FRAME   = 8;
  localparam integer COUNTS  = 17;

  reg        clk = 1'b0, rst_n = 1'b1, run = 1'b0, we = 1'b0, wdata = 1'b0;
  reg [15:0] act = 16'd0;
  reg [3:0]  waddr = 4'd0;
  wire [4:0] code;
  wire       valid, werr;

  column_model #(
      .VDD(VDD), .CU(CU), .C_CL(C_CL), .C_RL(C_RL), .E_CL(E_CL), .E_RL(E_RL), .V_OS(V_OS)
  ) dut (
      .CLK(clk), .RST_N(rst_n), .RUN(run), .ACT(act), .WE(we), .WADDR(waddr),
      .WDATA(wdata), .CODE(code), .VALID(valid), .WERR(werr));

  initial
    $display("model parameters VDD %.6f CU %.6g C_CL %.9g C_RL %.9g E_CL %.9g E_RL %.9g V_OS %.9g",
             VDD, CU, C_CL, C_RL, E_CL, E_RL, V_OS);

  // --------------------------------- clock ----------------------------------
  initial begin
    #(FIRST_EDGE);
    forever begin
      clk = 1'b1; #(PERIOD / 2);
      clk = 1'b0; #(PERIOD / 2);
    end
  end

  function automatic real edge_time(input integer k);
    edge_time = FIRST_EDGE + PERIOD * k;
  endfunction

  function automatic [15:0] spread(input integer count);
    integer i;
    spread = 16'd0;
    for (i = 0; i < count; i = i + 1) spread[(count + 7 * i) % 16] = 1'b1;
  endfunction

  // -------------------------------- stimulus --------------------------------
  integer k, row, number;
  integer done = 0;
  integer frames = 0;
  reg     armed = 1'b1;
  real    vcl_decision [0:COUNTS];

  initial begin
    #2 rst_n = 1'b0;
    #25 rst_n = 1'b1;
    // writes at edges 2, 4, ... 32, one row every second cycle
    k = 2;
    for (row = 0; row < 16; row = row + 1) begin
      #(edge_time(k) - LEAD - $realtime);
      we = 1'b1; wdata = 1'b1; waddr = row;
      #(edge_time(k + 1) - LEAD - $realtime);
      we = 1'b0;
      k = k + 2;
    end
    // conversions: RUN, eight cycles of warm-up, one frame a count
    #(edge_time(k) - LEAD - $realtime);
    run = 1'b1;
    for (number = 0; number < COUNTS; number = number + 1) begin
      #(edge_time(k + WARM_UP + FRAME * number - 4) - LEAD - $realtime);
      act = spread(number);
    end
    #(edge_time(k + WARM_UP + FRAME * COUNTS) - LEAD - $realtime);
    run = 1'b0;
    #(4 * PERIOD);
    if (werr !== 1'b0) $display("model_tb: WERR is %b", werr);
    $display("model_tb: done, %0d conversions", done);
    $finish;
  end

  // --------------------------------- readout --------------------------------
  // the column line at the first EN rise after each frame's reset; armed from
  // the start, since RSTC is high from time 0 (no edge in a two-state
  // simulator) and no EN comes before the first frame's MSB decision
  always @(posedge dut.rstc) armed = 1'b1;

  always @(posedge dut.en)
    if (armed) begin
      armed = 1'b0;
      if (frames <= COUNTS) vcl_decision[frames] = dut.u_analog.v_cl;
      frames = frames + 1;
    end

  always @(posedge valid) begin
    #1;
    if (done < COUNTS)
      $display("model conversion %0d count %0d code %0d vcl_mv %.4f", done, done, code,
               1000.0 * vcl_decision[done]);
    else
      $display("model conversion %0d count - code %0d", done, code);
    done = done + 1;
  end

endmodule
