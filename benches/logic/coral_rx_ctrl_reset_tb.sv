`timescale 1ns / 1ps

module coral_rx_ctrl_reset_tb;

  localparam int SEED = 20240;
  localparam int TOGGLES = 64;

  logic sclk = 1'bx;
  logic rst_n = 1'bx;
  logic sdi = 1'bx;
  logic load = 1'bx;

  logic       sdo;
  logic [1:0] re, ce;

  coral_rx_ctrl dut (
    .sclk(sclk), .rst_n(rst_n), .sdi(sdi), .load(load),
    .sdo(sdo), .re(re), .ce(ce)
  );

  int unknown_outputs = 0;
  int seed = SEED;

  // CHECKS
  // Every output bit that is x or z counts once at each check.
  task automatic check(string step);
    logic [4:0] outputs;
    outputs = {re, ce, sdo};
    for (int i = 0; i < 5; i++)
      if ($isunknown(outputs[i])) begin
        $display("UNKNOWN %s: re %b, ce %b, sdo %b", step, re, ce, sdo);
        unknown_outputs++;
      end
  endtask

  function automatic logic four_state(int value);
    case (value % 4)
      0: return 1'b0;
      1: return 1'b1;
      2: return 1'bx;
      default: return 1'bz;
    endcase
  endfunction

  initial begin
    // RESET WITH UNKNOWN INPUTS
    #5ns rst_n = 1'b0;
    #1ns check("reset asserted, inputs unknown");

    // INPUTS TOGGLING UNDER RESET
    for (int i = 0; i < TOGGLES; i++) begin
      sclk = four_state($urandom(seed));
      sdi  = four_state($urandom(seed));
      load = four_state($urandom(seed));
      seed = seed + 1;
      #3ns check($sformatf("toggle %0d under reset", i));
    end

    // RELEASE WITH DEFINED INPUTS
    sclk = 1'b0;
    sdi = 1'b0;
    load = 1'b0;
    #5ns rst_n = 1'b1;
    #1ns check("reset released");
    for (int i = 0; i < 6; i++) begin
      #5ns sclk = 1'b1;
      #1ns check($sformatf("clock %0d after release", i));
      #4ns sclk = 1'b0;
    end
    load = 1'b1;
    #5ns sclk = 1'b1;
    #1ns check("strobe after release");

    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
