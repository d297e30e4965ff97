// Register block: control, ratio, band override and status.
`timescale 1ns / 1ps
module girth_regs (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       reg_wr,
  input  logic [2:0] reg_addr,
  input  logic [7:0] reg_wdata,
  output logic [7:0] reg_rdata,
  input  logic       lock,
  input  logic       loss,
  input  logic       cal_fail,
  input  logic       in_standby,
  input  logic [4:0] band,
  input  logic [3:0] state,
  output logic       standby_req,
  output logic       band_override,
  output logic       inj_override_en,
  output logic       inj_override,
  output logic [2:0] ratio_code,
  output logic [4:0] band_ovr,
  output logic       restart
);

  import girth_pkg::*;

  logic [3:0] ctrl;
  logic       loss_of_lock;
  logic       write_refused;

  // WRITE CHECK
  logic       ratio_valid;
  logic       accept;
  logic [2:0] new_code;

  assign new_code    = reg_wdata[3:1];
  assign ratio_valid = (reg_wdata[7:5] == 3'd0) && reg_wdata[4] && !reg_wdata[0]
                    && (new_code <= RATIO_MAX_CODE);

  always_comb begin
    case (reg_addr)
      ADDR_CTRL:     accept = (reg_wdata >> 4) == 8'd0;
      ADDR_RATIO:    accept = ratio_valid;
      ADDR_BAND_OVR: accept = (reg_wdata >> 5) == 8'd0;
      ADDR_STATUS:   accept = (reg_wdata & ~STATUS_W1C_MASK) == 8'd0;
      default:       accept = 1'b0;
    endcase
  end

  logic write_ctrl, write_ratio, write_band_ovr, write_status;

  assign write_ctrl     = reg_wr && accept && (reg_addr == ADDR_CTRL);
  assign write_ratio    = reg_wr && accept && (reg_addr == ADDR_RATIO);
  assign write_band_ovr = reg_wr && accept && (reg_addr == ADDR_BAND_OVR);
  assign write_status   = reg_wr && accept && (reg_addr == ADDR_STATUS);

  assign restart = (write_ratio && (new_code != ratio_code))
                || (write_ctrl && (reg_wdata[CTRL_BAND_OVR_EN] != ctrl[CTRL_BAND_OVR_EN]))
                || (write_band_ovr && ctrl[CTRL_BAND_OVR_EN] && (reg_wdata[4:0] != band_ovr));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ctrl          <= '0;
      ratio_code    <= RATIO_RESET_CODE;
      band_ovr      <= '0;
      loss_of_lock  <= 1'b0;
      write_refused <= 1'b0;
    end else begin
      if (write_ctrl)
        ctrl <= reg_wdata[3:0];
      if (write_ratio)
        ratio_code <= reg_wdata[3:1];
      if (write_band_ovr)
        band_ovr <= reg_wdata[4:0];

      // Sticky bits, a new event wins over a clear in the same cycle
      loss_of_lock  <= loss
                    || (loss_of_lock && !(write_status && reg_wdata[STATUS_LOSS_OF_LOCK]));
      write_refused <= (reg_wr && !accept)
                    || (write_refused && !(write_status && reg_wdata[STATUS_WRITE_REFUSED]));
    end
  end

  assign standby_req     = ctrl[CTRL_STANDBY];
  assign band_override   = ctrl[CTRL_BAND_OVR_EN];
  assign inj_override_en = ctrl[CTRL_INJ_OVR_EN];
  assign inj_override    = ctrl[CTRL_INJ_OVR];

  // READ
  logic [7:0] status;

  always_comb begin
    status                       = 8'd0;
    status[STATUS_LOCK]          = lock;
    status[STATUS_LOSS_OF_LOCK]  = loss_of_lock;
    status[STATUS_CAL_FAIL]      = cal_fail;
    status[STATUS_WRITE_REFUSED] = write_refused;
    status[STATUS_IN_STANDBY]    = in_standby;
  end

  always_comb begin
    case (reg_addr)
      ADDR_CTRL:     reg_rdata = {4'd0, ctrl};
      ADDR_RATIO:    reg_rdata = {3'd0, 1'b1, ratio_code, 1'b0};
      ADDR_BAND_OVR: reg_rdata = {3'd0, band_ovr};
      ADDR_STATUS:   reg_rdata = status;
      ADDR_BAND:     reg_rdata = {3'd0, band};
      ADDR_STATE:    reg_rdata = {4'd0, state};
      default:       reg_rdata = 8'd0;
    endcase
  end

endmodule
