`timescale 1ps / 1ps

module trim_bench;

  // The window and settle are cut because Icarus runs about 0.6 M cycles/s, so the defaults would
  // take a minute a table. The table model settles once the half period in progress at a code
  // change ends (23 us at most at tt), and 2**18 cycles still give about 3.5 counts a cp step.
  parameter int WINDOW_LOG2 = 18;
  parameter int SETTLE_US = 40;

  localparam int COUNT_WIDTH = 12;
  localparam int OUTCOMES = 4;
  localparam int CLOCK_PS = 31_250;
  localparam int HOLD_CYCLES = 32;
  localparam int QUIET_CYCLES = 16;
  localparam logic [4:0] RESET_CP = 5'd26;
  localparam logic [4:0] RESET_CC = 5'd13;

  typedef enum int {PLAIN, RESET, RESTART} kind_t;

  logic                   clk = 1'b0;
  logic                   rst = 1'b1;
  logic                   start = 1'b0;
  wire                    osc;
  logic [4:0]             cp_trim = '0;
  logic [4:0]             cc_trim = '0;
  logic                   cr_trim = 1'b0;
  logic [7:0]             dir = '0;
  logic [COUNT_WIDTH-1:0] target = '0;
  logic [4:0]             cp;
  logic [4:0]             cc;
  logic                   cr;
  logic [COUNT_WIDTH-1:0] count;
  logic                   done;

  trim_search #(.WINDOW_LOG2(WINDOW_LOG2), .SETTLE_US(SETTLE_US), .COUNT_WIDTH(COUNT_WIDTH),
                .RESET_CP(RESET_CP), .RESET_CC(RESET_CC)) dut (.*);

  osc_table oscillator (.cp, .cc, .cr, .osc);

  always #(CLOCK_PS / 2) clk = ~clk;

  // one case a line of the case file
  int id;
  int kind;
  int start_code [5];
  int before_code [5];
  int before_cycles;
  int outcome [OUTCOMES][5];

  int checks;
  int failures;
  int unknown_events;
  bit armed = 1'b0;

  // unknown outputs, seen where they change rather than on every clock
  always @(cp or cc or cr or count or done)
    if (armed && ^{cp, cc, cr, count, done} === 1'bx)
      unknown_events++;

  task automatic check(input bit passed, input string name, input string detail);
    checks++;
    if (!passed) begin
      failures++;
      $display("miss %0d %s %s", id, name, detail);
    end
  endtask

  task automatic drive(input int code_cp, input int code_cc, input int code_cr, input int code_dir,
                       input int code_target);
    @(negedge clk);
    cp_trim = code_cp;
    cc_trim = code_cc;
    cr_trim = code_cr;
    dir = code_dir;
    target = code_target;
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
  endtask

  // unknown values print as -1
  function automatic int value_of(input logic [COUNT_WIDTH-1:0] value);
    return ^value === 1'bx ? -1 : int'(value);
  endfunction

  function automatic bit at_reset();
    return cp === RESET_CP && cc === RESET_CC && cr === 1'b0 && count === '0 && done === 1'b0;
  endfunction

  task automatic interrupt();
    drive(before_code[0], before_code[1], before_code[2], before_code[3], before_code[4]);
    #(longint'(before_cycles) * CLOCK_PS);
    if (kind == RESET) begin
      @(negedge clk);
      rst = 1'b1;
      @(posedge clk);
      #1 check(at_reset(), "reset",
               $sformatf("cp %0d cc %0d cr %0d count %0d done %0d in reset", cp, cc, cr, count, done));
      repeat (3) @(posedge clk);
      @(negedge clk);
      rst = 1'b0;
      repeat (QUIET_CYCLES) @(posedge clk);
      #1 check(at_reset(), "reset",
               $sformatf("cp %0d cc %0d cr %0d count %0d done %0d after reset", cp, cc, cr, count, done));
    end
  endtask

  task automatic run_case();
    longint began;
    longint limit;
    longint cycles;
    int match;
    bit cleared;
    logic [4:0] held_cp;
    logic [4:0] held_cc;
    logic held_cr;
    logic [COUNT_WIDTH-1:0] held_count;

    checks = 0;
    failures = 0;
    unknown_events = 0;
    if (kind != PLAIN)
      interrupt();

    limit = 0;
    for (int i = 0; i < OUTCOMES; i++)
      if (outcome[i][4] > limit)
        limit = outcome[i][4];

    // cycles count from the clock edge that samples start
    drive(start_code[0], start_code[1], start_code[2], start_code[3], start_code[4]);
    began = $time - CLOCK_PS / 2;
    cleared = done === 1'b0;
    fork
      wait (done === 1'b1);
      #((limit + HOLD_CYCLES) * CLOCK_PS);
    join_any
    disable fork;
    cycles = done === 1'b1 ? ($time - began) / CLOCK_PS : -1;

    match = 0;
    for (int i = OUTCOMES - 1; i >= 0; i--)
      if (outcome[i][0] >= 0 && cp === outcome[i][0] && cc === outcome[i][1])
        match = i;

    check(cleared && cycles >= 0 && cycles <= outcome[match][4], "done",
          $sformatf("cleared %0d, set after %0d cycles, bound %0d", cleared, cycles, outcome[match][4]));
    check(cp === outcome[match][0] && cc === outcome[match][1], "code",
          $sformatf("cp %0d cc %0d, expected cp %0d cc %0d", cp, cc, outcome[0][0], outcome[0][1]));
    check(count >= outcome[match][2] && count <= outcome[match][3], "count",
          $sformatf("%0d, expected %0d to %0d", count, outcome[match][2], outcome[match][3]));
    check(cr === start_code[2], "cr", $sformatf("%0d, expected %0d", cr, start_code[2]));

    held_cp = cp;
    held_cc = cc;
    held_cr = cr;
    held_count = count;
    repeat (HOLD_CYCLES) @(posedge clk);
    #1 check(done === 1'b1 && cp === held_cp && cc === held_cc && cr === held_cr && count === held_count, "held",
             $sformatf("done %0d cp %0d cc %0d count %0d %0d cycles later", done, cp, cc, count, HOLD_CYCLES));
    check(unknown_events == 0, "known", $sformatf("%0d output changes to X or Z", unknown_events));

    $display("case %0d cp %0d cc %0d cr %0d count %0d cycles %0d checks %0d failures %0d",
             id, value_of(cp), value_of(cc), value_of(cr), value_of(count), cycles, checks, failures);
  endtask

  initial begin
    string path;
    int file;
    int fields;
    int cases;
    int values [5];

    if (!$value$plusargs("cases=%s", path))
      $fatal(1, "trim_bench: no +cases=FILE given");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "trim_bench: can't open %s", path);
    $display("trim_bench window_log2 %0d settle_us %0d", WINDOW_LOG2, SETTLE_US);

    repeat (4) @(posedge clk);
    @(negedge clk);
    rst = 1'b0;
    armed = 1'b1;

    cases = 0;
    forever begin
      fields = $fscanf(file, "%d %d %d %d %d %d %d %d %d %d %d %d %d",
                       id, kind, start_code[0], start_code[1], start_code[2], start_code[3], start_code[4],
                       before_code[0], before_code[1], before_code[2], before_code[3], before_code[4],
                       before_cycles);
      if (fields <= 0 && $feof(file))
        break;
      if (fields != 13)
        $fatal(1, "trim_bench: case line %0d is garbled", cases + 1);
      for (int i = 0; i < OUTCOMES; i++) begin
        if ($fscanf(file, "%d %d %d %d %d", values[0], values[1], values[2], values[3], values[4]) != 5)
          $fatal(1, "trim_bench: case line %0d is short", cases + 1);
        for (int j = 0; j < 5; j++)
          outcome[i][j] = values[j];
      end
      run_case();
      cases++;
    end
    $display("trim_bench end cases %0d", cases);
    $finish(0);
  end

endmodule
