`timescale 1ns / 1ps

// Self-checking bench of haush_ctrl around the model's calibration path
module logic_bench;

  localparam real PERIOD = 200.0;

  // shortest delay of the routed pd_req filter at the fast corner, flow row pd_filter
  localparam real FILTER_NS = 5.58;

  // state word of the default WAIT_CYCLES, then the two first synchroniser stages
  localparam int WORD = 17;
  localparam int FLOPS = WORD + 2;

  // cycles from the release of pd_req to ready, a search rerun included
  localparam int WAKE_CYCLES = 7 + 2 * (5 + 4) + 2;

  // The wake-up row ends at the first settled sample, which the transistor
  // benches read 142.5 ns after the clk edge that raises ready.
  localparam real WAKE_LIMIT_NS = 4000.0;
  localparam real EDGE_TO_SAMPLE_NS = 142.5;

  // offsets of the fine sweep, about one sigma of the decision noise apart
  localparam int FINE_OFFSETS = 1001;

  logic clk = 1'b0;
  logic extra_edge = 1'b0;
  logic pd_req = 1'b1;
  logic trim_load = 1'b0;
  logic [4:0] trim_in = 5'd0;
  logic pd_ana, cal, preset, ready, comp;
  logic [4:0] trim;
  real offset = 0.0;
  real vout;

  int failures = 0;
  int cases = 0;
  int changes = 0;
  bit watching = 1'b0;
  real released_at = 0.0;
  real worst_wakeup = 0.0;

  haush_ctrl #(
      .PD_DELAY_NS(FILTER_NS)
  ) controller (
      .clk(clk | extra_edge),
      .*
  );

  haush_model model (
      .clk,
      .pd(pd_ana),
      .cal,
      .trim,
      .vin(0.0),
      .offset,
      .strike_charge(0.0),
      .strike_side(1'b0),
      .vout,
      .comp
  );

  always #(PERIOD / 2) clk = ~clk;

  always @(trim, ready, cal, preset, pd_ana) if (watching) changes++;

  always @(negedge pd_req) released_at = $realtime;

  // parameters of the calibration path
  real lsb, threshold, noise_margin;
  real level[32];

  task automatic read_parameters();
    string path, name, line;
    int file, count;
    real value, cal_gain, comp_offset, comp_noise, cal_noise;
    real low, middle, high;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "logic_bench: no +params=FILE");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "logic_bench: can't open %s", path);
    count = 0;
    while (!$feof(file)) begin
      line = "";
      if ($fgets(line, file) == 0) break;
      if (line.len() < 2 || line.getc(0) == "#") continue;
      if ($sscanf(line, "%s %g", name, value) != 2) $fatal(1, "logic_bench: garbled line in %s: %s", path, line);
      case (name)
        "cal_gain": begin cal_gain = value; count++; end
        "comp_offset": begin comp_offset = value; count++; end
        "comp_noise": begin comp_noise = value; count++; end
        "cal_noise": begin cal_noise = value; count++; end
        "trim_level_0": begin low = value; count++; end
        "trim_level_16": begin middle = value; count++; end
        "trim_level_31": begin high = value; count++; end
        "trim_lsb": begin lsb = value; count++; end
        default: ;
      endcase
    end
    $fclose(file);
    if (count != 8) $fatal(1, "logic_bench: %s lacks calibration parameters", path);
    for (int code = 0; code < 32; code++)
      level[code] = code <= 16 ? low + (middle - low) * code / 16.0 : middle + (high - middle) * (code - 16) / 15.0;
    threshold = -comp_offset / cal_gain;
    noise_margin = 5.0 * $sqrt((comp_noise / cal_gain) ** 2 + cal_noise ** 2);
  endtask

  // a code the comparator can settle on: comp high at it and low at the code above,
  // with the decision point at the comparator's offset over the gain, give or take
  // five sigma of its noise, and the ends of the range taken as saturated
  function automatic bit code_allowed(input int code, input real input_offset);
    bit above, below;
    above = code == 0 || input_offset - level[code] > threshold - noise_margin;
    below = code == 31 || input_offset - level[code+1] < threshold + noise_margin;
    return above && below;
  endfunction

  task automatic fail(input string what);
    failures++;
    $display("FAIL %s", what);
  endtask

  task automatic expect_that(input bit ok, input string what);
    cases++;
    if (!ok) fail(what);
  endtask

  // copies and their flip-flops
  function automatic logic [2:0][FLOPS-1:0] flops();
    return '{
        {controller.copies[2].copy.word, controller.copies[2].copy.release_meta, controller.copies[2].copy.load_meta},
        {controller.copies[1].copy.word, controller.copies[1].copy.release_meta, controller.copies[1].copy.load_meta},
        {controller.copies[0].copy.word, controller.copies[0].copy.release_meta, controller.copies[0].copy.load_meta}
    };
  endfunction

  function automatic bit copies_agree();
    logic [2:0][FLOPS-1:0] state;
    state = flops();
    return state[0] === state[1] && state[1] === state[2];
  endfunction

  function automatic string flop_name(input int position);
    string names[5] = '{"load_meta", "release_meta", "load_confirm", "load_sync", "release_sync"};
    string fields[4] = '{"code", "bit_index", "count", "mode"};
    int widths[4] = '{5, 3, 3, 3};
    int bit_position;
    if (position < 5) return names[position];
    bit_position = position - 5;
    foreach (fields[index]) begin
      if (bit_position < widths[index]) return $sformatf("%s[%0d]", fields[index], bit_position);
      bit_position -= widths[index];
    end
    return "beyond the word";
  endfunction

  task automatic flip(input int copy, input int position);
    case (copy)
      0:
      if (position == 0) controller.copies[0].copy.load_meta = !controller.copies[0].copy.load_meta;
      else if (position == 1) controller.copies[0].copy.release_meta = !controller.copies[0].copy.release_meta;
      else controller.copies[0].copy.word[position-2] = !controller.copies[0].copy.word[position-2];
      1:
      if (position == 0) controller.copies[1].copy.load_meta = !controller.copies[1].copy.load_meta;
      else if (position == 1) controller.copies[1].copy.release_meta = !controller.copies[1].copy.release_meta;
      else controller.copies[1].copy.word[position-2] = !controller.copies[1].copy.word[position-2];
      default:
      if (position == 0) controller.copies[2].copy.load_meta = !controller.copies[2].copy.load_meta;
      else if (position == 1) controller.copies[2].copy.release_meta = !controller.copies[2].copy.release_meta;
      else controller.copies[2].copy.word[position-2] = !controller.copies[2].copy.word[position-2];
    endcase
  endtask

  function automatic logic [WORD-1:0] next_word_of(input int copy);
    case (copy)
      0: return controller.copies[0].copy.next_word;
      1: return controller.copies[1].copy.next_word;
      default: return controller.copies[2].copy.next_word;
    endcase
  endfunction

  // steps of a case
  task automatic power_down();
    @(negedge clk);
    pd_req = 1'b1;
    repeat (2) @(negedge clk);
  endtask

  task automatic wake();
    @(negedge clk);
    pd_req = 1'b0;
  endtask

  // cycles until ready, or -1, and the time of the edge that raised it
  task automatic wait_ready(output int cycles, output real edge_time);
    cycles = -1;
    for (int cycle = 1; cycle <= WAKE_CYCLES; cycle++) begin
      @(posedge clk);
      edge_time = $realtime;
      #1;
      if (ready && !cal) begin
        cycles = cycle;
        return;
      end
    end
  endtask

  // Wake-ups from power-down are held to the wake-up row. A search that an
  // upset or a trim_load starts may take longer.
  task automatic settled(input string what, input bit timed = 1'b1);
    int cycles;
    real edge_time, wakeup;
    wait_ready(cycles, edge_time);
    expect_that(cycles > 0, $sformatf("%s: not ready %0d cycles after the release", what, WAKE_CYCLES));
    if (cycles > 0) begin
      wakeup = edge_time - released_at + EDGE_TO_SAMPLE_NS;
      if (timed) begin
        if (wakeup > worst_wakeup) worst_wakeup = wakeup;
        expect_that(wakeup < WAKE_LIMIT_NS, $sformatf("%s: first settled sample %.1f ns after the release, code %0d",
                                                      what, wakeup, trim));
      end
      expect_that(code_allowed(trim, offset), $sformatf("%s: code %0d for an offset of %.2f LSB", what, trim, offset / lsb));
    end
  endtask

  task automatic calibrate(input real offset_lsb, input string what);
    offset = offset_lsb * lsb;
    power_down();
    wake();
    settled(what);
  endtask

  task automatic watch();
    changes = 0;
    watching = 1'b1;
  endtask

  // no output may have moved, and every copy must be repaired
  task automatic steady(input logic [4:0] code, input string what);
    repeat (4) @(posedge clk);
    #1;
    watching = 1'b0;
    expect_that(changes == 0 && ready && !cal && !preset && !pd_ana && trim == code && copies_agree(),
                $sformatf("%s: %0d output changes, trim %0d in place of %0d, copies %s", what, changes, trim,
                          code, copies_agree() ? string'("agree") : string'("differ")));
  endtask

  real alternating[3] = '{5.7, -5.3, -0.1};

  initial begin
    logic [4:0] code;
    int cycles;
    read_parameters();

    // offsets over and beyond the trim range
    for (int step = -80; step <= 80; step++) calibrate(step / 4.0, $sformatf("offset %.2f LSB", step / 4.0));

    // fine offsets, so that decisions land within the noise of a trim level,
    // each released just after a clk edge, the latest phase for the wake-up
    for (int index = 0; index < FINE_OFFSETS; index++) begin
      real offset_lsb;
      offset_lsb = -14.0 + 28.0 * index / (FINE_OFFSETS - 1);
      offset = offset_lsb * lsb;
      power_down();
      @(posedge clk);
      #1 pd_req = 1'b0;
      settled($sformatf("fine offset %.3f LSB", offset_lsb));
    end

    // pd_req pulses below the filter delay, then above it
    calibrate(7.25, "before the pd_req pulses");
    code = trim;
    foreach (alternating[index]) begin
      real width;
      width = index == 0 ? 0.5 : index == 1 ? FILTER_NS / 2.0 : FILTER_NS - 0.5;
      @(posedge clk);
      watch();
      #(PERIOD / 3) pd_req = 1'b1;
      #(width) pd_req = 1'b0;
      steady(code, $sformatf("%.1f ns pd_req pulse", width));
      @(posedge clk);
      watch();
      #(PERIOD - width / 2) pd_req = 1'b1;
      #(width) pd_req = 1'b0;
      steady(code, $sformatf("%.1f ns pd_req pulse across a clock edge", width));
    end
    for (int index = 0; index < 2; index++) begin
      real width;
      width = index == 0 ? FILTER_NS + 0.5 : 3.0 * FILTER_NS;
      @(posedge clk);
      #(PERIOD / 3) pd_req = 1'b1;
      #(FILTER_NS - 0.2);
      expect_that(!pd_ana, $sformatf("%.1f ns pd_req: powered down before the filter delay", width));
      #0.4;
      expect_that(pd_ana && preset && !cal && !ready, $sformatf("%.1f ns pd_req: no power-down", width));
      #(width - FILTER_NS - 0.2) pd_req = 1'b0;
      #0.1;
      expect_that(!pd_ana, $sformatf("%.1f ns pd_req: pd_ana held after the release", width));
      settled($sformatf("calibration after a %.1f ns pd_req", width));
    end

    // trim_load seen on one edge, then on two
    calibrate(-9.5, "before trim_load");
    code = trim;
    trim_in = 5'd3;
    @(posedge clk);
    watch();
    #(PERIOD / 2) trim_load = 1'b1;
    #(PERIOD) trim_load = 1'b0;
    steady(code, "trim_load seen on one edge");
    @(posedge clk);
    #(PERIOD / 2) trim_load = 1'b1;
    #(2 * PERIOD) trim_load = 1'b0;
    repeat (2) @(posedge clk);
    #1;
    expect_that(ready && !cal && trim == trim_in, $sformatf("trim_load seen on two edges: trim %0d", trim));
    wait (cal);
    settled("search after the fall of trim_load", 1'b0);

    // pd_req in the middle of the search
    for (int decision = 0; decision < 7; decision++) begin
      offset = 11.3 * lsb;
      power_down();
      wake();
      wait (cal);
      repeat (decision) @(posedge clk);
      #(PERIOD / 3) pd_req = 1'b1;
      #(PERIOD);
      expect_that(pd_ana && preset && !cal && !ready, $sformatf("pd_req after decision %0d: no reset", decision));
      pd_req = 1'b0;
      settled($sformatf("calibration after pd_req at decision %0d", decision));
    end

    // an extra clock edge after each decision of the search and of the check
    foreach (alternating[index]) begin
      for (int decision = 0; decision < 7; decision++) begin
        offset = alternating[index] * lsb;
        power_down();
        wake();
        wait (cal);
        repeat (decision + 1) @(negedge clk);
        #(PERIOD / 4) extra_edge = 1'b1;
        #10 extra_edge = 1'b0;
        settled($sformatf("extra clock edge after decision %0d", decision), 1'b0);
      end
    end

    // one upset of each flip-flop of each copy after calibration
    calibrate(2.6, "before the upsets");
    code = trim;
    for (int copy = 0; copy < 3; copy++) begin
      for (int position = 0; position < FLOPS; position++) begin
        @(posedge clk);
        watch();
        #(PERIOD / 3) flip(copy, position);
        steady(code, $sformatf("upset of copy %0d %s", copy, flop_name(position)));
      end
    end

    // a 20 ns transient on one copy's next word across a clock edge
    for (int copy = 0; copy < 3; copy++) begin
      foreach (alternating[index]) begin
        logic [WORD-1:0] wrong;
        wrong = index == 0 ? '0 : index == 1 ? '1 : ~next_word_of(copy);
        @(posedge clk);
        watch();
        #(PERIOD - 10.0);
        case (copy)
          0: force controller.copies[0].copy.next_word = wrong;
          1: force controller.copies[1].copy.next_word = wrong;
          default: force controller.copies[2].copy.next_word = wrong;
        endcase
        #20.0;
        case (copy)
          0: release controller.copies[0].copy.next_word;
          1: release controller.copies[1].copy.next_word;
          default: release controller.copies[2].copy.next_word;
        endcase
        steady(code, $sformatf("20 ns transient %0d on the next word of copy %0d", index, copy));
      end
    end

    $display("wakeup_us = %.4f", worst_wakeup / 1000.0);
    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
