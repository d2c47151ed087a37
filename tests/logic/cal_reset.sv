`timescale 1ns/1ps

// Outputs of cal_fsm that are unknown in reset, with the clocks stopped and running, and after release
module cal_reset;

  logic       clk, ref_clk, rst_n;
  logic [3:0] band;
  logic [4:0] trim;
  logic       pd_en, force_up, force_dn, int_hold, vmid_en, cal_done;
  logic       running = 1'b0;
  int         unknown = 0;

  cal_fsm u_fsm (.*);

  always #5.387 if (running) clk = ~clk;
  always #6.734 if (running) ref_clk = ~ref_clk;

  task automatic count_unknown(string when);
    logic [14:0] outputs;
    outputs = {band, trim, pd_en, force_up, force_dn, int_hold, vmid_en, cal_done};
    for (int k = 0; k < 15; k++)
      if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1) begin
        unknown++;
        $display("unknown output bit %0d (band, trim, pd_en, force_up, force_dn, int_hold, vmid_en, cal_done from bit 14) %s", k, when);
      end
  endtask

  // rst_n leaves its unknown power-up value for low, as it does at power-up
  initial begin
    clk     = 1'b0;
    ref_clk = 1'b0;
    #1 rst_n = 1'b0;
    #100 count_unknown("in reset with the clocks stopped");
    running = 1'b1;
    #2000 count_unknown("in reset with the clocks running");
    rst_n = 1'b1;
    repeat (3000) begin
      @(negedge clk);
      count_unknown("after release");
    end
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
