`timescale 1ns / 1ps

module jwl_tm_counter_tb;

  localparam int TCLK_PERIOD_PS = 200_000;
  localparam int RANDOM_CASES = 400;
  localparam int SEED = 1;
  localparam int CASE_TAIL_PS = 700_000;
  localparam int GUARD_PERIODS = 3;
  localparam int VALID_PERIODS = 10;

  localparam int PIN_NONE = 0;
  localparam int PIN_RST_N = 1;
  localparam int PIN_TEST = 2;
  localparam int PIN_BOTH = 3;

  // the clear pins start unknown, so that their first low level is an edge for every flop
  logic RCLK = 1'b0;
  logic TCLK = 1'b0;
  logic RST_N;
  logic TEST;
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

  int failures = 0;
  int measurements = 0;
  int cases = 0;
  string case_label;
  int case_number;

  // clock sources
  // A source stops when generation moves on. It checks generation after every delay, so a
  // stopped source never drives its clock during the next case.
  int generation = 0;
  int ring_high_ps = 500;
  int ring_low_ps = 500;

  task automatic ring(input int id);
    RCLK = 1'b0;
    #(ring_low_ps * 1ps);
    while (generation == id) begin
      RCLK = 1'b1;
      #(ring_high_ps * 1ps);
      if (generation != id) break;
      RCLK = 1'b0;
      #(ring_low_ps * 1ps);
    end
  endtask

  task automatic tester_clock(input int id, input int first_rise_ps);
    TCLK = 1'b0;
    #(first_rise_ps * 1ps);
    while (generation == id) begin
      TCLK = 1'b1;
      #(TCLK_PERIOD_PS / 2 * 1ps);
      if (generation != id) break;
      TCLK = 1'b0;
      #(TCLK_PERIOD_PS / 2 * 1ps);
    end
  endtask

  task automatic fail(input string what);
    failures++;
    $display("case %0d (%s): %s", case_number, case_label, what);
  endtask

  // reference model
  // A segment runs from the release of both clear pins to the next assertion of either.
  // The window is the first TCLK period that starts after the synchroniser has had
  // GUARD_PERIODS RCLK periods. A TCLK rise inside that guard may or may not be seen, so a
  // window starting there is accepted as well. CODE must equal the RCLK rising edges in the
  // window to within one, and VALID must rise within VALID_PERIODS after the window closes.
  logic released;
  assign released = RST_N & TEST;

  longint ring_edges = 0;
  always @(posedge RCLK) ring_edges++;

  int ring_period_ps;
  int slowest_period_ps;
  bit segment_open = 1'b0;
  realtime release_time;
  int rises;
  realtime rise_time[0:15];
  longint rise_edges[0:15];
  bit valid_seen;
  realtime valid_time;
  logic [9:0] valid_code;
  int held_faults;

  always @(posedge released) begin
    segment_open = 1'b1;
    release_time = $realtime;
    rises = 0;
    valid_seen = 1'b0;
    held_faults = 0;
  end

  always @(posedge TCLK)
    if (segment_open && rises < 16) begin
      rise_time[rises]  = $realtime;
      rise_edges[rises] = ring_edges;
      rises++;
    end

  always @(posedge VALID)
    if (segment_open && !valid_seen) begin
      valid_seen = 1'b1;
      valid_time = $realtime;
      valid_code = CODE;
    end

  always @(negedge VALID) if (segment_open && released) held_faults++;

  always @(CODE) if (segment_open && released && valid_seen) held_faults++;

  always @(negedge released)
    if (segment_open) begin
      segment_open = 1'b0;
      judge_segment($realtime);
    end

  task automatic judge_segment(input realtime end_time);
    realtime guard, slack, close, last_close;
    longint count, nearest;
    bit matched, unclosed;
    real nominal;

    guard = GUARD_PERIODS * slowest_period_ps * 1ps;
    slack = VALID_PERIODS * ring_period_ps * 1ps;
    nominal = real'(TCLK_PERIOD_PS) / ring_period_ps;
    matched = 1'b0;
    unclosed = 1'b0;
    last_close = -1.0;
    nearest = -1;

    for (int i = 0; i < rises; i++) begin
      if (i > 0 && rise_time[i-1] - release_time > guard) break;
      if (i + 1 >= rises) begin
        unclosed = 1'b1;
        break;
      end
      close = rise_time[i+1];
      count = rise_edges[i+1] - rise_edges[i];
      last_close = close;
      if (nearest < 0) nearest = count;
      if (valid_seen && valid_time > close && valid_time <= close + slack
          && valid_code <= count + 1 && valid_code + 1 >= count) begin
        matched = 1'b1;
        nearest = count;
      end
    end

    if (valid_seen && !matched)
      fail($sformatf("CODE %0d with VALID %0.3f ns after release, model %0d +/- 1 counts",
                     valid_code, (valid_time - release_time) / 1ns, nearest));
    if (valid_seen && matched && (nearest < nominal - 1.5 || nearest > nominal + 1.5))
      fail($sformatf("model counted %0d RCLK edges against %0.2f periods", nearest, nominal));
    if (!valid_seen && last_close >= 0 && !unclosed && end_time > last_close + slack)
      fail($sformatf("no VALID %0.3f ns after the window closed", (end_time - last_close) / 1ns));
    if (held_faults > 0) fail("VALID fell or CODE moved while VALID was high");
    if (valid_seen && matched) measurements++;
  endtask

  always @(negedge released) begin
    #1ps;
    if (!released && (CODE !== 10'd0 || VALID !== 1'b0))
      fail($sformatf("CODE %b VALID %b with the counter cleared", CODE, VALID));
  end

  // one case
  // Times are from the start of the case. Before the release RCLK runs at lead_period_ps,
  // as the line does from the input clock while TEST is low, and at period_ps after it.
  function automatic int first_window_ps(input int first_rise_ps, input int release_ps,
                                         input int period_ps);
    int rise = first_rise_ps;
    while (rise <= release_ps + GUARD_PERIODS * period_ps) rise += TCLK_PERIOD_PS;
    return rise;
  endfunction

  task automatic drive_clear(input int pin, input logic level);
    if (pin == PIN_RST_N || pin == PIN_BOTH) RST_N = level;
    if (pin == PIN_TEST || pin == PIN_BOTH) TEST = level;
  endtask

  task automatic check_cleared;
    if (CODE !== 10'd0 || VALID !== 1'b0)
      fail($sformatf("CODE %b VALID %b before the release", CODE, VALID));
  endtask

  task automatic run_case(input string label, input int period_ps, input int high_ps,
                          input int lead_period_ps, input int first_rise_ps,
                          input int release_ps, input int clear_pin, input int break_pin,
                          input int break_at_ps, input int break_length_ps);
    int id;

    cases++;
    case_number = cases;
    case_label = $sformatf("%s, RCLK %0d ps", label, period_ps);
    generation++;
    id = generation;
    ring_period_ps = period_ps;
    slowest_period_ps = lead_period_ps > period_ps ? lead_period_ps : period_ps;

    RST_N = !(clear_pin == PIN_RST_N || clear_pin == PIN_BOTH);
    TEST  = !(clear_pin == PIN_TEST || clear_pin == PIN_BOTH);
    ring_high_ps = lead_period_ps / 2;
    ring_low_ps  = lead_period_ps - lead_period_ps / 2;
    fork
      ring(id);
      tester_clock(id, first_rise_ps);
    join_none

    #(release_ps * 1ps);
    ring_high_ps = high_ps;
    ring_low_ps  = period_ps - high_ps;
    check_cleared();
    drive_clear(clear_pin, 1'b1);

    if (break_pin != PIN_NONE) begin
      #((break_at_ps - release_ps) * 1ps);
      drive_clear(break_pin, 1'b0);
      #(break_length_ps * 1ps);
      check_cleared();
      drive_clear(break_pin, 1'b1);
    end

    #(CASE_TAIL_PS * 1ps);
    RST_N = 1'b0;
    #2ps;
    generation++;
    #5ns;
  endtask

  // one window at a fixed ring period
  task automatic plain(input string label, input int period_ps, input int first_rise_ps,
                       input int release_ps);
    run_case(label, period_ps, period_ps / 2, period_ps, first_rise_ps, release_ps, PIN_BOTH,
             PIN_NONE, 0, 0);
  endtask

  // break_pin low for break_length_ps, at a fraction (per mille) of the first window
  task automatic broken(input string label, input int period_ps, input int clear_pin,
                        input int break_pin, input int per_mille, input int break_length_ps);
    int first_rise_ps = 61_300;
    int release_ps = 20_000;
    int start_ps = first_window_ps(first_rise_ps, release_ps, period_ps);
    run_case(label, period_ps, period_ps / 2, period_ps, first_rise_ps, release_ps, clear_pin,
             break_pin, start_ps + TCLK_PERIOD_PS / 1000 * per_mille, break_length_ps);
  endtask

  int period_ps, high_ps, lead_period_ps, first_rise_ps, release_ps, clear_pin;
  int break_pin, break_at_ps, break_length_ps;
  integer seed = SEED;

  initial begin
    #1ns;
    RST_N = 1'b0;
    TEST  = 1'b0;
    #1ns;

    // ring periods over the range, TCLK low at the release
    plain("shortest period", 650, 50_000, 20_000);
    plain("near shortest", 651, 50_000, 20_000);
    plain("about 300 counts", 667, 50_000, 20_000);
    plain("about 260 counts", 769, 50_000, 20_000);
    plain("exactly 250 counts", 800, 50_000, 20_000);
    plain("near 1.1 GHz", 909, 50_000, 20_000);
    plain("about 180 counts", 1111, 50_000, 20_000);
    plain("exactly 160 counts", 1250, 50_000, 20_000);
    plain("near longest", 1299, 50_000, 20_000);
    plain("longest period", 1300, 50_000, 20_000);

    // TCLK against the RCLK edges, which rise half a period into the case and then every period
    plain("TCLK on an RCLK edge", 1000, 50_500, 20_000);
    plain("TCLK 1 ps after an RCLK edge", 1000, 50_501, 20_000);
    plain("TCLK 1 ps before an RCLK edge", 1000, 50_499, 20_000);
    plain("TCLK on an RCLK fall", 1000, 51_000, 20_000);
    plain("window opening on an RCLK edge", 650, 50_375, 20_000);

    // release against TCLK
    plain("release with TCLK high", 700, 10_000, 60_000);
    plain("release just before a TCLK fall", 700, 10_000, 109_999);
    plain("release just before a TCLK rise", 700, 60_000, 59_999);
    plain("release on a TCLK rise", 700, 60_000, 60_000);
    plain("release just after a TCLK rise", 700, 60_000, 60_001);
    plain("TCLK rise one RCLK period after release", 700, 60_700, 60_000);
    plain("TCLK rise in the synchroniser guard", 700, 62_000, 60_000);
    plain("TCLK rise just after the guard", 700, 62_101, 60_000);

    // RCLK duty cycle
    run_case("RCLK 40 % high", 650, 260, 650, 50_000, 20_000, PIN_BOTH, PIN_NONE, 0, 0);
    run_case("RCLK 60 % high", 650, 390, 650, 50_000, 20_000, PIN_BOTH, PIN_NONE, 0, 0);

    // line clock before the release, ring after it
    run_case("1 GHz before the release", 650, 325, 1000, 50_000, 20_000, PIN_TEST, PIN_NONE, 0,
             0);
    run_case("0.9 GHz before the release", 1300, 650, 1111, 50_000, 20_000, PIN_TEST, PIN_NONE,
             0, 0);

    // clear pins on their own
    run_case("released by RST_N", 750, 375, 750, 50_000, 20_000, PIN_RST_N, PIN_NONE, 0, 0);
    run_case("released by TEST", 750, 375, 750, 50_000, 20_000, PIN_TEST, PIN_NONE, 0, 0);

    // TEST and RST_N low during a measurement
    broken("TEST low early in the window", 650, PIN_TEST, PIN_TEST, 50, 1_000);
    broken("TEST low mid-window", 700, PIN_TEST, PIN_TEST, 500, 40_000);
    broken("TEST low late in the window", 1300, PIN_TEST, PIN_TEST, 990, 300_000);
    broken("RST_N low early in the window", 650, PIN_RST_N, PIN_RST_N, 20, 300_000);
    broken("RST_N low mid-window", 900, PIN_BOTH, PIN_RST_N, 500, 1_000);
    broken("RST_N low late in the window", 1300, PIN_RST_N, PIN_RST_N, 980, 150_000);
    broken("TEST low between window and VALID", 650, PIN_TEST, PIN_TEST, 1_015, 5_000);
    broken("RST_N low between window and VALID", 1300, PIN_RST_N, PIN_RST_N, 1_030, 5_000);
    broken("TEST low after VALID", 800, PIN_TEST, PIN_TEST, 1_200, 20_000);
    broken("RST_N low after VALID", 800, PIN_BOTH, PIN_RST_N, 1_300, 20_000);

    // seeded random cases
    for (int n = 0; n < RANDOM_CASES; n++) begin
      period_ps = $dist_uniform(seed, 650, 1300);
      high_ps = period_ps * $dist_uniform(seed, 40, 60) / 100;
      lead_period_ps = $dist_uniform(seed, 0, 1) ? period_ps : $dist_uniform(seed, 909, 1111);
      first_rise_ps = $dist_uniform(seed, 0, TCLK_PERIOD_PS - 1);
      release_ps = $dist_uniform(seed, 20_000, 20_000 + TCLK_PERIOD_PS - 1);
      clear_pin = $dist_uniform(seed, PIN_RST_N, PIN_BOTH);
      break_pin = $dist_uniform(seed, 0, 4);
      if (break_pin > PIN_TEST) break_pin = PIN_NONE;
      break_at_ps = release_ps + $dist_uniform(seed, 0, 650_000);
      break_length_ps = $dist_uniform(seed, 1_000, 300_000);
      run_case("random", period_ps, high_ps, lead_period_ps, first_rise_ps, release_ps,
               clear_pin, break_pin, break_at_ps, break_length_ps);
    end

    $display("%0d cases, %0d measurements judged", cases, measurements);
    if (measurements < cases) begin
      failures++;
      $display("fewer measurements than cases");
    end
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
