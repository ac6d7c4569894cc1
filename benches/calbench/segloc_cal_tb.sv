// Calibration search against random lanes of the lane model and named cases
`default_nettype none
`timescale 1ns/1ps

module segloc_cal_tb;

  localparam real PI = 3.14159265358979;
  localparam int SEARCH_LIMIT = 70000;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic restart = 1'b0;
  logic [5:0] offset = '0;
  logic sample;
  logic [5:0] code;
  logic busy, done, fail;

  always #2 clk = ~clk;

  segloc_cal dut (.*);

  segloc_lane_model lane (.clk, .code, .sample);

  integer rng = 1;
  int cases_failed = 0;

  function automatic real uniform(real low, real high);
    return low + (high - low) * ($unsigned($random(rng)) / 4294967296.0);
  endfunction

  // true locked run of the model's lane
  function automatic int first_locked();
    for (int c = 0; c < 64; c++)
      if (lane.locked[c])
        return c;
    return -1;
  endfunction

  function automatic int last_locked();
    for (int c = 63; c >= 0; c--)
      if (lane.locked[c])
        return c;
    return -1;
  endfunction

  function automatic real target(int shift);
    real centre;
    centre = (first_locked() + last_locked()) / 2.0 + shift;
    return centre < 0.0 ? 0.0 : centre > 63.0 ? 63.0 : centre;
  endfunction

  function automatic bit in_aperture(int c);
    real p;
    p = lane.theta + lane.psi[c];
    p = p - 180.0 * $floor(p / 180.0);
    return p < lane.aperture / 2.0 || p > 180.0 - lane.aperture / 2.0;
  endfunction

  // Longest hole that the aperture makes inside the true run, with steady codes on both sides
  function automatic int aperture_hole();
    int longest, current;
    longest = 0;
    current = 0;
    for (int c = first_locked(); c <= last_locked(); c++) begin
      if (in_aperture(c)) begin
        current++;
      end else begin
        if (current > longest && c - current > first_locked())
          longest = current;
        current = 0;
      end
    end
    return longest;
  endfunction

  // Locked codes that toggle within the aperture, and unlocked codes whose beat lies within
  // 1 MHz of a multiple of 250 MHz, for the lines of the lanes that miss
  function automatic string suspects();
    string aperture, aliased;
    real beat, error;
    aperture = "";
    aliased = "";
    for (int c = 0; c < 64; c++) begin
      if (lane.locked[c] && in_aperture(c))
        aperture = $sformatf("%s %0d", aperture, c);
      if (!lane.locked[c]) begin
        beat = lane.beat[c] / 250e6;
        error = (beat - $floor(beat + 0.5)) * 250.0;
        if (error > -1.0 && error < 1.0)
          aliased = $sformatf("%s %0d", aliased, c);
      end
    end
    if (aperture.len() == 0)
      aperture = " none";
    if (aliased.len() == 0)
      aliased = " none";
    return $sformatf("aperture codes%s, aliased codes%s", aperture, aliased);
  endfunction

  // A random lane. Draws whose locked run reaches code 0, 1, 62 or 63 are drawn again, because
  // the lane's tuning covers both ends outside lock.
  task automatic draw_lane(input integer seed);
    real reference, span, ripple, bow;
    rng = seed;
    do begin
      reference = uniform(0.0, 1.0) < 0.5 ? 8.5e9 : 10.5e9;
      span = uniform(0.12, 0.16);
      ripple = uniform(0.0, 0.5);
      bow = uniform(ripple - 0.5, 0.5 - ripple);
      lane.build(reference, span, ripple, uniform(0.0, 2.0 * PI), bow, 31.5 + uniform(-4.0, 4.0), 0.0,
                 uniform(0.025, 0.10), uniform(0.6, 0.95), uniform(0.0, 360.0), uniform(2.0, 8.0), seed ^ 32'h5eed);
    end while (lane.locked[0] || lane.locked[1] || lane.locked[62] || lane.locked[63]);
  endtask

  // A lane with a straight f0 curve, 14% end to end, and fixed locking
  task automatic plain_lane(input real centre, input real lock_ratio, input real injection, input real shift);
    lane.build(10.5e9, 0.14, 0.0, 0.0, 0.0, centre, shift, lock_ratio, injection, 40.0, 4.0, 7);
  endtask

  task automatic reset_dut();
    rst_n = 1'b0;
    #7;
    rst_n = 1'b1;
  endtask

  task automatic wait_done(output bit finished);
    fork
      wait (done === 1'b1);
      #(SEARCH_LIMIT * 4);
    join_any
    disable fork;
    #1;
    finished = done === 1'b1 && busy === 1'b0;
  endtask

  task automatic pulse_restart();
    @(negedge clk);
    restart = 1'b1;
    @(negedge clk);
    restart = 1'b0;
  endtask

  function automatic bit centred(int shift);
    real error;
    error = code - target(shift);
    return done === 1'b1 && fail === 1'b0 && error >= -1.0 && error <= 1.0;
  endfunction

  task automatic report_case(input string name, input bit ok, input string detail);
    if (ok) begin
      $display("case %s ok: %s", name, detail);
    end else begin
      $display("miss case %s: %s", name, detail);
      cases_failed++;
    end
  endtask

  function automatic string outcome();
    return $sformatf("code %0d, done %b, fail %b, busy %b", code, done, fail, busy);
  endfunction

  // Random lanes
  task automatic random_lanes(input string path);
    integer file, status, seed;
    int lanes, hits, holes;
    string line;
    bit finished;
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("error: cannot open seed file %s", path);
      $finish;
    end
    lanes = 0;
    hits = 0;
    holes = 0;
    while (!$feof(file)) begin
      line = "";
      status = $fgets(line, file);
      if (status == 0 || line.len() == 0 || line[0] == "#" || line[0] == "\n")
        continue;
      if ($sscanf(line, "%d", seed) != 1) begin
        $display("error: unreadable seed line '%s'", line);
        $finish;
      end
      draw_lane(seed);
      offset = 6'($rtoi(uniform(0.0, 32.0)) - 16);
      if (aperture_hole() == 2)
        holes++;
      reset_dut();
      wait_done(finished);
      lanes++;
      if (finished && centred($signed(offset))) begin
        hits++;
      end else begin
        $display("miss lane %0d seed %0d: %s, target %.1f, locked run %0d..%0d, offset %0d, fL/f0 %.2f%%, K %.2f, latch %.0f deg, aperture %.1f deg, %s",
                 lanes, seed, outcome(), target($signed(offset)), first_locked(), last_locked(), $signed(offset),
                 100.0 * lane.locking, lane.injection_ratio, lane.theta, lane.aperture, suspects());
      end
    end
    $fclose(file);
    if (lanes == 0) begin
      $display("error: no seeds in %s", path);
      $finish;
    end
    $display("lanes = %0d", lanes);
    $display("lanes_two_code_holes = %0d", holes);
    $display("centred_pct = %.2f", 100.0 * hits / lanes);
  endtask

  // Named cases
  task automatic named_cases();
    bit finished, ok;
    real f_target, fixed;

    offset = 6'd0;
    lane.hold(1'b0);
    reset_dut();
    wait_done(finished);
    report_case("stuck_low", finished && fail === 1'b1, outcome());

    lane.hold(1'b1);
    reset_dut();
    wait_done(finished);
    report_case("stuck_high", finished && fail === 1'b1, outcome());

    // The latch has no rotated clock, so it keeps whatever it last held
    rng = 3;
    lane.hold(uniform(0.0, 1.0) < 0.5);
    reset_dut();
    wait_done(finished);
    report_case("dead_oscillator", finished && fail === 1'b1, outcome());

    // f0 far above fref at every code
    plain_lane(-60.0, 0.03, 0.7, 0.0);
    reset_dut();
    wait_done(finished);
    report_case("no_lock", finished && fail === 1'b1 && first_locked() < 0, outcome());

    // Code 40 beats at exactly 2 GHz, which the 250 MHz synchroniser sees as a steady sample
    plain_lane(-60.0, 0.03, 0.7, 0.0);
    f_target = lane.fref;
    repeat (20)
      f_target = lane.fref + $sqrt((0.03 * f_target) ** 2 / (1.0 - 0.49) + 4e18);
    fixed = f_target - lane.f0[40];
    plain_lane(-60.0, 0.03, 0.7, fixed);
    reset_dut();
    wait_done(finished);
    report_case("no_lock_aliased", finished && fail === 1'b1 && first_locked() < 0,
                $sformatf("%s, beat of code 40 %.3f MHz", outcome(), $sqrt(lane.detuning[40] ** 2 - lane.lock_edge[40] ** 2) / 1e6));

    // No reference at first, then a restart when it arrives
    lane.hold(1'b0);
    reset_dut();
    wait_done(finished);
    ok = finished && fail === 1'b1;
    draw_lane(9001);
    pulse_restart();
    #1;
    ok = ok && busy === 1'b1 && done === 1'b0 && code == 6'd0;
    wait_done(finished);
    report_case("late_reference", ok && finished && centred(0),
                $sformatf("%s, target %.1f", outcome(), target(0)));

    // Restart in the middle of a search
    draw_lane(9002);
    reset_dut();
    wait (code == 6'd30);
    pulse_restart();
    #1;
    ok = busy === 1'b1 && done === 1'b0 && code == 6'd0;
    wait_done(finished);
    report_case("restart_midway", ok && finished && centred(0),
                $sformatf("%s, target %.1f", outcome(), target(0)));

    // Offsets that saturate
    plain_lane(27.0, 0.03, 0.7, 0.0);
    offset = 6'b100000;
    reset_dut();
    wait_done(finished);
    report_case("offset_low", finished && fail === 1'b0 && code == 6'd0 && target(-32) == 0.0,
                $sformatf("%s, locked run %0d..%0d, offset -32", outcome(), first_locked(), last_locked()));

    plain_lane(36.0, 0.03, 0.7, 0.0);
    offset = 6'd31;
    reset_dut();
    wait_done(finished);
    report_case("offset_high", finished && fail === 1'b0 && code == 6'd63 && target(31) == 63.0,
                $sformatf("%s, locked run %0d..%0d, offset 31", outcome(), first_locked(), last_locked()));

    // Locked runs that reach the ends of the tuning
    offset = 6'd0;
    plain_lane(14.0, 0.04, 0.8, 0.0);
    reset_dut();
    wait_done(finished);
    report_case("run_touches_low", finished && fail === 1'b1 && first_locked() == 0,
                $sformatf("%s, locked run %0d..%0d", outcome(), first_locked(), last_locked()));

    plain_lane(49.0, 0.04, 0.8, 0.0);
    reset_dut();
    wait_done(finished);
    report_case("run_touches_high", finished && fail === 1'b1 && last_locked() == 63,
                $sformatf("%s, locked run %0d..%0d", outcome(), first_locked(), last_locked()));

    $display("cases_failed = %0d", cases_failed);
  endtask

  initial begin
    string path;
    if (!$value$plusargs("seeds=%s", path))
      path = "tests/cases/cal_seeds.txt";
    random_lanes(path);
    named_cases();
    $display("calbench finished");
    $finish;
  end

endmodule

`default_nettype wire
