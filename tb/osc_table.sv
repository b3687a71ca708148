`timescale 1ps / 1ps

// The table holds 2048 half-periods in ps, hex, one a line, indexed by {cr, cp, cc}. Its path is
// given as +osc_table=FILE. A code with unknown bits stops the clock until the code changes.
module osc_table (
  input  logic [4:0] cp,
  input  logic [4:0] cc,
  input  logic       cr,
  output logic       osc
);

  logic [31:0] half_period [0:2047];
  logic [31:0] delay;
  string path;

  initial begin
    if (!$value$plusargs("osc_table=%s", path))
      $fatal(1, "osc_table: no +osc_table=FILE given");
    $readmemh(path, half_period);
    osc = 1'b0;
    // $isunknown of a concatenation returns 1 in Icarus 13, so unknown bits are found by the
    // reduction xor instead
    forever begin
      delay = (^{cr, cp, cc} === 1'bx) ? 'x : half_period[{cr, cp, cc}];
      if (^delay === 1'bx || delay == 0) begin
        @(cp or cc or cr);
      end else begin
        #(delay);
        osc = ~osc;
      end
    end
  end

endmodule
