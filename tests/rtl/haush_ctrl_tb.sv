`timescale 1ns / 1ps

module haush_ctrl_tb;

  localparam real PERIOD = 200.0;
  localparam int FILTER_NS = 10;

  // state word of the default WAIT_CYCLES, then the two first synchroniser stages
  localparam int WORD = 17;
  localparam int FLOPS = WORD + 2;

  logic clk = 1'b0;
  logic pd_req;
  logic comp;
  logic trim_load = 1'b0;
  logic [4:0] trim_in = 5'd0;
  logic pd_ana, cal, preset, ready;
  logic [4:0] trim;
  real offset_lsb = 0.0;
  int passed = 0;
  int failed = 0;

  logic extra_edge = 1'b0;
  logic disturb = 1'b0;

  haush_ctrl #(.PD_DELAY_NS(FILTER_NS)) dut (.clk(clk | extra_edge), .*);

  always #(PERIOD / 2) clk = ~clk;

  // comparator: the latch decides on the trial code when the hold ends
  always @(negedge clk) comp <= (offset_lsb > $itor(trim) - 15.5) ^ disturb;

  // output watch
  bit watching = 1'b0;
  int changes = 0;
  logic [4:0] held_trim;
  always @(trim, ready, cal, preset, pd_ana) if (watching) changes++;

  // upsets of one copy, by deposit or by a force over part of a cycle
  for (genvar copy = 0; copy < 3; copy++) begin : upsets
    logic [FLOPS-1:0] flops;
    logic [WORD-1:0] forced_word;
    logic forced_bit;

    assign flops = {
      dut.copies[copy].copy.word, dut.copies[copy].copy.release_meta, dut.copies[copy].copy.load_meta
    };

    task flip(input int position);
      case (position)
        0: dut.copies[copy].copy.load_meta = ~dut.copies[copy].copy.load_meta;
        1: dut.copies[copy].copy.release_meta = ~dut.copies[copy].copy.release_meta;
        default:
        dut.copies[copy].copy.word[position-2] = ~dut.copies[copy].copy.word[position-2];
      endcase
    endtask

    task hold(input int position, input real span);
      forced_word = dut.copies[copy].copy.word;
      if (position >= 2) forced_word[position-2] = ~forced_word[position-2];
      forced_bit = ~flops[position];
      case (position)
        0: force dut.copies[copy].copy.load_meta = forced_bit;
        1: force dut.copies[copy].copy.release_meta = forced_bit;
        default: force dut.copies[copy].copy.word = forced_word;
      endcase
      #(span);
      case (position)
        0: release dut.copies[copy].copy.load_meta;
        1: release dut.copies[copy].copy.release_meta;
        default: release dut.copies[copy].copy.word;
      endcase
    endtask
  end

  function automatic string flop_name(input int position);
    string names[5] = '{"load_meta", "release_meta", "load_confirm", "load_sync", "release_sync"};
    if (position < 5) return names[position];
    return $sformatf("word[%0d]", position - 2);
  endfunction

  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL at %0.3f ns: %s", $realtime, what);
    end
  endtask

  task automatic wake();
    @(negedge clk);
    pd_req = 1'b0;
  endtask

  task automatic wait_ready(input int cycles);
    repeat (cycles) begin
      @(posedge clk);
      if (ready) return;
    end
  endtask

  function automatic real residual(input real offset);
    return offset - ($itor(trim) - 15.5);
  endfunction

  function automatic int expected(input real offset);
    // largest code whose level lies below the offset
    int code = 0;
    for (int k = 0; k < 32; k++) if ($itor(k) - 15.5 < offset) code = k;
    return code;
  endfunction

  function automatic bit copies_agree();
    return upsets[0].flops == upsets[1].flops && upsets[1].flops == upsets[2].flops;
  endfunction

  function automatic logic [2:0] gated_clocks();
    return {dut.copies[2].copy.gated_clk, dut.copies[1].copy.gated_clk, dut.copies[0].copy.gated_clk};
  endfunction

  task automatic search_case(input real offset);
    offset_lsb = offset;
    pd_req = 1'b1;
    #(PERIOD * 1.3);
    check(pd_ana && !cal && !ready && (^{preset, trim}) !== 1'bx, "outputs in power-down");
    wake();
    #1ps;
    check(!pd_ana, "pd_ana released at once");
    wait_ready(30);
    #1;
    check(ready && !cal && !preset, $sformatf("search ends for offset %.2f", offset));
    check(trim == expected(offset), $sformatf("offset %.2f LSB gave code %0d, expected %0d", offset, trim, expected(offset)));
    if (offset > -15.5 && offset < 15.5)
      check(residual(offset) > 0.0 && residual(offset) <= 1.0, $sformatf("residual %.2f LSB", residual(offset)));
  endtask

  // a calibrated controller, ready with the code of offset_lsb
  task automatic calibrate(input real offset);
    offset_lsb = offset;
    pd_req = 1'b1;
    #(PERIOD);
    wake();
    wait_ready(30);
    repeat (2) @(posedge clk);
    #1;
  endtask

  int clock_edges = 0;
  always @(posedge clk) clock_edges++;

  // edges from the release to ready
  task automatic count_to_ready(input int released, output int edges);
    while (!ready && clock_edges - released < 40) begin
      @(posedge clk);
      #1;
    end
    edges = clock_edges - released;
  endtask

  // Decisions of one check trial flipped, as noise at its level would flip them.
  // The check is decided again, and a second wrong decision steps the code across
  // that level, with one more trial beyond it.
  task automatic noisy_check(input real offset, input bit upper, input int flips, input int code,
                             input int extra_edges);
    int edges, plain_edges, released;
    string what;
    what = $sformatf("offset %.2f, %s check flipped %0d times", offset, upper ? "upper" : "lower", flips);
    offset_lsb = offset;
    pd_req = 1'b1;
    #(PERIOD);
    wake();
    count_to_ready(clock_edges, plain_edges);

    pd_req = 1'b1;
    #(PERIOD);
    wake();
    released = clock_edges;
    while (!(dut.copies[0].copy.mode == 3'd2 && dut.copies[0].copy.bit_index == (upper ? 3'd0 : 3'd1))
           && clock_edges - released < 40) begin
      @(posedge clk);
      #1;
    end
    disturb = 1'b1;
    repeat (flips) @(negedge clk);
    #1 disturb = 1'b0;
    count_to_ready(released, edges);
    #1;
    check(ready && trim == code, $sformatf("%s: code %0d, expected %0d", what, trim, code));
    if (extra_edges >= 0)
      check(edges == plain_edges + extra_edges, $sformatf("%s: ready after %0d edges, %0d without the flips",
                                                          what, edges, plain_edges));
  endtask

  task automatic watch();
    held_trim = trim;
    changes = 0;
    watching = 1'b1;
  endtask

  // outputs must not have moved, and every copy must be repaired
  task automatic steady(input string what);
    repeat (6) @(posedge clk);
    #1;
    watching = 1'b0;
    check(changes == 0 && ready && !cal && !preset && !pd_ana && trim == held_trim && copies_agree(), what);
  endtask

  task automatic flip_copy(input int copy, input int position);
    case (copy)
      0: upsets[0].flip(position);
      1: upsets[1].flip(position);
      default: upsets[2].flip(position);
    endcase
  endtask

  task automatic hold_copy(input int copy, input int position, input real span);
    case (copy)
      0: upsets[0].hold(position, span);
      1: upsets[1].hold(position, span);
      default: upsets[2].hold(position, span);
    endcase
  endtask

  task automatic pd_pulse(input real offset, input real width, input string where);
    @(posedge clk);
    watch();
    #(PERIOD + offset);
    pd_req = 1'b1;
    #(width);
    pd_req = 1'b0;
    steady($sformatf("%.1f ns pd_req pulse %s", width, where));
  endtask

  task automatic load_pulse(input real width);
    @(posedge clk);
    watch();
    #(PERIOD - width / 2);
    trim_load = 1'b1;
    #(width);
    trim_load = 1'b0;
    steady($sformatf("%.0f ns trim_load pulse across an edge", width));
  endtask

  int wait_edges;
  real edge_offsets[2] = '{-0.1, 5.7};
  real offsets[10] = '{0.0, 0.3, -0.3, 7.7, -12.2, 15.4, -15.4, 3.5, 22.0, -22.0};
  initial begin
    pd_req = 1'b1;
    #(FILTER_NS + 1);
    check((^{pd_ana, cal, preset, trim, ready}) !== 1'bx, "no unknown output in reset");

    // plain searches over the range, both signs
    foreach (offsets[i]) search_case(offsets[i]);

    // preset covers the bias wait
    pd_req = 1'b1;
    #(PERIOD * 2);
    wake();
    wait_edges = 0;
    while (preset && wait_edges < 40) begin
      @(posedge clk);
      #1;
      wait_edges++;
    end
    check(wait_edges >= 8, $sformatf("preset held for %0d edges", wait_edges));
    check(cal, "search follows the wait");
    wait_ready(20);

    // trim_load then a search from its fall
    offset_lsb = 6.2;
    trim_in = 5'd3;
    trim_load = 1'b1;
    repeat (4) @(posedge clk);
    #1;
    check(ready && trim == 5'd3 && !cal, "trim_load loads trim_in");
    trim_load = 1'b0;
    repeat (4) @(posedge clk);
    #1;
    check(cal, "falling trim_load starts a search");
    wait_ready(20);
    #1;
    check(trim == expected(6.2), "search after trim_load");

    // trim_load held through wake-up skips the search
    trim_load = 1'b1;
    trim_in = 5'd27;
    pd_req = 1'b1;
    #(PERIOD);
    wake();
    wait_ready(30);
    #1;
    check(ready && trim == 5'd27, "wake-up with trim_load high");
    trim_load = 1'b0;
    wait_ready(4);
    wait_ready(20);

    // pd_req pulse shorter than a clock in the middle of the search
    offset_lsb = -4.6;
    pd_req = 1'b1;
    #(PERIOD);
    wake();
    while (!cal) @(posedge clk);
    repeat (2) @(posedge clk);
    #30 pd_req = 1'b1;
    #40;
    check(pd_ana && !cal && !ready && preset, "short pd_req resets the search");
    pd_req = 1'b0;
    wait_ready(30);
    #1;
    check(ready && trim == expected(-4.6), "search after a short pd_req");

    // an extra clock edge during the search is caught by the check trial
    foreach (edge_offsets[i]) begin
      for (int edge_at = 0; edge_at < 5; edge_at++) begin
        offset_lsb = edge_offsets[i];
        pd_req = 1'b1;
        #(PERIOD);
        wake();
        wait (cal);
        repeat (edge_at + 1) @(negedge clk);
        #(PERIOD / 4) extra_edge = 1'b1;
        #10 extra_edge = 1'b0;
        wait_ready(30);
        #1;
        check(ready && trim == expected(offset_lsb), $sformatf(
              "offset %.2f, extra edge after decision %0d gave code %0d", offset_lsb, edge_at, trim));
      end
    end

    // so is a wrong decision of the first trial
    offset_lsb = 3.0;
    pd_req = 1'b1;
    #(PERIOD);
    wake();
    while (!cal) @(posedge clk);
    @(posedge clk);
    #10 disturb = 1'b1;
    @(posedge clk);
    #10 disturb = 1'b0;
    wait_ready(30);
    #1;
    check(ready && trim == expected(3.0), $sformatf("wrong first decision gave code %0d", trim));

    // check trials near a level
    noisy_check(5.45, 1'b1, 1, 20, 1);
    noisy_check(5.45, 1'b1, 2, 21, 2);
    noisy_check(4.55, 1'b0, 1, 20, 1);
    noisy_check(4.55, 1'b0, 2, 19, 1);
    noisy_check(5.45, 1'b1, 3, 20, -1);
    noisy_check(4.55, 1'b0, 3, 20, -1);

    // one flipped copy is outvoted and rewritten
    offset_lsb = 9.1;
    pd_req = 1'b1;
    #(PERIOD);
    wake();
    while (!cal) @(posedge clk);
    @(posedge clk);
    #5 dut.copies[1].copy.word = ~dut.copies[1].copy.word;
    @(posedge clk);
    #1;
    check(copies_agree(), "copies agree after a flip");
    wait_ready(20);
    #1;
    check(trim == expected(9.1), "search survives a flipped copy");
    #5 dut.copies[2].copy.word[4] = ~dut.copies[2].copy.word[4];
    #1;
    check(trim == expected(9.1), "trim holds while a copy is wrong");
    dut.copies[0].copy.word[WORD-1-:3] = 3'd1;
    #1;
    check(!cal && ready, "state holds while a copy is wrong");

    // a load_sync upset held for one clock after the search
    calibrate(5.0);
    check(trim == expected(5.0), "search for offset 5.00");
    @(posedge clk);
    watch();
    #5 hold_copy(0, 1, PERIOD);
    steady("load_sync of one copy forced high for a clock");

    // every flip-flop of every copy flipped after the search
    for (int copy = 0; copy < 3; copy++) begin
      for (int position = 0; position < FLOPS; position++) begin
        @(posedge clk);
        watch();
        #5 flip_copy(copy, position);
        steady($sformatf("copy %0d %s flipped after an edge", copy, flop_name(position)));
      end
    end

    // and held across an edge for part of a cycle
    for (int copy = 0; copy < 3; copy++) begin
      for (int position = 0; position < FLOPS; position++) begin
        @(negedge clk);
        watch();
        #25 hold_copy(copy, position, 150.0);
        steady($sformatf("copy %0d %s held across an edge", copy, flop_name(position)));
      end
    end

    // pd_req pulses of a few ns, clear of the edges and across each edge
    for (int i = 0; i < 3; i++) begin
      real width;
      width = i == 0 ? 0.3 : i == 1 ? 3.0 : 5.0;
      pd_pulse(-PERIOD / 4, width, "between edges");
      pd_pulse(-width / 2, width, "across a rising edge");
      pd_pulse(-PERIOD / 2 - width / 2, width, "across a falling edge");
    end

    // trim_load pulses shorter than a clock across a rising edge
    load_pulse(3.0);
    load_pulse(100.0);
    load_pulse(190.0);

    // a trim_load seen on exactly two edges loads
    trim_in = 5'd11;
    @(posedge clk);
    #(PERIOD - 10) trim_load = 1'b1;
    #(PERIOD + 20) trim_load = 1'b0;
    repeat (2) @(posedge clk);
    #1;
    check(ready && !cal && trim == 5'd11, "trim_load seen on two edges loads trim_in");
    repeat (2) @(posedge clk);
    #1;
    check(cal, "search after the two-edge trim_load");
    wait_ready(20);

    // a short low on a held trim_load neither loads again nor starts a search
    trim_load = 1'b1;
    repeat (5) @(posedge clk);
    #1;
    check(ready && !cal && trim == 5'd11, "held trim_load loads trim_in");
    watch();
    #(PERIOD - 51) trim_load = 1'b0;
    #100 trim_load = 1'b1;
    steady("100 ns low on a held trim_load");
    trim_load = 1'b0;
    repeat (4) @(posedge clk);
    #1;
    check(cal, "search after the held trim_load falls");
    wait_ready(20);
    #1;
    check(ready && trim == expected(5.0), "search after the filtered glitch");

    // a request just longer than the filter still resets and powers down
    @(posedge clk);
    #50 pd_req = 1'b1;
    #(FILTER_NS + 1);
    check(pd_ana && preset && !ready && !cal, "pd_req longer than the filter resets");
    pd_req = 1'b0;
    wait_ready(30);
    #1;
    check(ready && trim == expected(5.0), "search after a request just past the filter");

    // clock gated in power-down
    pd_req = 1'b1;
    #(PERIOD * 0.7);
    check(gated_clocks() == 3'b000, "clocks stopped");
    repeat (3) begin
      #(PERIOD / 4);
      check(gated_clocks() == 3'b000, "clocks stay stopped");
    end

    $display("%0d passed, %0d failed", passed, failed);
    if (failed) $fatal(1, "haush_ctrl testbench failed");
    $finish;
  end

endmodule
