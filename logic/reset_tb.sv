// Reset test: every output of mostrel_ctrl must be known once RST_N is asserted.
`timescale 1ns / 1ps
module reset_tb;

  logic       cfg_clk = 1'b0;
  logic       fb200 = 1'b0;
  logic       rst_n = 1'b1;
  logic       cfg_we = 1'b0;
  logic [1:0] cfg_addr = 2'd0;
  logic [7:0] cfg_wdata = 8'd0;
  logic       pgood_n = 1'b1;
  logic       narrow = 1'b0;

  logic [7:0] cfg_rdata;
  logic       lock, loss_of_lock, cal_fail;
  logic       sel0, sel1, b0, b1, b2, divrst, wpfd_rst, preset, clr, force_w, force_n;

  mostrel_ctrl dut (
    .CFG_CLK(cfg_clk), .RST_N(rst_n), .CFG_WE(cfg_we), .CFG_ADDR(cfg_addr),
    .CFG_WDATA(cfg_wdata), .CFG_RDATA(cfg_rdata), .LOCK(lock), .LOSS_OF_LOCK(loss_of_lock),
    .CAL_FAIL(cal_fail), .SEL0(sel0), .SEL1(sel1), .B0(b0), .B1(b1), .B2(b2),
    .DIVRST(divrst), .WPFD_RST(wpfd_rst), .PRESET(preset), .CLR(clr), .FORCE_W(force_w),
    .FORCE_N(force_n), .PGOOD_N(pgood_n), .NARROW(narrow), .FB200(fb200)
  );

  // CLOCKS
  // The feedback clocks run off the reference's grid so the fb domains see unaligned edges
  always #5     cfg_clk = ~cfg_clk;
  always #2.37  fb200 = ~fb200;

  // OUTPUT CHECK
  // Each output bit counts once, however often it is found unknown
  logic [31:0] outputs;
  logic [31:0] unknown_bits = '0;
  logic        checking = 1'b0;

  assign outputs = {cfg_rdata, lock, loss_of_lock, cal_fail, sel0, sel1, b0, b1, b2, divrst,
                    wpfd_rst, preset, clr, force_w, force_n, 10'd0};

  always @(negedge cfg_clk or outputs)
    if (checking)
      for (int i = 0; i < 32; i++)
        if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown_bits[i] = 1'b1;

  initial begin
    repeat (4) @(posedge cfg_clk);

    #2 rst_n = 1'b0;
    #1 checking = 1'b1;
    repeat (5) @(posedge cfg_clk);
    #2 rst_n = 1'b1;

    // every register read back, with the regulator still down
    for (int cycle = 0; cycle < 80; cycle++) begin
      @(posedge cfg_clk);
      #1 cfg_addr = 2'(cycle);
    end

    // power good, then the bias wait and the first search windows
    pgood_n = 1'b0;
    for (int cycle = 0; cycle < 800; cycle++) begin
      @(posedge cfg_clk);
      #1 cfg_addr = 2'(cycle);
    end

    $display("reset_unknowns = %0d", $countones(unknown_bits));
    $finish;
  end

endmodule
