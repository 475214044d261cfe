// Sequencer with one input and one output vector, for ngspice's d_cosim.
`timescale 1ns / 1ps

module pescal_seq_cosim (
  input  wire [17:0] pins_in,   // ref div rst_n tap1 .. tap15
  output wire [5:0]  pins_out   // dll_rst div_rst pll_rst fast vco_en locked
);

  // d_cosim puts the first node of a list on the highest bit
  wire [15:1] taps;

  for (genvar i = 1; i <= 15; i++) begin : tap_order
    assign taps[i] = pins_in[15 - i];
  end

  pescal_seq sequencer (
    .ref_clk (pins_in[17]),
    .div_clk (pins_in[16]),
    .rst_n   (pins_in[15]),
    .taps    (taps),
    .dll_rst (pins_out[5]),
    .div_rst (pins_out[4]),
    .pll_rst (pins_out[3]),
    .fast    (pins_out[2]),
    .vco_en  (pins_out[1]),
    .locked  (pins_out[0])
  );

endmodule
