#!/usr/bin/env python3
"""Model bench of HAUSH: block simulations, the model's parameters, the model, and the transistor comparison."""

import argparse
import concurrent.futures
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

import measure

ROOT = pathlib.Path(__file__).resolve().parent.parent
MODEL_BINARY = ROOT / "build" / "model" / "haush_model_bench"
DECKS = ROOT / "benches" / "model"
WORKERS = 3

# bench timing, as benches/include/phases.spice sets it
CYCLE = 200e-9
HOLD_START = 105e-9
HOLD = 95e-9
READ_BEFORE_END = 5.5e-9
FULL_SCALE = 1.0
LSB = 1.95e-3

# steps of the block bench ota_step, whose holds last twice the normal one, by
# cycle, and the transistor patterns
BLOCK_CYCLE = 295e-9
STEP_CYCLES = {2: 0.25, 3: -0.25, 4: 0.5, 5: -0.5, 6: 1.0, 7: -1.0}
PATTERN = [0.0, 0.0, 0.5, -0.5, 0.5, -0.5, -1.0, 1.0]
STRUCK_PATTERN = [0.0, 0.0] + [0.5, -0.5] * 6
STRUCK_SAMPLES = {2: 0.05, 4: 0.1, 6: 0.2, 8: 0.5, 10: 0.7, 12: 1.0}
TABLE_CHARGES = [0.05, 0.2, 0.5, 1.0]
CHECK_CHARGES = [0.1, 0.7]
EARLY_TIMES = [20e-9, 35e-9]

# The hold equation is fitted to the block's steps from 5 ns before ph2 rises,
# where the input switches' kick has begun to move the output, to the read time.
STEP_SIZES = [0.25, 0.5, 1.0]
FIT_FROM = -5e-9
FIT_EVERY = 0.5e-9

# early window
EARLY_LOW = 1e-3
EARLY_HIGH = 100e-3

# spectrum record
RECORD = 8192
SIGNAL_BIN = 1637
AMPLITUDE = FULL_SCALE * 10 ** (-1 / 20)
STRIKE_RATE = 1e-3
MODEL_SEED = 17
STIMULUS_SEED = 5


class BenchError(Exception):
    pass


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not set: " + ", ".join(missing))
    return {name: os.environ[name] for name in names}


def run_deck(env, deck, name, run=None):
    """Runs one deck in its own folder and returns what ngspice printed."""
    text = (DECKS / deck).read_text()
    text = text.replace("$SIGNOFF_HEADER", env["SIGNOFF_HEADER"])
    text = text.replace("$SIGNOFF_NETLIST", env["SIGNOFF_NETLIST"])
    text = text.replace("$ROOT", str(ROOT))
    if run is not None:
        text = text.replace("$RUN", str(run))
    if "$" + "RUN" in text:
        raise BenchError(f"{deck} needs a run number")
    folder = pathlib.Path(env["SIGNOFF_DIR"]) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.spice").write_text(text)
    with open(folder / "run.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "deck.spice"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    output = (folder / "run.log").read_text()
    print(f"model: {name} took {usage.ru_utime + usage.ru_stime:.1f} s of CPU")
    if process.returncode != 0:
        raise BenchError(f"ngspice failed on {name} (exit {process.returncode}), see {folder / 'run.log'}")
    if re.search(r"^Error", output, re.MULTILINE):
        raise BenchError(f"ngspice reported an error on {name}, see {folder / 'run.log'}")
    return folder, output


def run_decks(env, jobs):
    """Runs (deck, name, run) jobs side by side, longest first as listed."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {name: pool.submit(run_deck, env, deck, name, run) for deck, name, run in jobs}
        return {name: future.result() for name, future in futures.items()}


# parameters from the block simulations

def block_parameters(env, outputs):
    folder, text = outputs["switch"]
    resistances = [float(value) for value in re.findall(r"^r_on = (\S+)", text, re.MULTILINE)]
    if len(resistances) != 3:
        raise BenchError("the switch deck gave no resistance at each of three levels")

    folder, text = outputs["ota_loop"]
    loop = measure.read_values(text, [
        "gain_low", "gain_mid", "gain_high", "trim_drive_0", "trim_drive_16", "trim_drive_31",
        "preamp_offset", "preamp_gain", "preamp_noise", "c_sister", "c_top", "c_input",
        "loop_3db", "ota_noise", "ota_noise_density"])

    c_s = 2 * loop["c_sister"]
    c_p = 2 * loop["c_top"]
    c_in = loop["c_input"]
    beta = c_s / (c_s + c_p + c_in)

    folder, text = outputs["ota_step"]
    hold_fit = step_parameters(folder / "ota_step.dat", loop["loop_3db"])

    parameters = {
        "c_s": c_s,
        "c_p": c_p,
        "c_in": c_in,
        "temperature": float(env["SIGNOFF_TEMP"]) + 273.15,
        "input_cm": 0.9,
        "period": CYCLE,
        "hold_time": HOLD - READ_BEFORE_END,
        # the two sisters of a side in parallel
        "r_on_low": resistances[0] / 2,
        "r_on_mid": resistances[1] / 2,
        "r_on_high": resistances[2] / 2,
        "v_in_low": 0.4,
        "v_in_mid": 0.9,
        "v_in_high": 1.4,
        "slew_up": hold_fit["slew_up"],
        "slew_down": hold_fit["slew_down"],
        "f_u": hold_fit["f_loop"] / beta,
        "f_second": hold_fit["f_second"],
        "tail_time": hold_fit["tail_time"],
        "step_size_1": STEP_SIZES[0],
        "step_size_2": STEP_SIZES[1],
        "step_size_3": STEP_SIZES[2],
        "head_1": hold_fit["head_1"],
        "head_2": hold_fit["head_2"],
        "head_3": hold_fit["head_3"],
        "tail_1": hold_fit["tail_1"],
        "tail_2": hold_fit["tail_2"],
        "tail_3": hold_fit["tail_3"],
        "gain_low": loop["gain_low"],
        "gain_mid": loop["gain_mid"],
        "gain_high": loop["gain_high"],
        "out_low": 0.35,
        "out_mid": 0.85,
        "out_high": 1.35,
        "ota_noise": loop["ota_noise"],
        "output_limit": FULL_SCALE,
        # the servo's input nulls the trim, so the held offset it leaves is -drive / beta
        "trim_level_0": -loop["trim_drive_0"] / beta,
        "trim_level_16": -loop["trim_drive_16"] / beta,
        "trim_level_31": -loop["trim_drive_31"] / beta,
        "trim_lsb": (loop["trim_drive_0"] - loop["trim_drive_31"]) / beta / 31,
        # integration gain over one hold with the hold load, below the true one
        # because the parked MDAC loads the outputs less
        "cal_gain": 2 * math.pi * loop["loop_3db"] * HOLD,
        "comp_offset": loop["preamp_offset"] / loop["preamp_gain"],
        "comp_noise": loop["preamp_noise"] / loop["preamp_gain"],
        # The OTA's own noise integrates with the offset over one hold, so a
        # white density S at the held output adds sqrt(S / 2T) to the offset
        # that each decision sees. Slower noise is common to every trial of a
        # search and moves the offset alone.
        "cal_noise": loop["ota_noise_density"] / math.sqrt(2 * HOLD),
    }
    return parameters, loop["loop_3db"]


def step_parameters(path, loop_3db):
    """The hold equation fitted to the closed-loop steps of ota_step, whose holds
    last twice the normal one, each against its value at the end of that hold."""
    time, value = measure.read_waveform(path)
    times = np.arange(FIT_FROM, HOLD - READ_BEFORE_END + FIT_EVERY / 2, FIT_EVERY)
    steps, residuals = [], []
    for cycle, step in STEP_CYCLES.items():
        start = cycle * BLOCK_CYCLE + HOLD_START
        if time[-1] < start + 2 * HOLD - READ_BEFORE_END:
            raise BenchError("the step block's waveform ends before its last step has settled")
        final = np.interp(start + 2 * HOLD - READ_BEFORE_END, time, value)
        steps.append(step)
        residuals.append(final - np.interp(start + times, time, value))

        # slew rate of the full-scale step, to start the fit from
        if step == 1.0:
            window_time, window = measure.hold_window(time, value, start + FIT_FROM, HOLD)
            guess = measure.slew_rate(window_time, window - window[0], final - window[0])

    fitted, mismatch = measure.fit_hold(steps, times, np.column_stack(residuals), STEP_SIZES, guess, loop_3db)
    print(f"model: hold equation fitted to the step block with an rms mismatch of {mismatch:.3f} "
          f"(arcsinh of the residual over {1e3 * measure.FIT_SCALE:g} mV)")
    return fitted


def strike_parameters(held_plain, held_struck):
    """Struck and next-sample errors of the table's charges, positive-side top plate."""
    table = {}
    for number, charge in enumerate(TABLE_CHARGES, start=1):
        sample = [index for index, value in STRUCK_SAMPLES.items() if value == charge][0]
        table[f"strike_charge_{number}"] = charge
        table[f"strike_struck_{number}"] = held_struck[sample] - held_plain[sample]
        table[f"strike_next_{number}"] = held_struck[sample + 1] - held_plain[sample + 1]
    return table


def write_parameters(path, parameters, header):
    lines = [f"# {line}" for line in header]
    lines += [f"{name} {value:.9g}" for name, value in parameters.items()]
    path.write_text("\n".join(lines) + "\n")


# the model in Verilator

def run_model(folder, name, parameters, samples, seed=MODEL_SEED):
    """Held outputs of the model for (vin, charge, side) samples."""
    folder.mkdir(parents=True, exist_ok=True)
    parameter_path = folder / f"{name}.params"
    write_parameters(parameter_path, parameters, [f"haush_model parameters for the model run {name}"])
    stimulus_path = folder / f"{name}.stimulus"
    stimulus_path.write_text("".join(f"{vin:.12g} {charge:.6g} {side}\n" for vin, charge, side in samples))
    output_path = folder / f"{name}.held"
    if not MODEL_BINARY.exists():
        raise BenchError(f"{MODEL_BINARY} is not built (make model)")
    result = subprocess.run(
        [str(MODEL_BINARY), f"+params={parameter_path}", f"+seed={seed}",
         f"+stimulus={stimulus_path}", f"+output={output_path}"],
        cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "%Fatal" in result.stdout + result.stderr:
        raise BenchError(f"the model failed on {name}, see {folder / (name + '.log')}")
    held = np.loadtxt(output_path, ndmin=1)
    if len(held) != len(samples) or not np.all(np.isfinite(held)):
        raise BenchError(f"the model gave {len(held)} values for {len(samples)} samples on {name}")
    return held


def noiseless(parameters):
    quiet = dict(parameters)
    quiet["ota_noise"] = 0.0
    quiet["temperature"] = 0.0
    return quiet


def model_hold(folder, parameters, hold_time, name):
    timed = dict(parameters)
    timed["hold_time"] = hold_time
    return run_model(folder, name, timed, [(vin, 0.0, 0) for vin in PATTERN[:4]])


def model_hold_error(folder, parameters):
    """Signed hold errors of the +0.5 and -0.5 V steps, and the longer holds."""
    normal = model_hold(folder, parameters, HOLD - READ_BEFORE_END, "hold_normal")
    longer = model_hold(folder, parameters, 3 * HOLD - READ_BEFORE_END, "hold_long")
    return normal[2:4] - longer[2:4], longer


# figures

def say(name, value):
    print(f"{name} = {value:.6g}")


def blocks_bench(env):
    outputs = run_decks(env, [("ota_step.spice", "ota_step", None), ("ota_loop.spice", "ota_loop", None),
                              ("switch.spice", "switch", None)])
    parameters, loop_3db = block_parameters(env, outputs)
    for number, charge in enumerate(TABLE_CHARGES, start=1):
        parameters[f"strike_charge_{number}"] = charge
        parameters[f"strike_struck_{number}"] = 0.0
        parameters[f"strike_next_{number}"] = 0.0
    folder = pathlib.Path(env["SIGNOFF_DIR"])
    write_parameters(folder / "model.params", parameters, [
        f"haush_model parameters at {env['SIGNOFF_CORNER']}, written by model/haush_bench.py blocks",
        "from its block simulations; this bench runs no strikes, so the strike table is zero"])
    errors, longer = model_hold_error(folder / "model", parameters)
    report_parameters(parameters, loop_3db)
    say("hold_error_mv", 1e3 * np.max(np.abs(errors)))
    return 0


def report_parameters(parameters, loop_3db):
    beta = parameters["c_s"] / (parameters["c_s"] + parameters["c_p"] + parameters["c_in"])
    print(f"model: beta {beta:.4f}, f_u {parameters['f_u'] / 1e6:.1f} MHz from the steps "
          f"({loop_3db / beta / 1e6:.1f} MHz small-signal), second pole {parameters['f_second'] / 1e6:.0f} MHz, "
          f"slew {parameters['slew_up'] / 1e6:.1f} / {parameters['slew_down'] / 1e6:.1f} V/us, "
          f"head start {parameters['head_1'] * 1e9:.2f} / {parameters['head_2'] * 1e9:.2f} / "
          f"{parameters['head_3'] * 1e9:.2f} ns and tail {1e3 * parameters['tail_1']:.2f} / "
          f"{1e3 * parameters['tail_2']:.2f} / {1e3 * parameters['tail_3']:.2f} mV at 0.25 / 0.5 / 1 V, "
          f"tail time {parameters['tail_time'] * 1e9:.1f} ns")


def full_bench(env):
    folder = pathlib.Path(env["SIGNOFF_DIR"])
    outputs = run_decks(env, [
        ("hold_compare.spice", "transistors_plain", 0), ("hold_compare.spice", "transistors_struck", 1),
        ("ota_step.spice", "ota_step", None), ("hold_compare.spice", "transistors_long", 2),
        ("ota_loop.spice", "ota_loop", None), ("switch.spice", "switch", None)])
    parameters, loop_3db = block_parameters(env, outputs)

    plain_folder, plain_text = outputs["transistors_plain"]
    held_plain = held_values(plain_folder, CYCLE, len(PATTERN))
    held_struck = held_values(outputs["transistors_struck"][0], CYCLE, len(STRUCK_PATTERN))
    long_folder = outputs["transistors_long"][0]
    held_long = held_values(long_folder, HOLD_START + 3 * HOLD, 4)
    fold_low = measure.read_values(plain_text, ["fold_low_v"])["fold_low_v"]

    # The unstruck references of later strikes come from the second pair, which
    # follows the same alternation as each struck pair does.
    reference = {sample: held_plain[sample if sample < 4 else 4 + sample % 2]
                 for sample in range(2, len(STRUCK_PATTERN))}

    parameters.update(strike_parameters(reference, held_struck))
    write_parameters(folder / "model.params", parameters, [
        f"haush_model parameters at {env['SIGNOFF_CORNER']}, written by model/haush_bench.py full",
        "from its block simulations and the strike table of the transistor hold configuration"])
    report_parameters(parameters, loop_3db)
    model_folder = folder / "model"

    # hold error against the transistors'
    transistor_errors = np.array([held_plain[2] - held_long[2], held_plain[3] - held_long[3]])
    model_errors, model_longer = model_hold_error(model_folder, parameters)
    say("transistor_hold_error_mv", 1e3 * np.max(np.abs(transistor_errors)))
    say("hold_error_mv", 1e3 * np.max(np.abs(model_errors)))
    say("agreement_mv", 1e3 * np.max(np.abs(model_errors - transistor_errors)))

    # residuals early in the hold
    model_early, transistor_early = [], []
    time, vout = measure.read_waveform(plain_folder / "vout.dat")
    for when in EARLY_TIMES:
        early = model_hold(model_folder, parameters, when, f"hold_{round(when * 1e9)}ns")
        model_early += list(early[2:4] - model_longer[2:4])
        for sample in (2, 3):
            read = np.interp(sample * CYCLE + HOLD_START + when, time, vout)
            transistor_early.append(read - held_long[sample])
    for when, model_value, transistor_value in zip(
            ["20 ns, +0.5 V", "20 ns, -0.5 V", "35 ns, +0.5 V", "35 ns, -0.5 V"], model_early, transistor_early):
        print(f"model: residual at {when}: model {1e3 * model_value:.3f} mV, transistors {1e3 * transistor_value:.3f} mV")
    ratio, used = measure.worst_ratio(model_early, transistor_early, EARLY_LOW, EARLY_HIGH)
    print(f"model: {len(used)} of 4 early residuals lie between 1 and 100 mV on the transistors")
    say("early_ratio", ratio)

    # full scale and strikes, with the model's noise off
    quiet = noiseless(parameters)
    pattern = run_model(model_folder, "pattern", quiet, [(vin, 0.0, 0) for vin in PATTERN])
    full_scale = [pattern[6] - held_plain[6], pattern[7] - held_plain[7]]
    print(f"model: held -1 V {1e3 * full_scale[0]:.3f} mV and +1 V {1e3 * full_scale[1]:.3f} mV from the transistors'")
    say("full_scale_mv", 1e3 * max(abs(value) for value in full_scale))

    model_plain = run_model(model_folder, "unstruck", quiet, [(vin, 0.0, 0) for vin in STRUCK_PATTERN])
    struck_samples = [(vin, STRUCK_SAMPLES.get(index, 0.0), 0) for index, vin in enumerate(STRUCK_PATTERN)]
    model_struck = run_model(model_folder, "struck", quiet, struck_samples)
    checks = []
    for charge in CHECK_CHARGES:
        sample = [index for index, value in STRUCK_SAMPLES.items() if value == charge][0]
        model_next = model_struck[sample + 1] - model_plain[sample + 1]
        transistor_next = held_struck[sample + 1] - reference[sample + 1]
        print(f"model: next-sample error after {charge} pC: model {1e3 * model_next:.4f} mV, "
              f"transistors {1e3 * transistor_next:.4f} mV")
        checks.append(abs(model_next - transistor_next))
    say("strike_check_mv", 1e3 * max(checks))

    critical_charge(model_folder, quiet, reference, held_struck, folder / "strike_errors.csv")
    spectrum(model_folder, parameters, folder / "spectrum.csv")
    held_output_csv(plain_folder / "vout.dat", folder / "hold_step.csv")
    say("fold_low_v", fold_low)
    return 0


def held_values(folder, cycle, samples):
    """Held outputs of a transistor run at the bench's read time, from its waveform."""
    time, vout = measure.read_waveform(folder / "vout.dat")
    if time[-1] < samples * cycle - READ_BEFORE_END:
        raise BenchError(f"the waveform of {folder.name} ends before its last sample")
    return {sample: float(np.interp((sample + 1) * cycle - READ_BEFORE_END, time, vout))
            for sample in range(2, samples)}


def critical_charge(model_folder, quiet, reference, held_struck, csv_path):
    charges = np.logspace(-2, 0, 41)
    samples_plain = [(0.0, 0.0, 0)] * 2
    samples_struck = [(0.0, 0.0, 0)] * 2
    for charge in charges:
        samples_plain += [(0.5, 0.0, 0), (-0.5, 0.0, 0)]
        samples_struck += [(0.5, charge, 0), (-0.5, 0.0, 0)]
    plain = run_model(model_folder, "sweep_plain", quiet, samples_plain)
    struck = run_model(model_folder, "sweep_struck", quiet, samples_struck)
    struck_errors = struck[2::2] - plain[2::2]
    next_errors = struck[3::2] - plain[3::2]

    rows = ["source,charge_pc,struck_error_mv,next_error_mv"]
    rows += [f"model,{charge:.5g},{1e3 * s:.6g},{1e3 * n:.6g}" for charge, s, n in zip(charges, struck_errors, next_errors)]
    for sample, charge in sorted(STRUCK_SAMPLES.items()):
        rows.append(f"transistors,{charge:.5g},{1e3 * (held_struck[sample] - reference[sample]):.6g},"
                    f"{1e3 * (held_struck[sample + 1] - reference[sample + 1]):.6g}")
    csv_path.write_text("\n".join(rows) + "\n")

    for name, errors in (("critical_charge_pc", next_errors), ("struck_critical_charge_pc", struck_errors)):
        found = measure.crossing(charges, errors, LSB)
        if found is None:
            print(f"model: {name}: the error stays below 1 LSB up to {charges[-1]:g} pC, so the crossing lies above the sweep")
            say(name.replace("_pc", "_above_pc"), charges[-1])
        elif found == charges[0]:
            print(f"model: {name}: the error exceeds 1 LSB already at {charges[0]:g} pC, so the crossing lies below the sweep")
            say(name.replace("_pc", "_below_pc"), charges[0])
        else:
            say(name, found)


def spectrum(model_folder, parameters, csv_path):
    """SFDR of a coherent sine near 1 MHz with kT/C and OTA noise and strikes."""
    generator = np.random.default_rng(STIMULUS_SEED)
    index = np.arange(RECORD)
    vin = AMPLITUDE * np.sin(2 * np.pi * SIGNAL_BIN * index / RECORD)
    struck = generator.random(RECORD) < STRIKE_RATE
    charges = np.where(struck, 10 ** generator.uniform(-2, 0, RECORD), 0.0)
    sides = generator.integers(0, 2, RECORD)
    print(f"model: the spectrum record holds {np.count_nonzero(struck)} strikes")
    held = run_model(model_folder, "spectrum", parameters, list(zip(vin, charges, sides)))
    power = measure.spectrum_db(held)
    frequency = np.fft.rfftfreq(RECORD, CYCLE)
    groups = len(power) // 16
    rows = ["frequency_mhz,power_db"]
    for group in range(groups):
        part = slice(16 * group, 16 * group + 16)
        peak = np.argmax(power[part]) + 16 * group
        rows.append(f"{frequency[peak] / 1e6:.5f},{power[peak]:.2f}")
    csv_path.write_text("\n".join(rows) + "\n")
    say("sfdr_db", measure.sfdr_db(held, SIGNAL_BIN))


def held_output_csv(waves_path, csv_path):
    """Held output of the +0.5 V step over its normal hold, a few hundred rows."""
    time, vout = measure.read_waveform(waves_path)
    start = 2 * CYCLE + HOLD_START
    held_time, held = measure.hold_window(time, vout, start, HOLD)
    grid = np.linspace(0, held_time[-1], 200)
    rows = ["time_ns,vout_v"] + [f"{1e9 * t:.3f},{v:.7f}" for t, v in zip(grid, np.interp(grid, held_time, held))]
    csv_path.write_text("\n".join(rows) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["full", "blocks"])
    arguments = parser.parse_args()
    try:
        env = environment()
        if arguments.bench == "full":
            return full_bench(env)
        return blocks_bench(env)
    except (BenchError, measure.MeasureError, OSError, ValueError) as error:
        print(f"model bench failed: {error}")
        return 1


if __name__ == "__main__":
    sys.exit(main())
