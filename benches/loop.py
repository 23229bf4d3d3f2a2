import math
import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).absolute().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))

import agreement  # noqa: E402
import fit  # noqa: E402
import line_tables  # noqa: E402
import logcheck  # noqa: E402
import loopdeck  # noqa: E402

PERIOD_4G = 250e-12
EDGE = 15e-12
SUPPLY_RAMP = 50e-12
FIRST_EDGE = 500e-12
CLK_LOAD = "20f"
LOGIC_LOAD = "1f"
LOCK_PERIOD_PS = 1e12 / 3.0e9

# SETTINGS
# Band, tap, fine and the reference cycles each is held, all in one run: fine 63 at band 0 tap 0,
# then the coarse positions upward, so that each delay can be unwrapped from the ones before it.
# The line is straight to 0.2 ps between these points (doc/model.md), so taps and fine codes in
# between are interpolated. The first edges come 3.5 cycles after start, a fine or tap move lands
# on the fourth edge of its setting, and a band change stops the line for about four cycles. Each
# hold ends about a cycle after the fourth settled edge at the slowest corner (doc/model.md).
BLOCK_SETTINGS = [(0, 0, 0, 9), (0, 0, 63, 8), (0, 15, 0, 8), (1, 15, 0, 10), (2, 15, 0, 11),
                  (3, 15, 0, 10)]
# The loop bench needs only the lock point, which its own run measures, so its block run places
# that point from band 0 alone and leaves the band settings out (doc/model.md).
LOOP_BLOCK_SETTINGS = BLOCK_SETTINGS[:3]
FIRST_LOAD = 4       # periods before the first setting's upd pulse
LOCK_ROOM = 6        # fine codes kept clear of the hand-off codes on either side of the lock code
LOCK_SPAN = (4, 8)   # fine codes below and above the lock code
LOCK_FIRST_HOLD = 10  # the lock tap's first edges settle up to 9 cycles after start (ss)
CODE_PINS = ["band1", "band0", "tap3", "tap2", "tap1", "tap0",
             "fine5", "fine4", "fine3", "fine2", "fine1", "fine0"]


SHORT_PRESET_STEPS = 3      # codes above the threshold
SHORT_STOP_NS = 52.0      # the deck stops itself one update after the turn, at about 40 ns when the fit holds
WHOLE_PRESET_STEPS = 3
SETTLE_STOP_NS = 200.0
STEP_STOP_NS = 24.0       # the preset held from 12 ns for three updates
DIVIDE = 16
K_RANGE = (8, 40)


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
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=out,
                              stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        logcheck.check(log)
    except logcheck.LogError as error:
        raise BenchError(f"{name}: ngspice reports a failure ({error})") from None
    if done.returncode != 0:
        raise BenchError(f"{name}: ngspice exit code {done.returncode} (see {log})")
    spent(f"{name} run", (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime))
    return log


def deck_head(setting, title, includes=()):
    lines = [title,
             f".include {setting['header']}",
             f".include {setting['netlist']}"]
    lines += [f".include {ROOT / path}" for path in includes]
    # The TSPC nodes and the fine stage's switched loads have no DC operating point, so every
    # deck starts from zero (uic) with the supply ramped before the first edge.
    lines += [".options method=trap klu",
              f"Vdd vdd 0 PWL(0 0 {SUPPLY_RAMP * 1e12:.0f}p {setting['vdd']:.4f})",
              "Vss vss 0 0"]
    return lines


def deck_tail(stop, data_file, vectors):
    return [".control",
            "set num_threads=1",
            "set wr_singlescale",
            "set wr_vecnames",
            f"tran {loopdeck.STEP_PS}p {stop * 1e9:.4f}n 0 {loopdeck.STEP_PS}p uic",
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

    # The latches take no code before the line's own clock runs, so the first setting is loaded
    # by a pulse four periods in, as the line bench does.
    points = [(0.0, 0.0)]
    for k, (start, _) in enumerate(spans):
        rise = start + (FIRST_LOAD if k == 0 else 1) * PERIOD_4G
        fall = rise + 2 * PERIOD_4G
        points += [(rise, 0.0), (rise + EDGE, vdd), (fall, vdd), (fall + EDGE, 0.0)]
    lines += pwl("upd", "upd", points)
    return lines


# LINE DELAY

def line_deck(setting, name, settings):
    """The delay path as the loop holds it: the dll level with clk_out into the converter load,
    mon_in held idle, and the logic's pins loaded as in the loop deck. The step cap is the loop
    deck's, so that the lock codes found here meet the loop's."""
    vdd = setting["vdd"]
    lines = deck_head(setting, f"* micskew model bench: line delay, {name} sweep",
                      ["spice/dll_line.sp", "spice/div16.sp", "spice/dll.sp"])
    lines += clock_source("ref", "ref", vdd, PERIOD_4G, FIRST_EDGE)
    lines += ["xdll ref clk_out lclk late " + " ".join(CODE_PINS) + " upd vss vdd vss dll",
              f"Cload clk_out 0 {CLK_LOAD}",
              f"Clate late 0 {LOGIC_LOAD}",
              f"Clclk lclk 0 {LOGIC_LOAD}",
              "xmon clk_out ref vss vss mon_a mon_b vdd vss mon_in",
              f"Cmona mon_a 0 {LOGIC_LOAD}",
              f"Cmonb mon_b 0 {LOGIC_LOAD}"]
    lines += code_sources(settings, vdd)
    lines += deck_tail(windows(settings)[-1][1], f"{name}.dat", ["ref", "clk_out", HOLD_NODE])
    (setting["dir"] / f"{name}.sp").write_text("\n".join(lines) + "\n")


HOLD_NODE = "xdll.xline.xband.hold"


def start_polarity(time, clk_out, hold, vdd):
    """None when clk_out stands as it must before the first reference edge, else the fault.

    The band hold flop is dynamic and takes no clock before the first edge on m, so after a
    start from zero it can stand anywhere between the rails (0.35 V at every corner). Released,
    clk_out follows ref and must be low, which checks the whole path's polarity. Not released,
    the section is parked and clk_out must stand high, which checks the path from the section to
    clk_out but not the band mux ahead of it."""
    held = float(np.interp(FIRST_EDGE, time, hold)) > 0.2 * vdd
    level = fit.level_at(time, clk_out, FIRST_EDGE, vdd)
    if not held and level != 0:
        return "clk_out is high before the first reference edge with the band hold released, so the path inverts"
    if held and level != 1:
        return "clk_out is low before the first reference edge with the band hold parking the section, so the path inverts"
    return None


def line_phases(setting, name, settings):
    vdd = setting["vdd"]
    hold = f"v({HOLD_NODE})"
    time, wave = fit.read_wrdata(setting["dir"] / f"{name}.dat", ["v(ref)", "v(clk_out)", hold])
    fault = start_polarity(time, wave["v(clk_out)"], wave[hold], vdd)
    if fault is not None:
        raise BenchError(f"{name}: {fault}")
    ref_edges = fit.crossings(time, wave["v(ref)"], vdd / 2)
    out_edges = fit.crossings(time, wave["v(clk_out)"], vdd / 2)
    if len(ref_edges) == 0:
        raise BenchError(f"{name}: no edges on ref")
    out_edges = out_edges[out_edges > ref_edges[0]]
    if len(out_edges) == 0:
        raise BenchError(f"{name}: no edges on clk_out")
    phases = [fit.settled_phase(ref_edges, out_edges, start, stop)
              for start, stop in windows(settings)]

    # The line can drop its first few edges after power-up, so the first output edge need not
    # belong to the first reference edge. The coarse and fine runs start at band 0, tap 0,
    # fine 0, which is shorter than a period at every corner (start_delay is below 200 ps), so
    # that setting's settled phase is its whole delay.
    return phases, phases[0]


# SAMPLER OFFSET

def sampler_offset(setting, seeds=(), loaded=True):
    """Sampler offset with the loop's edges at its pins, and with seeds, the mismatch spread and
    the offset with the first cut's 15 ps fb edge. Offsets in the result are in ps."""
    try:
        result = loopdeck.pd_offset(setting["dir"] / "pd", setting["header"], setting["netlist"],
                                    setting["vdd"], PERIOD_4G * 1e12, seeds, loaded)
    except loopdeck.LoopError as error:
        raise BenchError(f"sampler offset: {error}") from None
    print_figure("pd_offset_ps", result["nominal_ps"])
    if result["seeds"]:
        print_figure("pd_seed_mean_ps", result["mean_ps"])
        print_figure("pd_seed_3sigma_ps", result["three_sigma_ps"])
        print_figure("pd_offset_15ps_fb_ps", result["first_cut_ps"])
    edges = result["edges_ps"]
    print(f"loop.py: sampler edges 20 to 80%: ref {edges['ref']:.2f} ps, fb {edges['fb']:.2f} ps, "
          f"dref {edges['dref']:.2f} ps, ck {edges['ck']:.2f} ps; replayed offset "
          f"{result['replay_ps']:.3f} ps; pd_offset_ps from the {'loaded deck' if loaded else 'replayed pins'}")
    spent("sampler offset without mismatch", result["cpu_s"] - result["seed_cpu_s"])
    if result["seeds"]:
        spent(f"sampler offset over {len(result['seeds'])} seeds", result["seed_cpu_s"])
    return result


# BLOCK FIT

def measure_blocks(setting, seeds=(), lock_point=True, settings=BLOCK_SETTINGS, sampler=True):
    """Transistor runs at this corner, the fitted model parameters in ps and the sampler's
    offset result. Without the lock point the fine step is the slope at band 0, tap 0, and the
    sampler's offset is taken from the replayed pins alone. Without the sampler its offset is
    zero and the result None."""
    settings = list(settings)
    line_deck(setting, "blocks", settings)
    run_ngspice(setting["dir"], "blocks")
    offset = sampler_offset(setting, seeds, loaded=lock_point) if sampler else None

    phases, first = line_phases(setting, "blocks", settings)
    delays = fit.block_delays(settings, phases, first, PERIOD_4G, 12e-12)
    bands = sorted({b for b, _, _, _ in settings} - {0})
    parameters = fit.fit_line([(b, t, f, d) for (b, t, f, _), d in zip(settings, delays)], bands)
    parameters["pd_offset_ps"] = offset["nominal_ps"] if sampler else 0.0
    if lock_point:
        parameters, settings, delays = measure_lock_point(setting, parameters, settings, delays)

    with open(setting["dir"] / "delays.txt", "w") as out:
        for (b, t, f, _), d in zip(settings, delays):
            out.write(f"band {b} tap {t} fine {f} delay_ps {d * 1e12:.3f}\n")
    return parameters, offset


def measure_lock_point(setting, parameters, settings, delays):
    """The band and tap that the loop uses at 4 GHz, measured at two fine codes about the lock
    code, with the model made to meet both."""
    band, tap, fine_code = lock_codes(parameters, PERIOD_4G * 1e12)
    low, high = max(fine_code - LOCK_SPAN[0], 0), min(fine_code + LOCK_SPAN[1], 63)
    lock_settings = [(band, tap, low, LOCK_FIRST_HOLD), (band, tap, high, 8)]
    line_deck(setting, "lock", lock_settings)
    run_ngspice(setting["dir"], "lock")
    phases, _ = line_phases(setting, "lock", lock_settings)
    guesses = [agreement.delay_ps(parameters, b, t, f) * 1e-12 for b, t, f, _ in lock_settings]
    lock = fit.unwrap(phases, guesses, PERIOD_4G)
    parameters = fit.anchor(parameters, band, tap, [(f, d) for (_, _, f, _), d in zip(lock_settings, lock)])
    return parameters, settings + lock_settings, delays + lock


# MODEL

def lock_presets(parameters, period_ps):
    """Codes half a period short of lock, half a period long of it where the line reaches that
    far, and the two ends of the band that holds the lock point.

    The long preset is rounded to the short side of 1.5 T, so that it reads late and tracks back
    to the first period. Where the line ends short of 1.5 T (ff at 3.0 GHz) the short preset is
    the half-period start."""
    lock_band = agreement.codes_for_delay(parameters, period_ps)[0]
    presets = []
    if agreement.delay_ps(parameters, 3, 15, 63) >= 1.5 * period_ps:
        band, tap, fine = agreement.codes_for_delay(parameters, period_ps * 1.5)
        if agreement.delay_ps(parameters, band, tap, fine) > 1.5 * period_ps:
            fine -= 1
        presets.append((band, tap, fine))
    presets.append(agreement.codes_for_delay(parameters, period_ps * 0.5))
    return presets + [(lock_band, 0, 32), (lock_band, 15, 32)]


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


def fitted_model(setting, seeds=(), lock_point=True, settings=BLOCK_SETTINGS, sampler=True):
    parameters, offset = measure_blocks(setting, seeds, lock_point, settings, sampler)
    keys = ["t_fixed_ps", "t_coarse_ps", "t_segment_ps", "t_fine_ps", "pd_offset_ps", "residual_ps"]
    # Three settings on band 0 meet the straight line exactly, so the residual says nothing there.
    if 3 not in parameters["bands_measured"]:
        keys.remove("t_segment_ps")
        keys.remove("residual_ps")
    if not sampler:
        keys.remove("pd_offset_ps")
    for key in keys:
        print_figure(f"fit_{key}", parameters[key])
    anchor = parameters.get("anchor")
    if anchor:
        note(f"fit: t_fine_ps is the slope at band {anchor['band']} tap {anchor['tap']} (lock-point "
             f"run), and that tap's delay is measured there")
    return parameters, agreement.Model(ROOT, setting["dir"] / "model_sim"), offset


def block_tables(setting, parameters):
    """The fit with a line table file made from this corner's block delays.

    The search and calibration visit taps 13 to 15 of bands 0 to 2, which the coarse table of
    46 positions gives the next band's delay, so the lock-time runs take per-band tables."""
    path = setting["dir"] / "line_tables.txt"
    try:
        tables = line_tables.build_tables(line_tables.read_delays(setting["dir"] / "delays.txt"),
                                          setting["name"])
        line_tables.write_tables(path, tables, ["block delays of this model bench run"])
        line_tables.read_tables(path)
    except ValueError as error:
        raise BenchError(f"line tables: {error}") from None
    return dict(parameters, line_tables=str(path))


def model_bench(setting):
    # lock_time runs on the line tables, which take no lock-point codes and no sampler spread.
    # It takes the sampler at zero offset, because an offset of 0.5 ps either way moves it by two
    # updates at most (doc/model.md), so the sampler is left to the loop bench.
    parameters, model, _ = fitted_model(setting, lock_point=False, sampler=False)
    note("lock_time_us: the sampler is taken at zero offset")
    before = children_cpu()
    try:
        lock_time = model_lock_time(setting, block_tables(setting, parameters), model)
    finally:
        spent("model runs for lock_time", children_cpu() - before)
    print_figure("lock_time_us", lock_time)
    return parameters, model


# CLOSED LOOP

def lock_point(parameters, period_ps):
    """Band, tap and the fine code, with its fraction, at which the sampler turns. The tap is
    the anchored one where the fit has a lock-point run, and otherwise the one that puts the
    fine code between 16 and about 16 plus one tap."""
    target = period_ps + parameters["pd_offset_ps"]
    fixed_point = parameters.get("anchor")
    if fixed_point:
        band, tap = fixed_point["band"], fixed_point["tap"]
    else:
        band, tap, _ = agreement.codes_for_delay(parameters, target, fine_base=16)
    return band, tap, (target - agreement.delay_ps(parameters, band, tap, 0)) / parameters["t_fine_ps"]


def lock_codes(parameters, period_ps):
    """Codes nearest the sampler's threshold, with room for a preset a few codes away and its
    approach before a hand-off."""
    band, tap, position = lock_point(parameters, period_ps)
    fine = round(position)
    if not (8 < fine - LOCK_ROOM and fine + LOCK_ROOM < 55):
        raise BenchError(f"lock fine code {fine} leaves no room for a {LOCK_ROOM}-code step")
    return band, tap, fine


def short_preset(parameters, period_ps):
    """The short run's preset: the third code above the threshold, so that the code three below
    it is the first to read early. The preset then sits two to three codes late, and the turn
    comes at the same update whatever the threshold's fraction."""
    lock_codes(parameters, period_ps)
    band, tap, position = lock_point(parameters, period_ps)
    return band, tap, math.ceil(position) + SHORT_PRESET_STEPS - 1


def short_period(parameters):
    """Reference period of the short run in ps: 4 GHz moved by at most half a fine step, so that
    the sampler's fitted threshold lies midway between two fine codes. Every code of the approach
    then sits at least half a step from the threshold, and no single decision near it decides
    the agreement."""
    _, _, position = lock_point(parameters, PERIOD_4G * 1e12)
    middle = math.floor(position) + 0.5
    return PERIOD_4G * 1e12 + (middle - position) * parameters["t_fine_ps"]


def fitted_k(parameters):
    """Fine codes in one tap step at the lock point, as the logic's calibration would find it."""
    k = round(parameters["t_coarse_ps"] / parameters["t_fine_ps"])
    if not K_RANGE[0] <= k <= K_RANGE[1]:
        raise BenchError(f"fitted k {k} ({parameters['t_coarse_ps']:.3f} over "
                         f"{parameters['t_fine_ps']:.4f} ps) is outside {K_RANGE[0]} to {K_RANGE[1]}")
    return k


def note(text):
    print(f"loop.py: {text}", file=sys.stderr, flush=True)


CPU_PARTS = []


def spent(part, seconds):
    CPU_PARTS.append((part, seconds))
    note(f"cpu {part}: {seconds:.0f} s")


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def compare_timed(*args, **keywords):
    """agreement.compare with its Icarus runs counted as a part of the bench's CPU."""
    before = children_cpu()
    try:
        return agreement.compare(*args, **keywords)
    finally:
        spent("model runs for the agreement", children_cpu() - before)


def registers_taken(result, k):
    """A failure text when the logic did not hold the preset words written before the load."""
    words = result["registers"]
    if words is None or set(words) != {"preset", "preset_k"}:
        return "the logic wrapper left no read-back of PRESET and PRESET_K"
    wrong = [f"{name} wrote {wrote} read {read}" for name, (wrote, read) in sorted(words.items())
             if wrote != read]
    if wrong:
        return "the logic did not hold the preset registers (" + ", ".join(wrong) + f"), so k {k} was not in the preset"
    return None


def whole_loop(setting, parameters, model, offset, lock, k):
    """The whole loop on transistors, from a few codes late with k in the preset, to one whole
    dither cycle after lock. make loop-whole runs it; CI takes the two-run form."""
    band, tap, fine = lock
    preset = (band, tap, fine + WHOLE_PRESET_STEPS)
    result = loopdeck.run_loop(setting, parameters, preset=preset, offset=offset, preset_k=k)
    spent("whole loop deck", result["cpu_s"])
    run = f"whole loop on transistors from {preset} with k {k}, {result['end_ns']:.0f} ns"
    percent, count, _ = compare_timed(model, parameters, PERIOD_4G * 1e12, preset, result["trace"],
                                      log=setting["dir"] / "model_whole.log", preset_k=k)
    note(f"agreement_pct: {run}, against the model (latency of the logic and line pipeline) over "
         f"{count} updates from the update before the first move to one after the third turn")
    print_figure("agreement_pct", percent)

    note(f"locked: {run}, lock held to the end and one whole dither cycle after it")
    print_figure("locked", 1 if result["locked"] else 0)
    if not result["locked"]:
        raise BenchError("the transistor loop did not hold lock for a whole dither cycle")
    offset = result["offset"]
    window = f"{run}, over whole dither cycles {result['window_start_ns']:.1f} to {result['window_end_ns']:.1f} ns"
    note(f"phase_error_ps: mean error {window}, plus the sampler's 3 sigma offset over "
         f"{len(offset['seeds'])} seeds")
    print_figure("phase_error_ps", abs(result["mean_error_ps"]) + result["offset_3sigma_ps"])
    note(f"sampler_error_ps: mean error {window}, less the sampler's offset in its own bench "
         f"({offset['nominal_ps']:.3f} ps)")
    print_figure("sampler_error_ps", result["mean_error_ps"] - offset["nominal_ps"])
    note(f"power_mw, alternate_edge_ps, dither_codes: {window}")
    print_figure("power_mw", result["power_mw"])
    print_figure("alternate_edge_ps", result["alternate_edge_ps"])
    print_figure("dither_codes", result["dither_codes"])
    print_figure("window_start_ns", result["window_start_ns"])
    print_figure("window_end_ns", result["window_end_ns"])
    failure = registers_taken(result, k)
    if failure:
        raise BenchError(f"{run}: {failure}")


def settling_run(setting, parameters, preset, k):
    """The settling half of the two-run form: the line and div16 behavioural beside the logic,
    and rx, the divider's receiver, out_buf and pd on transistors (benches/settledeck.py)."""
    try:
        import settledeck
    except ImportError as error:
        raise BenchError(f"no settling run: benches/settledeck.py cannot be imported ({error})") from None
    try:
        settle = settledeck.settle(setting["dir"] / "settle", setting["header"], setting["netlist"],
                                   setting["vdd"], parameters, preset, k,
                                   period_ps=PERIOD_4G * 1e12, stop_ns=SETTLE_STOP_NS)
    except loopdeck.LoopError as error:
        raise BenchError(f"settling run: {error}") from None
    spent("settling run", settle["cpu_s"])
    return settle


def two_run(setting, parameters, model, offset, k):
    """The short run on transistors and the settling run, both from a few codes late of the
    lock codes with k in the preset."""
    period_ps = short_period(parameters)
    preset = short_preset(parameters, period_ps)
    _, _, position = lock_point(parameters, PERIOD_4G * 1e12)
    note(f"short run period {period_ps:.4f} ps ({period_ps - PERIOD_4G * 1e12:+.4f} ps, "
         f"{(period_ps - PERIOD_4G * 1e12) / parameters['t_fine_ps']:+.3f} fine steps from 4 GHz), "
         f"which moves the fitted threshold from fine {position:.3f} to {math.floor(position) + 0.5:.1f}")
    print_figure("short_period_ps", period_ps)
    result = loopdeck.run_loop(setting, parameters, period_ps=period_ps, stop_ns=SHORT_STOP_NS,
                               preset=preset, offset=offset, preset_k=k, short_form=True, boot=True)
    spent("short run deck", result["cpu_s"])
    run = (f"short run on transistors from {preset} with k {k} at {period_ps:.3f} ps, "
           f"{result['end_ns']:.1f} ns")

    counts = result["divider_counts"]
    divided = len(counts) >= 2 and all(count == DIVIDE for count in counts)
    move = result["correction"]
    if move is None:
        raise BenchError(f"{run}: the codes never left the preset")
    note(f"{run}: {len(counts)} lclk cycles of {counts if not divided else DIVIDE} reference "
         f"periods, first move {'up' if move['direction'] > 0 else 'down'} against "
         f"{move['error_ps']:+.2f} ps")

    # The short window ends with the update after the first turn, which must have its error.
    try:
        trace = agreement.short_window(result["trace"], preset)
    except agreement.AgreementError as error:
        raise BenchError(f"{run}: {error}") from None
    if not math.isfinite(trace[-1].err_ps):
        raise BenchError(f"{run}: the update after the first turn has no error, so the deck "
                         f"stopped before its cycle ended")
    percent, count, _ = compare_timed(model, parameters, period_ps, preset, trace,
                                      log=setting["dir"] / "model_short.log",
                                      measure=agreement.held_agreement, preset_k=k)
    note(f"agreement_pct: {run}, against the model (latency of the logic and line pipeline) on "
         f"all {count} updates from the update before the first move to the update after the "
         f"first turn (update {trace[-1].index})")
    print_figure("agreement_pct", percent)
    start, stop = result["held_window_ns"] or (math.nan, math.nan)
    note(f"power_mw: {run}, preset codes standing, {start:.1f} to {stop:.1f} ns (whole lclk cycles)")
    print_figure("power_mw", result["held_power_mw"])
    note(f"alternate_edge_ps: {run}, clk_out edges while the preset codes stand")
    print_figure("alternate_edge_ps", result["held_alternate_edge_ps"])

    settle = settling_run(setting, parameters, preset, k)
    settled = settle["run"]
    locked = settle["locked"] and divided and move["right"]
    note(f"locked: {settled} ({'held lock' if settle['locked'] else 'no lock held'}), and the "
         f"{run} ({'' if divided else 'not '}16 reference periods an lclk cycle, a first move "
         f"{'against' if move['right'] else 'with'} the error)")
    print_figure("locked", 1 if locked else 0)
    if not settle["locked"]:
        raise BenchError(f"{settled}: no lock held for a whole dither cycle")
    offset = result["offset"]
    first, last = settle["window"]
    note(f"phase_error_ps: {settled}, mean error {settle['mean_error_ps']:+.3f} ps over whole "
         f"dither cycles (updates {first} to {last}), plus the sampler's 3 sigma offset over "
         f"{len(offset['seeds'])} seeds on transistors ({result['offset_3sigma_ps']:.3f} ps)")
    print_figure("phase_error_ps", abs(settle["mean_error_ps"]) + result["offset_3sigma_ps"])
    note(f"dither_codes: {settled}, updates {first} to {last}")
    print_figure("dither_codes", settle["dither_codes"])

    if not divided:
        raise BenchError(f"{run}: lclk cycles of {counts} reference periods, not {DIVIDE}")
    if not move["right"]:
        raise BenchError(f"{run}: the first move went with the error, not against it")
    failure = registers_taken(result, k)
    if failure:
        raise BenchError(f"{run}: {failure}")


def step_form(setting):
    """The start of the short run at several step caps, each compared with the finest.

    LOOP_PRESET ("band tap fine") skips the fit, and LOOP_STEPS lists the caps in ps in the
    order they run. LOOP_STEP_REFERENCE names the folder of a finished run of the same deck
    ("CAP:FOLDER"), which is read instead of run."""
    caps = [float(word) for word in os.environ.get("LOOP_STEPS", "1.25 2.5 0.5").split()]
    reference = os.environ.get("LOOP_STEP_REFERENCE", "")
    finished = {}
    if reference:
        cap, _, folder = reference.partition(":")
        try:
            finished[float(cap)] = Path(folder)
        except ValueError:
            raise BenchError(f"LOOP_STEP_REFERENCE {reference!r} is not CAP:FOLDER") from None
    if len(caps) + len(finished) < 2 or len(set(caps) | set(finished)) != len(caps) + len(finished):
        raise BenchError(f"step caps {caps} and {sorted(finished)}: two or more different caps are needed")
    words = os.environ.get("LOOP_PRESET", "").split()
    if words:
        if len(words) != 3 or not all(word.isdigit() for word in words):
            raise BenchError(f"LOOP_PRESET {' '.join(words)!r} is not 'band tap fine'")
        preset = tuple(int(word) for word in words)
    else:
        parameters, _, _ = fitted_model(setting, settings=LOOP_BLOCK_SETTINGS)
        preset = short_preset(parameters, PERIOD_4G * 1e12)

    results = {cap: loopdeck.analyse(folder, setting["vdd"], PERIOD_4G * 1e12, preset)
               for cap, folder in finished.items()}
    for cap in caps:
        folder = setting["dir"] / f"step_{cap:g}ps"
        results[cap] = loopdeck.run(folder, setting["header"], setting["netlist"], setting["vdd"],
                                    PERIOD_4G * 1e12, preset, STEP_STOP_NS, step_ps=cap)
        spent(f"loop deck at a {cap:g} ps step cap", results[cap]["cpu_s"])

    finest = min(results)
    run = f"loop deck on transistors from {preset}, {STEP_STOP_NS:.0f} ns"
    for cap in sorted(results):
        if cap == finest:
            continue
        difference = loopdeck.step_difference(results[finest], results[cap])
        same = difference["first_differing_update"]
        note(f"{run}, {cap:g} ps against {finest:g} ps: "
             + ("same codes and decisions" if same is None else f"codes or decision differ from update {same}")
             + f", update error up to {difference['update_worst_ps']:.3f} ps, edge error "
             f"{difference['edge_mean_ps']:+.3f} ps mean and {difference['edge_worst_ps']:.3f} ps "
             f"worst over {difference['edges']} edges")
        tag = f"{cap:g}".replace(".", "p")
        print_figure(f"step_{tag}_update_worst_ps", difference["update_worst_ps"])
        print_figure(f"step_{tag}_edge_mean_ps", difference["edge_mean_ps"])
        print_figure(f"step_{tag}_edge_worst_ps", difference["edge_worst_ps"])


def loop_bench(setting):
    form = os.environ.get("LOOP_FORM", "two-run")
    if form not in ("two-run", "whole", "step"):
        raise BenchError(f"LOOP_FORM {form!r} is not two-run, whole or step")
    if form == "step":
        try:
            step_form(setting)
        except loopdeck.LoopError as error:
            raise BenchError(f"step caps: {error}") from None
        return

    # lock_time belongs to the model bench, so the loop bench leaves out its 3 GHz runs.
    # The sampler's seeds run once, inside the fit, and the closed loop takes their spread.
    parameters, model, offset = fitted_model(setting, seeds=loopdeck.MISMATCH_SEEDS,
                                             settings=LOOP_BLOCK_SETTINGS)
    lock = lock_codes(parameters, PERIOD_4G * 1e12)
    k = fitted_k(parameters)
    note(f"lock codes {lock}, fitted k {k} ({parameters['t_coarse_ps']:.3f} ps a tap over "
         f"{parameters['t_fine_ps']:.4f} ps a code)")
    try:
        if form == "whole":
            whole_loop(setting, parameters, model, offset, lock, k)
        else:
            two_run(setting, parameters, model, offset, k)
    except loopdeck.LoopError as error:
        raise BenchError(f"closed loop: {error}") from None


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
    finally:
        if CPU_PARTS:
            note("cpu by part: " + ", ".join(f"{part} {seconds:.0f} s" for part, seconds in CPU_PARTS))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
