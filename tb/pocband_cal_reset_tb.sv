`timescale 1ns / 1ps

module pocband_cal_reset_tb;

  localparam real HALF_PERIOD_NS = 62.5;
  localparam int SEARCH_TIMEOUT = 22000;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic cal_start = 1'bx;
  logic cmp = 1'bx;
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

  // comparator: above from code 6 up, below while cmp_en is low
  bit comparator_on = 0;

  always @(negedge clk) if (comparator_on) cmp <= cmp_en === 1'b1 && trim > 4'd5;

  // unknown output bits, each counted once a release
  logic [7:0] outputs;
  bit [7:0] unknown_seen = '0;
  bit watching = 0;
  int unknown_outputs = 0;

  assign outputs = {trim, cmp_en, cal_done, cal_low, cal_high};

  always @(negedge clk) begin
    if (watching) begin
      for (int index = 0; index < 8; index++) begin
        if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1 && !unknown_seen[index]) begin
          unknown_seen[index] = 1;
          $display("UNKNOWN output bit %0d (trim, cmp_en, cal_done, cal_low, cal_high from bit 7) at %0.1f ns", index,
                   $realtime);
        end
      end
    end
  end

  task automatic release_reset(input string name);
    #(HALF_PERIOD_NS / 3.0);
    rst_n = 1'b1;
    cal_start = 1'b0;
    cmp = 1'b0;
    comparator_on = 1;
    unknown_seen = '0;
    watching = 1;
    $display("%s: reset released at %0.1f ns", name, $realtime);
  endtask

  task automatic close_release();
    watching = 0;
    for (int index = 0; index < 8; index++) unknown_outputs += unknown_seen[index];
  endtask

  task automatic search();
    @(negedge clk) cal_start = 1'b1;
    repeat (4) @(negedge clk);
    cal_start = 1'b0;
    for (int count = 0; count < SEARCH_TIMEOUT && cal_done !== 1'b1; count++) @(negedge clk);
    $display("search: code %b, cal_done %b, cal_low %b, cal_high %b", trim, cal_done, cal_low, cal_high);
  endtask

  initial begin
    // power-up reset with unknown inputs
    repeat (8) @(negedge clk);
    release_reset("power_up");
    repeat (3000) @(negedge clk);
    search();
    repeat (100) @(negedge clk);
    close_release();

    // reset in the middle of a search, inputs unknown while it lasts
    @(negedge clk) cal_start = 1'b1;
    repeat (4) @(negedge clk);
    cal_start = 1'b0;
    repeat (4500) @(negedge clk);
    #(HALF_PERIOD_NS / 2.0);
    rst_n = 1'b0;
    comparator_on = 0;
    cal_start = 1'bx;
    cmp = 1'bx;
    repeat (6) @(negedge clk);
    release_reset("mid_search");
    repeat (3000) @(negedge clk);
    search();
    repeat (100) @(negedge clk);
    close_release();

    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
