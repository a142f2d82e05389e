`timescale 1ns / 1ps

// Wake-up and calibration controller. A pd_req that outlasts its filter resets
// the controller and powers the analog blocks down, and its fall wakes them at
// once. After a bias wait with preset high, a five-cycle binary search sets the
// trim and two check trials confirm that the comparator flips between the final
// code and the one above. A failed check is decided again, and if it fails twice
// the code steps across that level and one trial beyond it must pass, else the
// search runs again. Three copies keep their own flip-flops, clock gate, voter
// and next-state logic, and their outputs are voted once more.
module haush_ctrl #(
    parameter int  WAIT_CYCLES = 7,
    parameter real PD_DELAY_NS = 0.0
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

  localparam int COUNT_BITS = $clog2(WAIT_CYCLES + 1);

  // state word: {mode, count, bit_index, code, release_sync, load_sync, load_confirm}
  localparam int WORD = 3 + COUNT_BITS + 3 + 5 + 3;

  logic pd_late;
  logic [2:0][WORD-1:0] words;
  logic [2:0] resets, cals, presets, readies;
  logic [2:0][4:0] trims;

  function automatic logic majority(input logic [2:0] votes);
    majority = (votes[0] & votes[1]) | (votes[1] & votes[2]) | (votes[0] & votes[2]);
  endfunction

  // pd_req filter
  // A pulse on pd_req shorter than the delay never meets its delayed copy at a
  // copy's reset gate, so it neither resets the controller nor powers the analog
  // blocks down, while a falling pd_req clears every reset at once. We filter
  // with a delay rather than on clock edges because a request must act with the
  // clock gated, and two edges would make every request last 400 ns.
  haush_ctrl_delay #(
      .DELAY_NS(PD_DELAY_NS)
  ) pd_delay (
      .in (pd_req),
      .out(pd_late)
  );

  for (genvar index = 0; index < 3; index++) begin : copies
    haush_ctrl_copy #(
        .WAIT_CYCLES(WAIT_CYCLES),
        .WORD(WORD)
    ) copy (
        .clk,
        .pd_req,
        .pd_late,
        .comp,
        .trim_load,
        .trim_in,
        .words,
        .word(words[index]),
        .reset(resets[index]),
        .cal(cals[index]),
        .preset(presets[index]),
        .trim(trims[index]),
        .ready(readies[index])
    );
  end

  // output vote
  assign pd_ana = majority(resets);
  assign cal = majority(cals);
  assign preset = majority(presets);
  assign ready = majority(readies);
  assign trim = (trims[0] & trims[1]) | (trims[1] & trims[2]) | (trims[0] & trims[2]);

endmodule

// One copy of the controller: its flip-flops, its reset and clock gates, its
// vote of the three state words and the next word it computes from that vote.
// The hierarchy is kept because synthesis would otherwise merge the copies.
(* keep_hierarchy *)
module haush_ctrl_copy #(
    parameter int WAIT_CYCLES = 7,
    parameter int WORD = 17
) (
    input  logic                  clk,
    input  logic                  pd_req,
    input  logic                  pd_late,
    input  logic                  comp,
    input  logic                  trim_load,
    input  logic [4:0]            trim_in,
    input  logic [2:0][WORD-1:0]  words,
    output logic [WORD-1:0]       word,
    output logic                  reset,
    output logic                  cal,
    output logic                  preset,
    output logic [4:0]            trim,
    output logic                  ready
);

  localparam int COUNT_BITS = WORD - 14;
  localparam logic [2:0] WAITING = 3'd0, SEARCH = 3'd1, CHECK = 3'd2, DONE = 3'd3, LOADED = 3'd4;
  localparam logic [2:0] RETRY = 3'd5, VERIFY = 3'd6;
  localparam logic [4:0] MID_CODE = 5'b10000;
  localparam logic [WORD-1:0] RESET_WORD = {WAITING, {COUNT_BITS{1'b0}}, 3'd4, MID_CODE, 3'b000};

  logic enable_latch, gated_clk;
  logic release_meta, load_meta;
  logic [WORD-1:0] voted, next_word;
  logic [2:0] mode, next_mode;
  logic [COUNT_BITS-1:0] count, next_count;
  logic [2:0] bit_index, next_bit_index;
  logic [4:0] code, next_code, check_code;
  logic release_sync, load_sync, load_confirm;
  logic load_high, load_low, wait_over, checking, check_passed;

  // reset and clock gates of this copy
  assign reset = pd_req & pd_late;

  always_latch begin
    if (!clk) enable_latch = !reset;
  end
  assign gated_clk = clk & enable_latch;

  // flip-flops
  // The first synchroniser stages stay private to the copy, so that only
  // resolved values reach the voters.
  always_ff @(posedge gated_clk or posedge reset) begin
    if (reset) begin
      word <= RESET_WORD;
      release_meta <= 1'b0;
      load_meta <= 1'b0;
    end else begin
      word <= next_word;
      release_meta <= 1'b1;
      load_meta <= trim_load;
    end
  end

  // vote of the three words
  assign voted = (words[0] & words[1]) | (words[1] & words[2]) | (words[0] & words[2]);
  assign {mode, count, bit_index, code, release_sync, load_sync, load_confirm} = voted;

  assign load_high = load_sync & load_confirm;
  assign load_low = !load_sync & !load_confirm;
  assign wait_over = count == COUNT_BITS'(WAIT_CYCLES - 1);

  // check trials
  // bit_index 1 tries the final code, which must leave comp high, and bit_index 0
  // the code above, which must bring it low. We try both sides, although the last
  // search trial already decided one of them, because an extra clock edge just
  // before that trial hands it the previous decision. At the ends of the range
  // the side beyond the end is not checked. RETRY and VERIFY try the same codes.
  assign checking = mode == CHECK || mode == RETRY || mode == VERIFY;
  assign check_code = (bit_index == 3'd1 || code == 5'd31) ? code : code + 5'd1;
  assign check_passed = bit_index == 3'd1 ? comp || code == 5'd0 : !comp || code == 5'd31;

  // next word
  always_comb begin
    next_mode = mode;
    next_count = count;
    next_bit_index = bit_index;
    next_code = code;
    if (release_sync) begin
      case (mode)
        SEARCH: begin
          // comp high means the outputs still lean positive, so the trial bit stays
          if (!comp) next_code[bit_index] = 1'b0;
          if (bit_index == 3'd0) begin
            next_mode = CHECK;
            next_bit_index = 3'd1;
          end else begin
            next_bit_index = bit_index - 3'd1;
            next_code[bit_index-3'd1] = 1'b1;
          end
        end
        CHECK: begin
          if (check_passed) begin
            next_mode = bit_index == 3'd0 ? DONE : CHECK;
            next_bit_index = 3'd0;
          end else begin
            next_mode = RETRY;
          end
        end
        RETRY: begin
          // The same trial once more. A pass leaves the code as it is, because the
          // failed check was noise at that level or a stale decision. A second
          // failure puts that level on the other side of the offset, so the code
          // steps across it, and only the level beyond remains to be tried.
          next_mode = VERIFY;
          if (check_passed) begin
            if (bit_index == 3'd0) next_mode = DONE;
            next_bit_index = 3'd0;
          end else begin
            next_code = bit_index == 3'd1 ? code - 5'd1 : code + 5'd1;
          end
        end
        VERIFY: begin
          // a second failed level is no noise, so the search starts again
          if (check_passed) begin
            next_mode = DONE;
          end else begin
            next_mode = SEARCH;
            next_code = MID_CODE;
            next_bit_index = 3'd4;
          end
        end
        default: begin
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
      endcase
    end
  end
  assign next_word = {next_mode, next_count, next_bit_index, next_code, release_meta, load_meta, load_sync};

  // outputs of this copy
  assign preset = mode == WAITING;
  assign cal = mode == SEARCH || checking;
  assign ready = mode == DONE || mode == LOADED;
  assign trim = checking ? check_code : code;

endmodule

// Delay of the pd_req filter. The implementation builds it from kit delay cells
// kept by dont_touch, whose shortest delay at the fast corner stays above 5 ns.
// Simulation models it as DELAY_NS, which the logic bench sets to that routed
// delay. The transistor benches keep it at zero, because d_cosim cannot roll the
// logic back when ngspice steps back in time, and an event that the logic
// schedules by itself then ends the simulation in an error.
(* keep_hierarchy *)
module haush_ctrl_delay #(
    parameter real DELAY_NS = 0.0,
    parameter int  STAGES = 16
) (
    input  logic in,
    output logic out
);

`ifdef HAUSH_KIT_CELLS
  logic [STAGES:0] taps;

  assign taps[0] = in;
  for (genvar stage = 0; stage < STAGES; stage++) begin : chain
    (* keep *)
    sky130_fd_sc_hd__dlygate4sd3_1 delay_cell (
        .A(taps[stage]),
        .X(taps[stage+1])
    );
  end
  assign out = taps[STAGES];
`elsif SYNTHESIS
  assign out = in;
`else
  if (DELAY_NS > 0.0) begin : modelled
    assign #(DELAY_NS) out = in;
  end else begin : direct
    assign out = in;
  end
`endif

endmodule
