`timescale 1ns / 1ps

// Real-number model of haush_sh with its calibration path, one sample per clock
// period. On each falling clk edge it takes the input sampled in this period,
// settles the flip-around hold for hold_time (a slewing loop with a second pole
// and the folding nodes' slow recovery, towards the finite-gain value), and adds
// sampled noise, the trimmed offset and any strike. While cal is high the inputs
// are shorted and the latch decides the sign of the integrated residual; trim is
// read on the same edge.
module haush_model (
    input  logic       clk,
    input  logic       pd,
    input  logic       cal,
    input  logic [4:0] trim,
    input  real        vin,
    input  real        offset,
    input  real        strike_charge,
    input  logic       strike_side,
    output real        vout,
    output logic       comp
);

  localparam real BOLTZMANN = 1.380649e-23;
  localparam real PI = 3.141592653589793;
  localparam real HOLD_STEP = 50e-12;

  // parameters of the block simulations, by name
  real parameter_value[string];
  string parameter_names[$] = '{
      "c_s", "c_p", "c_in", "temperature", "input_cm", "period", "hold_time",
      "r_on_low", "r_on_mid", "r_on_high", "v_in_low", "v_in_mid", "v_in_high",
      "slew_up", "slew_down", "f_u", "f_second", "tail_time",
      "step_size_1", "step_size_2", "step_size_3", "head_1", "head_2", "head_3", "tail_1", "tail_2", "tail_3",
      "gain_low", "gain_mid", "gain_high", "out_low", "out_mid", "out_high",
      "ota_noise", "output_limit",
      "trim_level_0", "trim_level_16", "trim_level_31", "trim_lsb",
      "cal_gain", "comp_offset", "comp_noise", "cal_noise",
      "strike_charge_1", "strike_charge_2", "strike_charge_3", "strike_charge_4",
      "strike_struck_1", "strike_struck_2", "strike_struck_3", "strike_struck_4",
      "strike_next_1", "strike_next_2", "strike_next_3", "strike_next_4"
  };

  real beta, omega_loop, ktc_noise;
  real vin_before;
  real next_error;
  longint unsigned random_state;

  function automatic real get(input string name);
    if (!parameter_value.exists(name)) $fatal(1, "haush_model: parameter %s is missing", name);
    return parameter_value[name];
  endfunction

  function automatic bit is_number(input string text);
    byte character;
    if (text.len() == 0) return 0;
    for (int index = 0; index < text.len(); index++) begin
      character = text.getc(index);
      if (!((character >= "0" && character <= "9") || character == "." || character == "e" ||
            character == "E" || character == "+" || character == "-"))
        return 0;
    end
    return 1;
  endfunction

  function automatic bit is_known(input string name);
    foreach (parameter_names[index]) if (parameter_names[index] == name) return 1;
    return 0;
  endfunction

  // parameter file
  // $sscanf in Verilator returns -1 once the line ends before its last
  // conversion, so a line is split into words here.
  function automatic void split_words(input string line, ref string words[$]);
    string word;
    byte character;
    word = "";
    for (int index = 0; index < line.len(); index++) begin
      character = line.getc(index);
      if (character == "#") break;
      if (character == " " || character == "\t" || character == "\n" || character == "\r") begin
        if (word.len() > 0) words.push_back(word);
        word = "";
      end else word = {word, string'(character)};
    end
    if (word.len() > 0) words.push_back(word);
  endfunction

  task automatic read_parameters(input string path);
    int file, line_number;
    string line;
    string words[$];
    real value;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "haush_model: can't open parameter file %s", path);
    line_number = 0;
    while (!$feof(file)) begin
      line = "";
      if ($fgets(line, file) == 0) break;
      line_number++;
      words.delete();
      split_words(line, words);
      if (words.size() == 0) continue;
      if (words.size() != 2 || !is_number(words[1]) || $sscanf(words[1], "%g", value) != 1)
        $fatal(1, "haush_model: %s line %0d is not 'name value': %s", path, line_number, line);
      if (!is_known(words[0]))
        $fatal(1, "haush_model: %s line %0d names no parameter: %s", path, line_number, words[0]);
      if (parameter_value.exists(words[0])) $fatal(1, "haush_model: %s gives %s twice", path, words[0]);
      parameter_value[words[0]] = value;
    end
    $fclose(file);
    foreach (parameter_names[index]) void'(get(parameter_names[index]));
  endtask

  // seeded normal draws, splitmix64 and Box-Muller
  function automatic real uniform();
    longint unsigned mixed;
    random_state = random_state + 64'h9e3779b97f4a7c15;
    mixed = random_state;
    mixed = (mixed ^ (mixed >> 30)) * 64'hbf58476d1ce4e5b9;
    mixed = (mixed ^ (mixed >> 27)) * 64'h94d049bb133111eb;
    mixed = mixed ^ (mixed >> 31);
    return (real'(mixed >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real normal();
    return $sqrt(-2.0 * $ln(uniform())) * $cos(2.0 * PI * uniform());
  endfunction

  // straight lines through three measured points, extended at the ends
  function automatic real three_point(input real x, input real x1, input real x2, input real x3,
                                      input real y1, input real y2, input real y3);
    if (x <= x2) return y1 + (y2 - y1) * (x - x1) / (x2 - x1);
    return y2 + (y3 - y2) * (x - x2) / (x3 - x2);
  endfunction

  // track
  function automatic real switch_resistance(input real level);
    return three_point(level, get("v_in_low"), get("v_in_mid"), get("v_in_high"),
                       get("r_on_low"), get("r_on_mid"), get("r_on_high"));
  endfunction

  // The input between sampling instants is taken as the straight line from the
  // last one, so each side lags its input by tau times that slope.
  function automatic real tracked(input real value, input real previous);
    real slope, tau_positive, tau_negative;
    slope = (value - previous) / get("period");
    tau_positive = switch_resistance(get("input_cm") + value / 2.0) * get("c_s");
    tau_negative = switch_resistance(get("input_cm") - value / 2.0) * get("c_s");
    return value - (tau_positive + tau_negative) / 2.0 * slope;
  endfunction

  // hold
  function automatic real open_loop_gain(input real output_level);
    return three_point(get("out_mid") + output_level / 2.0, get("out_low"), get("out_mid"),
                       get("out_high"), get("gain_low"), get("gain_mid"), get("gain_high"));
  endfunction

  function automatic real settled(input real sampled);
    real level;
    level = sampled;
    repeat (4) level = sampled / (1.0 + 1.0 / (open_loop_gain(level) * beta));
    return level;
  endfunction

  // head start and slow tail of a step, between the measured sizes
  function automatic real head(input real magnitude);
    if (magnitude <= get("step_size_1")) return get("head_1");
    return three_point(magnitude, get("step_size_1"), get("step_size_2"), get("step_size_3"),
                       get("head_1"), get("head_2"), get("head_3"));
  endfunction

  function automatic real tail(input real magnitude);
    if (magnitude <= get("step_size_1")) return get("tail_1") * magnitude / get("step_size_1");
    return three_point(magnitude, get("step_size_1"), get("step_size_2"), get("step_size_3"),
                       get("tail_1"), get("tail_2"), get("tail_3"));
  endfunction

  function automatic real hyperbolic_tangent(input real x);
    real square;
    if (x > 20.0) return 1.0;
    if (x < -20.0) return -1.0;
    square = $exp(2.0 * x);
    return (square - 1.0) / (square + 1.0);
  endfunction

  // Residual of a hold that starts from the shorted outputs, time_held after
  // ph2 rises. The output moves at slew * tanh(omega_loop * x / slew), where x
  // follows the residual through the second pole, from head before ph2 rises.
  // The head start stands for the input switches' kick at the fall of ph1, which
  // sets the output moving early, and on large steps also for a sharper start of
  // the slewing than the tanh gives.
  // The folding nodes' recovery adds tail * exp(-t / tail_time). The step and the
  // interpolation match measure.hold_residuals, which fits the same equation.
  function automatic real residual(input real target, input real time_held);
    real magnitude, rate, follow, moved, filtered, previous, since, slow;
    int count;
    if (target == 0.0) return 0.0;
    magnitude = target < 0.0 ? -target : target;
    rate = target > 0.0 ? get("slew_up") : get("slew_down");
    follow = 1.0 - $exp(-2.0 * PI * get("f_second") * HOLD_STEP);
    since = time_held + head(magnitude);
    moved = 0.0;
    filtered = magnitude;
    previous = 0.0;
    count = since > 0.0 ? int'($floor(since / HOLD_STEP)) : -1;
    for (int index = 0; index <= count; index++) begin
      previous = moved;
      filtered = filtered + follow * (magnitude - moved - filtered);
      moved = moved + HOLD_STEP * rate * hyperbolic_tangent(omega_loop * filtered / rate);
    end
    if (count >= 0) moved = previous + (moved - previous) * (since / HOLD_STEP - real'(count));
    slow = tail(magnitude) * $exp(-(time_held > 0.0 ? time_held : 0.0) / get("tail_time"));
    return (target > 0.0 ? 1.0 : -1.0) * (magnitude - moved + slow);
  endfunction

  // offset and trim
  function automatic real trim_level(input logic [4:0] code);
    return three_point(real'(code), 0.0, 16.0, 31.0, get("trim_level_0"), get("trim_level_16"),
                       get("trim_level_31"));
  endfunction

  // strikes, interpolated in log Q and proportional to Q below the table
  function automatic real strike_error(input real charge, input bit following);
    real charges[4], errors[4];
    real share;
    string prefix;
    prefix = following ? "strike_next" : "strike_struck";
    for (int index = 0; index < 4; index++) begin
      charges[index] = get($sformatf("strike_charge_%0d", index + 1));
      errors[index] = get($sformatf("%s_%0d", prefix, index + 1));
    end
    if (charge <= 0.0) return 0.0;
    if (charge <= charges[0]) return errors[0] * charge / charges[0];
    for (int index = 0; index < 3; index++)
      if (charge <= charges[index+1] || index == 2) begin
        share = $ln(charge / charges[index]) / $ln(charges[index+1] / charges[index]);
        return errors[index] + share * (errors[index+1] - errors[index]);
      end
    return 0.0;
  endfunction

  initial begin
    string path;
    longint unsigned seed;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "haush_model: no +params=FILE");
    if (!$value$plusargs("seed=%d", seed)) $fatal(1, "haush_model: no +seed=N");
    read_parameters(path);
    random_state = seed;
    beta = get("c_s") / (get("c_s") + get("c_p") + get("c_in"));
    omega_loop = 2.0 * PI * beta * get("f_u");
    ktc_noise = $sqrt(2.0 * BOLTZMANN * get("temperature") / get("c_s"));
    vin_before = 0.0;
    next_error = 0.0;
    vout = 0.0;
    comp = 1'b0;
  end

  always @(negedge clk) begin
    real sampled, target, held, residual_offset, struck, decision, limit;
    residual_offset = offset - trim_level(trim);
    limit = get("output_limit");
    if (pd) begin
      vout <= 0.0;
      comp <= 1'b0;
      next_error = 0.0;
      vin_before = 0.0;
    end else if (cal) begin
      held = get("cal_gain") * (residual_offset + get("cal_noise") * normal());
      decision = held + get("comp_offset") + get("comp_noise") * normal();
      comp <= decision > 0.0;
      vout <= held > limit ? limit : (held < -limit ? -limit : held);
      next_error = 0.0;
      vin_before = 0.0;
    end else begin
      sampled = tracked(vin, vin_before) + ktc_noise * normal();
      vin_before = vin;
      target = settled(sampled) + residual_offset;
      held = target - residual(target, get("hold_time")) + get("ota_noise") * normal();
      struck = strike_error(strike_charge, 1'b0);
      held = held + next_error + (strike_side ? -struck : struck);
      next_error = strike_side ? -strike_error(strike_charge, 1'b1) : strike_error(strike_charge, 1'b1);
      vout <= held;
      comp <= 1'b0;
    end
  end

endmodule
