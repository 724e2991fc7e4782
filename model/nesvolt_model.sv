// Real-number model of the Nesvolt charge pump, updated once a clock cycle.
`timescale 1ns/1ps

module nesvolt_model (
  input  logic CLK,
  input  logic EN,
  input  logic TEST,
  input  logic PUMP_EN,
  input  logic LOAD_EN,
  input  logic [1:0] LEVEL,  // latched output level, the SEL code
  output logic CLKCTRL,
  output logic RUN,
  output logic HELD
);

  // PARAMETERS
  // Figures of the model bench at tt, replaced by +params=FILE (a name and its
  // value a line). Each stage is a curve of its output current against its
  // headroom (output less input), measured with the stage pumping every cycle
  // into a fixed output, and given a point a line (stageN_point HEADROOM CURRENT).
  // A level is given by its divider and its mode, each a line with the level first
  // (divider_ratio LEVEL RATIO, doubler LEVEL 0 or 1), and a file that leaves a
  // level out leaves the model unable to release at that level.
  localparam integer CURVE_POINTS = 8;

  real vdd                 = 1.8;
  real vref                = 1.2;
  real headroom_point [1:2][1:CURVE_POINTS] = '{
    '{0.3094, 0.5206, 0.7555, 1.0120, 0.0, 0.0, 0.0, 0.0},
    '{0.1550, 0.5490, 0.9391, 1.3180, 1.4590, 0.0, 0.0, 0.0}};
  real current_point [1:2][1:CURVE_POINTS] = '{
    '{404.6e-6, 366.0e-6, 330.7e-6, 265.3e-6, 0.0, 0.0, 0.0, 0.0},
    '{453.1e-6, 403.9e-6, 324.1e-6, 151.2e-6, -1277.4e-6, 0.0, 0.0, 0.0}};
  integer curve_points [1:2] = '{4, 5};
  real input_loss [1:2]    = '{15.9e-6, 9.3e-6};     // A drawn at a stage's input beyond its output current
  real supply_loss [1:2]   = '{94.6e-6, 131.6e-6};   // A drawn by a stage's plates beyond its output current
  real divider_ratio [0:3] = '{2.9631, 2.7118, 2.4654, 2.2189};        // VBIAS over TAP
  real divider_resistance [0:3] = '{613.3e3, 643.8e3, 683.9e3, 740.1e3};  // ohm, VBIAS to VSS while released
  logic doubler_level [0:3] = '{1'b0, 1'b0, 1'b1, 1'b1};  // stage 1 stays parked and stage 2 pumps alone
  logic level_given [0:3] = '{1'b1, 1'b1, 1'b1, 1'b1};
  real comparator_offset   = -1.05e-3;   // V at TAP, added to VREF
  real park_cycles         = 18;        // stage 1 pumps from this cycle on, the first whole one being 0
  real discharge_ns        = 307.7;     // disable to every hold engaged
  real hold_resistance     = 295.9;     // ohm, VBIAS to VDD once disabled
  real out1_hold_resistance = 115.5;    // ohm, OUT1 to VDD while stage 1 is parked
  real out1_capacitance    = 11.0e-12;  // F, effective on OUT1 once stage 1 has joined
  real testload_current    = 100.0e-6;  // A, internal load while LOAD_EN is high
  real idle_current        = 28.3e-6;   // A from VDD while released, clock and comparator
  real output_capacitance  = 101.0e-12; // F on VBIAS, on chip and photodiode
  real dark_current        = 10.0e-9;   // A, photodiode
  real diode_drop          = 0.7;       // V, lowest VBIAS below VDD
  real iload               = 0.0;       // A, bench load on VBIAS

  // STATE
  real vbias;                           // V, read by benches
  real out1;                            // V
  logic ctrl_gate = 1'b0;
  logic engaged;                        // every hold engaged
  logic released;
  logic started;
  logic park_done;                      // stage 1's park count has run out
  logic joined;                         // stage 1 pumps
  logic pump_cycle;
  integer cycle;                        // whole cycles since the release, -1 before the first
  realtime last_rise;
  realtime period;
  real vbias_start;
  real vbias_half;                      // VBIAS just before the second transfer
  real vbias_end;
  real second_step;                     // V of the second transfer
  realtime enable_time;
  realtime update_time;                 // time of vbias_end
  integer disable_count;

  // CYCLE RECORD
  // One entry a cycle since the last release, for the model's own figures.
  localparam integer RECORD_SIZE = 16384;
  real record_start  [0:RECORD_SIZE-1];
  real record_mean   [0:RECORD_SIZE-1];
  real record_peak   [0:RECORD_SIZE-1];
  real record_low    [0:RECORD_SIZE-1];
  real record_supply [0:RECORD_SIZE-1]; // C from VDD
  real record_output [0:RECORD_SIZE-1]; // J into the loads outside the macro
  real record_vstart [0:RECORD_SIZE-1];
  logic record_pumped [0:RECORD_SIZE-1];
  integer record_count;

  // PARAMETER FILE
  task automatic load_parameters(input string path);
    integer file, status, line_number, stage, point, level;
    string name, line;
    real value, second;
    logic known;
    logic ratio_given [0:3];
    logic resistance_given [0:3];
    logic mode_given [0:3];
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("nesvolt_model: cannot open parameter file %s", path);
      $fatal(1);
    end

    // A file gives whole curves and its own levels of the divider.
    curve_points[1] = 0;
    curve_points[2] = 0;
    for (level = 0; level < 4; level = level + 1) begin
      ratio_given[level] = 1'b0;
      resistance_given[level] = 1'b0;
      mode_given[level] = 1'b0;
    end
    line_number = 0;
    while (!$feof(file)) begin
      line = "";
      status = $fgets(line, file);
      line_number = line_number + 1;
      if (status == 0 || line.len() == 0 || line == "\n" || line[0] == "#")
        continue;
      status = $sscanf(line, "%s %f %f", name, value, second);
      known = 1'b1;
      stage = name == "stage1_point" ? 1 : name == "stage2_point" ? 2 : 0;
      level = int'(value);
      if (status == 3 && stage > 0 && curve_points[stage] < CURVE_POINTS) begin
        curve_points[stage] = curve_points[stage] + 1;
        headroom_point[stage][curve_points[stage]] = value;
        current_point[stage][curve_points[stage]] = second;
      end else if (status == 3 && value == level && level >= 0 && level < 4
                   && (name == "divider_ratio" || name == "divider_resistance"
                       || name == "doubler" && (second == 0 || second == 1))) begin
        if (name == "divider_ratio") begin
          divider_ratio[level] = second;
          ratio_given[level] = 1'b1;
        end else if (name == "divider_resistance") begin
          divider_resistance[level] = second;
          resistance_given[level] = 1'b1;
        end else begin
          doubler_level[level] = second == 1;
          mode_given[level] = 1'b1;
        end
      end else if (status == 2) begin
        if (name == "vdd") vdd = value;
        else if (name == "vref") vref = value;
        else if (name == "stage1_input_loss") input_loss[1] = value;
        else if (name == "stage1_supply_loss") supply_loss[1] = value;
        else if (name == "stage2_input_loss") input_loss[2] = value;
        else if (name == "stage2_supply_loss") supply_loss[2] = value;
        else if (name == "comparator_offset") comparator_offset = value;
        else if (name == "park_cycles") park_cycles = value;
        else if (name == "discharge_ns") discharge_ns = value;
        else if (name == "hold_resistance") hold_resistance = value;
        else if (name == "out1_hold_resistance") out1_hold_resistance = value;
        else if (name == "out1_capacitance") out1_capacitance = value;
        else if (name == "testload_current") testload_current = value;
        else if (name == "idle_current") idle_current = value;
        else if (name == "output_capacitance") output_capacitance = value;
        else if (name == "dark_current") dark_current = value;
        else known = 1'b0;
      end else begin
        known = 1'b0;
      end
      if (!known) begin
        $display("nesvolt_model: %s:%0d: cannot use '%s'", path, line_number, line);
        $fatal(1);
      end
    end
    $fclose(file);

    // Checks
    for (stage = 1; stage <= 2; stage = stage + 1) begin
      if (curve_points[stage] < 2) begin
        $display("nesvolt_model: %s gives fewer than two points of the stage %0d curve", path, stage);
        $fatal(1);
      end
      for (point = 2; point <= curve_points[stage]; point = point + 1)
        if (headroom_point[stage][point] <= headroom_point[stage][point - 1]) begin
          $display("nesvolt_model: %s: stage %0d headroom does not rise at point %0d", path, stage, point);
          $fatal(1);
        end
    end
    known = 1'b0;
    for (level = 0; level < 4; level = level + 1) begin
      if (ratio_given[level] !== resistance_given[level] || ratio_given[level] !== mode_given[level]) begin
        $display("nesvolt_model: %s gives only some of the divider and the mode at level %0d", path, level);
        $fatal(1);
      end
      level_given[level] = ratio_given[level];
      if (level_given[level]) begin
        known = 1'b1;
        if (divider_ratio[level] <= 1 || divider_resistance[level] <= 0) begin
          $display("nesvolt_model: %s holds a divider out of range at level %0d", path, level);
          $fatal(1);
        end
      end
    end
    if (!known) begin
      $display("nesvolt_model: %s gives no level", path);
      $fatal(1);
    end
    if (output_capacitance <= 0 || park_cycles < 0 || discharge_ns < 0 || hold_resistance <= 0
        || out1_hold_resistance <= 0 || out1_capacitance < 0) begin
      $display("nesvolt_model: %s holds a value out of range", path);
      $fatal(1);
    end
  endtask

  // LEVEL
  // LEVEL is read while released only, at every cycle, as the analog top reads its pins.
  function automatic logic doubler();
    return doubler_level[LEVEL];
  endfunction

  task automatic check_level();
    if ($isunknown(LEVEL)) begin
      $display("nesvolt_model: LEVEL is unknown while released, at %0t ns", $realtime);
      $fatal(1);
    end
    if (!level_given[LEVEL]) begin
      $display("nesvolt_model: level %b is not in the parameter file", LEVEL);
      $fatal(1);
    end
  endtask

  // EQUATIONS
  function automatic real trip_point();
    return divider_ratio[LEVEL] * (vref + comparator_offset);
  endfunction

  function automatic real divider_current(input real output_voltage);
    return output_voltage / divider_resistance[LEVEL];
  endfunction

  function automatic real external_load();
    return iload + dark_current + (LOAD_EN === 1'b1 ? testload_current : 0.0);
  endfunction

  // VBIAS while every hold is engaged, the loads drawn through the output hold.
  function automatic real held_level();
    return vdd - external_load() * hold_resistance;
  endfunction

  always @(LOAD_EN)
    if (engaged)
      vbias = held_level();

  // A stage is a Thevenin source whose open-circuit output and resistance are
  // those of the segment of its curve that holds the present headroom. Below the
  // first point the current stays at its first value, because the switches limit
  // it there, and beyond the last the last segment is extended.
  function automatic real stage_current(input integer stage, input real headroom);
    integer segment;
    real h0, h1, i0, i1;
    if (headroom < headroom_point[stage][1])
      return current_point[stage][1];
    segment = 1;
    while (segment < curve_points[stage] - 1 && headroom > headroom_point[stage][segment + 1])
      segment = segment + 1;
    h0 = headroom_point[stage][segment];
    h1 = headroom_point[stage][segment + 1];
    i0 = current_point[stage][segment];
    i1 = current_point[stage][segment + 1];
    return i0 + (i1 - i0) * (headroom - h0) / (h1 - h0);
  endfunction

  // Open-circuit gain (headroom at zero current over VDD) and output resistance
  // of a stage, from the segment nearest its zero crossing.
  function automatic real stage_resistance(input integer stage);
    integer last;
    last = curve_points[stage];
    return (headroom_point[stage][last] - headroom_point[stage][last - 1])
         / (current_point[stage][last - 1] - current_point[stage][last]);
  endfunction

  function automatic real stage_gain(input integer stage);
    integer last;
    last = curve_points[stage];
    return (headroom_point[stage][last - 1] + current_point[stage][last - 1] * stage_resistance(stage)) / vdd;
  endfunction

  // OUT1 is fed by stage 1 once it pumps, else by its hold to VDD (the park, and
  // the doubler), and drained by stage 2's output current and input loss. While
  // stage 1 pumps, OUT1's effective capacitance (reservoir and flying capacitors)
  // takes the difference over the half.
  function automatic real out1_feed(input real node, input logic stage1_on);
    return stage1_on ? stage_current(1, node - vdd) : (vdd - node) / out1_hold_resistance;
  endfunction

  function automatic real out1_drain(input real node, input real output_voltage, input logic stage1_on,
                                     input real seconds);
    return stage_current(2, output_voltage - node) + input_loss[2]
         + (stage1_on ? out1_capacitance * (node - out1) / seconds : 0.0);
  endfunction

  // Pump output current of one transfer at VBIAS, with OUT1 (middle) where its
  // feed meets its drain. The balance is solved backwards in time by bisection,
  // so that a small capacitance stays stable, and the hold settles OUT1 within the half.
  real middle;                          // OUT1 after the transfer

  function automatic real pump_current(input real output_voltage, input logic stage1_on,
                                       input real seconds);
    real low, high;
    integer step;
    low = vdd - 1.0;
    high = output_voltage + 1.0;
    for (step = 0; step < 40; step = step + 1) begin
      middle = 0.5 * (low + high);
      if (out1_feed(middle, stage1_on) > out1_drain(middle, output_voltage, stage1_on, seconds))
        low = middle;
      else
        high = middle;
    end
    middle = 0.5 * (low + high);
    return stage_current(2, output_voltage - middle);
  endfunction

  // Supply charge of a cycle. Every pumping stage draws the charge that it passes
  // on once at its input and once at its plates, with its losses. While stage 1
  // is parked, stage 2's input is drawn from VDD through the OUT1 hold.
  function automatic real supply_charge(input real charge, input real seconds, input logic pumped,
                                        input logic stage1_on);
    real stage2_input, stage2_plates, stage1_input, stage1_plates;
    stage2_input = charge + input_loss[2] * seconds;
    stage2_plates = charge + supply_loss[2] * seconds;
    stage1_input = stage2_input + input_loss[1] * seconds;
    stage1_plates = stage2_input + supply_loss[1] * seconds;
    if (!pumped)
      return idle_current * seconds;
    if (stage1_on)
      return idle_current * seconds + stage1_input + stage1_plates + stage2_plates;
    return idle_current * seconds + stage2_input + stage2_plates;
  endfunction

  // ENABLE SEQUENCING
  initial begin : start
    string path;
    if ($value$plusargs("params=%s", path))
      load_parameters(path);
    if ($value$plusargs("iload=%f", iload) && iload < 0) begin
      $display("nesvolt_model: negative +iload");
      $fatal(1);
    end
    vbias = held_level();
    out1 = vdd;
    vbias_end = vbias;
    second_step = 0.0;
    engaged = 1'b1;
    released = 1'b0;
    started = 1'b0;
    park_done = 1'b0;
    joined = 1'b0;
    pump_cycle = 1'b0;
    cycle = -1;
    RUN = 1'b0;
    last_rise = 0;
    period = 20.0;
    enable_time = 0;
    disable_count = 0;
    record_count = 0;
  end

  // The latch is transparent while CLK is low, so CLKCTRL passes whole pulses only.
  always_latch
    if (!CLK) ctrl_gate = EN | TEST;
  assign CLKCTRL = CLK & ctrl_gate;

  assign HELD = ~PUMP_EN & engaged;

  always @(posedge PUMP_EN)
    enable_time = $realtime;

  // A release is accepted only once every hold has engaged.
  always @(PUMP_EN or engaged) begin
    if (PUMP_EN === 1'b1 && engaged && !released) begin
      released = 1'b1;
      engaged = 1'b0;
      started = CLK === 1'b0;
      park_done = 1'b0;
      joined = 1'b0;
      pump_cycle = 1'b0;
      cycle = -1;
      record_count = 0;
      vbias_end = vbias;
      update_time = $realtime;
      second_step = 0.0;
    end
  end

  // Disable: the plates park and VBIAS is pulled to VDD at once, and the stage
  // holds engage a fixed delay later whether CLK runs or not.
  always @(negedge PUMP_EN) begin : disable_sequence
    integer this_disable;
    realtime start;
    real from;
    if (released) begin
      released = 1'b0;
      RUN = 1'b0;
      pump_cycle = 1'b0;
      disable_count = disable_count + 1;
      this_disable = disable_count;
      start = $realtime;
      from = vbias;
      out1 = vdd;
      while ($realtime - start < discharge_ns && disable_count == this_disable) begin
        #(1.0);
        vbias = vdd + (from - vdd) * $exp(-($realtime - start) * 1e-9 / (hold_resistance * output_capacitance));
      end
      if (disable_count == this_disable) begin
        vbias = held_level();
        engaged = 1'b1;
      end
    end
  end

  // CYCLE UPDATE
  // A cycle runs from one CLK rise to the next and holds two transfers, one a
  // half. The comparator decides at the falling edge, after the first transfer
  // and before the second, and RUN = 1 pumps the next cycle. Each transfer moves
  // the pump current of the half at the VBIAS before it, and the loads and the
  // divider drain VBIAS over the half.
  always @(posedge CLK) begin : cycle_start
    real seconds, first_step, low, high;
    logic stage1_on;
    if (last_rise > 0 && $realtime - last_rise < 1000.0)
      period = $realtime - last_rise;
    last_rise = $realtime;
    if (released && started) begin
      check_level();
      cycle = cycle + 1;
      pump_cycle = RUN;
      stage1_on = joined;
      seconds = period * 0.5e-9;

      // VBIAS droops unpumped from the release to the first cycle.
      vbias_start = vbias_end;
      if ($realtime > update_time)
        vbias_start = vbias_end - (external_load() + divider_current(vbias_end))
                    * ($realtime - update_time) * 1e-9 / output_capacitance;
      update_time = $realtime + period;

      first_step = 0.0;
      if (pump_cycle) begin
        first_step = pump_current(vbias_start, stage1_on, seconds) * seconds / output_capacitance;
        out1 = middle;
      end
      high = vbias_start + first_step;
      vbias_half = high - (external_load() + divider_current(high)) * seconds / output_capacitance;
      second_step = 0.0;
      if (pump_cycle) begin
        second_step = pump_current(vbias_half, stage1_on, seconds) * seconds / output_capacitance;
        out1 = middle;
      end
      vbias_end = vbias_half + second_step
                - (external_load() + divider_current(vbias_half + second_step)) * seconds / output_capacitance;

      // Under a load the pump cannot carry, the junctions of stage 2's switches
      // conduct from OUT1 once VBIAS is a diode below VDD, so it stops there.
      if (vbias_half < vdd - diode_drop)
        vbias_half = vdd - diode_drop;
      if (vbias_end < vdd - diode_drop)
        vbias_end = vdd - diode_drop;

      if (vbias_half + second_step > high)
        high = vbias_half + second_step;
      low = vbias_end < vbias_half ? vbias_end : vbias_half;
      if (vbias_start < low)
        low = vbias_start;
      if (record_count < RECORD_SIZE) begin
        record_start[record_count] = $realtime;
        record_pumped[record_count] = pump_cycle;
        record_vstart[record_count] = vbias_start;
        record_peak[record_count] = high;
        record_low[record_count] = low;
        record_mean[record_count] = 0.25 * (vbias_start + first_step + vbias_half
                                    + vbias_half + second_step + vbias_end);
        record_supply[record_count] = supply_charge(output_capacitance * (first_step + second_step),
                                                    2.0 * seconds, pump_cycle, stage1_on);
        record_output[record_count] = 2.0 * seconds * (iload + dark_current)
                                      * record_mean[record_count];
        record_count = record_count + 1;
      end
      vbias = vbias_start + first_step;
    end
  end

  // Stage 1 joins once its park count has run out, except in the doubler, where
  // it stays parked with OUT1 held at VDD.
  always @(negedge CLK) begin : cycle_middle
    if (released) begin
      if (started && cycle >= 0) begin
        check_level();
        RUN = vbias_half < trip_point();
        if (cycle + 1 >= park_cycles)
          park_done = 1'b1;
        joined = park_done && !doubler();
        vbias = vbias_half + second_step;
      end
      started = 1'b1;
    end
  end

  // FIGURES
  // For the last release, by the definitions of the transistor benches: the
  // regulated window runs from the first burst after the first skip to the last
  // burst start, and start-up ends where the period-averaged VBIAS (here the
  // cycle means, placed at each cycle's end) enters and stays within 2 % of the
  // window mean.
  final begin : figures
    integer index, first_pumped, first_skip, first_burst, last_burst, pulses, skips, last_outside;
    real window_start, window_stop, mean, ripple, low, high, supply, delivered, stored;
    real mean_after, mean_before, band_edge, settle, t0, t1;
    first_pumped = -1;
    for (index = 0; index < record_count && first_pumped < 0; index = index + 1)
      if (record_pumped[index])
        first_pumped = index;
    first_skip = -1;
    if (first_pumped >= 0)
      for (index = first_pumped + 1; index < record_count && first_skip < 0; index = index + 1)
        if (!record_pumped[index])
          first_skip = index;
    first_burst = -1;
    last_burst = -1;
    if (first_skip >= 0)
      for (index = first_skip + 1; index < record_count; index = index + 1)
        if (record_pumped[index] && !record_pumped[index - 1]) begin
          if (first_burst < 0)
            first_burst = index;
          last_burst = index;
        end
    pulses = 0;
    skips = 0;
    for (index = first_burst; index >= 0 && index < last_burst; index = index + 1)
      if (record_pumped[index])
        pulses = pulses + 1;
      else
        skips = skips + 1;

    if (record_count == RECORD_SIZE) begin
      $display("nesvolt_model: more than %0d cycles since the last release, no figures", RECORD_SIZE);
    end else if (record_count > 0 && (first_burst < 0 || last_burst <= first_burst || pulses < 2 || skips < 1)) begin
      $display("nesvolt_model: no regulated window after the last release (%0d cycles, %0d pulses)",
               record_count, pulses);
    end else if (record_count > 0) begin
      window_start = record_start[first_burst];
      window_stop = record_start[last_burst];
      mean = 0.0;
      supply = 0.0;
      delivered = 0.0;
      high = record_peak[first_burst];
      low = record_low[first_burst];
      for (index = first_burst; index < last_burst; index = index + 1) begin
        mean = mean + record_mean[index];
        supply = supply + record_supply[index];
        delivered = delivered + record_output[index];
        if (record_peak[index] > high) high = record_peak[index];
        if (record_low[index] < low) low = record_low[index];
      end
      mean = mean / (last_burst - first_burst);
      ripple = high - low;
      stored = 0.5 * output_capacitance * (record_vstart[last_burst] ** 2 - record_vstart[first_burst] ** 2);

      last_outside = -1;
      for (index = 0; index < record_count; index = index + 1)
        if (record_mean[index] < 0.98 * mean || record_mean[index] > 1.02 * mean)
          last_outside = index;
      if (last_outside < 0 || last_outside >= record_count - 1) begin
        $display("nesvolt_model: period-averaged VBIAS never settles within 2 %% of %.4f V", mean);
      end else begin
        mean_before = record_mean[last_outside];
        mean_after = record_mean[last_outside + 1];
        band_edge = mean_before < 0.98 * mean ? 0.98 * mean : 1.02 * mean;
        t0 = record_start[last_outside] + period;
        t1 = record_start[last_outside + 1] + period;
        settle = t0 + (t1 - t0) * (band_edge - mean_before) / (mean_after - mean_before);
        $display("nesvolt_model: window from %.4f us to %.4f us holds %0d pulses and %0d skipped cycles",
                 window_start * 1e-3, window_stop * 1e-3, pulses, skips);
        if (doubler())
          $display("nesvolt_model: level %b, stage 2 alone as a doubler", LEVEL);
        else
          $display("nesvolt_model: level %b, both stages as a tripler", LEVEL);
        $display("startup_us = %.6g", (settle - enable_time) * 1e-3);
        $display("vbias_mean_v = %.6g", mean);
        $display("ripple_mv = %.6g", ripple * 1e3);
        $display("idd_ua = %.6g", supply / ((window_stop - window_start) * 1e-9) * 1e6);
        $display("efficiency_pct = %.6g", 100.0 * (delivered + stored) / (supply * vdd));
        if (current_point[1][curve_points[1]] > 0)
          $display("nesvolt_model: stage 1 gain and resistance are extended beyond its last point");
        if (current_point[2][curve_points[2]] > 0)
          $display("nesvolt_model: stage 2 gain and resistance are extended beyond its last point");
        $display("stage1_gain = %.6g", stage_gain(1));
        $display("stage1_resistance_ohm = %.6g", stage_resistance(1));
        $display("stage2_gain = %.6g", stage_gain(2));
        $display("stage2_resistance_ohm = %.6g", stage_resistance(2));
        if (!$isunknown(LEVEL) && level_given[LEVEL])
          $display("trip_point_v = %.6g", trip_point());
      end
    end
  end

endmodule
