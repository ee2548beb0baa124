// ---------------------------------------------------------------------------
// sar_ctrl  conversion control and weight write path
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps
`default_nettype none

module sar_ctrl (
    input  wire        CLK,
    input  wire        RST_N,
    input  wire        RUN,
    input  wire [15:0] ACT,
    input  wire        WE,
    input  wire [3:0]  WADDR,
    input  wire        WDATA,
    input  wire        DOUT,
    output wire        RSTC,
    output wire [15:0] RWL,
    output wire [4:0]  DAC,
    output wire        DH,
    output wire        EN,
    output wire [15:0] WWL,
    output wire        WBL,
    output wire        WBLB,
    output reg  [4:0]  CODE,
    output reg         VALID,
    output reg         WERR
);

  // ------------------------------- frame state -------------------------------

  reg  [2:0] phase;
  reg        armed;
  reg        warm;
  reg        frame;
  reg        frame_late;
  reg        bit4;
  reg  [3:0] trial;

  wire       clock_low = ~CLK;

  // Start-up: the bias turns on with RUN, so the first frame waits for eight
  // cycles (armed, then phase 0..7 with warm low) before its phase 0.
  wire [2:0] phase_next = (RUN && armed) ? phase + 3'd1 : 3'd0;
  wire       warm_next  = RUN && armed && (warm || phase == 3'd7);
  wire       frame_next = warm_next && phase_next != 3'd0;

  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      phase <= 3'd0;
      armed <= 1'b0;
      warm  <= 1'b0;
      frame <= 1'b0;
      VALID <= 1'b0;
    end else begin
      phase <= phase_next;
      armed <= RUN;
      warm  <= warm_next;
      frame <= frame_next;
      VALID <= warm && RUN && phase == 3'd6;
    end
  end

  // Half a cycle late, so evaluate rises at the falling edge of phase 1
  always_ff @(negedge CLK or negedge RST_N) begin
    if (!RST_N) frame_late <= 1'b0;
    else        frame_late <= frame;
  end

  // One input of each gate moves at a time, so these outputs cannot glitch
  wire evaluate = frame & frame_late;

  assign RSTC = ~frame;
  assign DH   = ~evaluate;

  // ------------------------------- search -----------------------------------

  // Phase 2 registers nothing: DOUT still holds the last frame's decision.
  wire decide = warm && RUN;

  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      bit4  <= 1'b1;
      trial <= 4'd0;
    end else if (!frame_next) begin
      trial <= 4'd0;
    end else if (decide) begin
      case (phase)
        3'd0: bit4 <= 1'b1;
        3'd2: begin
          bit4     <= DOUT;
          trial[3] <= ~DOUT;
        end
        3'd3: if (!bit4) trial[3:2] <= {DOUT, 1'b1};
        3'd4: if (!bit4) trial[2:1] <= {DOUT, 1'b1};
        3'd5: if (!bit4) trial[1:0] <= {DOUT, 1'b1};
        default: ;
      endcase
    end
  end

  assign DAC = {evaluate & bit4, trial};

  // One comparator enable pulse in each low half of phases 2..6, none after
  // an early stop on bit 4
  wire enable_gate = warm && RUN &&
                     (phase == 3'd2 || (!bit4 && phase >= 3'd3 && phase <= 3'd6));

  sky130_fd_sc_hd__dlclkp_1 enable_clock_gate (
      .CLK (clock_low),
      .GATE(enable_gate),
      .GCLK(EN)
  );

  // ------------------------------- code -------------------------------------

  wire code_clock;

  sky130_fd_sc_hd__dlclkp_1 code_clock_gate (
      .CLK (CLK),
      .GATE(warm && RUN && phase == 3'd6),
      .GCLK(code_clock)
  );

  always_ff @(posedge code_clock or negedge RST_N) begin
    if (!RST_N) CODE <= 5'd0;
    else        CODE <= {bit4, trial[3:1], DOUT & ~bit4};
  end

  // ------------------------------- activations ------------------------------

  // ACT is taken at the falling edge inside phase 0, while evaluate is low,
  // so a new activation never reaches a read word line mid-frame.
  reg  [15:0] activation;
  wire        activation_clock;

  sky130_fd_sc_hd__dlclkp_1 activation_clock_gate (
      .CLK (clock_low),
      .GATE(warm && RUN && phase == 3'd0),
      .GCLK(activation_clock)
  );

  always_ff @(posedge activation_clock) activation <= ACT;

  assign RWL = activation & {16{evaluate}};

  // ------------------------------- weight writes ----------------------------

  // A write is taken every second cycle at most. Data and row select are held
  // for the cycle after the word-line pulse, so bit lines never move while a
  // word line falls.
  reg        write_pending;
  reg        write_data;
  reg  [3:0] write_address;
  wire       write_accept = WE && !RUN && !write_pending;
  wire       write_clock;
  wire       word_line_pulse;

  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      write_pending <= 1'b0;
      WERR          <= 1'b0;
    end else begin
      write_pending <= write_accept;
      if (write_accept)   WERR <= 1'b0;
      else if (WE)        WERR <= 1'b1;
    end
  end

  sky130_fd_sc_hd__dlclkp_1 write_clock_gate (
      .CLK (CLK),
      .GATE(write_accept),
      .GCLK(write_clock)
  );

  always_ff @(posedge write_clock or negedge RST_N) begin
    if (!RST_N) begin
      write_data    <= 1'b0;
      write_address <= 4'd0;
    end else begin
      write_data    <= WDATA;
      write_address <= WADDR;
    end
  end

  sky130_fd_sc_hd__dlclkp_1 word_line_clock_gate (
      .CLK (clock_low),
      .GATE(write_pending),
      .GCLK(word_line_pulse)
  );

  assign WWL  = {16{word_line_pulse}} & (16'd1 << write_address);
  assign WBL  = write_data;
  assign WBLB = ~write_data;

endmodule

`default_nettype wire
