// Reset test of pll_ctrl with the reference running and the feedback clock idle.
`timescale 1ns / 1ps
module pll_ctrl_reset;

  logic       clk_ref = 1'b0;
  logic       rst_n = 1'b0;
  logic       clk_fb = 1'b0;
  logic       pfd_wide = 1'b0;
  logic       pfd_outside = 1'b0;
  logic [1:0] reg_addr = 2'd0;
  logic [7:0] reg_wdata = 8'd0;
  logic       reg_write = 1'b0;
  logic [7:0] reg_rdata;
  logic       irq, pd, pump_enable, pump_hold, div_rst_n;
  logic [1:0] vctrl_preset;
  logic [2:0] band;

  pll_ctrl dut (.*);

  always #5 clk_ref = !clk_ref;

  // One bit for each output bit, set once that bit has read x or z
  logic [19:0] unknown = '0;

  task automatic check();
    logic [19:0] outputs;
    outputs = {reg_rdata, irq, pd, vctrl_preset, pump_enable, pump_hold, div_rst_n, band};
    foreach (outputs[i]) if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown[i] = 1'b1;
  endtask

  initial begin
    int count;

    // In reset, and after its release, at every register address
    repeat (4) @(posedge clk_ref);
    for (int address = 0; address < 4; address++) begin
      reg_addr = address[1:0];
      #1 check();
    end

    @(negedge clk_ref) rst_n = 1'b1;
    repeat (4) @(posedge clk_ref);
    for (int address = 0; address < 4; address++) begin
      reg_addr = address[1:0];
      #1 check();
    end

    count = 0;
    foreach (unknown[i]) count += unknown[i];
    $display("unknown_outputs = %0d", count);
    $finish;
  end

endmodule
