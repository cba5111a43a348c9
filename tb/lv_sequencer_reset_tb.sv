// ----------------------------------------------------------------------
// lv_sequencer_reset_tb.sv  unknown outputs after reset
// ----------------------------------------------------------------------
`timescale 1ns / 1ps

module lv_sequencer_reset_tb;

  localparam realtime PERIOD    = 20.0;
  localparam int      SCENARIOS = 6;
  localparam int      REPORTS   = 20;

  // ---- input words per scenario --------------------------------------
  // {en, wait_cycles, phase} while RST_N is low and after its release.
  // X and Z are held only where the state table makes an input a don't
  // care: in reset for every input, and in OFF for WAIT and PHASE.
  function automatic logic [10:0] reset_word(int scenario);
    case (scenario)
      0:       return 11'b0_000000_0000;
      1:       return 11'b1_111111_1111;
      2, 4:    return 11'bx_xxxxxx_xxxx;
      default: return 11'bz_zzzzzz_zzzz;
    endcase
  endfunction

  function automatic logic [10:0] run_word(int scenario);
    case (scenario)
      0:       return 11'b0_000000_0000;
      1:       return 11'b1_111111_1111;
      2:       return 11'b0_xxxxxx_xxxx;
      3:       return 11'b0_zzzzzz_zzzz;
      4:       return 11'b1_011000_0101;
      default: return 11'b1_000000_1001;
    endcase
  endfunction

  logic        clk   = 1'b0;
  logic        rst_n = 1'bx;
  logic [10:0] drive   [SCENARIOS];
  logic [11:0] outputs [SCENARIOS];

  always #(PERIOD / 2) clk = ~clk;

  // ---- one sequencer per scenario ------------------------------------
  for (genvar scenario = 0; scenario < SCENARIOS; scenario++) begin : run
    logic       bias_en;
    logic       ready;
    logic       i_s;
    logic [3:0] i_m;
    logic       q_s;
    logic [3:0] q_m;

    lv_sequencer dut (
      .clk         (clk),
      .rst_n       (rst_n),
      .en          (drive[scenario][10]),
      .wait_cycles (drive[scenario][9:4]),
      .phase       (drive[scenario][3:0]),
      .bias_en     (bias_en),
      .ready       (ready),
      .i_s         (i_s),
      .i_m         (i_m),
      .q_s         (q_s),
      .q_m         (q_m)
    );

    assign outputs[scenario] = {q_m, q_s, i_m, i_s, ready, bias_en};
  end

  // ---- count unknown output bits -------------------------------------
  bit checking = 0;
  int samples  = 0;
  int unknowns = 0;
  int reported = 0;
  int epoch    = 0;
  bit reached_on [2][SCENARIOS];

  // Sampled 5 ns after each clock edge, clear of the flip-flops' delay in
  // the gate netlist.
  always @(clk) begin
    #5.0;
    if (checking)
      for (int scenario = 0; scenario < SCENARIOS; scenario++) begin
        samples++;
        for (int bit_index = 0; bit_index < 12; bit_index++)
          if (outputs[scenario][bit_index] !== 1'b0 &&
              outputs[scenario][bit_index] !== 1'b1) begin
            unknowns++;
            if (reported < REPORTS) begin
              reported++;
              $display("%t  scenario %0d  RST_N %b  outputs %b",
                       $realtime, scenario, rst_n, outputs[scenario]);
            end
          end
        if (outputs[scenario][1] === 1'b1)
          reached_on[epoch][scenario] = 1;
      end
  end

  task automatic apply(bit in_reset);
    for (int scenario = 0; scenario < SCENARIOS; scenario++)
      drive[scenario] = in_reset ? reset_word(scenario) : run_word(scenario);
  endtask

  // ---- sequence ------------------------------------------------------
  initial begin
    $timeformat(-9, 2, " ns", 0);
    apply(1);

    // power-up reset with the clock running
    #5.0;
    rst_n = 1'b0;
    #1.0;
    checking = 1;
    repeat (5) @(posedge clk);
    @(negedge clk);
    apply(0);
    #3.0;
    rst_n = 1'b1;
    repeat (100) @(posedge clk);

    // reset again from ON, with the reset inputs back
    #7.0;
    epoch = 1;
    rst_n = 1'b0;
    apply(1);
    repeat (4) @(posedge clk);
    #13.0;
    apply(0);
    rst_n = 1'b1;
    repeat (100) @(posedge clk);

    if (samples == 0) begin
      unknowns++;
      $display("error: no output sampled");
    end
    // every scenario with EN high must wake after both resets
    for (int scenario = 0; scenario < SCENARIOS; scenario++) begin
      logic [10:0] word;
      word = run_word(scenario);
      if (word[10] === 1'b1 && !(reached_on[0][scenario] && reached_on[1][scenario])) begin
        unknowns++;
        $display("error: scenario %0d did not reach ON after each reset", scenario);
      end
    end

    $display("reset samples: %0d", samples);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
