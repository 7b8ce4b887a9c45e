`timescale 1ns / 1ps

module fb_count (
    input  logic        clock,
    input  logic        reset_n,
    input  logic        fb_clock,
    input  logic        fb_reset_n,
    input  logic [1:0]  quarter_bits,
    output logic [11:0] count
);

  function automatic logic [9:0] gray_to_binary(input logic [9:0] code);
    logic [9:0] value;
    value = code;
    for (int shift = 1; shift < 10; shift = shift * 2) value = value ^ (value >> shift);
    return value;
  endfunction

  function automatic logic [9:0] binary_to_gray(input logic [9:0] value);
    return value ^ (value >> 1);
  endfunction

  // feedback domain
  logic [9:0] gray, gray_next;
  logic       parity;

  always_comb gray_next = binary_to_gray(gray_to_binary(gray) + 10'd1);

  always_ff @(posedge fb_clock or negedge fb_reset_n)
    if (!fb_reset_n) gray <= '0;
    else gray <= gray_next;

  // The count's lowest bit (the parity of its Gray code) is copied on the falling
  // edge, two FBCK cycles away from the Gray update, so the copy is settled
  // whenever the Gray count may be caught moving.
  always_ff @(negedge fb_clock or negedge fb_reset_n)
    if (!fb_reset_n) parity <= 1'b0;
    else parity <= ^gray;

  // The first stage samples another clock domain: every path into it is
  // asynchronous, and the Gray and Johnson codes change one bit at a time.
  logic [9:0] gray_capture, gray_sample;
  logic [1:0] quarter_capture, quarter_sample;
  logic       parity_capture, parity_sample;

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      {gray_capture, parity_capture, quarter_capture} <= '0;
      {gray_sample, parity_sample, quarter_sample}    <= '0;
    end else begin
      {gray_capture, parity_capture, quarter_capture} <= {gray, parity, quarter_bits};
      {gray_sample, parity_sample, quarter_sample}    <= {gray_capture, parity_capture, quarter_capture};
    end

  // decode
  logic [9:0] whole, whole_before;
  logic [1:0] quarter;

  assign whole        = gray_to_binary(gray_sample);
  assign whole_before = whole - {9'd0, whole[0] ^ parity_sample};

  always_comb
    case (quarter_sample)
      2'b00:   quarter = 2'd0;
      2'b01:   quarter = 2'd1;
      2'b11:   quarter = 2'd2;
      default: quarter = 2'd3;
    endcase

  always_comb
    case (quarter)
      2'd0:    count = {whole, 2'd0};
      2'd3:    count = {whole, 2'd0} - 12'd1;
      default: count = {whole_before, quarter};
    endcase

endmodule
