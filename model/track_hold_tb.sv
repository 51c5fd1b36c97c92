// Coherent sine records of the track-and-hold model, held or at the pads.
`timescale 1ns / 1fs

module track_hold_tb;

  localparam real SampleRate = 100.0e6;
  localparam real Period = 10.0;          // ns, clock high is track
  localparam real Common = 0.9;
  localparam real Amplitude = 0.25;       // each side, 1.0 Vpp differential
  localparam int SettlingCycles = 17;
  localparam real HeldRead = 9.0;         // ns into each cycle, 1 ns before track

  real inp, inn, outp, outn, padp, padn;
  logic clk = 1'b1;
  logic rst_n = 1'b0;
  logic test_en = 1'b0;
  logic tvalid;

  track_hold dut (.*);

  string mode, path;
  int points, cycles, decimation, fd;
  real frequency, step;
  real pad_sample;
  int taken = 0;

  initial begin
    if (!$value$plusargs("record=%s", mode)) $fatal(1, "track_hold_tb: no +record=held or pads");
    if (!$value$plusargs("points=%d", points)) $fatal(1, "track_hold_tb: no +points=");
    if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "track_hold_tb: no +cycles=");
    if (!$value$plusargs("out=%s", path)) $fatal(1, "track_hold_tb: no +out=");
    if (!$value$plusargs("decimation=%d", decimation)) decimation = 1;
    step = 0.1;
    void'($value$plusargs("step=%f", step));
    frequency = SampleRate * cycles / (points * decimation);
    fd = $fopen(path, "w");
    if (fd == 0) $fatal(1, "track_hold_tb: cannot write %s", path);
  end

  // CLOCK AND CONTROLS
  always #(Period / 2) clk = !clk;

  initial begin
    #15 rst_n = 1'b1;
    if (mode == "pads") #2 test_en = 1'b1;
  end

  // SOURCE
  // Updated only while the model can track: with the clock high and for a
  // nanosecond after it falls.
  initial begin
    real cycle_start, offset;
    cycle_start = 0.0;
    forever begin
      for (offset = 0.0; offset <= Period / 2 + 1.0; offset += step) begin
        #(cycle_start + offset - $realtime);
        inp = Common + Amplitude * $sin(2.0 * 3.14159265358979323846 * frequency * 1.0e-9 * $realtime);
        inn = 2.0 * Common - inp;
      end
      cycle_start += Period;
      #(cycle_start - $realtime);
    end
  end

  // HELD RECORD
  initial begin
    if (mode == "held") begin
      #(SettlingCycles * Period + HeldRead);
      repeat (points) begin
        $fdisplay(fd, "%.12e", outp - outn);
        #(Period);
      end
      $fclose(fd);
      $finish;
    end
  end

  // PAD RECORD
  // The tester reads each pad pair at the last rising clock of tvalid.
  always @(posedge clk) begin
    if (mode == "pads") begin
      if (tvalid) pad_sample = padp - padn;
      else if (pad_sample != 0.0) begin
        $fdisplay(fd, "%.12e", pad_sample);
        pad_sample = 0.0;
        taken++;
        if (taken == points) begin
          $fclose(fd);
          $finish;
        end
      end
    end
  end

  initial pad_sample = 0.0;

endmodule
