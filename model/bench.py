# ----------------------------------------------------------------------------
# bench.py   model fit and model against transistors at one corner
# ----------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

import fit

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"

# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------

# Both full scales in both orders, mid-scale and eight levels between
LEVELS = [0.5, -0.5, 0.5, 0.0, 0.375, -0.375, -0.25, 0.25, 0.125, -0.125, -0.4375, 0.4375]
SLOW_PERIOD = 4e-6
FAST_PERIOD = 1e-6
READ_AHEAD = 5e-9
SETTLING_WINDOW = 1.2e-6
SINE_CYCLES = 1024
SINE_PERIODS = 101
SINE_AMPLITUDE = 0.5
TRANSISTOR_RELTOL = 1e-5

PARAMETERS = ["GAIN_IDEAL", "BETA"] + [f"A_COEF{k}" for k in range(fit.GAIN_DEGREE + 1)] + \
             ["TAU", "SLEW", "T_START", "VOS", "NOISE_RMS"]


class Corner:
    """Paths and conditions that signoff hands to the command."""

    def __init__(self, environment):
        try:
            self.folder = Path(environment["SIGNOFF_DIR"])
            self.header = Path(environment["SIGNOFF_HEADER"])
            self.netlist = Path(environment["SIGNOFF_NETLIST"])
            self.temp = float(environment["SIGNOFF_TEMP"])
            self.name = environment.get("SIGNOFF_CORNER", "corner")
        except (KeyError, ValueError) as error:
            raise fit.FitError(f"the environment lacks a sign-off setting: {error}") from None


# ----------------------------------------------------------------------------
# Transistor decks
# ----------------------------------------------------------------------------

def deck(corner, title, body):
    """A deck on the corner's header and cells, with the bench's lines between."""
    return "\n".join([
        title,
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".option reltol={TRANSISTOR_RELTOL}",
        body.strip(),
        ".end",
        "",
    ])


def clock_and_inputs(levels, period):
    """Bench clock high in the sampling phase, each level set mid amplify phase."""
    half = period / 2
    times, values = [0.0], [levels[0]]
    for index, level in enumerate(levels[1:], start=1):
        change = (index - 1) * period + 1.5 * half
        times += [change, change + 1e-9]
        values += [values[-1], level]

    def source(name, node, sign):
        points = " ".join(f"{time:.9g} {0.9 + sign * value / 2:.9g}" for time, value in zip(times, values))
        return f"{name} {node} 0 PWL({points})"

    return "\n".join([
        f"Vclk clkin 0 PULSE({{vdd}} 0 {half - 1e-9:.6g} 2n 2n {half - 2e-9:.6g} {period:.6g})",
        source("Vinp", "srcp", +1),
        source("Vinn", "srcn", -1),
    ])


def recorded_transient(stop, data):
    """Control block that writes Vod of a transient to a data file."""
    return f"""
.control
set wr_singlescale
set wr_vecnames
save outp outn
tran 1n {stop:.6g} 0 1n
let vod = v(outp) - v(outn)
wrdata {data} vod
.endc
"""


def stage_deck(corner, title, levels, period, data):
    body = "\n".join([f".include {BENCHES / 'stage.inc'}", f".include {BENCHES / 'short_start.inc'}",
                      clock_and_inputs(levels, period)])
    return deck(corner, title, body + recorded_transient(len(levels) * period, data))


def step_deck(corner, data):
    return deck(corner, "model fit: full-scale steps of the stage",
                f".include {BENCHES / 'steps.inc'}" + recorded_transient(44.1e-6, data))


def headroom_deck(corner):
    return deck(corner, "model fit: OTA gain against output level", f".include {BENCHES / 'headroom.inc'}")


def capacitor_deck(corner, devices):
    """Sampling capacitors and input gates as the simulator evaluates them at the corner."""
    gates = " + ".join(f"@m.xcore.{instance}.m{model}[cgg]" for instance, model in devices)
    return deck(corner, "model fit: capacitors at the summing node", f"""
.include {BENCHES / 'amplify.inc'}
xcore sump sumn outp outn outp outn vcm iref phi1 phi1b phi2 phi2b vdd vss bg_core
.control
op
let sampling_f = 1e15*@c.xsampler.xcs_p.c1[capacitance]
let feedback_f = 1e15*@c.xsampler.xcf_p.c1[capacitance]
let gates_f = 1e15*({gates})
print sampling_f feedback_f gates_f
.endc
""")


def simulate(corner, name, text):
    """Run one deck in the corner's folder; any ngspice error ends the bench."""
    path = corner.folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=corner.folder, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    log = done.stdout + done.stderr
    (corner.folder / f"{name}.log").write_text(log)
    failed = [line for line in log.splitlines() if line.lower().lstrip().startswith("error")]
    if done.returncode != 0 or failed:
        raise fit.FitError(f"ngspice failed on {path.name}: {failed[0] if failed else done.returncode}")
    return log


# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------

def write_parameters(corner, values):
    lines = ["// " + "-" * 76,
             "// bg_params.svh   fitted parameters, corner " + corner.name,
             "// " + "-" * 76,
             "",
             "// Generated by model/bench.py from the block simulations of this run.",
             ""]
    lines += [f"localparam real {name:<10} = {values[name]:.12e};" for name in PARAMETERS]
    (corner.folder / "bg_params.svh").write_text("\n".join(lines) + "\n")


def run_model(corner, name, inputs, period, noise):
    stimulus = corner.folder / f"{name}_stimulus.txt"
    result = corner.folder / f"{name}_model.txt"
    stimulus.write_text("".join(f"{value:.12e}\n" for value in inputs))
    binary = corner.folder / f"{name}.vvp"
    compile_line = ["iverilog", "-g2012", "-o", str(binary), "-I", str(corner.folder),
                    f"-DPERIOD_NS={period * 1e9:.6g}", f"-DNOISE_SCALE={1.0 if noise else 0.0}",
                    str(ROOT / "model/bg_stage.sv"), str(ROOT / "model/run_bg_stage.sv")]
    for command in (compile_line, ["vvp", "-n", str(binary), f"+stimulus={stimulus}", f"+result={result}"]):
        done = subprocess.run(command, cwd=corner.folder, capture_output=True, text=True)
        if done.returncode != 0 or "error" in (done.stdout + done.stderr).lower():
            raise fit.FitError(f"{command[0]} failed on {name}: {(done.stdout + done.stderr).strip()[-300:]}")
    try:
        table = np.loadtxt(result, ndmin=2)
    except (OSError, ValueError) as error:
        raise fit.FitError(f"the model's result {result.name} can't be read: {error}") from None
    if table.shape != (len(inputs), 3) or not np.all(np.isfinite(table)):
        raise fit.FitError(f"the model's result {result.name} does not hold one finite line a cycle")
    return table[:, 2]


def ends_of_phases(data, count, period):
    time, vod = fit.read_table(data, 2)
    return np.array([fit.value_at(time, vod, (index + 1) * period - READ_AHEAD) for index in range(count)])


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    corner = Corner(os.environ)
    netlist = corner.netlist.read_text()
    report = {}

    # gain against output level
    log = simulate(corner, "headroom", headroom_deck(corner))
    levels, gains = fit.read_values(log, "vod_op"), fit.read_values(log, "gain_db")
    coefficients, gain_misfit = fit.fit_inverse_gain(levels, gains)
    report |= {f"a_coef{k}": coefficient for k, coefficient in enumerate(coefficients)}
    report["fit_gain_misfit_db"] = gain_misfit
    report["fit_cm_error_mv"] = float(max(abs(fit.read_values(log, "cm_op_mv"))))

    # feedback factor and noise from the capacitors
    core = fit.subcircuit(netlist, "bg_core")
    devices = fit.gate_devices(core)
    if not devices:
        raise fit.FitError("no transistor of bg_core has its gate on sump")
    log = simulate(corner, "capacitors", capacitor_deck(corner, devices))
    sampling = fit.read_values(log, "sampling_f")[0] * 1e-15
    feedback_cap = fit.read_values(log, "feedback_f")[0] * 1e-15
    gates = fit.read_values(log, "gates_f")[0] * 1e-15
    own, cross, pair, fixed = fit.summing_node_capacitors(core)
    _, _, _, sampler_fixed = fit.summing_node_capacitors(fit.subcircuit(netlist, "bg_sampler"))
    fixed += sampler_fixed + gates
    gain_ideal, beta = fit.feedback(sampling, feedback_cap, own, cross, pair, fixed)
    summing_total = sampling + feedback_cap + own + cross + 2 * pair + fixed
    noise_rms = fit.sampled_noise_rms(sampling, feedback_cap, summing_total, corner.temp + 273.15)
    report |= {"cs_ff": sampling * 1e15, "cf_ff": feedback_cap * 1e15, "cx_ff": (own - cross) * 1e15,
               "cp_ff": (fixed + 2 * cross + 2 * pair) * 1e15, "gain_ideal": gain_ideal, "beta": beta,
               "noise_rms_uv": noise_rms * 1e6}

    # settling from full-scale steps
    simulate(corner, "step", step_deck(corner, "step.txt"))
    time, vod = fit.read_table(corner.folder / "step.txt", 2)
    steps = [(time, vod, 2e-6, fit.value_at(time, vod, 22e-6 - READ_AHEAD)),
             (time, vod, 24e-6, fit.value_at(time, vod, 44e-6 - READ_AHEAD))]
    start, slew, tau, step_misfit = fit.fit_step(steps, SETTLING_WINDOW)
    report |= {"t_start_ns": start * 1e9, "slew_v_per_us": slew * 1e-6, "tau_ns": tau * 1e9,
               "fit_step_misfit_mv": step_misfit * 1e3}

    # offset from the stage with zero input
    simulate(corner, "zero", stage_deck(corner, "model fit: stage with zero input", [0.0] * 3, SLOW_PERIOD, "zero.txt"))
    vos = ends_of_phases(corner.folder / "zero.txt", 3, SLOW_PERIOD)[-1] / gain_ideal
    report["vos_signed_mv"] = vos * 1e3

    values = {"GAIN_IDEAL": gain_ideal, "BETA": beta, "TAU": tau, "SLEW": slew, "T_START": start,
              "VOS": vos, "NOISE_RMS": noise_rms}
    values |= {f"A_COEF{k}": coefficient for k, coefficient in enumerate(coefficients)}
    write_parameters(corner, values)

    # transistors against the model over the input steps
    comparisons = {}
    for name, period in (("slow", SLOW_PERIOD), ("fast", FAST_PERIOD)):
        simulate(corner, name, stage_deck(corner, f"model comparison: input steps, period {period * 1e6:g} us",
                                          LEVELS, period, f"{name}.txt"))
        transistors = ends_of_phases(corner.folder / f"{name}.txt", len(LEVELS), period)
        model = run_model(corner, name, LEVELS, period, noise=False)
        comparisons[name] = (transistors, model)
        np.savetxt(corner.folder / f"{name}_ends.txt", np.column_stack([LEVELS, transistors, model]),
                   header="vid vod_transistors vod_model")

    transistors, model = comparisons["slow"]
    report["error_mv"] = fit.worst_difference(model, transistors) * 1e3
    report["error_fast_mv"] = fit.worst_difference(*comparisons["fast"]) * 1e3
    gain_transistors = fit.gain_error_pct(transistors[0], transistors[1], LEVELS[0])
    gain_model = fit.gain_error_pct(model[0], model[1], LEVELS[0])
    report |= {"gain_error_transistors_pct": gain_transistors, "gain_error_model_pct": gain_model,
               "gain_match_pct": abs(gain_model - gain_transistors), "vos_mv": abs(vos) * 1e3}

    # spectrum of the model for a full-scale sine, noise on
    phase = 2 * np.pi * SINE_PERIODS / SINE_CYCLES * np.arange(SINE_CYCLES)
    sine = run_model(corner, "sine", SINE_AMPLITUDE * np.sin(phase), SLOW_PERIOD, noise=True)
    report["sfdr_db"] = fit.sfdr_db(sine)

    for name, value in report.items():
        print(f"{name} = {value:.10g}")


if __name__ == "__main__":
    try:
        main()
    except fit.FitError as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
