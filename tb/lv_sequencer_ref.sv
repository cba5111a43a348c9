// ----------------------------------------------------------------------
// lv_sequencer_ref.sv  behavioural reference model of the sequencer
// ----------------------------------------------------------------------
`timescale 1ns / 1ps

package lv_sequencer_ref;

  localparam int  WAKE_FLOOR   = 24;
  localparam int  RELEASE_SPAN = 4;
  localparam real PI           = 3.14159265358979323846;
  localparam real FULL_SCALE   = 15.0;
  localparam real STEP_DEGREES = 22.5;

  typedef enum logic [1:0] {
    MODE_OFF,
    MODE_WAKE,
    MODE_RELEASE,
    MODE_ON
  } mode_t;

  // The counter runs down from the length of the mode, so the model
  // shares neither the encoding nor the compare of the design.
  typedef struct packed {
    mode_t      mode;
    logic [6:0] left;
    logic       sync_first;
    logic       sync_second;
    logic       i_sign;
    logic [3:0] i_magnitude;
    logic       q_sign;
    logic [3:0] q_magnitude;
  } model_t;

  // {q_m, q_s, i_m, i_s, ready, bias_en}, the order of the wrapper
  typedef logic [11:0] outputs_t;

  localparam model_t RESET_STATE = '0;

  // ---- phase decode ---------------------------------------------------
  function automatic int nearest(real value);
    if (value >= 0.0)
      return int'($floor(value + 0.5));
    else
      return -int'($floor(-value + 0.5));
  endfunction

  function automatic logic [4:0] sign_magnitude(int level);
    if (level < 0)
      return {1'b1, 4'(-level)};
    else
      return {1'b0, 4'(level)};
  endfunction

  function automatic logic [9:0] decode(logic [3:0] phase);
    real angle;
    angle = STEP_DEGREES * phase * PI / 180.0;
    return {sign_magnitude(nearest(FULL_SCALE * $cos(angle))),
            sign_magnitude(nearest(FULL_SCALE * $sin(angle)))};
  endfunction

  // ---- one rising clock edge ------------------------------------------
  function automatic model_t step(model_t now, logic en_sample,
                                  int wait_value, logic [3:0] phase);
    model_t next;

    next             = now;
    next.sync_first  = en_sample;
    next.sync_second = now.sync_first;

    case (now.mode)
      MODE_OFF:
        if (now.sync_second) begin
          next.mode = MODE_WAKE;
          next.left = 7'((wait_value > WAKE_FLOOR) ? wait_value : WAKE_FLOOR);
        end

      MODE_WAKE:
        if (!now.sync_second)
          next.mode = MODE_OFF;
        else begin
          next.left = now.left - 7'd1;
          if (next.left == 0) begin
            next.mode = MODE_RELEASE;
            next.left = 7'(RELEASE_SPAN);
          end
        end

      MODE_RELEASE:
        if (!now.sync_second)
          next.mode = MODE_OFF;
        else begin
          next.left = now.left - 7'd1;
          if (next.left == 0)
            next.mode = MODE_ON;
        end

      MODE_ON:
        if (!now.sync_second)
          next.mode = MODE_OFF;
    endcase

    if (next.mode == MODE_OFF || next.mode == MODE_ON)
      next.left = '0;

    if (next.mode == MODE_RELEASE || next.mode == MODE_ON)
      {next.i_sign, next.i_magnitude, next.q_sign, next.q_magnitude} = decode(phase);
    else
      {next.i_sign, next.i_magnitude, next.q_sign, next.q_magnitude} = '0;

    return next;
  endfunction

  function automatic outputs_t outputs(model_t state);
    return {state.q_magnitude, state.q_sign, state.i_magnitude, state.i_sign,
            state.mode == MODE_ON, state.mode != MODE_OFF};
  endfunction

endpackage
