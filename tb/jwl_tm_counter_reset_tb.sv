`timescale 1ns / 1ps

module jwl_tm_counter_reset_tb;

  localparam int SCENARIOS = 18;
  localparam int MAX_REPORTS = 20;

  localparam int POWER_CLEARED = 0;
  localparam int POWER_UNKNOWN = 1;
  localparam int POWER_RUNNING = 2;

  localparam int RING_RUNNING = 0;
  localparam int RING_LOW = 1;
  localparam int RING_HIGH = 2;

  int unknowns = 0;
  int reports = 0;
  int armed_count = 0;
  int finished = 0;
  int completed = 0;

  // Icarus 13 returns 1 from $isunknown of a concatenation whatever its bits, so each
  // output is tested on its own.
  function automatic bit unknown(input logic [9:0] code, input logic valid);
    return $isunknown(code) || $isunknown(valid);
  endfunction

  task automatic note_unknown(input int scenario, input logic [9:0] code, input logic valid);
    unknowns++;
    if (reports < MAX_REPORTS)
      $display("scenario %0d at %0.3f ns: CODE %b VALID %b", scenario, $realtime, code, valid);
    reports++;
  endtask

  // Each scenario has its own counter, so that every one starts from the unknown state of
  // power-up. The scenario number picks the power-up, the RCLK state while the counter is
  // cleared and the clear pin.
  for (genvar s = 0; s < SCENARIOS; s++) begin : scenario
    localparam int POWER = s % 3;
    localparam int RING = s / 3 % 3;
    localparam bit BY_TEST = s / 9;
    localparam int HIGH_PS = 325 + 20 * s;
    localparam int LOW_PS = 325 + 17 * s;
    localparam int FIRST_RISE_PS = 37_000 + 9_100 * s;

    logic RCLK, TCLK, RST_N, TEST;
    logic [9:0] CODE;
    logic VALID;

    jwl_tm_counter dut (
        .RCLK (RCLK),
        .TCLK (TCLK),
        .RST_N(RST_N),
        .TEST (TEST),
        .CODE (CODE),
        .VALID(VALID)
    );

    logic ring_on = 1'b0;
    logic armed = 1'b0;
    int ring_edges = 0;

    // clocks
    // While stopped, RCLK rests at the level of its scenario, or unknown until the clear at
    // an unknown power-up.
    initial begin
      if (POWER == POWER_UNKNOWN) #2ns;
      forever begin
        if (ring_on) begin
          RCLK = 1'b1;
          #(HIGH_PS * 1ps);
          RCLK = 1'b0;
          #(LOW_PS * 1ps);
        end else begin
          RCLK = RING == RING_HIGH;
          @(ring_on);
        end
      end
    end

    always @(posedge RCLK) if (armed) ring_edges++;

    initial begin
      if (POWER == POWER_UNKNOWN) #2ns;
      TCLK = 1'b0;
      #(FIRST_RISE_PS * 1ps);
      forever begin
        TCLK = 1'b1;
        #100ns;
        TCLK = 1'b0;
        #100ns;
      end
    end

    // clear, release, a second clear during the measurement, release
    task automatic clear(input logic level);
      if (BY_TEST) TEST = level;
      else RST_N = level;
    endtask

    initial begin
      // the inputs left unknown for 2 ns, or the counter running for 20 ns, before the clear
      if (POWER == POWER_UNKNOWN) #2ns;
      RST_N = 1'b1;
      TEST  = 1'b1;
      if (POWER == POWER_RUNNING) begin
        ring_on = 1'b1;
        #20ns;
      end
      clear(1'b0);
      ring_on = RING == RING_RUNNING;

      #10ps;
      armed = 1'b1;
      armed_count++;
      if (unknown(CODE, VALID)) note_unknown(s, CODE, VALID);

      #40ns;
      clear(1'b1);
      #1ns;
      ring_on = 1'b1;

      #260ns;
      clear(1'b0);
      ring_on = RING == RING_RUNNING;
      #30ns;
      clear(1'b1);
      #1ns;
      ring_on = 1'b1;

      #700ns;
      if (unknown(CODE, VALID)) note_unknown(s, CODE, VALID);
      if (ring_edges == 0) $fatal(1, "scenario %0d: RCLK never ran", s);
      if (VALID === 1'b1) completed++;
      finished++;
    end

    always @(CODE or VALID) if (armed && unknown(CODE, VALID)) note_unknown(s, CODE, VALID);
  end

  initial begin
    wait (finished == SCENARIOS);
    if (armed_count != SCENARIOS) $fatal(1, "%0d of %0d scenarios armed", armed_count, SCENARIOS);
    $display("%0d scenarios, %0d with VALID high at the end", SCENARIOS, completed);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
