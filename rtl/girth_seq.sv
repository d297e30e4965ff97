// Start-up, lock, loss-of-lock and standby sequencer.
`timescale 1ns / 1ps
module girth_seq (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       standby_req,
  input  logic       band_override,
  input  logic       inj_override_en,
  input  logic       inj_override,
  input  logic       restart,        // new ratio or band override
  input  logic       phase_ok,
  input  logic       stopped,
  input  logic       rate_ok,
  input  logic       search_done,
  input  logic       search_fail,
  output logic       search_start,
  output logic       search_abort,
  output logic [3:0] state,
  output logic       lock,
  output logic       cal_fail,
  output logic       in_standby,
  output logic       loss,           // one cycle, sets LOSS_OF_LOCK
  output logic       inj,
  output logic       en,
  output logic       pd,
  output logic       div_rstn,
  output logic       track,
  output logic       preset,
  output logic       fast
);

  import girth_pkg::*;

  state_t     state_q, state_d;
  logic [9:0] timer_q, timer_d;
  logic [5:0] run_q, run_d;          // consecutive phase_ok cycles
  logic [2:0] miss_q, miss_d;        // consecutive missed cycles while locked
  logic [1:0] reacquire_q, reacquire_d;
  logic       rerun_q, rerun_d;       // band search already rerun
  logic       warm_q, warm_d;         // standby entered from lock
  logic       cal_fail_d;
  logic       keep_timer;
  logic       active;

  // PHASE AND MISS COUNTS
  logic counting;
  always_comb begin
    counting = (state_q == ST_ACQUIRE) || (state_q == ST_CONFIRM)
            || ((state_q == ST_WAKE) && (timer_q >= 10'(WAKE_DIVIDER_CYCLE)));
    if (counting && phase_ok)
      run_d = (run_q == 6'h3f) ? run_q : run_q + 6'd1;
    else
      run_d = '0;

    if ((state_q == ST_LOCKED) && !phase_ok)
      miss_d = (miss_q == 3'h7) ? miss_q : miss_q + 3'd1;
    else
      miss_d = '0;
  end

  // NEXT STATE
  always_comb begin
    state_d     = state_q;
    reacquire_d = reacquire_q;
    rerun_d     = rerun_q;
    warm_d      = warm_q;
    cal_fail_d  = cal_fail;
    keep_timer  = 1'b0;
    loss        = 1'b0;

    case (state_q)
      ST_RESET:
        state_d = ST_SETTLE;

      ST_SETTLE:
        if (timer_q == 10'(BIAS_SETTLE_CYCLES - 1)) begin
          cal_fail_d = 1'b0;
          if (band_override)
            state_d = ST_PRESET;
          else
            state_d = ST_SEARCH;
        end

      ST_SEARCH:
        if (search_done) begin
          if (search_fail) begin
            cal_fail_d = 1'b1;
            state_d    = ST_CAL_FAIL;
          end else begin
            state_d = ST_ACQUIRE;
          end
        end

      ST_PRESET:
        if (timer_q == 10'(PRESET_CYCLES - 1))
          state_d = ST_ACQUIRE;

      ST_ACQUIRE, ST_CONFIRM: begin
        if ((state_q == ST_ACQUIRE) && (run_d >= 6'(PHASE_GATE_CYCLES)))
          state_d = ST_CONFIRM;
        else if ((state_q == ST_CONFIRM) && (run_d >= 6'(LOCK_CYCLES)) && rate_ok)
          state_d = ST_LOCKED;
        else if ((state_q == ST_ACQUIRE) ? (timer_q == 10'(ACQUIRE_TIMEOUT - 1))
                                         : (timer_q == 10'(LOCK_WAIT_CYCLES - 1))) begin
          // Failed attempt, retried a bounded number of times
          loss = 1'b1;
          if (reacquire_q == 2'(REACQUIRE_LIMIT)) begin
            reacquire_d = '0;
            if (rerun_q) begin
              cal_fail_d = 1'b1;
              state_d    = ST_CAL_FAIL;
            end else begin
              rerun_d    = 1'b1;
              state_d    = ST_SETTLE;
            end
          end else begin
            reacquire_d = reacquire_q + 2'd1;
            state_d     = ST_PRESET;
          end
        end

        if (state_d == ST_LOCKED) begin
          reacquire_d = '0;
          rerun_d     = 1'b0;
        end
      end

      ST_LOCKED:
        if ((miss_d >= 3'(LOSS_CYCLES)) || stopped) begin
          loss        = 1'b1;
          reacquire_d = 2'd1;
          state_d     = ST_PRESET;
        end

      ST_SLEEP:
        if (timer_q == 10'd1)
          state_d = ST_STANDBY;

      ST_STANDBY:
        if (!standby_req && warm_q)
          state_d = ST_WAKE;
        else if (!standby_req)
          state_d = ST_SETTLE;

      ST_WAKE:
        if (timer_q == 10'(WAKE_TRACK_CYCLE - 1)) begin
          state_d    = ST_CONFIRM;
          keep_timer = 1'b1;       // lock wait counts from standby exit
        end

      default:                     // ST_CAL_FAIL holds
        state_d = state_q;
    endcase

    // New ratio or band override
    active = (state_q != ST_RESET) && (state_q != ST_SETTLE)
          && (state_q != ST_SLEEP) && (state_q != ST_STANDBY);
    if (restart) begin
      warm_d      = 1'b0;
      reacquire_d = '0;
      rerun_d     = 1'b0;
      if (active) begin
        state_d    = ST_SETTLE;
        keep_timer = 1'b0;
      end
    end

    // Standby request, honoured in every state past reset
    if (standby_req && (state_q != ST_RESET) && (state_q != ST_SLEEP) && (state_q != ST_STANDBY)) begin
      state_d    = ST_SLEEP;
      keep_timer = 1'b0;
      if (state_q != ST_WAKE)
        warm_d = (state_q == ST_LOCKED) && !loss && !restart;
    end
  end

  always_comb begin
    if ((state_d != state_q) && !keep_timer)
      timer_d = '0;
    else
      timer_d = (timer_q == 10'h3ff) ? timer_q : timer_q + 10'd1;
  end

  // OUTPUT DECODE
  // Outputs are registered from the next state so that they change together with it.
  logic inj_seq_q, inj_seq_d;
  logic en_d, pd_d, div_rstn_d, track_d, preset_d, fast_d;

  always_comb begin
    pd_d       = 1'b0;
    en_d       = 1'b1;
    div_rstn_d = 1'b1;
    preset_d   = 1'b0;
    track_d    = 1'b0;
    fast_d     = 1'b0;
    inj_seq_d  = 1'b0;

    case (state_d)
      ST_RESET, ST_STANDBY: begin
        pd_d       = 1'b1;
        en_d       = 1'b0;
        div_rstn_d = 1'b0;
      end

      ST_SETTLE, ST_SEARCH, ST_PRESET, ST_CAL_FAIL:
        preset_d = 1'b1;

      ST_ACQUIRE: begin
        track_d = 1'b1;
        fast_d  = 1'b1;
      end

      ST_CONFIRM, ST_LOCKED: begin
        track_d   = 1'b1;
        inj_seq_d = 1'b1;
      end

      // Hold switch opens one cycle before the ring and injection stop.
      ST_SLEEP:
        if (timer_d == 10'd0) begin
          en_d       = en;
          div_rstn_d = div_rstn;
          inj_seq_d  = inj_seq_q;
        end else begin
          en_d       = 1'b0;
          div_rstn_d = 1'b0;
        end

      // Ring released on a reference edge together with injection.
      ST_WAKE: begin
        en_d       = (timer_d >= 10'(WAKE_RING_CYCLE));
        inj_seq_d  = (timer_d >= 10'(WAKE_RING_CYCLE));
        div_rstn_d = (timer_d >= 10'(WAKE_DIVIDER_CYCLE));
      end

      default: ;
    endcase

    // A restart holds the divider in reset for one cycle from the edge that takes the new
    // ratio, so the counter starts again from its reset state under the new select.
    if (restart)
      div_rstn_d = 1'b0;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state_q     <= ST_RESET;
      timer_q     <= '0;
      run_q       <= '0;
      miss_q      <= '0;
      reacquire_q <= '0;
      rerun_q     <= 1'b0;
      warm_q      <= 1'b0;
      cal_fail    <= 1'b0;
      inj_seq_q   <= 1'b0;
      inj         <= 1'b0;
      en          <= 1'b0;
      pd          <= 1'b1;
      div_rstn    <= 1'b0;
      track       <= 1'b0;
      preset      <= 1'b0;
      fast        <= 1'b0;
    end else begin
      state_q     <= state_d;
      timer_q     <= timer_d;
      run_q       <= ((state_d != state_q) && !keep_timer) ? 6'd0 : run_d;
      miss_q      <= miss_d;
      reacquire_q <= reacquire_d;
      rerun_q     <= rerun_d;
      warm_q      <= warm_d;
      cal_fail    <= cal_fail_d;
      inj_seq_q   <= inj_seq_d;
      inj         <= inj_override_en ? inj_override : inj_seq_d;
      en          <= en_d;
      pd          <= pd_d;
      div_rstn    <= div_rstn_d;
      track       <= track_d;
      preset      <= preset_d;
      fast        <= fast_d;
    end
  end

  // SEARCH HANDSHAKE AND STATUS
  assign search_start = (state_q != ST_SEARCH) && (state_d == ST_SEARCH);
  assign search_abort = (state_q == ST_SEARCH) && (state_d != ST_SEARCH);
  assign state        = state_q;
  assign lock         = (state_q == ST_LOCKED);
  assign in_standby   = (state_q == ST_SLEEP) || (state_q == ST_STANDBY);

endmodule
