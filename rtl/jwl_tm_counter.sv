`timescale 1ns / 1ps

module jwl_tm_counter (
    input  logic       RCLK,
    input  logic       TCLK,
    input  logic       RST_N,
    input  logic       TEST,
    output logic [9:0] CODE,
    output logic       VALID
);

  // TEST low clears everything. Both pins are static during a measurement, so the
  // combined reset is asserted asynchronously and every flop below starts idle.
  logic clear_n;
  assign clear_n = RST_N & TEST;

  // tclk into the rclk domain
  // Each end of the window has a two-flop synchroniser of its own, so that every flop
  // output below drives one or two gates. The two may resolve a sample differently, which
  // moves that end by one RCLK period as a single synchroniser would. TCLK is held
  // inverted, so the reset value reads as a high level and a window can start only after
  // a low level has been sampled.
  logic open_meta_n, close_meta_n;
  logic open_sync_n, close_sync, close_sync_n;

  always_ff @(posedge RCLK or negedge clear_n) begin
    if (!clear_n) begin
      open_meta_n  <= 1'b0;
      close_meta_n <= 1'b0;
    end else begin
      open_meta_n  <= ~TCLK;
      close_meta_n <= ~TCLK;
    end
  end

  jwl_tm_flop open_sync_flop (
      .clk(RCLK), .clear_n(clear_n), .d(open_meta_n), .q(open_sync_n), .q_n()
  );

  jwl_tm_flop close_sync_flop (
      .clk(RCLK), .clear_n(clear_n), .d(close_meta_n), .q(close_sync_n), .q_n(close_sync)
  );

  // window control
  // Each next state is a single NAND or NOR of flop outputs, true or complement, because
  // clock-to-Q and setup leave room for about one gate in 0.65 ns at the slow corner. The
  // rise that opens the window and the rise that closes it take the same three stages to
  // reach run, so the count is one TCLK period to within one RCLK period. Every flop
  // clears to 0, which is the idle state of each signal as it is stored.
  logic last_low_n, low_while_open_n;
  logic start_n, stop_n;
  logic opened_n, opened_copy_n, closed, closed_n;
  logic run;
  logic [3:0] settle;

  // TCLK low in the last cycle, and the same while the window is open
  jwl_tm_flop last_low_flop (
      .clk(RCLK), .clear_n(clear_n), .d(open_sync_n), .q(), .q_n(last_low_n)
  );

  jwl_tm_flop low_while_open_flop (
      .clk(RCLK), .clear_n(clear_n), .d(~(close_sync | opened_copy_n)), .q(),
      .q_n(low_while_open_n)
  );

  // synchronised TCLK rise, every one and the one that closes the window
  jwl_tm_flop start_flop (
      .clk(RCLK), .clear_n(clear_n), .d(~(open_sync_n | last_low_n)), .q(), .q_n(start_n)
  );

  jwl_tm_flop stop_flop (
      .clk(RCLK), .clear_n(clear_n), .d(~(close_sync_n | low_while_open_n)), .q(),
      .q_n(stop_n)
  );

  // window state, held until the next clear
  // opened has a copy, so that neither drives more than two gates
  jwl_tm_flop opened_flop (
      .clk(RCLK), .clear_n(clear_n), .d(~(opened_n & start_n)), .q(), .q_n(opened_n)
  );

  jwl_tm_flop opened_copy_flop (
      .clk(RCLK), .clear_n(clear_n), .d(~(opened_copy_n & start_n)), .q(), .q_n(opened_copy_n)
  );

  jwl_tm_flop closed_flop (
      .clk(RCLK), .clear_n(clear_n), .d(~(closed_n & stop_n)), .q(closed), .q_n(closed_n)
  );

  // gate enable and VALID
  // CODE settles through the ripple stages for four periods after the gate closes.
  always_ff @(posedge RCLK or negedge clear_n) begin
    if (!clear_n) begin
      run    <= 1'b0;
      settle <= 4'd0;
      VALID  <= 1'b0;
    end else begin
      run    <= ~(opened_n | closed);
      settle <= {settle[2:0], closed};
      VALID  <= settle[3];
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

// kit flop with both outputs, so that no next state needs an inverter
module jwl_tm_flop (
    input  logic clk,
    input  logic clear_n,
    input  logic d,
    output logic q,
    output logic q_n
);

  sg13g2_dfrbp_1 flop (
      .CLK(clk),
      .RESET_B(clear_n),
      .D(d),
      .Q(q),
      .Q_N(q_n)
  );

endmodule
