`timescale 1ns / 1ps

module pocband_cal_tb;

  localparam real HALF_PERIOD_NS = 62.5;
  localparam int WAIT_CYCLES = 2048;
  localparam int WINDOW_CYCLES = 128;
  localparam int SEARCH_CYCLES = 8700;
  localparam int LONG_SEARCH_CYCLES = 10900;
  localparam int TIMEOUT_CYCLES = 2 * LONG_SEARCH_CYCLES;
  localparam int RESET_CODE = 2;
  localparam int START_LATENCY = 4;

  localparam real PI = 3.14159265358979;
  localparam real TONE_MV = 100.0;
  localparam real THRESHOLD_MV = 400.0;
  localparam real NOMINAL_GAIN = 3.98107;  // 12.0 dB at code 2
  localparam real TAU_CYCLES = 408.0;  // 2Q/w0 = 51 us
  localparam int TONE_CYCLES = 80;  // 100 kHz at 8 MHz
  localparam real TONE_PHASE = 0.3;

  typedef enum int {
    TRUE_DECISIONS,
    STALE_ABOVE,
    ONE_CYCLE
  } comparator_mode_t;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic cal_start = 1'b0;
  logic cmp = 1'b0;
  logic [3:0] trim;
  logic cmp_en;
  logic cal_done;
  logic cal_low;
  logic cal_high;

  pocband_cal dut (
      .clk(clk),
      .rst_n(rst_n),
      .cal_start(cal_start),
      .cmp(cmp),
      .trim(trim),
      .cmp_en(cmp_en),
      .cal_done(cal_done),
      .cal_low(cal_low),
      .cal_high(cal_high)
  );

  always #(HALF_PERIOD_NS) clk = ~clk;

  // check bookkeeping
  int failures = 0;
  string case_name = "reset";

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("FAIL %s: %s", case_name, what);
    end
  endtask

  // filter and comparator model
  real tone_mv = TONE_MV;
  real part_gain = 1.0;
  real amplitude = 0.0;
  real output_mv = 0.0;
  int tone_step = 0;
  comparator_mode_t comparator_mode = TRUE_DECISIONS;
  int decision_cycle = 3;
  int window_cycle = 0;

  function automatic real settled_mv(input int code);
    return tone_mv * NOMINAL_GAIN * part_gain * (376.0 + 8.0 * code) / 392.0;
  endfunction

  // part gain that puts the threshold halfway between codes n and n + 1
  function automatic real gain_for_answer(input int code);
    return THRESHOLD_MV * 392.0 / (TONE_MV * NOMINAL_GAIN * (380.0 + 8.0 * code));
  endfunction

  // part gain that gives the threshold times ratio at a code
  function automatic real gain_at_code(input int code, input real ratio);
    return ratio * THRESHOLD_MV * 392.0 / (TONE_MV * NOMINAL_GAIN * (376.0 + 8.0 * code));
  endfunction

  always @(posedge clk) begin
    if ((^trim) !== 1'bx) amplitude += (settled_mv(trim) - amplitude) * (1.0 - $exp(-1.0 / TAU_CYCLES));
    tone_step = (tone_step + 1) % TONE_CYCLES;
    output_mv = amplitude * $sin(2.0 * PI * tone_step / TONE_CYCLES + TONE_PHASE);
  end

  // the comparator strobes late in the cycle and its latch reads below while cmp_en is low
  always @(negedge clk) begin
    if (cmp_en !== 1'b1) begin
      window_cycle = 0;
      cmp <= comparator_mode == STALE_ABOVE;
    end else begin
      window_cycle++;
      case (comparator_mode)
        TRUE_DECISIONS: cmp <= output_mv > THRESHOLD_MV;
        STALE_ABOVE: cmp <= window_cycle <= 2 || output_mv > THRESHOLD_MV;
        ONE_CYCLE: cmp <= window_cycle == decision_cycle && amplitude > THRESHOLD_MV;
        default: cmp <= 1'b0;
      endcase
    end
  end

  task automatic set_part(input real tone, input real gain, input comparator_mode_t mode);
    tone_mv = tone;
    part_gain = gain;
    comparator_mode = mode;
    amplitude = settled_mv((^trim) === 1'bx ? RESET_CODE : int'(trim));
  endtask

  // output monitor
  int cycle = 0;
  int start_cycle = 0;
  int trim_age = 0;
  int window_length = 0;
  int window_count = 0;
  int trial_codes[8];
  bit window_cut_allowed = 0;
  logic [3:0] last_trim = 4'bx;
  logic last_cmp_en = 1'b0;

  always @(posedge clk) cycle++;

  always @(negedge clk) begin
    if (trim !== last_trim) begin
      check(cmp_en !== 1'b1 || window_cut_allowed, $sformatf("trim changed to %0d inside a window", trim));
      trim_age = 0;
    end else begin
      trim_age++;
    end

    if (cmp_en === 1'b1 && last_cmp_en !== 1'b1) begin
      if (window_count < 8) trial_codes[window_count] = trim;
      window_count++;
      window_length = 1;
      // the first wait counts from cal_start, which reaches the search through the synchroniser
      if (window_count == 1)
        check(cycle - start_cycle >= WAIT_CYCLES && cycle - start_cycle <= WAIT_CYCLES + START_LATENCY,
              $sformatf("first window opened %0d cycles after cal_start, expected %0d to %0d", cycle - start_cycle,
                        WAIT_CYCLES, WAIT_CYCLES + START_LATENCY));
      else
        check(trim_age == WAIT_CYCLES, $sformatf("window %0d opened %0d cycles after code %0d was set, expected %0d",
                                                 window_count, trim_age, trim, WAIT_CYCLES));
    end else if (cmp_en === 1'b1) begin
      window_length++;
    end else if (last_cmp_en === 1'b1) begin
      check(window_length == WINDOW_CYCLES || window_cut_allowed,
            $sformatf("window %0d lasted %0d cycles, expected %0d", window_count, window_length, WINDOW_CYCLES));
    end

    // reduction xor in place of $isunknown, which Icarus 13 gets wrong on a concatenation
    if (rst_n === 1'b1) begin
      check((^{trim, cmp_en, cal_done, cal_low, cal_high}) !== 1'bx,
            $sformatf("unknown output, trim %b cmp_en %b cal_done %b cal_low %b cal_high %b", trim, cmp_en, cal_done,
                      cal_low, cal_high));
      check(!(cmp_en && cal_done), "cmp_en high after cal_done");
    end

    last_trim = trim;
    last_cmp_en = cmp_en;
  end

  // host actions
  task automatic wait_cycles(input int count);
    repeat (count) @(negedge clk);
  endtask

  task automatic raise_start();
    @(negedge clk);
    cal_start = 1'b1;
    start_cycle = cycle;
    window_count = 0;
  endtask

  task automatic pulse_start();
    raise_start();
    wait_cycles(4);
    cal_start = 1'b0;
  endtask

  // waits for cal_done to rise and returns the cycles since cal_start rose, or -1
  task automatic wait_done(output int length);
    bit low_seen = 0;
    length = -1;
    for (int count = 0; count < TIMEOUT_CYCLES; count++) begin
      @(negedge clk);
      if (cal_done === 1'b0) low_seen = 1;
      if (low_seen && cal_done === 1'b1) begin
        length = cycle - start_cycle;
        break;
      end
    end
  endtask

  // successive approximation on the settled model, for the trial order
  int expected_trials[8];
  int expected_count;

  task automatic reference_trials();
    int code = 0;
    expected_count = 0;
    for (int bit_index = 3; bit_index >= 0; bit_index--) begin
      expected_trials[expected_count++] = code | (1 << bit_index);
      if (settled_mv(code | (1 << bit_index)) <= THRESHOLD_MV) code |= 1 << bit_index;
    end
    if (code == 0) expected_trials[expected_count++] = 0;
  endtask

  task automatic check_result(input int code, input bit high, input bit low);
    check(cal_done === 1'b1, "cal_done low");
    check(trim === code[3:0], $sformatf("code %0d, expected %0d", trim, code));
    check(cal_high === high, $sformatf("cal_high %b, expected %b", cal_high, high));
    check(cal_low === low, $sformatf("cal_low %b, expected %b", cal_low, low));
    check(cmp_en === 1'b0, "cmp_en high at the end");
  endtask

  task automatic finish_search(input int code, input bit high, input bit low);
    int length;
    int expected_length;

    reference_trials();
    wait_done(length);
    check(length >= 0, $sformatf("no cal_done within %0d cycles", TIMEOUT_CYCLES));
    if (length < 0) return;

    check_result(code, high, low);
    check(window_count == expected_count, $sformatf("%0d windows, expected %0d", window_count, expected_count));
    for (int index = 0; index < expected_count && index < window_count; index++)
      check(trial_codes[index] == expected_trials[index],
            $sformatf("trial %0d at code %0d, expected %0d", index + 1, trial_codes[index], expected_trials[index]));

    expected_length = expected_count == 5 ? LONG_SEARCH_CYCLES : SEARCH_CYCLES;
    check(length > expected_length * 99 / 100 && length < expected_length * 101 / 100,
          $sformatf("search took %0d cycles, expected about %0d", length, expected_length));
    $display("%s: code %0d, high %b, low %b, %0d trials, %0d cycles", case_name, trim, cal_high, cal_low,
             window_count, length);
  endtask

  task automatic search(input string name, input real tone, input real gain, input comparator_mode_t mode,
                        input int code, input bit high, input bit low);
    case_name = name;
    set_part(tone, gain, mode);
    pulse_start();
    finish_search(code, high, low);
  endtask

  // result and outputs must not move for a while after a search
  task automatic check_held(input int cycles);
    logic [3:0] code = trim;
    logic high = cal_high;
    logic low = cal_low;
    int windows = window_count;
    bit moved = 0;
    repeat (cycles) begin
      @(negedge clk);
      moved |= trim !== code || cal_high !== high || cal_low !== low || cal_done !== 1'b1;
    end
    check(!moved, "result moved after cal_done");
    check(window_count == windows, $sformatf("%0d windows after cal_done", window_count - windows));
  endtask

  task automatic check_reset_state(input string when);
    check(trim === 4'(RESET_CODE), $sformatf("code %0d %s, expected %0d", trim, when, RESET_CODE));
    check(cmp_en === 1'b0 && cal_done === 1'b0 && cal_low === 1'b0 && cal_high === 1'b0,
          $sformatf("cmp_en %b cal_done %b cal_low %b cal_high %b %s", cmp_en, cal_done, cal_low, cal_high, when));
  endtask

  initial begin
    wait_cycles(10);
    #(HALF_PERIOD_NS / 3.0) rst_n = 1'b1;

    // no search without cal_start
    case_name = "reset_code_and_idle";
    set_part(TONE_MV, 1.0, TRUE_DECISIONS);
    wait_cycles(WAIT_CYCLES + 2 * WINDOW_CYCLES);
    check_reset_state("after reset");
    check(window_count == 0, "a window opened without cal_start");

    // known answers
    search("answer_code_0", TONE_MV, gain_for_answer(0), TRUE_DECISIONS, 0, 0, 0);
    check_held(500);
    search("answer_code_1", TONE_MV, gain_for_answer(1), TRUE_DECISIONS, 1, 0, 0);
    check_held(500);
    search("answer_code_7", TONE_MV, gain_for_answer(7), TRUE_DECISIONS, 7, 0, 0);
    check_held(500);
    search("answer_code_8", TONE_MV, gain_for_answer(8), TRUE_DECISIONS, 8, 0, 0);
    check_held(500);
    search("answer_code_14", TONE_MV, gain_for_answer(14), TRUE_DECISIONS, 14, 0, 0);
    check_held(500);
    search("answer_code_15", TONE_MV, gain_for_answer(15), TRUE_DECISIONS, 15, 0, 1);
    check_held(500);

    // end stops
    search("gain_high", TONE_MV, gain_at_code(0, 1.1), TRUE_DECISIONS, 0, 1, 0);
    check_held(500);
    search("gain_low", TONE_MV, gain_at_code(15, 0.7), TRUE_DECISIONS, 15, 0, 1);
    check_held(500);
    search("no_tone", 0.0, 1.0, TRUE_DECISIONS, 15, 0, 1);
    check_held(500);

    // stale decisions from the wait and the first two cycles must not clear a bit
    search("stale_above_keeps_bits", TONE_MV, gain_for_answer(11), STALE_ABOVE, 11, 0, 0);
    search("stale_above_fifth_trial", TONE_MV, gain_for_answer(0), STALE_ABOVE, 0, 0, 0);

    // a lone decision counts from the third window cycle to the last
    decision_cycle = 3;
    search("first_counted_cycle", TONE_MV, gain_for_answer(7), ONE_CYCLE, 7, 0, 0);
    decision_cycle = WINDOW_CYCLES;
    search("last_window_cycle", TONE_MV, gain_for_answer(7), ONE_CYCLE, 7, 0, 0);

    // cal_start held after cal_done, then the tone removed
    case_name = "start_held_no_restart";
    set_part(TONE_MV, gain_for_answer(8), TRUE_DECISIONS);
    raise_start();
    finish_search(8, 0, 0);
    tone_mv = 0.0;
    check_held(3 * LONG_SEARCH_CYCLES);
    check(cal_start === 1'b1, "cal_start dropped");
    cal_start = 1'b0;
    wait_cycles(10);
    case_name = "new_edge_after_held_start";
    pulse_start();
    finish_search(15, 0, 1);

    // a second rising edge inside the second window restarts the search
    case_name = "restart_mid_search";
    set_part(TONE_MV, gain_for_answer(7), TRUE_DECISIONS);
    pulse_start();
    wait_cycles(2 * WAIT_CYCLES + WINDOW_CYCLES + 60);
    check(cmp_en === 1'b1 && trim === 4'd4, "second window not open at the restart");
    window_cut_allowed = 1;
    raise_start();
    wait_cycles(4);
    cal_start = 1'b0;
    check(trim === 4'b1000 && cmp_en === 1'b0 && cal_done === 1'b0,
          $sformatf("code %0d cmp_en %b cal_done %b after the restart", trim, cmp_en, cal_done));
    window_cut_allowed = 0;
    finish_search(7, 0, 0);

    // reset in the wait of the second trial
    case_name = "reset_mid_search";
    set_part(TONE_MV, gain_for_answer(14), TRUE_DECISIONS);
    pulse_start();
    wait_cycles(WAIT_CYCLES + WINDOW_CYCLES + 1000);
    window_cut_allowed = 1;
    #(HALF_PERIOD_NS / 2.0) rst_n = 1'b0;
    #1 check_reset_state("in reset");
    wait_cycles(10);
    #(HALF_PERIOD_NS / 3.0) rst_n = 1'b1;
    window_count = 0;
    wait_cycles(LONG_SEARCH_CYCLES);
    check_reset_state("after reset");
    check(window_count == 0, $sformatf("%0d windows after reset without cal_start", window_count));
    window_cut_allowed = 0;
    search("search_after_reset", TONE_MV, gain_for_answer(14), TRUE_DECISIONS, 14, 0, 0);

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
