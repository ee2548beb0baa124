// ---------------------------------------------------------------------------
// bench_tb.sv  self-checking bench of sar_ctrl around the column model
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps
`default_nettype none

module bench_tb;

  localparam real HALF   = 12.5;
  localparam real CU     = 9.245;
  localparam real C_LINE = 45.0 * CU;

  reg         CLK = 1'b0;
  reg         RST_N = 1'b1;
  reg         RUN = 1'b0;
  reg  [15:0] ACT = 16'd0;
  reg         WE = 1'b0;
  reg  [3:0]  WADDR = 4'd0;
  reg         WDATA = 1'b0;
  wire [4:0]  CODE;
  wire        VALID, WERR;

  // Nominal lines, 40 mV a count, so that every code is decided by the logic
  column_model #(.VDD(1.8), .CU(CU), .C_CL(C_LINE), .C_RL(C_LINE)) dut (
      .CLK(CLK), .RST_N(RST_N), .RUN(RUN), .ACT(ACT), .WE(WE), .WADDR(WADDR),
      .WDATA(WDATA), .CODE(CODE), .VALID(VALID), .WERR(WERR));

  always #(HALF) CLK = ~CLK;

  // ------------------------------- checks -----------------------------------

  integer failures = 0;
  integer checks = 0;

  task automatic check(input bit ok, input string what);
    checks = checks + 1;
    if (!ok) begin
      failures = failures + 1;
      $display("FAIL at %0t ps: %s", $time, what);
    end
  endtask

  // ------------------------------- monitors ---------------------------------

  // Each decision reads the frame's activations on the read word lines
  reg  [15:0] act_frame = 16'd0;
  integer     en_pulses = 0;

  always @(posedge dut.u_ctrl.EN) begin
    en_pulses = en_pulses + 1;
    check(dut.u_ctrl.RWL === act_frame,
          $sformatf("RWL %h at a decision, ACT of the frame %h", dut.u_ctrl.RWL, act_frame));
    check(dut.u_ctrl.DH === 1'b0 && dut.u_ctrl.RSTC === 1'b0, "decision outside evaluate");
  end

  // Word lines: one row, only while RUN is low, bit lines steady under them
  reg [3:0] row_written = 4'd0;

  always @(dut.u_ctrl.WWL) if (dut.u_ctrl.WWL !== 16'd0) begin
    check(dut.u_ctrl.WWL === (16'd1 << row_written),
          $sformatf("WWL %h while row %0d is written", dut.u_ctrl.WWL, row_written));
    check(RUN === 1'b0, "word line pulse while RUN is high");
  end

  always @(dut.u_ctrl.WBL or dut.u_ctrl.WBLB)
    check(dut.u_ctrl.WWL === 16'd0, "bit line moved while a word line was high");

  // ------------------------------- tasks ------------------------------------

  // One conversion while RUN stays high. ACT is set in the low half of the
  // previous frame's last cycle, or before RUN rises.
  task automatic convert(input [15:0] act, input [4:0] expected, input string what);
    integer cycles;
    ACT       = act;
    act_frame = act;
    en_pulses = 0;
    cycles    = 0;
    do begin
      @(posedge CLK);
      #1;
      cycles = cycles + 1;
    end while (VALID !== 1'b1 && cycles < 40);
    check(VALID === 1'b1, $sformatf("%s: no VALID", what));
    check(CODE === expected, $sformatf("%s: code %0d, expected %0d", what, CODE, expected));
    check(en_pulses == (expected == 5'd16 ? 1 : 5),
          $sformatf("%s: %0d decisions for code %0d", what, en_pulses, expected));
    @(negedge CLK);
  endtask

  // One row, then address and data moved at once to another row and value
  task automatic write_row(input [3:0] row, input bit value);
    @(negedge CLK);
    WE          = 1'b1;
    WADDR       = row;
    WDATA       = value;
    row_written = row;
    @(negedge CLK);
    WE    = 1'b0;
    WADDR = ~row;
    WDATA = ~value;
  endtask

  task automatic write_pattern(input [15:0] pattern, input string what);
    integer row;
    for (row = 0; row < 16; row = row + 1) write_row(row[3:0], pattern[row]);
    repeat (2) @(negedge CLK);
    check(dut.u_analog.w === pattern,
          $sformatf("%s: weights %h, written %h", what, dut.u_analog.w, pattern));
    check(WERR === 1'b0, $sformatf("%s: WERR after writes taken", what));
  endtask

  // One-hot activations read each weight back as code 0 or 1
  task automatic read_pattern(input [15:0] pattern, input string what);
    integer row;
    @(negedge CLK) RUN = 1'b1;
    for (row = 0; row < 16; row = row + 1)
      convert(16'd1 << row, {4'd0, pattern[row]}, $sformatf("%s, row %0d", what, row));
    RUN = 1'b0;
    repeat (2) @(negedge CLK);
  endtask

  function automatic [15:0] ones(input integer count);
    reg [31:0] bits;
    bits = (32'd1 << count) - 32'd1;
    bits = bits << (count % 16);
    ones = bits[15:0] | bits[31:16];
  endfunction

  // ------------------------------- cases ------------------------------------

  integer count, i;
  reg [15:0] held;
  integer frames_out;

  initial begin
    #(3 * HALF);
    RST_N = 1'b0;
    #(4 * HALF);
    @(negedge CLK) RST_N = 1'b1;
    repeat (2) @(negedge CLK);

    // Counts 0..16 with every weight 1
    write_pattern(16'hffff, "all ones");
    @(negedge CLK) RUN = 1'b1;
    for (count = 0; count <= 16; count = count + 1)
      convert(ones(count), count[4:0], $sformatf("count %0d", count));

    // A stale decision must not set bit 4 of the next frame
    convert(ones(1), 5'd1, "sequence 1");
    convert(ones(0), 5'd0, "sequence 1 0");
    convert(ones(16), 5'd16, "sequence 1 0 16");
    convert(ones(0), 5'd0, "sequence 1 0 16 0");
    convert(ones(15), 5'd15, "sequence 1 0 16 0 15");

    // WE while RUN is high: WERR, and no weight changes
    held = dut.u_analog.w;
    fork
      convert(ones(7), 5'd7, "frame with WE");
      begin
        repeat (3) @(negedge CLK);
        WE    = 1'b1;
        WADDR = 4'd3;
        WDATA = 1'b0;
        @(negedge CLK) WE = 1'b0;
      end
    join
    check(WERR === 1'b1, "WE while RUN is high: no WERR");
    check(dut.u_analog.w === held, "WE while RUN is high changed a weight");
    convert(ones(9), 5'd9, "frame after WE");

    // RUN falls in mid-frame: that frame gives no code, the next ones are right
    fork
      begin
        ACT       = ones(12);
        act_frame = ones(12);
        repeat (4) @(negedge CLK);
        RUN = 1'b0;
      end
    join
    frames_out = 0;
    for (i = 0; i < 12; i = i + 1) begin
      @(posedge CLK);
      #1;
      if (VALID === 1'b1) frames_out = frames_out + 1;
    end
    check(frames_out == 0, "code given for a frame cut by RUN");
    check(dut.u_ctrl.RSTC === 1'b1 && dut.u_ctrl.RWL === 16'd0 && dut.u_ctrl.EN === 1'b0,
          "lines not held in reset while RUN is low");
    @(negedge CLK) RUN = 1'b1;
    convert(ones(3), 5'd3, "after RUN again, count 3");
    convert(ones(16), 5'd16, "after RUN again, count 16");
    convert(ones(14), 5'd14, "after RUN again, count 14");

    // Reset in mid-conversion
    ACT       = ones(10);
    act_frame = ones(10);
    repeat (4) @(negedge CLK);
    RST_N = 1'b0;
    #1;
    check(CODE === 5'd0 && VALID === 1'b0 && WERR === 1'b0, "reset: code, VALID or WERR held");
    repeat (2) @(negedge CLK);
    check(dut.u_ctrl.RSTC === 1'b1 && dut.u_ctrl.RWL === 16'd0 && dut.u_ctrl.EN === 1'b0 &&
          dut.u_ctrl.WWL === 16'd0 && dut.u_ctrl.DH === 1'b1,
          "reset: column not in phase 0");
    RST_N = 1'b1;
    convert(ones(11), 5'd11, "after reset, count 11");
    convert(ones(0), 5'd0, "after reset, count 0");
    convert(ones(16), 5'd16, "after reset, count 16");
    RUN = 1'b0;
    repeat (2) @(negedge CLK);

    // Alternating patterns in consecutive rows, read back
    write_pattern(16'haaaa, "1010 pattern");
    read_pattern(16'haaaa, "1010 pattern");
    write_pattern(16'h5555, "0101 pattern");
    read_pattern(16'h5555, "0101 pattern");

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  // A hung bench fails
  initial begin
    #(500_000);
    $display("FAIL: bench timed out");
    $display("checks = %0d", checks);
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule

`default_nettype wire
