`timescale 1ns / 1ps

// Wake-up and calibration controller. A pd_req that outlasts a short filter
// resets the controller and powers the analog blocks down, and its fall wakes
// them at once. After a bias wait with preset high, a five-cycle binary search
// sets the trim from the comparator, unless a trim_load seen on two edges loads
// trim_in instead, whose fall starts a new search. Every flip-flop, the
// synchronisers included, sits in three copies that are voted on every edge.
module haush_ctrl #(
    parameter int WAIT_CYCLES = 7,
    parameter int PD_DELAY_NS = 0
) (
    input  logic       clk,
    input  logic       pd_req,
    input  logic       comp,
    input  logic       trim_load,
    input  logic [4:0] trim_in,
    output logic       pd_ana,
    output logic       cal,
    output logic       preset,
    output logic [4:0] trim,
    output logic       ready
);

  localparam logic [1:0] WAITING = 2'd0, SEARCH = 2'd1, DONE = 2'd2, LOADED = 2'd3;
  localparam logic [4:0] MID_CODE = 5'b10000;
  localparam int COUNT_BITS = $clog2(WAIT_CYCLES + 1);

  // state word: {mode, count, bit_index, code}
  localparam int WORD = 2 + COUNT_BITS + 3 + 5;
  localparam logic [WORD-1:0] RESET_WORD = {WAITING, {COUNT_BITS{1'b0}}, 3'd4, MID_CODE};

  logic pd_late, pd_filtered;
  logic enable_latch, gated_clk;
  logic [2:0][WORD-1:0] words;
  logic [2:0] release_syncs, load_syncs, load_confirms;
  logic [WORD-1:0] voted, next_word;
  logic release_voted, load_now, load_before, load_high, load_low;
  logic [1:0] mode, next_mode;
  logic [COUNT_BITS-1:0] count, next_count;
  logic [2:0] bit_index, next_bit_index;
  logic [4:0] code, next_code;
  logic wait_over;

  function automatic logic majority(input logic [2:0] votes);
    majority = (votes[0] & votes[1]) | (votes[1] & votes[2]) | (votes[0] & votes[2]);
  endfunction

  // pd_req filter
  // A pulse on pd_req shorter than the delay never meets its delayed copy at
  // the AND gates, so it neither resets the controller nor powers the analog
  // blocks down, while a falling pd_req clears both at once. We filter with a
  // delay rather than on clock edges because a request must act asynchronously
  // with the clock gated, and two edges would make every request last 400 ns.
  haush_ctrl_delay #(
      .DELAY_NS(PD_DELAY_NS)
  ) pd_delay (
      .in (pd_req),
      .out(pd_late)
  );
  assign pd_filtered = pd_req & pd_late;

  // clock gate, open only while the filtered request is low
  always_latch begin
    if (!clk) enable_latch = !pd_filtered;
  end
  assign gated_clk = clk & enable_latch;

  // three copies
  for (genvar index = 0; index < 3; index++) begin : copies
    haush_ctrl_copy #(
        .WORD(WORD),
        .RESET_WORD(RESET_WORD)
    ) copy (
        .clk(gated_clk),
        .pd_req,
        .pd_late,
        .trim_load,
        .next_word,
        .word(words[index]),
        .release_sync(release_syncs[index]),
        .load_sync(load_syncs[index]),
        .load_confirm(load_confirms[index])
    );
  end

  // majority vote
  assign voted = (words[0] & words[1]) | (words[1] & words[2]) | (words[0] & words[2]);
  assign release_voted = majority(release_syncs);
  assign load_now = majority(load_syncs);
  assign load_before = majority(load_confirms);
  assign load_high = load_now & load_before;
  assign load_low = !load_now & !load_before;
  assign {mode, count, bit_index, code} = voted;
  assign wait_over = count == COUNT_BITS'(WAIT_CYCLES - 1);

  // next state
  always_comb begin
    next_mode = mode;
    next_count = count;
    next_bit_index = bit_index;
    next_code = code;
    if (release_voted) begin
      if (mode == SEARCH) begin
        // comp high means the outputs still lean positive, so the trial bit stays
        if (!comp) next_code[bit_index] = 1'b0;
        if (bit_index == 3'd0) begin
          next_mode = DONE;
        end else begin
          next_bit_index = bit_index - 3'd1;
          next_code[bit_index-3'd1] = 1'b1;
        end
      end else begin
        if (mode == WAITING) next_count = count + 1'b1;
        if (load_high && (mode != WAITING || wait_over)) begin
          next_mode = LOADED;
          next_code = trim_in;
        end else if ((mode == LOADED && load_low) || (mode == WAITING && wait_over)) begin
          next_mode = SEARCH;
          next_code = MID_CODE;
          next_bit_index = 3'd4;
        end
      end
    end
  end
  assign next_word = {next_mode, next_count, next_bit_index, next_code};

  assign pd_ana = pd_filtered;
  assign preset = mode == WAITING;
  assign cal = mode == SEARCH;
  assign ready = mode == DONE || mode == LOADED;
  assign trim = code;

endmodule

// One copy of every flip-flop of the controller, with its own reset gate so
// that a transient on one gate resets only this copy. The hierarchy is kept
// because synthesis would otherwise merge the three copies into one.
(* keep_hierarchy *)
module haush_ctrl_copy #(
    parameter int WORD = 13,
    parameter logic [WORD-1:0] RESET_WORD = '0
) (
    input  logic            clk,
    input  logic            pd_req,
    input  logic            pd_late,
    input  logic            trim_load,
    input  logic [WORD-1:0] next_word,
    output logic [WORD-1:0] word,
    output logic            release_sync,
    output logic            load_sync,
    output logic            load_confirm
);

  logic reset;
  logic release_meta, load_meta;

  assign reset = pd_req & pd_late;

  always_ff @(posedge clk or posedge reset) begin
    if (reset) begin
      word <= RESET_WORD;
      release_meta <= 1'b0;
      release_sync <= 1'b0;
      load_meta <= 1'b0;
      load_sync <= 1'b0;
      load_confirm <= 1'b0;
    end else begin
      word <= next_word;
      release_meta <= 1'b1;
      release_sync <= release_meta;
      load_meta <= trim_load;
      load_sync <= load_meta;
      load_confirm <= load_sync;
    end
  end

endmodule

// Delay of the pd_req filter. Synthesis has no delay to keep, so the
// implementation must build this instance from kit delay cells, kept from
// optimisation, that stay above 5 ns at every corner. The simulated delay is
// zero unless DELAY_NS is set (the testbench uses 10 ns), because d_cosim
// cannot roll the logic back when ngspice steps back in time, and an event that
// the logic schedules by itself then ends the transistor benches in an error.
(* keep_hierarchy *)
module haush_ctrl_delay #(
    parameter int DELAY_NS = 0
) (
    input  logic in,
    output logic out
);

`ifdef SYNTHESIS
  assign out = in;
`else
  if (DELAY_NS > 0) begin : modelled
    assign #(DELAY_NS) out = in;
  end else begin : direct
    assign out = in;
  end
`endif

endmodule
