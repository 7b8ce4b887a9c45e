`timescale 1ns / 1ps

module registers (
    input  logic        clock,
    input  logic        reset_n,
    input  logic [4:0]  address,
    input  logic [7:0]  write_data,
    input  logic        write_enable,
    output logic [7:0]  read_data,
    input  logic [3:0]  band,
    input  logic [3:0]  ptrim,
    input  logic        lock,
    input  logic        lol_set,
    input  logic        cal_fail,
    input  logic [3:0]  state,
    input  logic [11:0] last_count,
    output logic        enable,
    output logic        swallow,
    output logic        manual,
    output logic [3:0]  manual_band,
    output logic [3:0]  manual_ptrim,
    output logic        restart,
    output logic        retune,
    output logic [3:0]  icp
);

  localparam logic [4:0] CTRL = 5'h00, BAND = 5'h01, PTRIM = 5'h02, STATUS = 5'h03,
                         COUNT_LOW = 5'h04, COUNT_HIGH = 5'h05;

  // Pump trim defaults, one code a band, by the pump trim rule (presets.pump_code) from tt runs of
  // the schematics: the model bench's vco decks at the five window points of every band, the pump's
  // code deck and lf's gain of 8918 ohm at 8 MHz. Their figures are kept in tests/cases/trim_tt.json.
  function automatic logic [3:0] icp_default(input int index);
    case (index)
      0 : return 4'd12;
      1 : return 4'd11;
      2 : return 4'd10;
      3 : return 4'd10;
      4 : return 4'd9;
      5 : return 4'd9;
      6 : return 4'd8;
      7 : return 4'd8;
      8 : return 4'd7;
      9 : return 4'd7;
      10: return 4'd7;
      11: return 4'd6;
      12: return 4'd6;
      13: return 4'd6;
      14: return 4'd6;
      15: return 4'd6;
      default: return 4'd8;
    endcase
  endfunction

  logic [3:0] icp_table[16];
  logic       lol;
  logic [3:0] count_high;

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      enable       <= 1'b1;
      swallow      <= 1'b0;
      manual       <= 1'b0;
      manual_band  <= 4'd8;
      manual_ptrim <= 4'd7;
      restart      <= 1'b0;
      retune       <= 1'b0;
      lol          <= 1'b0;
      for (int i = 0; i < 16; i++) icp_table[i] <= icp_default(i);
    end else begin
      restart <= 1'b0;
      retune  <= 1'b0;

      if (write_enable && address == CTRL) begin
        enable  <= write_data[0];
        swallow <= write_data[1];
        restart <= write_data[2];
        manual  <= write_data[3];
        retune  <= (write_data[1] != swallow) || (write_data[3] != manual);
      end
      if (write_enable && address == BAND) manual_band <= write_data[3:0];
      if (write_enable && address == PTRIM) manual_ptrim <= write_data[3:0];
      if (write_enable && address[4]) icp_table[address[3:0]] <= write_data[3:0];

      // a new loss wins over a clear in the same cycle
      if (lol_set) lol <= 1'b1;
      else if (write_enable && address == STATUS && write_data[1]) lol <= 1'b0;
    end

  // Reading COUNT_LOW keeps the upper bits for the following read of COUNT_HIGH.
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      read_data  <= '0;
      count_high <= '0;
      icp        <= icp_default(8);
    end else begin
      icp <= icp_table[band];
      if (address == COUNT_LOW) count_high <= last_count[11:8];

      if (address[4]) read_data <= {4'd0, icp_table[address[3:0]]};
      else
        case (address)
          CTRL:       read_data <= {4'd0, manual, 1'b0, swallow, enable};
          BAND:       read_data <= {4'd0, band};
          PTRIM:      read_data <= {4'd0, ptrim};
          STATUS:     read_data <= {state, 1'b0, cal_fail, lol, lock};
          COUNT_LOW:  read_data <= last_count[7:0];
          COUNT_HIGH: read_data <= {4'd0, count_high};
          default:    read_data <= '0;
        endcase
    end

endmodule
