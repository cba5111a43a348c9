// ----------------------------------------------------------------------
// lv_clock_gate.sv  latch-based clock gate
// ----------------------------------------------------------------------
`timescale 1ns / 1ps

module lv_clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated_clock
);

`ifdef SYNTHESIS

  sky130_fd_sc_hd__dlclkp_1 kit_gate (
    .CLK  (clk),
    .GATE (enable),
    .GCLK (gated_clock)
  );

`else

  // ---- simulation model of the kit cell ----
  logic enable_latched;

  always_latch
    if (!clk)
      enable_latched = enable;

  assign gated_clock = clk & enable_latched;

`endif

endmodule
