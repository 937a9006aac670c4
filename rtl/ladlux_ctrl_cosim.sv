// Ladlux control wrapper for d_cosim
`timescale 1ns / 1ps

// The ports are ascending, so element i of each SPICE vector is bit i here.
// The outputs are split in two because the ivlng shim passes at most 32 bits
// per port. d_cosim joins them into one output vector of 36 lines.
// Lines whose reset level is 1 (tap 14, range_sens, preset) leave inverted and
// are inverted back in the bench. d_cosim reads every output as 0 at the
// operating point, so the analog circuit then sees the reset state.
module ladlux_ctrl_cosim (
  input  logic [0:7]  pins_in,
  output logic [0:31] tap_out,
  output logic [0:3]  ctl_out
);

  logic [31:0] tap;
  logic        range_sens, range_fast, preset, ota_fast;

  ladlux_ctrl core (
    .clk        (pins_in[0]),
    .rst_n      (pins_in[1]),
    .range_sel  (pins_in[2]),
    .trim       ({pins_in[7], pins_in[6], pins_in[5], pins_in[4], pins_in[3]}),
    .tap        (tap),
    .range_sens (range_sens),
    .range_fast (range_fast),
    .preset     (preset),
    .ota_fast   (ota_fast)
  );

  // Map tap[i] to SPICE line i
  for (genvar i = 0; i < 32; i++) begin : map
    if (i == 14) begin : inverted
      assign tap_out[i] = ~tap[i];
    end else begin : direct
      assign tap_out[i] = tap[i];
    end
  end

  assign ctl_out = {~range_sens, range_fast, ~preset, ota_fast};

endmodule
