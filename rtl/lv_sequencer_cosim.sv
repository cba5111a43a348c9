// ----------------------------------------------------------------------
// lv_sequencer_cosim.sv  d_cosim wrapper with one vector each way
// ----------------------------------------------------------------------
`timescale 1ns / 1ps

// ---- vector bit order ------------------------------------------------
// A d_cosim node list starts at the most significant bit, so the nodes
// of an instance are written in the order of this table.
//
//   vector        bits    signal
//   digital_in    12:7    wait_cycles[5:0]
//                 6:3     phase[3:0]
//                 2       en
//                 1       rst_n
//                 0       clk
//   digital_out   11:8    q_m[3:0]
//                 7       q_s
//                 6:3     i_m[3:0]
//                 2       i_s
//                 1       ready
//                 0       bias_en

module lv_sequencer_cosim (
  input  logic [12:0] digital_in,
  output logic [11:0] digital_out
);

  lv_sequencer sequencer (
    .clk         (digital_in[0]),
    .rst_n       (digital_in[1]),
    .en          (digital_in[2]),
    .phase       (digital_in[6:3]),
    .wait_cycles (digital_in[12:7]),
    .bias_en     (digital_out[0]),
    .ready       (digital_out[1]),
    .i_s         (digital_out[2]),
    .i_m         (digital_out[6:3]),
    .q_s         (digital_out[7]),
    .q_m         (digital_out[11:8])
  );

endmodule
