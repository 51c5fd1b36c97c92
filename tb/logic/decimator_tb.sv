`timescale 1ns / 1ps

module decimator_tb;

  localparam realtime Period = 10.0;
  localparam realtime Near = 0.05;     // test_en this close to a rising edge
  localparam realtime Settle = 3.0;    // stimulus time after a rising edge
  localparam int FirstSelect = 4;      // synchronized entry to the first tsel
  localparam int Decimation = 64;
  localparam int ValidDelay = 52;      // tsel to the first tvalid cycle
  localparam int ShownFailures = 20;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic test_en = 1'b0;
  logic [3:0] seen[2];  // tclr, tsel, tvalid, test_on of each view
  string views[2] = '{"rtl", "gates"};

  int failures = 0;
  int checks = 0;
  int cycle = 0;
  string step = "start";

  // VIEWS
  // The RTL and the gate netlist that the transistor benches simulate run
  // side by side on the same stimulus.
  decimator rtl (
      .clk(clk),
      .rst_n(rst_n),
      .test_en(test_en),
      .tclr(seen[0][3]),
      .tsel(seen[0][2]),
      .tvalid(seen[0][1]),
      .test_on(seen[0][0])
  );

  decimator_gates gates (
      .clk(clk),
      .rst_n(rst_n),
      .test_en(test_en),
      .tclr(seen[1][3]),
      .tsel(seen[1][2]),
      .tvalid(seen[1][1]),
      .test_on(seen[1][0])
  );

  always #(Period / 2) clk = ~clk;

  always @(posedge clk) cycle++;

  task automatic fail(string message);
    failures++;
    if (failures <= ShownFailures)
      $display("FAIL cycle %0d (%s, %0.3f ns): %s", cycle, step, $realtime, message);
  endtask

  // REFERENCE MODEL
  // One update per rising edge. The synchronizer shifts in test_en as it
  // stands at the edge, and elapsed counts the cycles since the synchronized
  // enable rose, or is -1 while it is low.
  bit model_first = 1'b0;
  bit model_on = 1'b0;
  int model_elapsed = -1;

  task automatic model_clear();
    model_first = 1'b0;
    model_on = 1'b0;
    model_elapsed = -1;
  endtask

  always @(posedge clk) begin
    if (rst_n !== 1'b1) begin
      model_clear();
    end else begin
      if ($isunknown(test_en)) fail("test_en unknown at a rising edge");
      model_on = model_first;
      model_first = test_en;
      model_elapsed = model_on ? model_elapsed + 1 : -1;
    end
  end

  always @(negedge rst_n) model_clear();

  // Cycles since the first selected cycle of this entry, negative before it.
  function automatic int since_first_select();
    return model_elapsed - FirstSelect;
  endfunction

  function automatic bit expect_select();
    int since = since_first_select();
    return model_on && since >= 0 && since % Decimation == 0;
  endfunction

  function automatic bit expect_clear();
    int since = since_first_select() + 1;
    return model_on && since >= 0 && since % Decimation == 0;
  endfunction

  function automatic bit expect_valid();
    int since = since_first_select();
    return model_on && since >= ValidDelay && since % Decimation >= ValidDelay && !expect_clear();
  endfunction

  // COMPARISON
  // Every output of both views is compared in the middle of every cycle,
  // and at once after each asynchronous reset.
  int first_selects = 0;
  int selects = 0;
  int valid_windows = 0;
  int test_resets = 0;
  int latency_checks = 0;
  bit expected_valid_before = 1'b0;

  task automatic compare();
    logic [3:0] word;
    logic [3:0] expected;
    expected = {expect_clear(), expect_select(), expect_valid(), model_on};
    checks++;
    for (int view = 0; view < 2; view++) begin
      word = seen[view];
      if (word !== expected)
        fail($sformatf("%s: tclr tsel tvalid test_on %b, expected %b (elapsed %0d)",
                       views[view], word, expected, model_elapsed));
    end
  endtask

  always @(negedge clk) begin
    compare();
    if (expect_select()) selects++;
    if (expect_select() && since_first_select() == 0) first_selects++;
    if (expect_clear() && expected_valid_before) valid_windows++;
    expected_valid_before = expect_valid();
  end

  // OUTPUT TIMING AND INTERVALS
  // Checked on each view's outputs alone. The outputs may move only on a
  // rising clock edge or on reset, tclr comes just before tsel, and tvalid
  // rises 52 cycles after tsel and is held until the next tclr.
  realtime last_rise = -1.0;
  realtime last_reset = -1.0;
  realtime test_on_moved[2] = '{-1.0, -1.0};

  always @(posedge clk) last_rise = $realtime;
  always @(negedge rst_n) last_reset = $realtime;

  for (genvar view = 0; view < 2; view++) begin : watch
    int since_select = -1;
    logic [3:0] previous = '0;

    always @(seen[view][0]) test_on_moved[view] = $realtime;

    always @(seen[view])
      if ($realtime > 0.0 && $realtime != last_rise && $realtime != last_reset)
        fail($sformatf("%s: an output moved away from a rising clock edge", views[view]));

    always @(negedge clk) begin
      logic [3:0] now;
      now = seen[view];

      if (now[0] !== 1'b1) since_select = -1;
      else if (now[2] === 1'b1) since_select = 0;
      else if (since_select >= 0) since_select++;

      if (now[2] === 1'b1 && previous[3] !== 1'b1)
        fail($sformatf("%s: tsel without tclr in the cycle before", views[view]));
      if (now[1] === 1'b1 && previous[1] !== 1'b1 && since_select != ValidDelay)
        fail($sformatf("%s: tvalid rose %0d cycles after tsel", views[view], since_select));
      if (now[3] === 1'b1 && now[1] === 1'b1)
        fail($sformatf("%s: tvalid still high with tclr", views[view]));
      if (now[3] === 1'b1 && since_select == Decimation - 1 && previous[1] !== 1'b1)
        fail($sformatf("%s: tvalid low before the next tclr", views[view]));

      previous = now;
    end
  end

  // STIMULUS
  task automatic run_cycles(int count);
    repeat (count) @(posedge clk);
    #(Settle);
  endtask

  // Waits until the present cycle lies the given number of cycles after a
  // selected one.
  task automatic run_to_phase(int phase);
    for (int limit = 0; limit < 2 * Decimation + 8; limit++) begin
      run_cycles(1);
      if (model_on && since_first_select() >= 0 && since_first_select() % Decimation == phase) return;
    end
    fail($sformatf("phase %0d never reached", phase));
  endtask

  // Moves test_en at offset from the next rising edge (negative: ahead of
  // it), then checks that test_on follows on the second edge that sees the
  // new value, at the exact time.
  task automatic move_enable(logic value, realtime offset);
    realtime edge_time;
    realtime due;
    @(posedge clk);
    edge_time = $realtime + Period;
    #(Period + offset);
    test_en = value;
    due = (offset < 0.0 ? edge_time : edge_time + Period) + Period;
    repeat (2) @(posedge clk);
    #(Settle);
    latency_checks++;
    for (int view = 0; view < 2; view++) begin
      logic [3:0] word;
      word = seen[view];
      if (word[0] !== value || test_on_moved[view] != due)
        fail($sformatf("%s: test_on %b since %0.3f ns, expected %b since %0.3f ns",
                       views[view], word[0], test_on_moved[view], value, due));
    end
  endtask

  // Asserts and releases rst_n between edges, with the given number of
  // rising edges inside the reset.
  task automatic pulse_reset(int edges);
    if (model_on) test_resets++;
    rst_n = 1'b0;
    #(0.1);
    compare();
    if (edges == 0) #(0.3 * Period);
    else run_cycles(edges);
    rst_n = 1'b1;
  endtask

  task automatic begin_step(string name);
    step = name;
    $display("step: %s at cycle %0d", name, cycle);
  endtask

  initial begin
    begin_step("reset and normal mode");
    run_cycles(3);
    rst_n = 1'b1;
    run_cycles(8);

    begin_step("entry between edges, three periods");
    move_enable(1'b1, -0.4 * Period);
    run_cycles(3 * Decimation + 8);

    begin_step("exit inside a tvalid window");
    run_to_phase(ValidDelay + 3);
    move_enable(1'b0, -0.4 * Period);
    run_cycles(10);

    begin_step("entry just before an edge");
    move_enable(1'b1, -Near);
    run_cycles(Decimation + 10);

    begin_step("exit just after an edge");
    run_to_phase(ValidDelay + 5);
    move_enable(1'b0, Near);
    run_cycles(10);

    begin_step("entry just after an edge");
    move_enable(1'b1, Near);
    run_cycles(Decimation + 10);

    begin_step("exit just before an edge");
    run_to_phase(Decimation - 2);
    move_enable(1'b0, -Near);
    run_cycles(10);

    begin_step("reset in the middle of a period");
    move_enable(1'b1, -0.4 * Period);
    run_to_phase(30);
    pulse_reset(2);
    run_cycles(ValidDelay + 20);

    begin_step("reset shorter than a cycle inside a tvalid window");
    run_to_phase(ValidDelay + 2);
    pulse_reset(0);
    run_cycles(ValidDelay + 20);

    begin_step("reset in a tclr cycle");
    run_to_phase(Decimation - 1);
    pulse_reset(1);
    run_cycles(ValidDelay + 20);

    begin_step("test_en low across one edge");
    run_to_phase(20);
    test_en = 1'b0;
    run_cycles(1);
    test_en = 1'b1;
    run_cycles(ValidDelay + 20);

    begin_step("test_en low between two edges");
    run_to_phase(40);
    #(1.0);
    test_en = 1'b0;
    #(3.0);
    test_en = 1'b1;
    run_cycles(Decimation);

    begin_step("exit with tclr as the last cycle in test mode");
    run_to_phase(Decimation - 2);
    test_en = 1'b0;
    run_cycles(10);

    begin_step("entry with reset released while test_en is high");
    rst_n = 1'b0;
    run_cycles(2);
    test_en = 1'b1;
    run_cycles(2);
    rst_n = 1'b1;
    run_cycles(Decimation + 10);

    begin_step("end");
    move_enable(1'b0, -0.4 * Period);
    run_cycles(4);

    // COVERAGE
    // A scenario that did not happen counts as a failure.
    if (first_selects < 9) fail($sformatf("%0d first selected cycles after entry", first_selects));
    if (selects < 21) fail($sformatf("%0d selected cycles", selects));
    if (valid_windows < 13) fail($sformatf("%0d complete tvalid windows", valid_windows));
    if (test_resets < 3) fail($sformatf("%0d resets in test mode", test_resets));
    if (latency_checks < 8) fail($sformatf("%0d synchronizer latency checks", latency_checks));
    $display("coverage: %0d entries, %0d selected cycles, %0d tvalid windows, %0d resets in test mode, %0d latency checks",
             first_selects, selects, valid_windows, test_resets, latency_checks);

    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $finish;
  end

endmodule
