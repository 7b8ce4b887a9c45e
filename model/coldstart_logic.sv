`timescale 1ns / 1ps

module coldstart_logic (
    input  logic CLK100,
    input  logic RST_N,
    input  logic FB100,
    input  logic FBQ1,
    input  logic FBQ0,
    input  logic SWALLOW,
    output logic PTRIM3,
    output logic PTRIM2,
    output logic PTRIM1,
    output logic PTRIM0,
    output logic VCO_EN,
    output logic BAND3,
    output logic BAND2,
    output logic BAND1,
    output logic BAND0,
    output logic ICP3,
    output logic ICP2,
    output logic ICP1,
    output logic ICP0,
    output logic PRESET,
    output logic S,
    output logic LOCK,
    output logic LOL,
    output logic STATE3,
    output logic STATE2,
    output logic STATE1,
    output logic STATE0
);

  // d_cosim maps the vectors of a port bit by bit in an order that is not documented, so every port is a scalar
  logic [3:0] ptrim, band, icp;
  logic [2:0] step;
  logic       write;

  clockgen_logic core (
      .CLK100(CLK100), .RST_N(RST_N), .FB100(FB100), .FBQ({FBQ1, FBQ0}), .ADDR(5'h00),
      .WDATA({6'd0, SWALLOW, 1'b1}), .WE(write), .RDATA(), .PTRIM(ptrim), .VCO_EN(VCO_EN),
      .BAND(band), .ICP(icp), .PRESET(PRESET), .S(S), .LOCK(LOCK)
  );

  // one write of CTRL (EN and S) during the bias settle, once the reset release has passed the synchroniser
  always_ff @(posedge CLK100 or negedge RST_N)
    if (!RST_N) step <= 3'd0;
    else if (step != 3'd7) step <= step + 3'd1;

  assign write = (step == 3'd4);

  assign {PTRIM3, PTRIM2, PTRIM1, PTRIM0} = ptrim;
  assign {BAND3, BAND2, BAND1, BAND0} = band;
  assign {ICP3, ICP2, ICP1, ICP0} = icp;
  assign LOL = core.bus.lol;
  assign {STATE3, STATE2, STATE1, STATE0} = core.control.state;

endmodule
