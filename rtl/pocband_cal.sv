`timescale 1ns / 1ps

module pocband_cal #(
    parameter int WAIT_CYCLES = 2048,
    parameter int WINDOW_CYCLES = 128,
    parameter logic [3:0] RESET_CODE = 4'd2
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal_start,
    input  logic       cmp,
    output logic [3:0] trim,
    output logic       cmp_en,
    output logic       cal_done,
    output logic       cal_low,
    output logic       cal_high
);

  // the synchroniser delays cmp by two cycles, so a trial reads on for two cycles
  // after cmp_en falls, and samples from its first two cycles are ignored
  localparam int SKIP = 2;
  localparam int SYNC_DELAY = 2;
  localparam int TRIAL_CYCLES = WINDOW_CYCLES + SYNC_DELAY;
  localparam int COUNT_BITS = $clog2(WAIT_CYCLES > TRIAL_CYCLES ? WAIT_CYCLES : TRIAL_CYCLES);

  typedef enum logic [1:0] {
    IDLE,
    SETTLE,
    TRIAL
  } state_t;

  state_t state;
  logic [COUNT_BITS-1:0] count;
  logic [1:0] bit_index;
  logic last_trial;
  logic above;

  // reset release
  logic [1:0] reset_sync;
  logic reset_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // input synchronisers
  logic [1:0] start_sync;
  logic start_seen;
  logic [1:0] cmp_sync;
  logic start_edge;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      start_sync <= 2'b00;
      start_seen <= 1'b0;
      cmp_sync   <= 2'b00;
    end else begin
      start_sync <= {start_sync[0], cal_start};
      start_seen <= start_sync[1];
      cmp_sync   <= {cmp_sync[0], cmp};
    end
  end

  assign start_edge = start_sync[1] && !start_seen;

  // search
  logic counted;
  logic trial_above;
  logic [3:0] kept_code;

  assign counted = state == TRIAL && count >= COUNT_BITS'(SKIP + SYNC_DELAY) && cmp_sync[1];
  assign trial_above = above || counted;
  assign kept_code = trial_above ? trim & ~(4'b0001 << bit_index) : trim;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state      <= IDLE;
      count      <= '0;
      bit_index  <= 2'd3;
      last_trial <= 1'b0;
      above      <= 1'b0;
      trim       <= RESET_CODE;
      cmp_en     <= 1'b0;
      cal_done   <= 1'b0;
      cal_low    <= 1'b0;
      cal_high   <= 1'b0;
    end else if (start_edge) begin
      state      <= SETTLE;
      count      <= '0;
      bit_index  <= 2'd3;
      last_trial <= 1'b0;
      above      <= 1'b0;
      trim       <= 4'b1000;
      cmp_en     <= 1'b0;
      cal_done   <= 1'b0;
      cal_low    <= 1'b0;
      cal_high   <= 1'b0;
    end else begin
      case (state)
        IDLE: ;

        SETTLE: begin
          if (count == COUNT_BITS'(WAIT_CYCLES - 1)) begin
            state  <= TRIAL;
            count  <= '0;
            above  <= 1'b0;
            cmp_en <= 1'b1;
          end else begin
            count <= count + 1'b1;
          end
        end

        TRIAL: begin
          above <= trial_above;
          if (count == COUNT_BITS'(WINDOW_CYCLES - 1)) cmp_en <= 1'b0;

          if (count != COUNT_BITS'(TRIAL_CYCLES - 1)) begin
            count <= count + 1'b1;
          end else if (last_trial) begin
            state    <= IDLE;
            cal_done <= 1'b1;
            cal_high <= trial_above;
          end else if (bit_index != 2'd0) begin
            state     <= SETTLE;
            count     <= '0;
            bit_index <= bit_index - 1'b1;
            trim      <= kept_code | (4'b0001 << (bit_index - 1'b1));
          end else if (kept_code == 4'd0) begin
            state      <= SETTLE;
            count      <= '0;
            last_trial <= 1'b1;
            trim       <= 4'd0;
          end else begin
            state    <= IDLE;
            cal_done <= 1'b1;
            cal_low  <= kept_code == 4'd15;
            trim     <= kept_code;
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
