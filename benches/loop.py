import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).absolute().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))

import agreement  # noqa: E402
import fit  # noqa: E402
import loopdeck  # noqa: E402

PERIOD_4G = 250e-12
EDGE = 15e-12
SUPPLY_RAMP = 50e-12
FIRST_EDGE = 500e-12
CLK_LOAD = "20f"
LOGIC_LOAD = "1f"
LOCK_PERIOD_PS = 1e12 / 3.0e9

# SETTINGS
# Band, tap, fine and the reference cycles each is held. Coarse positions run upward so that
# each delay can be unwrapped from the ones before it. A band change stops the line for a few
# cycles and the first edges after it run up to 3 ps slow, so long settings get more cycles.
COARSE_SETTINGS = [(0, 0, 0, 10), (0, 8, 0, 9), (0, 15, 0, 10), (1, 15, 0, 11), (2, 15, 0, 12),
                   (3, 15, 0, 13)]
FINE_SETTINGS = [(0, 0, 0, 8), (0, 0, 21, 8), (0, 0, 42, 8), (0, 0, 63, 8)]
PRESET_STEPS = 6
LOCK_SPAN = (4, 8)   # fine codes below and above the lock code
CODE_PINS = ["band1", "band0", "tap3", "tap2", "tap1", "tap0",
             "fine5", "fine4", "fine3", "fine2", "fine1", "fine0"]


TRANSISTOR_CORNERS = ("tt",)


class BenchError(Exception):
    pass


# CORNER

def corner():
    names = ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("environment lacks " + ", ".join(missing))
    setting = {
        "name": os.environ["SIGNOFF_CORNER"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "dir": Path(os.environ["SIGNOFF_DIR"]),
        "header": Path(os.environ["SIGNOFF_HEADER"]).resolve(),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]).resolve(),
    }
    for key in ("header", "netlist"):
        if not setting[key].is_file():
            raise BenchError(f"{setting[key]}: no such file")
    return setting


# NGSPICE

def run_ngspice(folder, name):
    """Run one deck in batch mode and fail on any error that ngspice reports."""
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=out,
                              stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    for word in ("Error", "error:", "Timestep too small", "aborted", "singular matrix"):
        if word in text:
            raise BenchError(f"{name}: ngspice reports '{word}' (see {log})")
    if done.returncode != 0:
        raise BenchError(f"{name}: ngspice exit code {done.returncode} (see {log})")
    return log


def deck_head(setting, title, includes=()):
    lines = [title,
             f".include {setting['header']}",
             f".include {setting['netlist']}"]
    lines += [f".include {ROOT / path}" for path in includes]
    # The TSPC nodes and the fine stage's switched loads have no DC operating point, so every
    # deck starts from zero (uic) with the supply ramped before the first edge.
    lines += [".options method=trap",
              f"Vdd vdd 0 PWL(0 0 {SUPPLY_RAMP * 1e12:.0f}p {setting['vdd']:.4f})",
              "Vss vss 0 0"]
    return lines


def deck_tail(stop, data_file, vectors):
    return [".control",
            "set num_threads=1",
            "set wr_singlescale",
            "set wr_vecnames",
            f"tran 1p {stop * 1e9:.4f}n 0 1p uic",
            f"wrdata {data_file} " + " ".join(f"v({v})" for v in vectors),
            "quit",
            ".endc",
            ".end"]


def clock_source(name, node, vdd, period, delay):
    width = period / 2 - EDGE
    return [f"V{name} {name}_src 0 PULSE(0 {vdd} {delay * 1e12:.3f}p {EDGE * 1e12:.0f}p "
            f"{EDGE * 1e12:.0f}p {width * 1e12:.3f}p {period * 1e12:.3f}p)",
            f"R{name} {name}_src {node} 50"]


def pwl(name, node, points):
    body = " ".join(f"{t * 1e12:.3f}p {v:.4f}" for t, v in points)
    return [f"V{name} {node} 0 PWL({body})"]


def code_bits(band, tap, fine):
    word = (band << 10) | (tap << 6) | fine
    return [(word >> (11 - i)) & 1 for i in range(12)]


def windows(settings):
    """Start and end time of each setting."""
    spans, start = [], 0.0
    for *_, cycles in settings:
        spans.append((start, start + cycles * PERIOD_4G))
        start += cycles * PERIOD_4G
    return spans


def code_sources(settings, vdd):
    """PWL sources for the code pins and upd, one setting per window.

    Codes move at the start of a window, as at a rising lclk edge, and upd follows a cycle later
    for two cycles, long enough for line_sync to catch it on the line's own clock."""
    lines = []
    spans = windows(settings)
    levels = [code_bits(b, t, f) for b, t, f, _ in settings]
    for bit, pin in enumerate(CODE_PINS):
        points = [(0.0, vdd * levels[0][bit])]
        for k in range(1, len(settings)):
            start = spans[k][0]
            points += [(start, vdd * levels[k - 1][bit]), (start + EDGE, vdd * levels[k][bit])]
        lines += pwl(f"code_{pin}", pin, points)

    # upd starts high so that the latches take the first setting from the start.
    points = [(0.0, vdd), (PERIOD_4G / 2, vdd), (PERIOD_4G / 2 + EDGE, 0.0)]
    for start, _ in spans[1:]:
        rise = start + PERIOD_4G
        fall = start + 3 * PERIOD_4G
        points += [(rise, 0.0), (rise + EDGE, vdd), (fall, vdd), (fall + EDGE, 0.0)]
    lines += pwl("upd", "upd", points)
    return lines


# LINE DELAY

def line_deck(setting, name, settings):
    """The delay path as the loop sees it: the ref pin feeds rx and pd, rx feeds the line and
    div16's first stage, and clk_out drives the converter load and pd."""
    vdd = setting["vdd"]
    lines = deck_head(setting, f"* micskew model bench: line delay, {name} sweep",
                      ["spice/dll_line.sp"])
    lines += clock_source("ref", "ref", vdd, PERIOD_4G, FIRST_EDGE)
    lines += ["xrx ref rxo vdd vss rx",
              "xline rxo clk_out " + " ".join(CODE_PINS) + " upd vdd vss dll_line",
              f"Cload clk_out 0 {CLK_LOAD}",
              "xpd ref clk_out late vdd vss pd",
              f"Clate late 0 {LOGIC_LOAD}",
              "xdiv1 rxo lq1 lqb1 vdd vss tspc_div2",
              "xdiv2 lq1 lq2 lqb2 vdd vss tspc_div2"]
    lines += code_sources(settings, vdd)
    lines += deck_tail(windows(settings)[-1][1], f"{name}.dat", ["ref", "clk_out"])
    (setting["dir"] / f"{name}.sp").write_text("\n".join(lines) + "\n")


def line_phases(setting, name, settings):
    vdd = setting["vdd"]
    time, wave = fit.read_wrdata(setting["dir"] / f"{name}.dat", ["v(ref)", "v(clk_out)"])
    if fit.level_at(time, wave["v(clk_out)"], FIRST_EDGE, vdd) != 0:
        raise BenchError(f"{name}: clk_out is high before the first reference edge, so the path inverts")
    ref_edges = fit.crossings(time, wave["v(ref)"], vdd / 2)
    out_edges = fit.crossings(time, wave["v(clk_out)"], vdd / 2)
    if len(ref_edges) == 0:
        raise BenchError(f"{name}: no edges on ref")
    out_edges = out_edges[out_edges > ref_edges[0]]
    if len(out_edges) == 0:
        raise BenchError(f"{name}: no edges on clk_out")
    phases = [fit.settled_phase(ref_edges, out_edges, start, stop)
              for start, stop in windows(settings)]
    return phases, out_edges[0] - ref_edges[0]


# SAMPLER OFFSET

def sampler_offset(setting):
    """Sampler offset with the loop's edges at its pins, in seconds. The mismatch spread and the
    offset with the first cut's 15 ps fb edge are printed beside it."""
    try:
        result = loopdeck.pd_offset(setting["dir"] / "pd", setting["header"], setting["netlist"],
                                    setting["vdd"], PERIOD_4G * 1e12)
    except loopdeck.LoopError as error:
        raise BenchError(f"sampler offset: {error}") from None
    print_figure("pd_offset_ps", result["nominal_ps"])
    print_figure("pd_seed_mean_ps", result["mean_ps"])
    print_figure("pd_seed_3sigma_ps", result["three_sigma_ps"])
    print_figure("pd_offset_15ps_fb_ps", result["first_cut_ps"])
    edges = result["edges_ps"]
    print(f"loop.py: sampler edges 20 to 80%: ref {edges['ref']:.2f} ps, fb {edges['fb']:.2f} ps, "
          f"dref {edges['dref']:.2f} ps, ck {edges['ck']:.2f} ps; replayed offset "
          f"{result['replay_ps']:.3f} ps; {result['cpu_s']:.0f} s of CPU")
    return result["nominal_ps"] * 1e-12


# BLOCK FIT

def measure_blocks(setting):
    """Transistor runs at this corner and the fitted model parameters in ps."""
    line_deck(setting, "coarse", COARSE_SETTINGS)
    line_deck(setting, "fine", FINE_SETTINGS)

    run_ngspice(setting["dir"], "coarse")
    run_ngspice(setting["dir"], "fine")
    offset = sampler_offset(setting)

    phases, first = line_phases(setting, "coarse", COARSE_SETTINGS)
    positions = [10 * b + t for b, t, _, _ in COARSE_SETTINGS]
    coarse = fit.coarse_delays(phases, positions, PERIOD_4G, first, 12e-12)

    phases, first = line_phases(setting, "fine", FINE_SETTINGS)
    fine = fit.unwrap(phases, [first] * len(phases), PERIOD_4G)

    points = [(b, t, f, d) for (b, t, f, _), d in zip(COARSE_SETTINGS, coarse)]
    points += [(b, t, f, d) for (b, t, f, _), d in zip(FINE_SETTINGS[1:], fine[1:])]
    parameters = fit.fit_line(points)
    parameters["pd_offset_ps"] = offset * 1e12
    settings = COARSE_SETTINGS + FINE_SETTINGS
    delays = coarse + fine

    # LOCK POINT
    # The tap step is uneven and the fine step varies along the code, so the codes that the
    # loop uses at 4 GHz are measured as well, and the model is made to meet them.
    band, tap, fine_code = lock_codes(parameters, PERIOD_4G * 1e12)
    low, high = max(fine_code - LOCK_SPAN[0], 0), min(fine_code + LOCK_SPAN[1], 63)
    lock_settings = [(band, tap, low, 12), (band, tap, high, 8)]
    line_deck(setting, "lock", lock_settings)
    run_ngspice(setting["dir"], "lock")
    phases, _ = line_phases(setting, "lock", lock_settings)
    guesses = [agreement.delay_ps(parameters, b, t, f) * 1e-12 for b, t, f, _ in lock_settings]
    lock = fit.unwrap(phases, guesses, PERIOD_4G)
    parameters = fit.anchor(parameters, band, tap, [(f, d) for (_, _, f, _), d in zip(lock_settings, lock)])
    settings += lock_settings
    delays += lock

    with open(setting["dir"] / "delays.txt", "w") as out:
        for (b, t, f, _), d in zip(settings, delays):
            out.write(f"band {b} tap {t} fine {f} delay_ps {d * 1e12:.3f}\n")
    return parameters


# MODEL

def lock_presets(parameters, period_ps):
    """Codes half a period long and short of lock, clamped to the line, and the two ends of the
    band that holds the lock point."""
    lock_band = agreement.codes_for_delay(parameters, period_ps)[0]
    return [agreement.codes_for_delay(parameters, period_ps * 1.5),
            agreement.codes_for_delay(parameters, period_ps * 0.5),
            (lock_band, 0, 32),
            (lock_band, 15, 32)]


def model_lock_time(setting, parameters, model):
    period_ps = LOCK_PERIOD_PS
    times = []
    for band, tap, fine_code in lock_presets(parameters, period_ps):
        name = f"lock_b{band}_t{tap}_f{fine_code}"
        run = model.run(parameters, period_ps, preset=(band, tap, fine_code), max_updates=2000,
                        log=setting["dir"] / f"{name}.log")

        # A lock two periods long looks the same to the sampler, so the error is checked too.
        final = run.trace[-1].err_ps
        if abs(final) > period_ps / 4:
            raise BenchError(f"{name}: model locked {final:.1f} ps from the reference edge, "
                             f"a whole period away")
        times.append(run.lock_time_us)
    return fit.worst(times)


def print_figure(name, value):
    print(f"{name} = {value:.4g}")


def model_bench(setting):
    parameters = measure_blocks(setting)
    for key in ("t_fixed_ps", "t_coarse_ps", "t_segment_ps", "t_fine_ps", "pd_offset_ps",
                "residual_ps"):
        print_figure(f"fit_{key}", parameters[key])
    model = agreement.Model(ROOT, setting["dir"] / "model_sim")
    lock_time = model_lock_time(setting, parameters, model)
    print_figure("lock_time_us", lock_time)
    return parameters, model


# CLOSED LOOP

def lock_codes(parameters, period_ps):
    """Codes at which the sampler turns, with the fine code between 16 and about 16 plus one
    tap, so that neither a preset six codes away nor its approach reaches a hand-off."""
    target = period_ps + parameters["pd_offset_ps"]
    fixed_point = parameters.get("anchor")
    if fixed_point:
        band, tap = fixed_point["band"], fixed_point["tap"]
        fine = round((target - agreement.delay_ps(parameters, band, tap, 0)) / parameters["t_fine_ps"])
    else:
        band, tap, fine = agreement.codes_for_delay(parameters, target, fine_base=16)
    if not (8 < fine - PRESET_STEPS and fine + PRESET_STEPS < 55):
        raise BenchError(f"lock fine code {fine} leaves no room for a {PRESET_STEPS}-code step")
    return band, tap, fine


def loop_preset(parameters, period_ps):
    band, tap, fine = lock_codes(parameters, period_ps)
    return band, tap, fine + PRESET_STEPS


def loop_bench(setting):
    # The whole bench costs about an hour of CPU a corner, so CI runs it at the typical corner
    # with nominal wires alone. ss, ff and the wire-doubled rows are listed as pending.
    scale = float(os.environ.get("SIGNOFF_WIRE_SCALE", "1"))
    if setting["name"] not in TRANSISTOR_CORNERS or scale != 1.0:
        raise BenchError(f"the closed loop on transistors is run at tt with wire_scale 1 only, "
                         f"not at {setting['name']} with wire_scale {scale:g}")
    parameters, model = model_bench(setting)
    try:
        preset = loop_preset(parameters, PERIOD_4G * 1e12)
        result = loopdeck.run_loop(setting, parameters, preset=preset)
    except loopdeck.LoopError as error:
        raise BenchError(f"closed loop: {error}") from None
    if tuple(result["preset"]) != preset:
        raise BenchError(f"the transistor run started from {result['preset']}, not {preset}")
    percent, count, _ = agreement.compare(model, parameters, PERIOD_4G * 1e12, preset,
                                          result["trace"], log=setting["dir"] / "model_step.log")
    print(f"loop.py: agreement over {count} updates from the first move off the preset")

    print_figure("locked", 1 if result["locked"] else 0)
    if result["locked"]:
        print_figure("phase_error_ps", abs(result["mean_error_ps"]) + result["offset_3sigma_ps"])
        print_figure("power_mw", result["power_mw"])
        print_figure("window_start_ns", result["window_start_ns"])
        print_figure("window_end_ns", result["window_end_ns"])
    print_figure("agreement_pct", percent)
    if not result["locked"]:
        raise BenchError("the transistor loop did not hold lock for a whole dither cycle")


def main(argv):
    if len(argv) != 2 or argv[1] not in ("model", "loop"):
        print("usage: loop.py model|loop", file=sys.stderr)
        return 2
    try:
        setting = corner()
        if argv[1] == "model":
            model_bench(setting)
        else:
            loop_bench(setting)
    except (BenchError, fit.FitError, agreement.AgreementError) as error:
        print(f"loop.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
