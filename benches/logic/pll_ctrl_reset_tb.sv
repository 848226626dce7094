`timescale 1ns / 1ps

module pll_ctrl_reset_tb;

  localparam int Outputs = 15;

  logic       clk_ref = 1'b0;
  logic       rst_n = 1'b1;
  logic       fb = 1'b0;
  logic       slip = 1'b0;
  logic       standby_req = 1'b0;
  logic       reg_we = 1'b0;
  logic [2:0] reg_addr = 3'd0;
  logic [7:0] reg_wdata = 8'd0;
  logic       fb_run = 1'b0;

  logic [7:0] reg_rdata;
  logic [2:0] band;
  logic [1:0] range;
  logic [5:0] code;
  logic [4:0] n;
  logic [1:0] preset;
  logic       pfd_rstb, cp_en, vco_en, buf_en, div_rstb, bias_en, lock, cal_error, band_error;

  logic [Outputs-1:0] unknown = '0;
  logic               checking = 1'b0;
  int                 samples = 0;

  pll_ctrl dut (
    .clk_ref_i     (clk_ref),
    .rst_ni        (rst_n),
    .fb_i          (fb),
    .slip_i        (slip),
    .standby_req_i (standby_req),
    .reg_we_i      (reg_we),
    .reg_addr_i    (reg_addr),
    .reg_wdata_i   (reg_wdata),
    .reg_rdata_o   (reg_rdata),
    .band_o        (band),
    .range_o       (range),
    .code_o        (code),
    .n_o           (n),
    .preset_o      (preset),
    .pfd_rstb_o    (pfd_rstb),
    .cp_en_o       (cp_en),
    .vco_en_o      (vco_en),
    .buf_en_o      (buf_en),
    .div_rstb_o    (div_rstb),
    .bias_en_o     (bias_en),
    .lock_o        (lock),
    .cal_error_o   (cal_error),
    .band_error_o  (band_error)
  );

  always #10 clk_ref = ~clk_ref;

  // fb near 47 MHz, unrelated to the reference
  always #10.63 if (fb_run) fb = ~fb;

  function automatic string output_name(input int index);
    case (index)
      14:      return "reg_rdata_o";
      13:      return "band_o";
      12:      return "range_o";
      11:      return "code_o";
      10:      return "n_o";
      9:       return "preset_o";
      8:       return "pfd_rstb_o";
      7:       return "cp_en_o";
      6:       return "vco_en_o";
      5:       return "buf_en_o";
      4:       return "div_rstb_o";
      3:       return "bias_en_o";
      2:       return "lock_o";
      1:       return "cal_error_o";
      default: return "band_error_o";
    endcase
  endfunction

  task automatic sample_outputs();
    logic [Outputs-1:0] now;
    now = {$isunknown(reg_rdata), $isunknown(band), $isunknown(range), $isunknown(code), $isunknown(n),
           $isunknown(preset), $isunknown(pfd_rstb), $isunknown(cp_en), $isunknown(vco_en),
           $isunknown(buf_en), $isunknown(div_rstb), $isunknown(bias_en), $isunknown(lock),
           $isunknown(cal_error), $isunknown(band_error)};
    unknown |= now;
    samples++;
  endtask

  always @(clk_ref) if (checking) #1 sample_outputs();

  // drift bursts, for the log
  int bursts = 0;

  always @(posedge vco_en) if (!buf_en) bursts++;

  task automatic write(input logic [2:0] address, input logic [7:0] value);
    @(negedge clk_ref);
    reg_we    = 1'b1;
    reg_addr  = address;
    reg_wdata = value;
    @(negedge clk_ref);
    reg_we = 1'b0;
  endtask

  int unsigned seed = 32'd7;

  initial begin
    // reset with every input known and the clocks running
    #5 rst_n = 1'b0;
    #0.1 checking = 1'b1;
    sample_outputs();
    fb_run = 1'b1;
    repeat (5) @(posedge clk_ref);
    @(negedge clk_ref) rst_n = 1'b1;

    // activity
    repeat (20) @(posedge clk_ref);
    write(3'd0, 8'd16);
    write(3'd0, 8'd9);
    write(3'd1, 8'd3);
    for (int address = 0; address < 8; address++) begin
      @(negedge clk_ref) reg_addr = address[2:0];
    end
    repeat (3000) @(posedge clk_ref);
    standby_req = 1'b1;
    repeat (50) @(posedge clk_ref);
    write(3'd3, 8'd40);
    standby_req = 1'b0;
    repeat (500) @(posedge clk_ref);
    write(3'd4, 8'd1);
    repeat (50) @(posedge clk_ref);
    write(3'd4, 8'd0);
    for (int cycle = 0; cycle < 12000; cycle++) begin
      @(posedge clk_ref);
      seed = seed * 32'd1103515245 + 32'd12345;
      #3 slip = seed[16];
      if (seed[27:20] == 8'd0) standby_req = ~standby_req;
    end
    standby_req = 1'b0;
    slip = 1'b0;

    // a calibration to its end, then a tracked standby long enough for drift bursts
    repeat (16000) @(posedge clk_ref);
    write(3'd4, 8'd3);
    repeat (2 * 8192 + 200) @(posedge clk_ref);
    standby_req = 1'b1;
    write(3'd4, 8'd2);
    repeat (100) @(posedge clk_ref);
    standby_req = 1'b0;

    // asynchronous reset in mid-cycle
    #7 rst_n = 1'b0;
    #0.5 sample_outputs();
    #40 rst_n = 1'b1;
    repeat (200) @(posedge clk_ref);

    checking = 1'b0;
    for (int i = 0; i < Outputs; i++) begin
      if (unknown[i]) $display("unknown after reset: %s", output_name(i));
    end
    $display("samples = %0d", samples);
    $display("drift_bursts = %0d", bursts);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
