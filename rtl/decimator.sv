// Test-mode decimation controller clocked by the early track phase.
module decimator (
    input  logic clk,
    input  logic rst_n,
    input  logic test_en,
    output logic tclr,
    output logic tsel,
    output logic tvalid,
    output logic test_on
);

  localparam logic [5:0] ClearCount = 6'd2;   // count before the tclr cycle
  localparam logic [5:0] SelectCount = 6'd3;  // count before the tsel cycle
  localparam logic [5:0] ValidFirst = 6'd56;  // 52 cycles after the selected one
  localparam logic [5:0] ValidLast = 6'd2;    // last cycle before the next tclr

  logic       test_meta;
  logic [5:0] count;
  logic [5:0] count_next;
  logic       primed;
  logic       in_window;

  // SYNCHRONIZER
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      test_meta <= 1'b0;
      test_on   <= 1'b0;
    end else begin
      test_meta <= test_en;
      test_on   <= test_meta;
    end
  end

  // CYCLE COUNTER
  assign count_next = count + 6'd1;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) count <= '0;
    else if (test_on) count <= count_next;
    else count <= '0;
  end

  // OUTPUTS
  // Outputs are qualified with test_meta as well, so they drop on the same
  // edge as test_on.
  assign in_window = (count_next >= ValidFirst) || (count_next <= ValidLast);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      tclr   <= 1'b0;
      tsel   <= 1'b0;
      tvalid <= 1'b0;
      primed <= 1'b0;
    end else if (test_on && test_meta) begin
      tclr   <= (count == ClearCount);
      tsel   <= (count == SelectCount);
      tvalid <= primed && in_window;
      primed <= primed || (count == SelectCount);
    end else begin
      tclr   <= 1'b0;
      tsel   <= 1'b0;
      tvalid <= 1'b0;
      primed <= 1'b0;
    end
  end

endmodule
