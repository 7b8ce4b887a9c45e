`timescale 1ns / 1ps

module reset_tb;

  logic clk100 = 0, rst_n, fb100 = 0, we = 0;
  logic [1:0] fbq = 2'b00;
  logic [4:0] addr = 0;
  logic [7:0] wdata = 0, rdata;
  logic [3:0] ptrim, band, icp;
  logic vco_en, preset, s_out, lock;

  clockgen_logic dut (
      .CLK100(clk100), .RST_N(rst_n), .FB100(fb100), .FBQ(fbq), .ADDR(addr), .WDATA(wdata),
      .WE(we), .RDATA(rdata), .PTRIM(ptrim), .VCO_EN(vco_en), .BAND(band), .ICP(icp),
      .PRESET(preset), .S(s_out), .LOCK(lock)
  );

  always #5 clk100 = ~clk100;

  // an output is counted once, however often it is unknown
  bit [7:0] unknown = 0;

  task automatic inspect(input string when);
    logic [7:0] now;
    now = {$isunknown(rdata), $isunknown(ptrim), $isunknown(vco_en), $isunknown(band),
           $isunknown(icp), $isunknown(preset), $isunknown(s_out), $isunknown(lock)};
    if (now != 0) $display("unknown outputs %b %s at %0.1f ns", now, when, $realtime);
    unknown |= now;
  endtask

  initial begin
    // asserted from unknown before the first clock edge, with FB100 still
    #0.5 rst_n = 0;
    #0.5 inspect("before any clock edge");
    repeat (5) @(negedge clk100);
    inspect("in reset");

    // released, every register read, feedback clock still
    #2 rst_n = 1;
    for (int cycle = 0; cycle < 300; cycle++) begin
      @(negedge clk100);
      addr = cycle[4:0];
      inspect("after release");
    end

    // feedback clock running
    fork
      repeat (400) begin
        #1.25 fbq = {fbq[0], ~fbq[1]};
        fb100 = fbq[1];
      end
      for (int cycle = 0; cycle < 100; cycle++) begin
        @(negedge clk100);
        addr = cycle[4:0];
        inspect("with the feedback clock");
      end
    join

    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
