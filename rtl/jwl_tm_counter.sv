`timescale 1ns / 1ps

module jwl_tm_counter (
    input  logic       RCLK,
    input  logic       TCLK,
    input  logic       RST_N,
    input  logic       TEST,
    output logic [9:0] CODE,
    output logic       VALID
);

  typedef enum logic [2:0] {
    WAIT_LOW,
    WAIT_RISE,
    COUNT_HIGH,
    COUNT_LOW,
    SETTLE,
    DONE
  } state_t;

  // TEST low clears everything. Both pins are static during a measurement, so the
  // combined reset is asserted asynchronously and every flop below starts idle.
  logic clear_n;
  assign clear_n = RST_N & TEST;

  // tclk into the rclk domain, two flops
  // The synchroniser's reset value is not a sample of TCLK, so the window control ignores
  // it until two edges after reset, when sync_ready has filled.
  logic tclk_meta, tclk_sync;
  logic [1:0] sync_ready;

  always_ff @(posedge RCLK or negedge clear_n) begin
    if (!clear_n) begin
      tclk_meta  <= 1'b0;
      tclk_sync  <= 1'b0;
      sync_ready <= 2'b00;
    end else begin
      tclk_meta  <= TCLK;
      tclk_sync  <= tclk_meta;
      sync_ready <= {sync_ready[0], 1'b1};
    end
  end

  // window control
  // The window opens and closes on the synchronised TCLK rising edge, so both ends see the
  // same latency and the count is one TCLK period to within one RCLK period. A low level
  // must be seen first, so a TCLK that is high when reset is released starts nothing.
  state_t state;
  logic run;
  logic [1:0] settle;

  always_ff @(posedge RCLK or negedge clear_n) begin
    if (!clear_n) begin
      state  <= WAIT_LOW;
      run    <= 1'b0;
      settle <= 2'd0;
      VALID  <= 1'b0;
    end else begin
      case (state)
        WAIT_LOW:   if (sync_ready[1] && !tclk_sync) state <= WAIT_RISE;
        WAIT_RISE:
          if (tclk_sync) begin
            state <= COUNT_HIGH;
            run   <= 1'b1;
          end
        COUNT_HIGH: if (!tclk_sync) state <= COUNT_LOW;
        COUNT_LOW:
          if (tclk_sync) begin
            state <= SETTLE;
            run   <= 1'b0;
          end
        SETTLE: begin
          settle <= settle + 2'd1;
          if (settle == 2'd3) begin
            state <= DONE;
            VALID <= 1'b1;
          end
        end
        default: state <= DONE;
      endcase
    end
  end

  // rclk gate
  // The kit's latch-based gate passes RCLK while run is high. run changes just after a
  // rising edge and the latch is transparent only while RCLK is low, so no pulse is cut.
  logic gclk;

  sg13g2_lgcp_1 clock_gate (
      .GCLK(gclk),
      .CLK (RCLK),
      .GATE(run)
  );

  // prescaler, ripple toggles
  // Each stage is a bare toggle clocked by the falling edge of the stage before, because
  // an enable or carry inside the first loop does not meet the 0.65 ns RCLK period.
  logic [2:0] prescaler;

  always_ff @(posedge gclk or negedge clear_n) begin
    if (!clear_n) prescaler[0] <= 1'b0;
    else prescaler[0] <= ~prescaler[0];
  end

  always_ff @(negedge prescaler[0] or negedge clear_n) begin
    if (!clear_n) prescaler[1] <= 1'b0;
    else prescaler[1] <= ~prescaler[1];
  end

  always_ff @(negedge prescaler[1] or negedge clear_n) begin
    if (!clear_n) prescaler[2] <= 1'b0;
    else prescaler[2] <= ~prescaler[2];
  end

  // count of eight-period groups
  logic [6:0] groups;

  always_ff @(negedge prescaler[2] or negedge clear_n) begin
    if (!clear_n) groups <= 7'd0;
    else groups <= groups + 7'd1;
  end

  assign CODE = {groups, prescaler};

endmodule
