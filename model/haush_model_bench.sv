`timescale 1ns / 1ps

// Stimulus player for haush_model: one line "vin strike_charge strike_side" per
// sample from +stimulus, one held output per line to +output.
module haush_model_bench;

  logic clk = 1'b0;
  logic pd = 1'b0;
  logic cal = 1'b0;
  logic [4:0] trim = 5'd16;
  real vin = 0.0;
  real offset = 0.0;
  real strike_charge = 0.0;
  logic strike_side = 1'b0;
  real vout;
  logic comp;

  haush_model model (.*);

  always #100 clk = ~clk;

  initial begin
    string stimulus_path, output_path, line;
    int stimulus, held, count, side, line_number;
    real value, charge;

    if (!$value$plusargs("stimulus=%s", stimulus_path)) $fatal(1, "no +stimulus=FILE");
    if (!$value$plusargs("output=%s", output_path)) $fatal(1, "no +output=FILE");
    stimulus = $fopen(stimulus_path, "r");
    if (stimulus == 0) $fatal(1, "can't open %s", stimulus_path);
    held = $fopen(output_path, "w");
    if (held == 0) $fatal(1, "can't write %s", output_path);

    line_number = 0;
    while (!$feof(stimulus)) begin
      line = "";
      if ($fgets(line, stimulus) == 0) break;
      line_number++;
      count = $sscanf(line, "%g %g %d", value, charge, side);
      if (count != 3) $fatal(1, "%s line %0d is not 'vin charge side': %s", stimulus_path, line_number, line);
      @(posedge clk);
      vin = value;
      strike_charge = charge;
      strike_side = side[0];
      @(negedge clk);
      #1 $fwrite(held, "%.12e\n", vout);
    end
    $fclose(held);
    $finish;
  end

endmodule
