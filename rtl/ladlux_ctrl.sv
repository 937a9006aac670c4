// Ladlux control logic
`timescale 1ns / 1ps

module ladlux_ctrl (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        range_sel,
  input  logic [4:0]  trim,
  output logic [31:0] tap,
  output logic        range_sens,
  output logic        range_fast,
  output logic        preset,
  output logic        ota_fast
);

  localparam logic [4:0] RESET_CODE = 5'd14;

  logic [2:0] start_chain;
  logic       core_rst_n;
  logic       range_meta, range_sync;
  logic [4:0] trim_meta, trim_sync, trim_prev;
  logic       trim_steady;
  logic [4:0] code;
  logic       tap_break;
  logic [2:0] overlap;

  // Release reset synchronously and hold the preset for four edges
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      start_chain <= '0;
      preset      <= 1'b1;
    end else begin
      start_chain <= {start_chain[1:0], 1'b1};
      preset      <= ~start_chain[2];
    end
  end

  assign core_rst_n = start_chain[1];

  // Synchronise the range and trim inputs
  always_ff @(posedge clk or negedge core_rst_n) begin
    if (!core_rst_n) begin
      range_meta  <= 1'b0;
      range_sync  <= 1'b0;
      trim_meta   <= RESET_CODE;
      trim_sync   <= RESET_CODE;
      trim_prev   <= RESET_CODE;
      trim_steady <= 1'b1;
    end else begin
      range_meta  <= range_sel;
      range_sync  <= range_meta;
      trim_meta   <= trim;
      trim_sync   <= trim_meta;
      trim_prev   <= trim_sync;
      trim_steady <= (trim_sync == trim_prev);
    end
  end

  // Step the tap make-before-break
  // The bits of a trim word may settle in different cycles, so a word is
  // taken only when the synchronised value has not changed for two cycles.
  always_ff @(posedge clk or negedge core_rst_n) begin
    if (!core_rst_n) begin
      code      <= RESET_CODE;
      tap       <= 32'd1 << RESET_CODE;
      tap_break <= 1'b0;
    end else if (tap_break) begin
      tap       <= 32'd1 << code;
      tap_break <= 1'b0;
    end else if (trim_steady && trim_sync == trim_prev && trim_sync != code) begin
      code      <= trim_sync;
      tap       <= tap | (32'd1 << trim_sync);
      tap_break <= 1'b1;
    end
  end

  // Change range with a four-cycle overlap
  always_ff @(posedge clk or negedge core_rst_n) begin
    if (!core_rst_n) begin
      ota_fast   <= 1'b0;
      range_sens <= 1'b1;
      range_fast <= 1'b0;
      overlap    <= '0;
    end else if (overlap != 3'd0) begin
      overlap <= overlap - 3'd1;
      if (overlap == 3'd1) begin
        range_sens <= ~ota_fast;
        range_fast <= ota_fast;
      end
    end else if (range_sync != ota_fast) begin
      ota_fast   <= range_sync;
      range_sens <= 1'b1;
      range_fast <= 1'b1;
      overlap    <= 3'd4;
    end
  end

endmodule
