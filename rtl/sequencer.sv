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
  input  logic       search_done,
  input  logic       lock,
  input  logic       acquiring,
  input  logic       band_step,
  input  logic       step_one_finished,
  input  logic       step_two_finished,
  input  logic       returned,
  input  logic       cal_fail,
  output logic       idle,
  output logic       searching,
  output logic       search_start,
  output logic       acquire_start,
  output logic       reacquire,       // DBT held at zero
  output logic       cal_kept,        // OTW and DBT kept, step one resumes at one code
  output logic       lock_run,
  output logic       lock_preset,
  output logic       step_one,
  output logic       step_two,
  output logic       returning,
  output logic       cal_done,
  output logic       fallback,
  output logic       cnt_rstb
);

  localparam logic [11:0] TRACK_LIMIT = 12'd4095;
  localparam logic [6:0]  BIAS_WAIT   = 7'd100;   // DAC within 1 % 0.9 us after a supply step, worst corner

  typedef enum logic [3:0] {
    IDLE,
    SEARCH,
    ACQUIRE,
    TRACK,
    STEP_ONE,
    STEP_TWO,
    DONE,
    RETURN,
    FALLBACK
  } state_t;

  state_t      state;
  state_t      state_next;
  logic [11:0] track_count;
  logic        running;
  logic [6:0]  bias_count;
  logic        bias_ready;

  // Idle is kept as its inverse, so a flip-flop that starts at zero before
  // the first reset edge (as in the cosimulation) shows the start codes.
  assign idle = !running;


  // NEXT STATE
  logic calibrate;
  logic in_lock;
  logic track_timeout;

  assign calibrate     = cal_enable && !cal_fail;
  assign in_lock       = (state == STEP_ONE) || (state == STEP_TWO) || (state == DONE) ||
                         (state == RETURN) || (state == FALLBACK);
  assign track_timeout = (state == TRACK) && (track_count == TRACK_LIMIT);

  always_comb begin
    state_next = state;

    if (!enable || restart) begin
      state_next = IDLE;
    end else if (state == IDLE) begin
      if (!preset_en) begin
        if (cnt_rstb && bias_ready)
          state_next = SEARCH;
      end else if (!cal_enable) begin
        state_next = FALLBACK;
      end else if (cal_state_preset == 2'd0) begin
        state_next = STEP_ONE;
      end else if (cal_state_preset == 2'd1) begin
        state_next = STEP_TWO;
      end else begin
        state_next = DONE;
      end
    end else if (ndiv_change || track_timeout) begin
      state_next = SEARCH;
    end else if (state == SEARCH) begin
      if (search_done)
        state_next = ACQUIRE;
    end else if (band_step || (in_lock && !lock)) begin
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

  assign acquire_start = (state_next == ACQUIRE) && (state != ACQUIRE || band_step);

  // BIAS WAIT
  // The band search counts the ring, so the first search after reset waits until the DAC's
  // filtered bias has settled. A restart later finds the bias settled and does not wait.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      bias_count <= '0;
      bias_ready <= 1'b0;
    end else if (!bias_ready) begin
      bias_count <= bias_count + 7'd1;
      bias_ready <= (bias_count == BIAS_WAIT - 7'd1);
    end
  end
  assign lock_preset   = (state == IDLE) && (state_next != IDLE) && preset_en;

  // KEPT CALIBRATION
  // A band step or a loss of lock after calibration was done keeps OTW and
  // DBT, and DBT stays applied through the re-acquisition. A restart, a band
  // search (NDIV change or track time-out) and the return to the preset
  // clear it, so the next calibration searches from the start.
  logic keep_next;

  assign keep_next = (state_next == DONE) ||
                     (cal_kept && (state_next != IDLE) && (state_next != SEARCH) &&
                      (state_next != RETURN) && (state_next != FALLBACK));

  // STATE
  // The state flags are decoded from the next state and registered, since
  // most of them fan out widely. The counter leaves reset on the first clock
  // after the reset release.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= IDLE;
      running      <= 1'b0;
      searching    <= 1'b0;
      search_start <= 1'b0;
      reacquire    <= 1'b0;
      cal_kept     <= 1'b0;
      lock_run     <= 1'b0;
      step_one     <= 1'b0;
      step_two     <= 1'b0;
      returning    <= 1'b0;
      cal_done     <= 1'b0;
      fallback     <= 1'b0;
      cnt_rstb     <= 1'b0;
      track_count  <= '0;
    end else begin
      state     <= state_next;
      running   <= (state_next != IDLE);
      searching <= (state_next == SEARCH);

      // The search also restarts from its own idle state on entry, so this
      // registered pulse only matters for an NDIV change during a search.
      search_start <= (state_next == SEARCH) && (state != SEARCH || ndiv_change);

      reacquire <= (state_next == SEARCH) || (!keep_next && ((state_next == ACQUIRE) || (state_next == TRACK)));
      cal_kept  <= keep_next;
      lock_run  <= (state_next != IDLE) && (state_next != SEARCH) && (state_next != ACQUIRE);
      step_one  <= (state_next == STEP_ONE);
      step_two  <= (state_next == STEP_TWO);
      returning <= (state_next == RETURN);
      cal_done  <= (state_next == DONE);
      cnt_rstb  <= 1'b1;

      if (state_next == FALLBACK)
        fallback <= 1'b1;
      else if (state_next == IDLE || state_next == STEP_ONE)
        fallback <= 1'b0;

      if (state != TRACK)
        track_count <= '0;
      else
        track_count <= track_count + 12'd1;
    end
  end

endmodule
