`timescale 1ns / 1ps

module reset_test;

  localparam int COUNT_WIDTH = 12;
  localparam int OUTPUT_BITS = 5 + 5 + 1 + COUNT_WIDTH + 1;

  logic                   clk = 1'b0;
  logic                   rst;
  logic                   start;
  logic                   osc;
  logic [4:0]             cp_trim;
  logic [4:0]             cc_trim;
  logic                   cr_trim;
  logic [7:0]             dir;
  logic [COUNT_WIDTH-1:0] target;
  logic [4:0]             cp;
  logic [4:0]             cc;
  logic                   cr;
  logic [COUNT_WIDTH-1:0] count;
  logic                   done;

  trim_search #(.COUNT_WIDTH(COUNT_WIDTH)) dut (.*);

  always #15.625 clk = ~clk;

  function automatic int unknown_bits();
    logic [OUTPUT_BITS-1:0] outputs;
    int found;
    outputs = {cp, cc, cr, count, done};
    found = 0;
    for (int i = 0; i < OUTPUT_BITS; i++)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz)
        found++;
    return found;
  endfunction

  // inputs at one level, checked after the first clock in reset, at the end of reset and
  // a few clocks after it with start low
  task automatic phase(input string name, input logic level);
    int found;
    rst = 1'b1;
    start = level;
    osc = level;
    cp_trim = {5{level}};
    cc_trim = {5{level}};
    cr_trim = level;
    dir = {8{level}};
    target = {COUNT_WIDTH{level}};

    @(posedge clk);
    #1 found = unknown_bits();
    repeat (3) @(posedge clk);
    #1 found += unknown_bits();

    rst = 1'b0;
    start = 1'b0;
    repeat (5) @(posedge clk);
    #1 found += unknown_bits();

    $display("phase %s unknown %0d", name, found);
  endtask

  initial begin
    phase("x", 1'bx);
    phase("z", 1'bz);
    phase("0", 1'b0);
    phase("1", 1'b1);
    $display("reset_test end");
    $finish;
  end

endmodule
