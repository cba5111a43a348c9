// ----------------------------------------------------------------------
// lv_sequencer.sv  wake-up sequencer and phase decoder
// ----------------------------------------------------------------------
`timescale 1ns / 1ps

module lv_sequencer (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en,
  input  logic [5:0] wait_cycles,
  input  logic [3:0] phase,
  output logic       bias_en,
  output logic       ready,
  output logic       i_s,
  output logic [3:0] i_m,
  output logic       q_s,
  output logic [3:0] q_m
);

  // Thermometer code: bit 0 is BIAS_EN, bit 1 releases the codes and
  // bit 2 is READY, so both outputs are state flip-flops.
  typedef enum logic [2:0] {
    OFF     = 3'b000,
    WAKE    = 3'b001,
    RELEASE = 3'b011,
    ON      = 3'b111
  } state_t;

  localparam logic [5:0] WAKE_FLOOR    = 6'd24;
  localparam logic [5:0] RELEASE_COUNT = 6'd4;

  state_t      state;
  state_t      state_next;
  logic [5:0]  count;
  logic [5:0]  count_next;
  logic [5:0]  count_plus;
  logic [5:0]  wake_cycles;
  logic [1:0]  en_sync;
  logic        en_synced;
  logic        gated_clock;
  logic signed [4:0] level_i;
  logic signed [4:0] level_q;
  logic        released_next;
  logic [9:0]  codes_next;

  // ======================================================================
  // EN synchroniser and clock gate
  // ======================================================================

  // These two flip-flops are the only ones clocked in OFF.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      en_sync <= '0;
    else
      en_sync <= {en_sync[0], en};

  assign en_synced = en_sync[1];

  // The gate opens one cycle after the synchronised EN rises and closes
  // after the edge that enters OFF, because BIAS_EN is set in every other
  // state.
  lv_clock_gate clock_gate (
    .clk         (clk),
    .enable      (en_synced | bias_en),
    .gated_clock (gated_clock)
  );

  // ======================================================================
  // State machine
  // ======================================================================

  assign wake_cycles = (wait_cycles < WAKE_FLOOR) ? WAKE_FLOOR : wait_cycles;

  assign count_plus  = count + 6'd1;

  always_comb begin
    state_next = state;
    count_next = '0;

    case (state)
      OFF:
        if (en_synced)
          state_next = WAKE;

      WAKE:
        if (!en_synced)
          state_next = OFF;
        else if (count_plus == wake_cycles)
          state_next = RELEASE;
        else
          count_next = count_plus;

      RELEASE:
        if (!en_synced)
          state_next = OFF;
        else if (count_plus == RELEASE_COUNT)
          state_next = ON;
        else
          count_next = count_plus;

      ON:
        if (!en_synced)
          state_next = OFF;

      default:
        state_next = OFF;
    endcase
  end

  // ======================================================================
  // Phase decoder
  // ======================================================================

  // AI = round(15 cos), AQ = round(15 sin) at 22.5 degrees a step
  always_comb
    case (phase)
      4'd0:    begin level_i =  5'sd15; level_q =  5'sd0;  end
      4'd1:    begin level_i =  5'sd14; level_q =  5'sd6;  end
      4'd2:    begin level_i =  5'sd11; level_q =  5'sd11; end
      4'd3:    begin level_i =  5'sd6;  level_q =  5'sd14; end
      4'd4:    begin level_i =  5'sd0;  level_q =  5'sd15; end
      4'd5:    begin level_i = -5'sd6;  level_q =  5'sd14; end
      4'd6:    begin level_i = -5'sd11; level_q =  5'sd11; end
      4'd7:    begin level_i = -5'sd14; level_q =  5'sd6;  end
      4'd8:    begin level_i = -5'sd15; level_q =  5'sd0;  end
      4'd9:    begin level_i = -5'sd14; level_q = -5'sd6;  end
      4'd10:   begin level_i = -5'sd11; level_q = -5'sd11; end
      4'd11:   begin level_i = -5'sd6;  level_q = -5'sd14; end
      4'd12:   begin level_i =  5'sd0;  level_q = -5'sd15; end
      4'd13:   begin level_i =  5'sd6;  level_q = -5'sd14; end
      4'd14:   begin level_i =  5'sd11; level_q = -5'sd11; end
      4'd15:   begin level_i =  5'sd14; level_q = -5'sd6;  end
    endcase

  // Sign and magnitude, muted until RELEASE
  assign released_next = state_next[1];

  always_comb
    if (released_next)
      codes_next = {level_i < 0, 4'(level_i < 0 ? -level_i : level_i),
                    level_q < 0, 4'(level_q < 0 ? -level_q : level_q)};
    else
      codes_next = '0;

  // ======================================================================
  // Gated registers
  // ======================================================================

  always_ff @(posedge gated_clock or negedge rst_n)
    if (!rst_n) begin
      state                  <= OFF;
      count                  <= '0;
      {i_s, i_m, q_s, q_m}   <= '0;
    end else begin
      state                  <= state_next;
      count                  <= count_next;
      {i_s, i_m, q_s, q_m}   <= codes_next;
    end

  assign bias_en = state[0];
  assign ready   = state[2];

endmodule
