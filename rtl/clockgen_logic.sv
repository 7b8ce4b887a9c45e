`timescale 1ns / 1ps

module clockgen_logic (
    input  logic       CLK100,
    input  logic       RST_N,
    input  logic       FB100,
    input  logic [1:0] FBQ,
    input  logic [4:0] ADDR,
    input  logic [7:0] WDATA,
    input  logic       WE,
    output logic [7:0] RDATA,
    output logic [3:0] PTRIM,
    output logic       VCO_EN,
    output logic [3:0] BAND,
    output logic [3:0] ICP,
    output logic       PRESET,
    output logic       S,
    output logic       LOCK
);

  logic        reset_n, fb_reset_n;
  logic [11:0] count, last_count;
  logic        enable, swallow, manual, restart, retune, lol_set, cal_fail;
  logic [3:0]  manual_band, state;
  logic [3:0]  manual_ptrim;

  reset_sync clock_reset (.clock(CLK100), .reset_n(RST_N), .synced_n(reset_n));
  reset_sync feedback_reset (.clock(FB100), .reset_n(RST_N), .synced_n(fb_reset_n));

  fb_count counter (
      .clock(CLK100), .reset_n(reset_n), .fb_clock(FB100), .fb_reset_n(fb_reset_n),
      .quarter_bits(FBQ), .count(count)
  );

  sequencer control (
      .clock(CLK100), .reset_n(reset_n), .count(count), .enable(enable), .swallow(swallow),
      .manual(manual), .manual_band(manual_band), .manual_ptrim(manual_ptrim),
      .restart(restart), .retune(retune), .band(BAND), .ptrim(PTRIM), .vco_en(VCO_EN),
      .preset(PRESET), .s_out(S), .lock(LOCK), .lol_set(lol_set), .cal_fail(cal_fail),
      .state(state), .last_count(last_count)
  );

  registers bus (
      .clock(CLK100), .reset_n(reset_n), .address(ADDR), .write_data(WDATA),
      .write_enable(WE), .read_data(RDATA), .band(BAND), .ptrim(PTRIM), .lock(LOCK),
      .lol_set(lol_set), .cal_fail(cal_fail), .state(state), .last_count(last_count),
      .enable(enable), .swallow(swallow), .manual(manual), .manual_band(manual_band),
      .manual_ptrim(manual_ptrim), .restart(restart), .retune(retune), .icp(ICP)
  );

endmodule
