// Register map, sequencer states and timing constants of the girth-lock logic.
`timescale 1ns / 1ps
package girth_pkg;

  // REGISTER ADDRESSES
  localparam logic [2:0] ADDR_CTRL     = 3'd0;
  localparam logic [2:0] ADDR_RATIO    = 3'd1;
  localparam logic [2:0] ADDR_BAND_OVR = 3'd2;
  localparam logic [2:0] ADDR_STATUS   = 3'd3;
  localparam logic [2:0] ADDR_BAND     = 3'd4;
  localparam logic [2:0] ADDR_STATE    = 3'd5;

  // CTRL BITS
  localparam int CTRL_STANDBY     = 0;
  localparam int CTRL_BAND_OVR_EN = 1;
  localparam int CTRL_INJ_OVR_EN  = 2;
  localparam int CTRL_INJ_OVR     = 3;

  // STATUS BITS
  localparam int STATUS_LOCK          = 0;
  localparam int STATUS_LOSS_OF_LOCK  = 1;
  localparam int STATUS_CAL_FAIL      = 2;
  localparam int STATUS_WRITE_REFUSED = 3;
  localparam int STATUS_IN_STANDBY    = 4;
  localparam logic [7:0] STATUS_W1C_MASK = 8'b0000_1010;

  // RATIO CODES
  localparam logic [2:0] RATIO_RESET_CODE = 3'd4;  // N = 24
  localparam logic [2:0] RATIO_MAX_CODE   = 3'd4;

  // SEQUENCER STATES
  typedef enum logic [3:0] {
    ST_RESET    = 4'd0,   // held in reset, bias powered down
    ST_SETTLE   = 4'd1,   // bias settle, VCTRL and C1 preset
    ST_SEARCH   = 4'd2,   // band search
    ST_PRESET   = 4'd3,   // VCTRL and C1 preset before a reacquisition
    ST_ACQUIRE  = 4'd4,   // injection off, FAST pump, phase gate
    ST_CONFIRM  = 4'd5,   // injection on, lock count
    ST_LOCKED   = 4'd6,
    ST_CAL_FAIL = 4'd7,
    ST_SLEEP    = 4'd8,   // standby entry
    ST_STANDBY  = 4'd9,
    ST_WAKE     = 4'd10   // standby exit, ring released in phase
  } state_t;

  // SEQUENCER TIMING, REFERENCE CYCLES
  localparam int BIAS_SETTLE_CYCLES  = 25;
  localparam int PRESET_CYCLES       = 300;
  // 48 rather than 8: FAST acquisition is overdamped, so after 8 cycles inside T/4 the edge
  // still sat near T/4 and the ring 0.28% off frequency (model, typical set)
  localparam int PHASE_GATE_CYCLES   = 48;
  localparam int ACQUIRE_TIMEOUT     = 1024;
  localparam int LOCK_CYCLES         = 32;
  localparam int LOCK_WAIT_CYCLES    = 48;
  localparam int LOSS_CYCLES         = 4;
  localparam int REACQUIRE_LIMIT     = 2;

  // STANDBY EXIT, CYCLES AFTER PD FALLS
  localparam int WAKE_RING_CYCLE     = 3;   // EN and INJ rise
  localparam int WAKE_DIVIDER_CYCLE  = 4;   // div_rstn rises
  localparam int WAKE_TRACK_CYCLE    = 11;  // TRACK closes

  // DIVCLK MONITOR
  localparam int STOP_CYCLES         = 4;
  localparam int RATE_WINDOW         = 8;
  localparam int RATE_SLACK          = 1;

  // BAND SEARCH
  localparam int SEARCH_SETTLE_CYCLES = 4;
  localparam int FINAL_WINDOW         = 64;
  localparam int NEIGHBOUR_STEP       = 5;
  localparam int WALK_LIMIT           = 3;   // further bands counted when both lie on one side

  function automatic logic [6:0] search_window(input logic [2:0] step);
    case (step)
      3'd0, 3'd1: search_window = 7'd16;
      3'd2:       search_window = 7'd32;
      default:    search_window = 7'd64;
    endcase
  endfunction

endpackage
