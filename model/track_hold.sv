// Real-number model of the bootstrapped track-and-hold with its test path and pads.
`timescale 1ns / 1fs

module track_hold (
    input  real  inp,      // source voltage behind its 50 ohm
    input  real  inn,
    input  logic clk,
    input  logic rst_n,
    input  logic test_en,
    output real  outp,
    output real  outn,
    output real  padp,
    output real  padn,
    output logic tvalid
);

  localparam real Unset = 1.0e300;
  localparam int TableSize = 64;
  localparam real SlopeStep = 0.05;   // ns either side of the sampling instant, inside the turn-off window

  // PARAMETERS
  // Read from the file named by +params= at time zero. Every one must be
  // present, so each starts unset and is checked after the file is read.
  real vcm = Unset, source_ohm = Unset, sample_delay = Unset;
  real common = Unset, xcm = Unset, held_common = Unset, share = Unset;
  real held[4];                      // held difference against bottom-plate difference
  real main_p[9], main_n[9];         // switch current against level, drop and boost memory
  real bottom_pn = Unset, bottom_np = Unset;  // capacitance between the bottom plates
  real cross_p = Unset, cross_n = Unset;      // bottom plate to its own input
  real coupling_p = Unset, coupling_n = Unset;
  real input_p[3], input_n[3];       // own capacitance of each input against its level
  real bottom_cap_p[3], bottom_cap_n[3];  // own capacitance of each bottom plate against its level
  real top_common[3];                // top plates' common mode against this and the last level squared
  real early_common = Unset;         // early switch conductance change per volt of common mode
  real early[5];                     // early switch current against xp - xn
  real tie = Unset;
  real top_capacitance = Unset;      // between the top plates, differential
  real fall_start = Unset, fall_step = Unset;  // s, offsets of the fall table from the trk_e fall
  real fall_gate[TableSize];         // early switch gate through its turn-off, less the plates' drop
  real early_gates[TableSize];       // gate levels of the turn-off tables
  real early_off1[TableSize], early_off3[TableSize], early_off5[TableSize];
  int fall_points = 0, gate_points = 0;
  real plate[6], plate_common[3];    // test plates against the held difference
  real plate_slope[3];               // and against the input's slope at the sampling instant
  real plate_memory = Unset;         // share of the last sample that the clear leaves
  real droop_p[4], droop_n[4];       // plate drift in V/s against plate level
  real buffer_start = Unset, buffer_step = Unset, buffer_tau = Unset;
  real buffer_p[TableSize], buffer_n[TableSize];
  int buffer_points = 0;
  real step = 0.1;                   // integration step in ns, +step= to change
  real drop_limit = Unset;

  // STATE
  logic trk_e = 1'b0;
  logic ready = 1'b0;
  logic plates_held = 1'b0;
  logic tclr, tsel, test_on;
  real bottom_p, bottom_n;           // bottom plates a
  real current_p, current_n;         // main switch currents, kept as Newton's start
  real previous_p, previous_n;       // switch inputs at the last sampling instant
  real last_time, last_p, last_n;    // time and source at the last step
  realtime fall_time, rise_time;
  real track_length = 0.0;          // of the previous track phase, ns
  real window;                      // integrated end of each track phase, ns
  real held_now = 0.0;
  real input_slope = 0.0;            // differential source slope at the sampling instant, V/ns
  real last_selected = 0.0;          // held difference of the last decimated sample
  real last_difference = 0.0;        // bottom-plate difference at the last sampling instant
  real plate_target_p, plate_target_n, plate_time;
  logic plate_pending = 1'b0;
  real plate_value_p, plate_value_n;
  real pad_time = 0.0;

  // PARAMETER FILE
  function automatic void check(input real value, input string name);
    if (value == Unset) $fatal(1, "track_hold: parameter %s missing", name);
  endfunction

`define READ_LIST(array, count) \
  for (int i = 0; i < (count); i++) begin \
    code = $fscanf(fd, "%f", array[i]); \
    if (code != 1) $fatal(1, "track_hold: parameter %s has too few values", name); \
  end

  task automatic read_parameters;
    string path, name;
    int fd, code, count;
    real value;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "track_hold: no +params=FILE");
    void'($value$plusargs("step=%f", step));
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "track_hold: cannot open %s", path);
    for (int i = 0; i < 4; i++) begin
      held[i] = Unset; droop_p[i] = Unset; droop_n[i] = Unset;
    end
    for (int i = 0; i < 3; i++) begin
      plate_common[i] = Unset; input_p[i] = Unset;
      input_n[i] = Unset; bottom_cap_p[i] = Unset; bottom_cap_n[i] = Unset; top_common[i] = Unset;
    end
    for (int i = 0; i < 9; i++) begin main_p[i] = Unset; main_n[i] = Unset; end
    for (int i = 0; i < 5; i++) early[i] = Unset;
    for (int i = 0; i < 3; i++) plate_slope[i] = Unset;
    for (int i = 0; i < 6; i++) plate[i] = Unset;
    while ($fscanf(fd, "%s", name) == 1) begin
      code = 1;
      if (name == "held") begin
        `READ_LIST(held, 4)
      end else if (name == "main_p") begin
        `READ_LIST(main_p, 9)
      end else if (name == "main_n") begin
        `READ_LIST(main_n, 9)
      end else if (name == "early") begin
        `READ_LIST(early, 5)
      end else if (name == "plate") begin
        `READ_LIST(plate, 6)
      end else if (name == "plate_slope") begin
        `READ_LIST(plate_slope, 3)
      end else if (name == "plate_common") begin
        `READ_LIST(plate_common, 3)
      end else if (name == "droop_p") begin
        `READ_LIST(droop_p, 4)
      end else if (name == "droop_n") begin
        `READ_LIST(droop_n, 4)
      end else if (name == "input_p") begin
        `READ_LIST(input_p, 3)
      end else if (name == "input_n") begin
        `READ_LIST(input_n, 3)
      end else if (name == "bottom_p") begin
        `READ_LIST(bottom_cap_p, 3)
      end else if (name == "bottom_n") begin
        `READ_LIST(bottom_cap_n, 3)
      end else if (name == "top_common") begin
        `READ_LIST(top_common, 3)
      end else if (name == "buffer_p" || name == "buffer_n" || name == "fall_gate" || name == "early_gates"
                   || name == "early_off1" || name == "early_off3" || name == "early_off5") begin
        code = $fscanf(fd, "%d", count);
        if (code != 1 || count < 2 || count > TableSize)
          $fatal(1, "track_hold: table %s has a bad length", name);
        if (name == "buffer_p" || name == "buffer_n") begin
          if (buffer_points != 0 && count != buffer_points)
            $fatal(1, "track_hold: buffer tables differ in length");
          buffer_points = count;
        end else if (name == "fall_gate") begin
          fall_points = count;
        end else begin
          if (gate_points != 0 && count != gate_points)
            $fatal(1, "track_hold: turn-off tables differ in length");
          gate_points = count;
        end
        if (name == "buffer_p") begin
          `READ_LIST(buffer_p, count)
        end else if (name == "buffer_n") begin
          `READ_LIST(buffer_n, count)
        end else if (name == "fall_gate") begin
          `READ_LIST(fall_gate, count)
        end else if (name == "early_gates") begin
          `READ_LIST(early_gates, count)
        end else if (name == "early_off1") begin
          `READ_LIST(early_off1, count)
        end else if (name == "early_off3") begin
          `READ_LIST(early_off3, count)
        end else begin
          `READ_LIST(early_off5, count)
        end
      end else begin
        code = $fscanf(fd, "%f", value);
        if (name == "vcm") vcm = value;
        else if (name == "source_ohm") source_ohm = value;
        else if (name == "sample_delay") sample_delay = value;
        else if (name == "common") common = value;
        else if (name == "drop_limit") drop_limit = value;
        else if (name == "xcm") xcm = value;
        else if (name == "held_common") held_common = value;
        else if (name == "share") share = value;
        else if (name == "bottom_pn") bottom_pn = value;
        else if (name == "bottom_np") bottom_np = value;
        else if (name == "cross_p") cross_p = value;
        else if (name == "cross_n") cross_n = value;
        else if (name == "early_common") early_common = value;
        else if (name == "top_capacitance") top_capacitance = value;
        else if (name == "fall_start") fall_start = value;
        else if (name == "fall_step") fall_step = value;
        else if (name == "plate_memory") plate_memory = value;
        else if (name == "coupling_p") coupling_p = value;
        else if (name == "coupling_n") coupling_n = value;
        else if (name == "tie") tie = value;
        else if (name == "buffer_start") buffer_start = value;
        else if (name == "buffer_step") buffer_step = value;
        else if (name == "buffer_tau") buffer_tau = value;
        else $fatal(1, "track_hold: unknown parameter %s", name);
      end
      if (code != 1) $fatal(1, "track_hold: parameter %s has no value", name);
    end
    $fclose(fd);

    check(vcm, "vcm"); check(source_ohm, "source_ohm");
    check(top_capacitance, "top_capacitance"); check(fall_start, "fall_start");
    check(fall_step, "fall_step"); check(plate_memory, "plate_memory");
    check(sample_delay, "sample_delay"); check(common, "common"); check(xcm, "xcm");
    check(drop_limit, "drop_limit");
    check(held_common, "held_common"); check(share, "share");
    check(bottom_pn, "bottom_pn"); check(bottom_np, "bottom_np"); check(cross_p, "cross_p");
    check(cross_n, "cross_n"); check(early_common, "early_common");
    check(coupling_p, "coupling_p"); check(coupling_n, "coupling_n"); check(tie, "tie");
    check(buffer_start, "buffer_start"); check(buffer_step, "buffer_step");
    check(buffer_tau, "buffer_tau");
    for (int i = 0; i < 4; i++) begin
      check(held[i], "held"); check(droop_p[i], "droop_p"); check(droop_n[i], "droop_n");
    end
    for (int i = 0; i < 3; i++) begin
      check(plate_common[i], "plate_common"); check(input_p[i], "input_p"); check(input_n[i], "input_n"); check(bottom_cap_p[i], "bottom_p");
      check(bottom_cap_n[i], "bottom_n"); check(top_common[i], "top_common");
    end
    for (int i = 0; i < 9; i++) begin check(main_p[i], "main_p"); check(main_n[i], "main_n"); end
    for (int i = 0; i < 5; i++) check(early[i], "early");
    for (int i = 0; i < 3; i++) check(plate_slope[i], "plate_slope");
    for (int i = 0; i < 6; i++) check(plate[i], "plate");
    if (buffer_points == 0) $fatal(1, "track_hold: buffer tables missing");
    if (fall_points == 0 || gate_points == 0) $fatal(1, "track_hold: turn-off tables missing");
    if (step <= 0.0) $fatal(1, "track_hold: step must be positive");
  endtask

  initial begin
    read_parameters();
    window = 12.0e9 * (source_ohm + 1.0 / main_p[0]) * bottom_cap_p[0];
    ready = 1'b1;
    bottom_p = common;
    bottom_n = common;
    previous_p = common;
    previous_n = common;
    current_p = 0.0;
    current_n = 0.0;
    plate_value_p = vcm;
    plate_value_n = vcm;
    padp = vcm;
    padn = vcm;
    outp = held_common;
    outn = held_common;
  end

  // CLOCK PHASES
  // trk_e follows the clock by the generator's delay. Its fall ends the track
  // phase, and hold covers the rest of the cycle.
  always @(clk) begin
    wait (ready);
    trk_e <= #(1.0e9 * sample_delay) clk;
  end

  // MAIN SWITCH
  // Current i from the source through 50 ohm and the switch into the bottom
  // plate, i = f(in, in - a) with in = source - R (i + Cin dsource/dt),
  // solved by Newton's method from the last step's current. The drop terms
  // are held at the edge of their fitted range, which only the start of a
  // track phase leaves.
  function automatic real switch_current(input real source, input real source_slope, input real bottom,
                                         input real previous, input real start, input bit side_n);
    real c0, c1, c2, c3, c4, c5, c6, c7, c8;
    real i, level, w, u, clipped, memory, conductance, value, slope_w, slope_u, charging, d0, d1, d2;
    if (side_n) begin
      d0 = input_n[0]; d1 = input_n[1]; d2 = input_n[2];
    end else begin
      d0 = input_p[0]; d1 = input_p[1]; d2 = input_p[2];
    end
    if (side_n) begin
      c0 = main_n[0]; c1 = main_n[1]; c2 = main_n[2]; c3 = main_n[3]; c4 = main_n[4];
      c5 = main_n[5]; c6 = main_n[6]; c7 = main_n[7]; c8 = main_n[8];
    end else begin
      c0 = main_p[0]; c1 = main_p[1]; c2 = main_p[2]; c3 = main_p[3]; c4 = main_p[4];
      c5 = main_p[5]; c6 = main_p[6]; c7 = main_p[7]; c8 = main_p[8];
    end
    i = start;
    w = source - common;
    repeat (2) begin
      // The input's own capacitance draws its current through the source
      // resistor too, taken at the last level and the source's slope.
      charging = 1.0e9 * source_slope * (d0 + w * (d1 + w * d2));
      level = source - source_ohm * (i + charging);
      w = level - common;
      u = level - bottom;
      clipped = u > drop_limit ? drop_limit : (u < -drop_limit ? -drop_limit : u);
      memory = previous - level;
      conductance = c0 + w * (c1 + w * (c2 + w * c3)) + memory * (c7 + c8 * w);
      value = u * conductance + clipped * clipped * (c4 + c5 * w + c6 * clipped);
      slope_w = u * (c1 + w * (2.0 * c2 + 3.0 * w * c3) - (c7 + c8 * w) + c8 * memory)
                + clipped * clipped * c5;
      slope_u = conductance;
      if (clipped == u) slope_u = slope_u + clipped * (2.0 * (c4 + c5 * w) + 3.0 * c6 * clipped);
      i = i - (i - value) / (1.0 + source_ohm * (slope_w + slope_u));
    end
    return i;
  endfunction

  // TRACK NETWORK
  // Bottom plates driven by the switch currents through their capacitance
  // block, while the early switch holds the top plates together.
  task automatic slopes(input real bottom_p_now, input real bottom_n_now, input real source_p,
                        input real source_n, input real slope_source_p, input real slope_source_n,
                        output real slope_p, output real slope_n);
    real wp, wn, own_p, own_n, drive_p, drive_n, determinant;
    current_p = switch_current(source_p, slope_source_p, bottom_p_now, previous_p, current_p, 1'b0);
    current_n = switch_current(source_n, slope_source_n, bottom_n_now, previous_n, current_n, 1'b1);
    wp = bottom_p_now - common;
    wn = bottom_n_now - common;
    own_p = bottom_cap_p[0] + wp * (bottom_cap_p[1] + wp * bottom_cap_p[2]);
    own_n = bottom_cap_n[0] + wn * (bottom_cap_n[1] + wn * bottom_cap_n[2]);
    drive_p = current_p - 1.0e9 * cross_p * slope_source_p;
    drive_n = current_n - 1.0e9 * cross_n * slope_source_n;
    determinant = own_p * own_n - bottom_pn * bottom_np;
    slope_p = 1.0e-9 * (own_n * drive_p - bottom_pn * drive_n) / determinant;
    slope_n = 1.0e-9 * (own_p * drive_n - bottom_np * drive_p) / determinant;
  endtask

  task automatic advance(input real to_time, input real source_p, input real source_n);
    real h, slope_p1, slope_n1, slope_p2, slope_n2;
    real rate_p, rate_n;
    h = to_time - last_time;
    if (h <= 0.0) return;
    rate_p = (source_p - last_p) / h;
    rate_n = (source_n - last_n) / h;
    slopes(bottom_p, bottom_n, last_p, last_n, rate_p, rate_n, slope_p1, slope_n1);
    slopes(bottom_p + h * slope_p1, bottom_n + h * slope_n1, source_p, source_n, rate_p, rate_n,
           slope_p2, slope_n2);
    bottom_p = bottom_p + 0.5 * h * (slope_p1 + slope_p2);
    bottom_n = bottom_n + 0.5 * h * (slope_n1 + slope_n2);
    last_time = to_time;
    last_p = source_p;
    last_n = source_n;
  endtask

  // TABLE LOOKUP
  // A position on a table's grid, held to its ends, and the cell it falls in.
  function automatic real table_position(input real position, input int points);
    if (position < 0.0) return 0.0;
    if (position > points - 1) return points - 1;
    return position;
  endfunction

  function automatic int table_index(input real position, input int points);
    int index;
    index = int'($floor(position));
    if (index > points - 2) index = points - 2;
    return index;
  endfunction

  // EARLY SWITCH
  // Current from xp to xn against v = xp - xn, with the gate at a level of
  // its turn-off. The top plates' common mode scales it.
  task automatic early_current(input real v, input real gate, input real scale, output real current,
                               output real slope, output real tie_now);
    real position, fraction, e1, e3, e5;
    int index;
    position = table_position((early_gates[0] - gate) / (early_gates[0] - early_gates[1]), gate_points);
    index = table_index(position, gate_points);
    fraction = position - index;
    e1 = early_off1[index] + fraction * (early_off1[index + 1] - early_off1[index]);
    e3 = early_off3[index] + fraction * (early_off3[index + 1] - early_off3[index]);
    e5 = early_off5[index] + fraction * (early_off5[index + 1] - early_off5[index]);
    tie_now = tie * e1 / early_off1[0];
    slope = scale * (e1 + v * v * (3.0 * e3 + 5.0 * v * v * e5));
    current = scale * v * (e1 + v * v * (e3 + v * v * e5));
  endtask

  function automatic real fall_level(input real offset);
    real position, fraction;
    int index;
    position = table_position((offset - fall_start) / fall_step, fall_points);
    index = table_index(position, fall_points);
    fraction = position - index;
    return fall_gate[index] + fraction * (fall_gate[index + 1] - fall_gate[index]);
  endfunction

  // SOURCE HISTORY
  // The turn-off is integrated once trk_e has fallen, from the source as it
  // was read on the step grid, taken linearly between reads.
  localparam int HistorySize = 8;
  real history_time[HistorySize], history_p[HistorySize], history_n[HistorySize];
  int history_count = 0;

  task automatic remember(input real now, input real source_p, input real source_n);
    for (int k = HistorySize - 1; k > 0; k--) begin
      history_time[k] = history_time[k - 1];
      history_p[k] = history_p[k - 1];
      history_n[k] = history_n[k - 1];
    end
    history_time[0] = now;
    history_p[0] = source_p;
    history_n[0] = source_n;
    if (history_count < HistorySize) history_count++;
  endtask

  task automatic source_at(input real when, output real source_p, output real source_n);
    int k;
    real fraction;
    k = 0;
    while (k < history_count - 2 && history_time[k + 1] > when) k++;
    fraction = (when - history_time[k + 1]) / (history_time[k] - history_time[k + 1]);
    source_p = history_p[k + 1] + fraction * (history_p[k] - history_p[k + 1]);
    source_n = history_n[k + 1] + fraction * (history_n[k] - history_n[k + 1]);
  endtask

  task automatic advance_to(input real when);
    real source_p, source_n;
    source_at(when, source_p, source_n);
    advance(when, source_p, source_n);
  endtask

  // SAMPLING
  // The top plates' differential charge q = Ctop v + cp ap + cn an changes
  // only through the early switch and the ties, so it is integrated through
  // their turn-off and is frozen after it. The held difference is that charge
  // on the hold capacitance, with the static part of the held transfer.
  task automatic sample;
    real level, top, scale, source_p, source_n, slope_p, slope_n, target, v, value, slope, tie_now;
    real charge, when, last, fine, gate, difference, hold_capacitance, current, rate_p, rate_n;
    last = fall_time + 1.0e9 * (fall_start + (fall_points - 1) * fall_step);
    when = fall_time + 1.0e9 * fall_start;
    if (last_time < when) advance_to(when);
    source_at(fall_time + SlopeStep, source_p, source_n);
    input_slope = source_p - source_n;
    source_at(fall_time - SlopeStep, source_p, source_n);
    input_slope = (input_slope - source_p + source_n) / (2.0 * SlopeStep);
    level = bottom_p - bottom_n;
    top = top_common[0] + top_common[1] * level * level + top_common[2] * last_difference * last_difference;
    scale = 1.0 + early_common * (top - xcm);

    // Quasi-static start: 2 Ie(v) + Gtie v equals the difference of the
    // currents through the hold capacitors into the two top plates.
    source_at(last_time - 0.5 * step, rate_p, rate_n);
    source_at(last_time, source_p, source_n);
    rate_p = (source_p - rate_p) / (0.5 * step);
    rate_n = (source_n - rate_n) / (0.5 * step);
    slopes(bottom_p, bottom_n, source_p, source_n, rate_p, rate_n, slope_p, slope_n);
    target = -1.0e9 * (coupling_p * slope_p + coupling_n * slope_n);
    gate = fall_level(1.0e-9 * (last_time - fall_time));
    v = target / (2.0 * scale * early_off1[0] + tie);
    repeat (4) begin
      early_current(v, gate, scale, current, slope, tie_now);
      value = 2.0 * current + tie_now * v - target;
      v = v - value / (2.0 * slope + tie_now);
    end
    charge = top_capacitance * v + coupling_p * bottom_p + coupling_n * bottom_n;

    // Turn-off, implicit in the charge. Over its 160 ps the bottom plates
    // keep the slopes they had at its start. Once the switch and ties are
    // off, the charge no longer moves.
    fine = 2.0e-3;
    when = last_time;
    tie_now = tie;
    while (when < last - 1.0e-9 && tie_now > 1.0e-6 * tie) begin
      when = when + fine;
      bottom_p = bottom_p + fine * slope_p;
      bottom_n = bottom_n + fine * slope_n;
      gate = fall_level(1.0e-9 * (when - fall_time));
      target = charge - coupling_p * bottom_p - coupling_n * bottom_n;
      repeat (2) begin
        early_current(v, gate, scale, current, slope, tie_now);
        value = top_capacitance * v + 2.0e-12 * (2.0 * current + tie_now * v) - target;
        v = v - value / (top_capacitance + 2.0e-12 * (2.0 * slope + tie_now));
      end
      charge = top_capacitance * v + coupling_p * bottom_p + coupling_n * bottom_n;
    end

    difference = bottom_p - bottom_n;
    hold_capacitance = -coupling_p / held[1];
    held_now = -charge / hold_capacitance + held[0] + difference * difference * (held[2] + difference * held[3]);
    last_difference = difference;
    previous_p = source_p - source_ohm * current_p;
    previous_n = source_n - source_ohm * current_n;
  endtask

  // TRACK PHASE
  // The sample forgets the start of the track phase within a few time
  // constants, so only its last twelve are integrated, from the bottom plates
  // at the source. The previous phase's length places them, and the grid
  // stops short of the turn-off, which is integrated once trk_e has fallen.
  always @(posedge trk_e) begin : track_phase
    real wait_for, turn_off, done;
    rise_time = $realtime;
    outp = xcm;
    outn = xcm;
    wait_for = track_length - window;
    if (wait_for > 0.0) #(wait_for);
    if (!trk_e) $fatal(1, "track_hold: track phase shorter than the one before");
    turn_off = track_length > 0.0 ? rise_time + track_length + 1.0e9 * fall_start : 1.0e30;
    last_time = $realtime;
    last_p = inp;
    last_n = inn;
    bottom_p = inp;
    bottom_n = inn;
    current_p = 0.0;
    current_n = 0.0;
    history_count = 0;
    remember($realtime, inp, inn);
    forever begin
      #(step);
      remember($realtime, inp, inn);
      if (trk_e) begin
        if ($realtime <= turn_off) advance($realtime, inp, inn);
      end else begin
        done = fall_time + 1.0e9 * (fall_start + (fall_points - 1) * fall_step);
        if ($realtime >= done) begin
          sample();
          track_length = fall_time - rise_time;
          sample_taken();
          disable track_phase;
        end
      end
    end
  end

  always @(negedge trk_e) fall_time = $realtime;

  // HOLD OUTPUTS AND TEST SAMPLE
  task automatic sample_taken;
    real shared, level, difference;
    shared = (test_on && tsel) ? share * held_now : held_now;
    outp = held_common + 0.5 * shared;
    outn = held_common - 0.5 * shared;
    if (test_on && tclr) begin
      plate_value_p = vcm;
      plate_value_n = vcm;
      plate_pending = 1'b0;
      plates_held = 1'b0;
    end
    if (test_on && tsel) begin
      level = held_now;
      difference = plate[0] + level * (plate[1] + level * (plate[2] + level * (plate[3] + level * (plate[4]
                   + level * plate[5]))))
                   + input_slope * (plate_slope[0] + level * level * (plate_slope[1] + level * level * plate_slope[2]))
                   + plate_memory * last_selected;
      plate_target_p = plate_common[0] + level * (plate_common[1] + level * plate_common[2]) + 0.5 * difference;
      plate_target_n = plate_common[0] + level * (plate_common[1] + level * plate_common[2]) - 0.5 * difference;
      last_selected = level;
      plate_pending = 1'b1;
    end
  endtask

  // DECIMATION CONTROLLER
  decimator controller (
      .clk(trk_e),
      .rst_n(rst_n),
      .test_en(test_en),
      .tclr(tclr),
      .tsel(tsel),
      .tvalid(tvalid),
      .test_on(test_on)
  );

  // TEST PLATES AND PADS
  // The readout joins the plates as the selected hold ends. From then each
  // plate drifts at the rate that the droop block read for its level late in
  // the hold, and each pad follows its buffer's transfer of its plate with the
  // buffer's settling time constant.
  function automatic real offset(input real level, input bit side_n);
    real position, fraction, low, high;
    int index;
    position = table_position((level - buffer_start) / buffer_step, buffer_points);
    index = table_index(position, buffer_points);
    fraction = position - index;
    low = side_n ? buffer_n[index] : buffer_p[index];
    high = side_n ? buffer_n[index + 1] : buffer_p[index + 1];
    return low + fraction * (high - low);
  endfunction

  function automatic real drift(input real level, input bit side_n);
    if (side_n) return droop_n[0] + level * (droop_n[1] + level * (droop_n[2] + level * droop_n[3]));
    return droop_p[0] + level * (droop_p[1] + level * (droop_p[2] + level * droop_p[3]));
  endfunction

  always @(trk_e) begin : pads
    real now, elapsed, plate_p, plate_n, target_p, target_n, weight;
    now = $realtime;
    if (trk_e && plate_pending) begin
      plate_value_p = plate_target_p;
      plate_value_n = plate_target_n;
      plate_time = now;
      plate_pending = 1'b0;
      plates_held = 1'b1;
    end
    plate_p = plate_value_p;
    plate_n = plate_value_n;
    if (plates_held) begin
      elapsed = 1.0e-9 * (now - plate_time);
      plate_p = plate_p + drift(plate_value_p, 1'b0) * elapsed;
      plate_n = plate_n + drift(plate_value_n, 1'b1) * elapsed;
    end
    if (test_on) begin
      target_p = plate_p + offset(plate_p, 1'b0);
      target_n = plate_n + offset(plate_n, 1'b1);
    end else begin
      target_p = vcm;
      target_n = vcm;
    end
    weight = 1.0 - $exp(-1.0e-9 * (now - pad_time) / buffer_tau);
    padp = padp + weight * (target_p - padp);
    padn = padn + weight * (target_n - padn);
    pad_time = now;
  end

endmodule
