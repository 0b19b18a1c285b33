`timescale 1ns / 1ps

module coral_rx_ctrl_tb;

  localparam logic [3:0] TYPICAL = 4'b1110;  // re1 re0 ce1 ce0 of the typical process
  localparam time HALF_PERIOD = 10ns;         // 50 MHz sclk

  logic sclk = 1'b0;
  logic rst_n;
  logic sdi = 1'b0;
  logic load = 1'b0;

  logic       sdo_first, sdo_second;
  logic [1:0] re_first, ce_first, re_second, ce_second;

  // TWO REGISTERS IN A CHAIN
  coral_rx_ctrl first (
    .sclk(sclk), .rst_n(rst_n), .sdi(sdi), .load(load),
    .sdo(sdo_first), .re(re_first), .ce(ce_first)
  );

  coral_rx_ctrl second (
    .sclk(sclk), .rst_n(rst_n), .sdi(sdo_first), .load(load),
    .sdo(sdo_second), .re(re_second), .ce(ce_second)
  );

  // REFERENCE MODEL
  // The chain is modelled as one 8-bit shifter, first register in the low half.
  logic [7:0] chain = {TYPICAL, TYPICAL};
  logic [3:0] expected_first = TYPICAL;
  logic [3:0] expected_second = TYPICAL;

  int failures = 0;
  int steps = 0;

  function automatic void model_reset();
    chain = {TYPICAL, TYPICAL};
    expected_first = TYPICAL;
    expected_second = TYPICAL;
  endfunction

  function automatic void model_edge(logic data, logic strobe);
    if (strobe) begin
      expected_first = chain[3:0];
      expected_second = chain[7:4];
    end else begin
      chain = {chain[6:0], data};
    end
  endfunction

  // CHECKS
  task automatic check(string step);
    steps++;
    if ({re_first, ce_first} !== expected_first) begin
      $display("FAIL %s: first re ce %b %b, expected %b", step, re_first, ce_first, expected_first);
      failures++;
    end
    if ({re_second, ce_second} !== expected_second) begin
      $display("FAIL %s: second re ce %b %b, expected %b", step, re_second, ce_second, expected_second);
      failures++;
    end
    if (sdo_first !== chain[3]) begin
      $display("FAIL %s: first sdo %b, expected %b", step, sdo_first, chain[3]);
      failures++;
    end
    if (sdo_second !== chain[7]) begin
      $display("FAIL %s: second sdo %b, expected %b", step, sdo_second, chain[7]);
      failures++;
    end
  endtask

  // OUTPUT MONITOR
  // The trim pins may move only under reset or within 2 ns of an sclk edge that saw load high.
  // Checks after each edge alone would miss a latch or a strobe-clocked register.
  time strobe_time = -1;

  always @(posedge sclk)
    if (load === 1'b1)
      strobe_time = $time;

  always @(re_first or ce_first or re_second or ce_second)
    if ($time > 0 && rst_n === 1'b1 && !(strobe_time >= 0 && $time - strobe_time <= 2ns)) begin
      $display("FAIL trim output moved at %0t outside a strobe edge: first %b %b, second %b %b",
               $time, re_first, ce_first, re_second, ce_second);
      failures++;
    end

  // STIMULUS STEPS
  // Inputs change in the low half of the period and outputs are checked 1 ns after the edge.
  task automatic clock(logic data, logic strobe, string step);
    sdi = data;
    load = strobe;
    #(HALF_PERIOD) sclk = 1'b1;
    if (rst_n)
      model_edge(data, strobe);
    #1ns check(step);
    #(HALF_PERIOD - 1ns) sclk = 1'b0;
  endtask

  task automatic shift_word(logic [3:0] word, string step);
    for (int i = 3; i >= 0; i--)
      clock(word[i], 1'b0, $sformatf("%s, bit %0d", step, i));
  endtask

  task automatic load_word(string step);
    clock(1'b1, 1'b1, step);  // sdi high on the strobe must not enter the shifter
  endtask

  task automatic reset_pulse(string step);
    #3ns rst_n = 1'b0;
    model_reset();
    #1ns check({step, ", reset asserted"});
    #2ns rst_n = 1'b1;
    #1ns check({step, ", reset released"});
  endtask

  initial begin
    logic [3:0] word;

    // RESET AT START
    rst_n = 1'b0;
    #1ns check("reset at start");
    clock(1'b0, 1'b0, "clock edge in reset");
    clock(1'b1, 1'b1, "strobe in reset");
    #3ns rst_n = 1'b1;
    #1ns check("reset released");
    load_word("strobe with no shift after reset");

    // EVERY CODE
    for (int code = 0; code < 16; code++) begin
      word = 4'(code);
      shift_word(word, $sformatf("code %b", word));
      load_word($sformatf("code %b, strobe", word));
    end

    // BACK TO BACK
    shift_word(4'b0110, "back to back 0110");
    load_word("back to back 0110, strobe");
    load_word("back to back 0110, second strobe");
    shift_word(4'b1001, "back to back 1001");
    load_word("back to back 1001, strobe");
    shift_word(4'b1011, "back to back 1011");
    load_word("back to back 1011, strobe");
    clock(1'b1, 1'b0, "extra leading bit");
    clock(1'b1, 1'b0, "extra leading bit");
    shift_word(4'b0001, "after two extra bits 0001");
    load_word("after two extra bits 0001, strobe");

    // SHORT AND SHIFTED STROBES
    // A load pulse inside the high phase covers no rising edge and must change nothing.
    clock(1'b1, 1'b0, "short strobe, bit 3");
    clock(1'b0, 1'b0, "short strobe, bit 2");
    sdi = 1'b1;
    #(HALF_PERIOD) sclk = 1'b1;
    model_edge(1'b1, 1'b0);
    #2ns load = 1'b1;
    #4ns load = 1'b0;
    #1ns check("short strobe in the high phase, mid-word");
    #(HALF_PERIOD - 7ns) sclk = 1'b0;
    clock(1'b0, 1'b0, "short strobe, bit 0");
    load_word("short strobe, real strobe");

    // Load raised in the high phase is taken at the next edge, and dropped just after it.
    shift_word(4'b0011, "late strobe 0011");
    #(HALF_PERIOD) sclk = 1'b1;
    model_edge(sdi, 1'b0);
    #5ns load = 1'b1;
    #(HALF_PERIOD - 5ns) sclk = 1'b0;
    #(HALF_PERIOD) sclk = 1'b1;
    model_edge(sdi, 1'b1);
    #0.5ns load = 1'b0;
    #0.5ns check("late strobe, taken at the next edge");
    #(HALF_PERIOD - 1ns) sclk = 1'b0;
    clock(1'b0, 1'b0, "after late strobe, bit 3");

    // RESET BETWEEN WORDS
    shift_word(4'b0111, "before reset 0111");
    load_word("before reset 0111, strobe");
    reset_pulse("between words");
    load_word("strobe after reset between words");
    shift_word(4'b1100, "after reset 1100");
    load_word("after reset 1100, strobe");

    // RESET IN THE MIDDLE OF A SHIFT
    clock(1'b0, 1'b0, "part word, bit 3");
    clock(1'b1, 1'b0, "part word, bit 2");
    reset_pulse("in the middle of a shift");
    load_word("strobe after reset in a shift");
    shift_word(4'b0101, "after reset 0101");
    load_word("after reset 0101, strobe");

    // RESET ON A STROBE EDGE
    shift_word(4'b1111, "strobe under reset 1111");
    sdi = 1'b0;
    load = 1'b1;
    #(HALF_PERIOD - 1ns) rst_n = 1'b0;
    model_reset();
    #1ns sclk = 1'b1;
    #1ns check("strobe edge under reset");
    #(HALF_PERIOD - 1ns) sclk = 1'b0;
    #3ns rst_n = 1'b1;
    #1ns check("released after strobe under reset");

    $display("steps checked: %0d", steps);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
