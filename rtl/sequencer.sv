`timescale 1ns / 1ps

module sequencer (
    input  logic        clock,
    input  logic        reset_n,
    input  logic [11:0] count,
    input  logic        enable,
    input  logic        swallow,
    input  logic        manual,
    input  logic [3:0]  manual_band,
    input  logic [3:0]  manual_ptrim,
    input  logic        restart,
    input  logic        retune,
    output logic [3:0]  band,
    output logic [3:0]  ptrim,
    output logic        vco_en,
    output logic        preset,
    output logic        s_out,
    output logic        lock,
    output logic        lol_set,
    output logic        cal_fail,
    output logic [3:0]  state,
    output logic [11:0] last_count
);

  localparam logic [3:0] IDLE = 4'd0, BIAS = 4'd1, PTRIM_SEARCH = 4'd2, BAND_SEARCH = 4'd3,
                         TRIM = 4'd4, SETTLE = 4'd5, DETECT = 4'd6, LOCKED = 4'd7, FAIL = 4'd8;

  // times in CLK100 cycles, each one less than the interval
  localparam logic [9:0] BIAS_TIME = 10'd199, COUNT_SETTLE = 10'd49, WINDOW = 10'd255,
                         TRIM_TIME = 10'd9, SETTLE_TIME = 10'd299, DETECT_TIME = 10'd511;

  // A locked loop counts 1024 FBCK cycles in a window. The free ring is aimed at
  // 30.5 times the reference (12.2 GHz), halfway between the two ratios, so one
  // code serves both. It counts 1024 x 30.5 / 30 = 1041.
  localparam logic [11:0] BAND_TARGET = 12'd1024, RING_TARGET = 12'd1041, RING_TOLERANCE = 12'd104;

  logic [9:0]  timer;
  logic        counting, neighbour;
  logic [3:0]  code, step, tested_code;
  logic [11:0] window_start, tested_count, reference;
  logic [2:0]  retries;
  logic        lost_once;

  // window arithmetic
  logic        is_band, low, now_nearer, fails;
  logic [3:0]  next_code, chosen;
  logic [11:0] window, target, error_now, error_tested, error_best, spread, difference;

  function automatic logic [11:0] distance(input logic [11:0] a, input logic [11:0] b);
    logic [12:0] change;
    change = {1'b0, a} - {1'b0, b};
    return change[12] ? -change[11:0] : change[11:0];
  endfunction

  always_comb begin
    is_band      = (state == BAND_SEARCH);
    target       = is_band ? BAND_TARGET : RING_TARGET;
    window       = count - window_start;
    low          = window < target;
    error_now    = distance(window, target);
    error_tested = distance(tested_count, target);
    now_nearer   = error_now < error_tested;
    chosen       = now_nearer ? code : tested_code;
    error_best   = now_nearer ? error_now : error_tested;
    spread       = distance(window, tested_count);
    fails        = is_band ? (error_best > spread) : (error_best > RING_TOLERANCE);
    difference   = count - reference;

    if (step != 4'd0) next_code = low ? code + step : code - step;
    else if (low && code != 4'd15) next_code = code + 4'd1;
    else next_code = code - 4'd1;
  end

  // The ring code is searched upside down (code 0 of PTRIM is the fastest ring),
  // so that a higher search code always counts more, as for the band.
  task automatic apply(input logic [3:0] value);
    if (is_band) band <= value;
    else ptrim <= ~value;
  endtask

  task automatic begin_search;
    code      <= 4'd8;
    step      <= 4'd4;
    neighbour <= 1'b0;
    counting  <= 1'b0;
    timer     <= COUNT_SETTLE;
  endtask

  task automatic begin_calibration;
    lock   <= 1'b0;
    preset <= 1'b1;
    if (manual) begin
      band   <= manual_band;
      ptrim  <= manual_ptrim;
      vco_en <= 1'b1;
      state  <= TRIM;
      timer  <= TRIM_TIME;
    end else begin
      vco_en <= 1'b0;
      ptrim  <= 4'd7;
      state  <= PTRIM_SEARCH;
      begin_search();
    end
  endtask

  task automatic lose_lock;
    lol_set   <= 1'b1;
    lost_once <= 1'b1;
    if (lost_once) begin
      lock     <= 1'b0;
      cal_fail <= 1'b1;
      state    <= FAIL;
    end else begin
      begin_calibration();
    end
  endtask

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      state        <= BIAS;
      timer        <= BIAS_TIME;
      counting     <= 1'b0;
      neighbour    <= 1'b0;
      code         <= 4'd0;
      step         <= 4'd0;
      tested_code  <= 4'd0;
      tested_count <= '0;
      window_start <= '0;
      reference    <= '0;
      retries      <= '0;
      lost_once    <= 1'b0;
      last_count   <= '0;
      band         <= 4'd8;
      ptrim        <= 4'd7;
      vco_en       <= 1'b0;
      preset       <= 1'b1;
      s_out        <= 1'b0;
      lock         <= 1'b0;
      lol_set      <= 1'b0;
      cal_fail     <= 1'b0;
    end else begin
      lol_set   <= 1'b0;
      if (state != FAIL) s_out <= swallow && state != PTRIM_SEARCH;
      reference <= reference + 12'd4;

      if (!enable) begin
        state  <= IDLE;
        vco_en <= 1'b0;
        preset <= 1'b1;
        lock   <= 1'b0;

      end else if ((restart || (retune && state != FAIL)) && state != BIAS && state != IDLE) begin
        cal_fail  <= 1'b0;
        lost_once <= 1'b0;
        begin_calibration();

      end else
        case (state)
          IDLE: begin
            cal_fail  <= 1'b0;
            lost_once <= 1'b0;
            begin_calibration();
          end

          BIAS:
            if (timer == 0) begin_calibration();
            else timer <= timer - 10'd1;

          PTRIM_SEARCH, BAND_SEARCH:
            if (timer != 0) timer <= timer - 10'd1;
            else if (!counting) begin
              counting     <= 1'b1;
              window_start <= count;
              timer        <= WINDOW;
            end else begin
              last_count <= window;
              counting   <= 1'b0;
              timer      <= COUNT_SETTLE;
              if (!neighbour) begin
                if (step == 4'd0) begin
                  neighbour    <= 1'b1;
                  tested_code  <= code;
                  tested_count <= window;
                end
                step <= step >> 1;
                code <= next_code;
                apply(next_code);
              end else begin
                apply(chosen);
                if (fails) begin
                  cal_fail <= 1'b1;
                  state    <= FAIL;
                end else if (is_band) begin
                  state <= TRIM;
                  timer <= TRIM_TIME;
                end else begin
                  vco_en <= 1'b1;
                  state  <= BAND_SEARCH;
                  begin_search();
                  band <= 4'd8;
                end
              end
            end

          TRIM:
            if (timer != 0) timer <= timer - 10'd1;
            else begin
              preset <= 1'b0;
              state  <= SETTLE;
              timer  <= SETTLE_TIME;
            end

          SETTLE:
            if (timer != 0) timer <= timer - 10'd1;
            else begin
              state     <= DETECT;
              timer     <= DETECT_TIME;
              retries   <= '0;
              reference <= count + 12'd4;
            end

          // lock over two windows
          DETECT:
            if ($signed(difference) > 12'sd1 || $signed(difference) < -12'sd1) begin
              if (retries == 3'd7) lose_lock();
              else begin
                retries   <= retries + 3'd1;
                timer     <= DETECT_TIME;
                reference <= count + 12'd4;
              end
            end else if (timer != 0) timer <= timer - 10'd1;
            else begin
              lock         <= 1'b1;
              state        <= LOCKED;
              timer        <= WINDOW;
              window_start <= count;
            end

          LOCKED:
            if ($signed(difference) > 12'sd2 || $signed(difference) < -12'sd2) lose_lock();
            else if (timer != 0) timer <= timer - 10'd1;
            else begin
              last_count   <= window;
              window_start <= count;
              timer        <= WINDOW;
            end

          default: ;
        endcase
    end

endmodule
