`timescale 1ps/1ps
// Reset test: no output or register bit of snalp_ctrl may be unknown after reset
module reset_tb;

  localparam int unsigned RESET_CYCLES = 8;
  localparam int unsigned CHECK_CYCLES = 8000;

  logic       ref_clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       fb = 1'b0;
  logic       above = 1'b0;
  logic       reg_wr = 1'b0;
  logic [2:0] reg_addr = 3'd0;
  logic [7:0] reg_wdata = 8'd0;

  logic [7:0] rdata_slow;
  logic [7:0] rdata_fast;
  logic [17:0] outputs_slow;
  logic [17:0] outputs_fast;

  snalp_ctrl dut (
    .ref_clk  (ref_clk),
    .rst_n    (rst_n),
    .fb       (fb),
    .above    (above),
    .reg_wr   (reg_wr),
    .reg_addr (reg_addr),
    .reg_wdata(reg_wdata),
    .reg_rdata(rdata_slow),
    .band     (outputs_slow[2:0]),
    .icp      (outputs_slow[5:3]),
    .p        (outputs_slow[7:6]),
    .s        (outputs_slow[9:8]),
    .amp_en   (outputs_slow[10]),
    .pump_en  (outputs_slow[11]),
    .cal_en   (outputs_slow[12]),
    .tap      (outputs_slow[16:13]),
    .out_sel  (outputs_slow[17])
  );

  // Short timings, so that a whole calibration and the retargets after it fall inside the check.
  snalp_ctrl #(
    .BIAS_WAIT_CYCLES(10),
    .SETTLE_CYCLES   (4),
    .COUNT_LOG2      (6),
    .TRACK_TAP_CYCLES(3),
    .RELOCK_BOOST    (2),
    .RELOCK_BOOST_CYCLES(20)
  ) dut_fast (
    .ref_clk  (ref_clk),
    .rst_n    (rst_n),
    .fb       (fb),
    .above    (above),
    .reg_wr   (reg_wr),
    .reg_addr (reg_addr),
    .reg_wdata(reg_wdata),
    .reg_rdata(rdata_fast),
    .band     (outputs_fast[2:0]),
    .icp      (outputs_fast[5:3]),
    .p        (outputs_fast[7:6]),
    .s        (outputs_fast[9:8]),
    .amp_en   (outputs_fast[10]),
    .pump_en  (outputs_fast[11]),
    .cal_en   (outputs_fast[12]),
    .tap      (outputs_fast[16:13]),
    .out_sel  (outputs_fast[17])
  );

  // The clock starts only once reset is asserted, so that no flop picks up a value by accident
  // (Icarus takes the else branch of an unknown if) before its reset.
  bit clock_on = 1'b0;

  always #2000 ref_clk = clock_on ? ~ref_clk : 1'b0;

  // stimulus modes: 0 toggling, 1 held low, 2 held high
  int mode = 0;

  // While toggling, fb follows a rough oscillator on the fast instance's band and tap, so that its
  // calibration finds bands, and runs a little off the reference once the pump is on.
  real fb_ghz;

  always begin
    if (mode == 0) begin
      if (outputs_fast[11] === 1'b1) begin
        #2003 fb = ~fb;
      end else begin
        fb_ghz = 3.0 + 0.45 * outputs_fast[2:0] - 0.12 * (real'(outputs_fast[16:13]) - 6.0);
        if (!(fb_ghz > 1.0)) fb_ghz = 1.0;
        #(8000.0 / fb_ghz) fb = ~fb;
      end
    end else begin
      fb = (mode == 2);
      #1000;
    end
  end

  always @(negedge ref_clk) begin
    if (mode == 0) above <= $urandom_range(1, 0) == 1;
    else           above <= (mode == 2);
  end

  // Icarus 13 can report a concatenation of nets as unknown when it is not, so every bit is tested alone.
  function automatic bit bit_unknown(logic value);
    return value !== 1'b0 && value !== 1'b1;
  endfunction

  bit [17:0]      bad_outputs_slow;
  bit [17:0]      bad_outputs_fast;
  bit [47:0]      bad_reads_slow;
  bit [47:0]      bad_reads_fast;
  bit             checking = 1'b0;

  // outputs and every register, read in the second half of each cycle
  always @(negedge ref_clk) begin
    if (checking) begin
      logic [2:0] addr_saved;
      for (int i = 0; i < 18; i++) begin
        if (bit_unknown(outputs_slow[i])) bad_outputs_slow[i] = 1'b1;
        if (bit_unknown(outputs_fast[i])) bad_outputs_fast[i] = 1'b1;
      end
      addr_saved = reg_addr;
      for (int a = 0; a < 6; a++) begin
        reg_addr = 3'(a);
        #1;
        for (int i = 0; i < 8; i++) begin
          if (bit_unknown(rdata_slow[i])) bad_reads_slow[8 * a + i] = 1'b1;
          if (bit_unknown(rdata_fast[i])) bad_reads_fast[8 * a + i] = 1'b1;
        end
      end
      reg_addr = addr_saved;
    end
  end

  task automatic write_reg(input logic [2:0] addr, input logic [7:0] data);
    @(posedge ref_clk);
    #500;
    reg_wr    = 1'b1;
    reg_addr  = addr;
    reg_wdata = data;
    @(posedge ref_clk);
    #500;
    reg_wr    = 1'b0;
    reg_wdata = 8'hA5;
  endtask

  task automatic reset_and_run(input int stimulus);
    mode = stimulus;
    if (clock_on) @(posedge ref_clk);
    #700;
    rst_n = 1'b0;
    clock_on = 1'b1;
    #300;
    checking = 1'b1;
    repeat (RESET_CYCLES) @(posedge ref_clk);
    #900;
    rst_n = 1'b1;

    // writes that reach the held N, the retarget, recalibration and the sticky-bit clear
    repeat (200) @(posedge ref_clk);
    write_reg(3'd0, 8'd18);
    repeat (5300) @(posedge ref_clk);
    write_reg(3'd0, 8'd22);
    write_reg(3'd1, 8'h03);
    repeat (300) @(posedge ref_clk);
    write_reg(3'd0, 8'd30);
    write_reg(3'd4, 8'h03);
    repeat (CHECK_CYCLES - 5808) @(posedge ref_clk);
  endtask

  initial begin
    int unknown_outputs;
    reset_and_run(0);
    reset_and_run(1);
    reset_and_run(2);
    checking = 1'b0;

    unknown_outputs = 0;
    for (int i = 0; i < 18; i++) unknown_outputs += int'(bad_outputs_slow[i]) + int'(bad_outputs_fast[i]);
    for (int i = 0; i < 48; i++) unknown_outputs += int'(bad_reads_slow[i]) + int'(bad_reads_fast[i]);

    $display("unknown_outputs = %0d", unknown_outputs);
    if (unknown_outputs > 0) $fatal(1);
    $finish;
  end

endmodule
