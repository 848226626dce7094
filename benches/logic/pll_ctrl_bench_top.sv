`timescale 1ns / 1ps

module pll_ctrl_bench_top #(
  parameter int unsigned Slots = 8
) (
  input  logic                clk_ref_i,
  input  logic                rst_ni,
  input  logic                slip_i,
  input  logic                standby_req_i,

  input  logic                reg_we_i,
  input  logic [2:0]          reg_addr_i,
  input  logic [7:0]          reg_wdata_i,
  output logic [7:0]          reg_rdata_o,

  // fb transitions of one half cycle, each in ps after the strobe toggles
  input  logic                fb_strobe_i,
  input  logic [3:0]          fb_count_i,
  input  logic [Slots*16-1:0] fb_delay_i,
  input  logic [Slots-1:0]    fb_level_i,

  output logic [2:0]          band_o,
  output logic [1:0]          range_o,
  output logic [5:0]          code_o,
  output logic [4:0]          n_o,
  output logic [1:0]          preset_o,
  output logic                pfd_rstb_o,
  output logic                cp_en_o,
  output logic                vco_en_o,
  output logic                buf_en_o,
  output logic                div_rstb_o,
  output logic                bias_en_o,

  output logic                lock_o,
  output logic                cal_error_o,
  output logic                band_error_o
);

  logic fb = 1'b0;

  // Each transition is a delayed nonblocking update, so those of one half can still be pending when the
  // next half's strobe comes.
  always @(fb_strobe_i) begin
    for (int slot = 0; slot < Slots; slot++) begin
      if (slot < fb_count_i) begin
        fb <= #(fb_delay_i[slot*16 +: 16] * 1ps) fb_level_i[slot];
      end
    end
  end

  pll_ctrl u_ctrl (
    .clk_ref_i     (clk_ref_i),
    .rst_ni        (rst_ni),
    .fb_i          (fb),
    .slip_i        (slip_i),
    .standby_req_i (standby_req_i),
    .reg_we_i      (reg_we_i),
    .reg_addr_i    (reg_addr_i),
    .reg_wdata_i   (reg_wdata_i),
    .reg_rdata_o   (reg_rdata_o),
    .band_o        (band_o),
    .range_o       (range_o),
    .code_o        (code_o),
    .n_o           (n_o),
    .preset_o      (preset_o),
    .pfd_rstb_o    (pfd_rstb_o),
    .cp_en_o       (cp_en_o),
    .vco_en_o      (vco_en_o),
    .buf_en_o      (buf_en_o),
    .div_rstb_o    (div_rstb_o),
    .bias_en_o     (bias_en_o),
    .lock_o        (lock_o),
    .cal_error_o   (cal_error_o),
    .band_error_o  (band_error_o)
  );

endmodule
