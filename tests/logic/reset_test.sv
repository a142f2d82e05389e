`timescale 1ns / 1ps

// Reset test of haush_ctrl: every output known at every clock edge after pd_req
module reset_test;

  localparam real PERIOD = 200.0;
  localparam real FILTER_NS = 5.58;
  localparam int CYCLES = 60;

  // every net and flip-flop starts unknown, pd_req included
  logic clk;
  logic pd_req;
  logic trim_load = 1'b0;
  logic [4:0] trim_in = 5'd9;
  logic comp;
  logic pd_ana, cal, preset, ready;
  logic [4:0] trim;

  int unknowns = 0;
  int unknown_flops = 0;

  haush_ctrl #(.PD_DELAY_NS(FILTER_NS)) controller (.*);

  // comparator at an offset of 3.3 LSB, deciding when the hold ends
  always @(negedge clk) comp <= $itor(trim) - 15.5 < 3.3;

  function automatic int unknown_bits(input logic [63:0] value);
    int count = 0;
    foreach (value[index]) if ($isunknown(value[index])) count++;
    return count;
  endfunction

  task automatic sample(input string edge_name, input int cycle);
    int count;
    count = unknown_bits({pd_ana, cal, preset, ready, trim});
    if (count > 0) $display("unknown output at the %s edge of cycle %0d: pd_ana %b cal %b preset %b ready %b trim %b",
                            edge_name, cycle, pd_ana, cal, preset, ready, trim);
    unknowns += count;
    unknown_flops += unknown_bits({controller.copies[0].copy.word, controller.copies[0].copy.release_meta,
                                   controller.copies[0].copy.load_meta});
    unknown_flops += unknown_bits({controller.copies[1].copy.word, controller.copies[1].copy.release_meta,
                                   controller.copies[1].copy.load_meta});
    unknown_flops += unknown_bits({controller.copies[2].copy.word, controller.copies[2].copy.release_meta,
                                   controller.copies[2].copy.load_meta});
  endtask

  initial begin
    #(PERIOD / 3) pd_req = 1'b1;
    #(PERIOD / 3) clk = 1'b0;
    forever #(PERIOD / 2) clk = !clk;
  end

  initial begin
    #(3 * PERIOD);
    @(negedge clk) pd_req = 1'b0;
    for (int cycle = 0; cycle < CYCLES; cycle++) begin
      @(posedge clk);
      #1 sample("rising", cycle);
      @(negedge clk);
      #1 sample("falling", cycle);
    end
    if (!ready || trim !== 5'd18) $display("calibration after reset ended at trim %b, ready %b", trim, ready);
    $display("reset_unknowns = %0d", unknowns);
    $display("reset_unknown_flops = %0d", unknown_flops);
    $finish;
  end

endmodule
