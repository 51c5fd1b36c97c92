`timescale 1ns / 1ps

module reset_tb;

  localparam realtime Period = 10.0;
  localparam int Cases = 4;
  localparam int Outputs = 4;
  localparam realtime SampleStep = 0.5;
  localparam realtime SampleOffset = 0.25;  // away from every stimulus time

  // CASES
  // 0: rst_n and test_en unknown at start, clock running
  // 1: test_en toggling against the clock through reset and after it
  // 2: no clock edge at all while reset is asserted, clock and test_en unknown
  // 3: reset asserted only after the outputs have been unknown for a while
  logic clk[Cases];
  logic rst_n[Cases];
  logic test_en[Cases];
  logic [Outputs-1:0] outputs[2 * Cases];  // the RTL, then the gates, of each case
  string names[Outputs] = '{"test_on", "tvalid", "tsel", "tclr"};
  string views[2] = '{"rtl", "gates"};

  bit armed[Cases];
  bit unknown[2 * Cases][Outputs];
  int samples[Cases];
  int selects[2 * Cases];

  for (genvar index = 0; index < Cases; index++) begin : instance_case
    decimator rtl (
        .clk(clk[index]),
        .rst_n(rst_n[index]),
        .test_en(test_en[index]),
        .tclr(outputs[2*index][3]),
        .tsel(outputs[2*index][2]),
        .tvalid(outputs[2*index][1]),
        .test_on(outputs[2*index][0])
    );

    decimator_gates gates (
        .clk(clk[index]),
        .rst_n(rst_n[index]),
        .test_en(test_en[index]),
        .tclr(outputs[2*index+1][3]),
        .tsel(outputs[2*index+1][2]),
        .tvalid(outputs[2*index+1][1]),
        .test_on(outputs[2*index+1][0])
    );

    always @(rst_n[index]) if (rst_n[index] === 1'b0) armed[index] = 1'b1;

    // Inspected a picosecond after each change, because the two views take
    // a new value at different points of the same time step.
    always @(outputs[2*index] or outputs[2*index+1])
      if (armed[index]) fork inspect_later(index); join_none

    always @(posedge outputs[2*index][2]) if (armed[index]) selects[2*index]++;
    always @(posedge outputs[2*index+1][2]) if (armed[index]) selects[2*index+1]++;
  end

  // Icarus 13 reads $isunknown wrongly on a bit of an array word picked by
  // variable indices, so the word is copied and each bit compared.
  task automatic inspect(int index);
    logic [Outputs-1:0] word;
    for (int view = 0; view < 2; view++) begin
      word = outputs[2*index+view];
      for (int bit_index = 0; bit_index < Outputs; bit_index++) begin
        if (word[bit_index] !== 1'b0 && word[bit_index] !== 1'b1
            && !unknown[2*index+view][bit_index]) begin
          unknown[2*index+view][bit_index] = 1'b1;
          $display("unknown: case %0d, %s, %s %b at %0.3f ns", index, views[view],
                   names[bit_index], word[bit_index], $realtime);
        end
      end
    end
  endtask

  task automatic inspect_later(int index);
    #(0.001);
    inspect(index);
  endtask

  initial begin
    #(SampleOffset);
    forever begin
      for (int index = 0; index < Cases; index++) begin
        if (armed[index]) begin
          samples[index]++;
          inspect(index);
        end
      end
      #(SampleStep);
    end
  end

  // CLOCKS
  initial begin
    clk[0] = 1'b0;
    forever #(Period / 2) clk[0] = ~clk[0];
  end

  initial begin
    clk[1] = 1'b0;
    forever #(Period / 2) clk[1] = ~clk[1];
  end

  initial begin
    clk[2] = 1'bx;
    #(40.0);
    clk[2] = 1'b0;
    forever #(Period / 2) clk[2] = ~clk[2];
  end

  initial begin
    clk[3] = 1'b0;
    forever #(Period / 2) clk[3] = ~clk[3];
  end

  // STIMULUS
  initial begin
    rst_n[0] = 1'bx;
    test_en[0] = 1'bx;
    #(2.0);
    rst_n[0] = 1'b0;
    #(31.0);
    test_en[0] = 1'b1;
    #(14.0);
    rst_n[0] = 1'b1;
  end

  initial begin
    rst_n[1] = 1'bx;
    test_en[1] = 1'bx;
    #(1.0);
    rst_n[1] = 1'b0;
    fork
      begin
        #(40.3);
        rst_n[1] = 1'b1;
      end
      begin
        repeat (80) begin
          #(3.7);
          test_en[1] = (test_en[1] === 1'b1) ? 1'b0 : 1'b1;
        end
        test_en[1] = 1'b1;
      end
    join
  end

  initial begin
    rst_n[2] = 1'bz;
    test_en[2] = 1'bx;
    #(5.0);
    rst_n[2] = 1'b0;
    #(57.0);
    test_en[2] = 1'b1;
    #(26.0);
    rst_n[2] = 1'b1;
  end

  initial begin
    rst_n[3] = 1'b1;
    test_en[3] = 1'bx;
    #(55.0);
    rst_n[3] = 1'b0;
    #(20.0);
    test_en[3] = 1'b0;
    #(20.0);
    rst_n[3] = 1'b1;
    #(30.0);
    test_en[3] = 1'b1;
  end

  // RESULT
  // A case that was never reset, or never reached two selected cycles,
  // counts its outputs as unknown because they were not shown to be known.
  initial begin
    int count;
    #(160 * Period);
    count = 0;
    for (int index = 0; index < 2 * Cases; index++) begin
      if (!armed[index/2] || samples[index/2] < 100 || selects[index] < 2) begin
        $display("unchecked: case %0d, %s, %0d samples, %0d selected cycles", index / 2,
                 views[index%2], samples[index/2], selects[index]);
        count += Outputs;
      end else begin
        for (int bit_index = 0; bit_index < Outputs; bit_index++) count += unknown[index][bit_index];
      end
    end
    $display("unknown_outputs = %0d", count);
    $finish;
  end

endmodule
