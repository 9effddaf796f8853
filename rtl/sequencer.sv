// Start-up and calibration sequencer of the loop.
module sequencer (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       restart,
  input  logic       cal_enable,
  input  logic       preset_en,
  input  logic [1:0] cal_state_preset,
  input  logic       ndiv_change,
  input  logic       lock,
  input  logic       acquiring,
  input  logic       band_step,
  input  logic       step_one_finished,
  input  logic       step_two_finished,
  input  logic       returned,
  input  logic       cal_fail,
  output logic       idle,
  output logic       acquire_start,
  output logic       lock_run,
  output logic       lock_preset,
  output logic       step_one,
  output logic       step_two,
  output logic       returning,
  output logic       cal_done,
  output logic       fallback,
  output logic       cnt_rstb
);

  typedef enum logic [2:0] {
    IDLE,
    ACQUIRE,
    TRACK,
    STEP_ONE,
    STEP_TWO,
    DONE,
    RETURN,
    FALLBACK
  } state_t;

  state_t     state;
  state_t     state_next;
  logic [1:0] release_count;

  assign idle      = (state == IDLE);
  assign lock_run  = (state != IDLE) && (state != ACQUIRE);
  assign step_one  = (state == STEP_ONE);
  assign step_two  = (state == STEP_TWO);
  assign returning = (state == RETURN);
  assign cal_done  = (state == DONE);

  // NEXT STATE
  logic calibrate;
  logic in_lock;

  assign calibrate = cal_enable && !cal_fail;
  assign in_lock   = (state == STEP_ONE) || (state == STEP_TWO) || (state == DONE) ||
                     (state == RETURN) || (state == FALLBACK);

  always_comb begin
    state_next = state;

    if (!enable || restart) begin
      state_next = IDLE;
    end else if (state == IDLE) begin
      if (!preset_en)
        state_next = ACQUIRE;
      else if (!cal_enable)
        state_next = FALLBACK;
      else if (cal_state_preset == 2'd0)
        state_next = STEP_ONE;
      else if (cal_state_preset == 2'd1)
        state_next = STEP_TWO;
      else
        state_next = DONE;
    end else if (ndiv_change || band_step || (in_lock && !lock)) begin
      state_next = ACQUIRE;
    end else begin
      case (state)
        ACQUIRE:  if (!acquiring)         state_next = TRACK;
        TRACK:    if (lock && calibrate)  state_next = STEP_ONE;
                  else if (lock)          state_next = RETURN;
        STEP_ONE: if (!calibrate)         state_next = RETURN;
                  else if (step_one_finished) state_next = STEP_TWO;
        STEP_TWO: if (!calibrate)         state_next = RETURN;
                  else if (step_two_finished) state_next = DONE;
        DONE:     if (!calibrate)         state_next = RETURN;
        RETURN:   if (returned)           state_next = FALLBACK;
        FALLBACK: if (calibrate)          state_next = STEP_ONE;
        default:  state_next = IDLE;
      endcase
    end
  end

  assign acquire_start = (state_next == ACQUIRE) && (state != ACQUIRE || band_step || ndiv_change);
  assign lock_preset   = (state == IDLE) && (state_next != IDLE) && preset_en;

  // STATE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state         <= IDLE;
      fallback      <= 1'b0;
      release_count <= '0;
      cnt_rstb      <= 1'b0;
    end else begin
      state <= state_next;

      if (state_next == FALLBACK)
        fallback <= 1'b1;
      else if (state_next == IDLE || state_next == STEP_ONE)
        fallback <= 1'b0;

      if (release_count != 2'd2)
        release_count <= release_count + 2'd1;
      cnt_rstb <= (release_count == 2'd2);
    end
  end

endmodule
