module trim_search #(
  parameter int REF_HZ = 32_000_000,
  parameter int WINDOW_LOG2 = 20,
  parameter int SETTLE_US = 300,
  parameter int COUNT_WIDTH = 12,
  parameter logic [4:0] RESET_CP = 5'd26,
  parameter logic [4:0] RESET_CC = 5'd13
) (
  input  logic                   clk,
  input  logic                   rst,
  input  logic                   start,
  input  logic                   osc,
  input  logic [4:0]             cp_trim,
  input  logic [4:0]             cc_trim,
  input  logic                   cr_trim,
  input  logic [7:0]             dir,
  input  logic [COUNT_WIDTH-1:0] target,
  output logic [4:0]             cp,
  output logic [4:0]             cc,
  output logic                   cr,
  output logic [COUNT_WIDTH-1:0] count,
  output logic                   done
);

  localparam int DIR_FRACTION = 4;
  localparam int SETTLE_CYCLES = REF_HZ / 1_000_000 * SETTLE_US;
  localparam logic [WINDOW_LOG2-1:0] SETTLE_LAST = SETTLE_CYCLES - 1;
  localparam logic [WINDOW_LOG2-1:0] WINDOW_LAST = '1;

  typedef enum logic [2:0] {IDLE, SETTLE, MEASURE, DECIDE, FINISH} state_t;

  state_t                   state;
  logic [WINDOW_LOG2-1:0]   timer;
  logic [COUNT_WIDTH-1:0]   edges;
  logic [COUNT_WIDTH-1:0]   edges_next;
  logic [COUNT_WIDTH-1:0]   previous;
  logic signed [5:0]        step;
  logic                     first;
  logic                     upward;

  logic                     osc_meta;
  logic                     osc_sync;
  logic                     osc_last;
  logic                     osc_rise;

  logic signed [6:0]        cp_sum;
  logic signed [7:0]        direction;
  logic signed [13:0]       offset;
  logic signed [9:0]        cc_offset;
  logic signed [10:0]       cc_sum;
  logic [4:0]               cp_code;
  logic [4:0]               cc_code;

  logic                     over;
  logic                     under;
  logic                     heading;
  logic                     at_limit;
  logic                     crossed;
  logic                     previous_nearer;
  logic [COUNT_WIDTH:0]     pair_sum;

  // osc synchroniser and edge detect
  always_ff @(posedge clk) begin
    if (rst) begin
      osc_meta <= 1'b0;
      osc_sync <= 1'b0;
      osc_last <= 1'b0;
    end else begin
      osc_meta <= osc;
      osc_sync <= osc_meta;
      osc_last <= osc_sync;
    end
  end

  assign osc_rise = osc_sync & ~osc_last;

  // codes along the trim direction
  // dir is signed, but the port is declared plain because the flow's netlist reader does not
  // take a signed port
  assign direction = $signed(dir);

  // offset is step * dir with DIR_FRACTION fraction bits, kept by adding or subtracting dir at
  // each step instead of a multiplier. Half an lsb is added before the shift, so it rounds to
  // nearest with halves going up.
  always_comb begin
    cp_sum = $signed({2'b00, cp_trim}) + step;
    cc_offset = 10'((offset + 14'sd8) >>> DIR_FRACTION);
    cc_sum = $signed({6'b000000, cc_trim}) + cc_offset;
  end

  assign cp_code = (cp_sum < 0) ? 5'd0 : (cp_sum > 31) ? 5'd31 : cp_sum[4:0];
  assign cc_code = (cc_sum < 0) ? 5'd0 : (cc_sum > 31) ? 5'd31 : cc_sum[4:0];

  // search decision
  // Once crossed, the two last counts lie on either side of the target, so the previous one is
  // nearer when their sum lies on its side of twice the target.
  always_comb begin
    edges_next = (osc_rise && edges != '1) ? edges + 1'b1 : edges;

    over = count > target;
    under = count < target;
    pair_sum = previous + count;
    previous_nearer = upward ? (pair_sum < {target, 1'b0}) : (pair_sum > {target, 1'b0});

    heading = first ? over : upward;
    at_limit = heading ? (cp_sum == 7'sd31) : (cp_sum == 7'sd0);
    crossed = upward ? !over : !under;
  end

  // search sequence
  always_ff @(posedge clk) begin
    if (rst) begin
      state <= IDLE;
      timer <= '0;
      edges <= '0;
      previous <= '0;
      step <= '0;
      offset <= '0;
      first <= 1'b0;
      upward <= 1'b0;
      count <= '0;
      cp <= RESET_CP;
      cc <= RESET_CC;
      cr <= 1'b0;
      done <= 1'b0;
    end else if (start) begin
      state <= SETTLE;
      timer <= '0;
      step <= '0;
      offset <= '0;
      first <= 1'b1;
      cr <= cr_trim;
      done <= 1'b0;
    end else begin
      if (state != IDLE) begin
        cp <= cp_code;
        cc <= cc_code;
      end

      case (state)
        SETTLE: begin
          edges <= '0;
          if (timer == SETTLE_LAST) begin
            timer <= '0;
            state <= MEASURE;
          end else begin
            timer <= timer + 1'b1;
          end
        end

        MEASURE: begin
          edges <= edges_next;
          timer <= timer + 1'b1;
          if (timer == WINDOW_LAST) begin
            count <= edges_next;
            state <= DECIDE;
          end
        end

        // the first measurement only picks the heading; from then on the search stops
        // once the count has crossed the target or cp has reached the end of its range
        DECIDE: begin
          first <= 1'b0;
          upward <= heading;
          previous <= count;
          if (first && !over && !under) begin
            state <= FINISH;
          end else if (!first && crossed) begin
            if (previous_nearer) begin
              step <= upward ? step - 6'sd1 : step + 6'sd1;
              offset <= upward ? offset - direction : offset + direction;
              count <= previous;
            end
            state <= FINISH;
          end else if (at_limit) begin
            state <= FINISH;
          end else begin
            step <= heading ? step + 6'sd1 : step - 6'sd1;
            offset <= heading ? offset + direction : offset - direction;
            state <= SETTLE;
          end
        end

        FINISH: begin
          done <= 1'b1;
          state <= IDLE;
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
