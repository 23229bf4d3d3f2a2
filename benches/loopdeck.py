import math
import re
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).absolute().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import agreement  # noqa: E402
import logcheck  # noqa: E402

COSIM = ROOT / "build" / "cosim" / "loop_cosim.vvp"

PERIOD_PS = 250.0
EDGE_PS = 15.0
STEP_PS = 1.25
STOP_NS = 200.0          # longest whole run; the deck stops two updates after a whole locked dither cycle
CLK_LOAD = "20f"
LOGIC_LOAD = "1f"
MONITOR_LOAD = "1f"
PRESET_OFFSET = 6          # fine codes from lock at the start
BRIDGE_DELAY_PS = 1.0
LOGIC_DELAY_PS = 20.0      # clock to output of the logic's flops
LOGIC_EDGE_PS = 10.0
CODE_EDGE_PS = 20.0        # code and upd drivers, as in the line bench
CODE_SOURCE_OHMS = 50
PROGRESS_SECONDS = 20
SUPPLY_RAMP_PS = 50.0      # decks start from zero (uic): the TSPC nodes have no DC operating point
RESET_FALL_NS = 0.2
RESET_RISE_NS = 1.0
WRITE_EDGE = 2             # falling lclk edge after reset that carries the first register write
BOOT_WRITE_EDGE = 1        # the same, counted from the wrapper's first boot edge

CODE_PINS = ["band1", "band0", "tap3", "tap2", "tap1", "tap0",
             "fine5", "fine4", "fine3", "fine2", "fine1", "fine0"]
LINE_INPUTS = CODE_PINS + ["upd"]
LOGIC_OUTPUTS = LINE_INPUTS + ["lock", "lol", "done"]
LOGIC_INPUTS = ["lclk", "rst_n", "late"]
WAVES = ["v(ref)", "v(clk_out)", "v(lclk)", "i(vdd)"]

MISMATCH_SEEDS = range(1, 31)
MISMATCH_SIGMA_V = 0.025   # one fin


class LoopError(Exception):
    pass


@dataclass
class Update:
    index: int
    t_ns: float
    band: int
    tap: int
    fine: int
    late: int
    lock: int
    lol: int
    err_ps: float = math.nan


# NGSPICE

def run_ngspice(folder, name, progress=None):
    """Run folder/name.sp in batch mode and return the CPU seconds it took.

    ngspice can stop early and still exit 0, so its log is searched for errors as well.
    progress, if given, is called every PROGRESS_SECONDS while ngspice runs."""
    folder = Path(folder)
    log = folder / f"{name}.log"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as out:
        job = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=out,
                               stderr=subprocess.STDOUT)
        while True:
            try:
                job.wait(timeout=PROGRESS_SECONDS)
                break
            except subprocess.TimeoutExpired:
                if progress is not None:
                    progress()
    if progress is not None:
        progress()
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        logcheck.check(log)
    except logcheck.LogError as error:
        raise LoopError(f"{name}: ngspice reports a failure ({error})") from None
    if job.returncode != 0:
        raise LoopError(f"{name}: ngspice exit code {job.returncode} (see {log})")
    return (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


class TraceProgress:
    """Prints each new update line of a running loop deck to stderr."""

    def __init__(self, path, stop_ns):
        self.path = Path(path)
        self.stop_ns = stop_ns
        self.lines = 0

    def __call__(self):
        if not self.path.is_file():
            return
        # The last line may still be half written.
        lines = self.path.read_text().split("\n")[:-1]
        for line in lines[self.lines:]:
            match = TRACE_LINE.match(line.strip())
            if match is None:
                continue
            index, t_ps, band, tap, fine, late, lock, _ = match.groups()
            print(f"loopdeck: {int(t_ps) * 1e-3:7.2f} of {self.stop_ns:.0f} ns, update {index}, "
                  f"band {band} tap {tap} fine {fine}, late {late} lock {lock}",
                  file=sys.stderr, flush=True)
        self.lines = len(lines)


def read_wrdata(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise LoopError(f"{path}: no waveform file")
    lines = path.read_text().splitlines()
    if len(lines) < 4:
        raise LoopError(f"{path}: too few lines")
    header = [word.lower() for word in lines[0].split()]
    wanted = ["time"] + [name.lower() for name in names]
    if header != wanted:
        raise LoopError(f"{path}: columns {header}, expected {wanted}")
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise LoopError(f"{path}: unreadable sample ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(wanted):
        raise LoopError(f"{path}: ragged columns")
    if np.any(np.diff(data[:, 0]) < 0):
        raise LoopError(f"{path}: time runs backwards")
    return data[:, 0], {name: data[:, i + 1] for i, name in enumerate(names)}


# WAVEFORM MEASURES

def rising_edges(time, value, level):
    """Rising crossings of level, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    index = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    v0, v1 = value[index], value[index + 1]
    return time[index] + (time[index + 1] - time[index]) * (-v0) / (v1 - v0)


def edge_errors(ref_edges, clk_edges, period):
    """Error of each clock edge against the nearest reference edge, positive when the clock is late.

    Clock edges more than half a period from every reference edge, or outside the span of the
    reference edges, are dropped."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    clk_edges = np.asarray(clk_edges, dtype=float)
    if len(ref_edges) < 2:
        raise LoopError("fewer than two reference edges")
    times, errors = [], []
    for edge in clk_edges:
        if edge < ref_edges[0] - period / 2 or edge > ref_edges[-1] + period / 2:
            continue
        nearest = ref_edges[np.abs(ref_edges - edge).argmin()]
        if abs(edge - nearest) <= period / 2:
            times.append(edge)
            errors.append(edge - nearest)
    return np.array(times), np.array(errors)


def mean_power(time, current, vdd, start, stop):
    """Supply power averaged over [start, stop]; current is the source's branch current."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3:
        raise LoopError("too few samples in the power window")
    t, i = time[inside], current[inside]
    return -vdd * np.trapezoid(i, t) / (t[-1] - t[0])


# TRACE

TRACE_LINE = re.compile(r"^update (\d+) t_ps (\d+) band (\d) tap (\d+) fine (\d+) "
                        r"late ([01xz]) lock ([01xz]) lol ([01xz])$")


def read_trace(path):
    """The logic's update lines, one a rising lclk edge. An unknown bit or a gap fails."""
    path = Path(path)
    if not path.is_file():
        raise LoopError(f"{path}: no update trace")
    trace = []
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        match = TRACE_LINE.match(line.strip())
        if not match:
            raise LoopError(f"{path}: garbled update line {line!r}")
        fields = match.groups()
        if any(value in "xz" for value in fields[5:]):
            raise LoopError(f"{path}: unknown level in {line!r}")
        trace.append(Update(index=int(fields[0]), t_ns=int(fields[1]) * 1e-3,
                            band=int(fields[2]), tap=int(fields[3]), fine=int(fields[4]),
                            late=int(fields[5]), lock=int(fields[6]), lol=int(fields[7])))
    if not trace:
        raise LoopError(f"{path}: no updates")
    if [u.index for u in trace] != list(range(len(trace))):
        raise LoopError(f"{path}: updates are not numbered 0, 1, 2 and so on")
    return trace


def lock_held(trace):
    """Index of the update from which lock stays asserted to the end, or None."""
    if not trace or not trace[-1].lock:
        return None
    index = len(trace) - 1
    while index > 0 and trace[index - 1].lock:
        index -= 1
    return index


def dither_window(trace, start):
    """Updates (first, last) spanning whole dither cycles from start on.

    Turning points are updates after which the fine code changes direction. A cycle runs from
    one turning point to the next of the same kind (peak to peak or trough to trough), so the
    window holds whole cycles whatever its phase. The window starts at the first turning point
    at or after start and ends at the last one of the same kind. Returns None when no whole
    cycle follows start."""
    fine = [u.fine for u in trace]
    turns = []
    direction = 0
    for i in range(1, len(fine)):
        step = fine[i] - fine[i - 1]
        if step == 0:
            continue
        if direction != 0 and (step > 0) != (direction > 0):
            turns.append((i - 1, "peak" if direction > 0 else "trough"))
        direction = 1 if step > 0 else -1
    turns = [(i, kind) for i, kind in turns if i >= start]
    if not turns:
        return None
    kind = turns[0][1]
    same = [i for i, k in turns if k == kind]
    if len(same) < 2:
        return None
    return same[0], same[-1]


# LOCKED AND SHORT-RUN MEASURES

def dither_codes(codes):
    """Fine codes peak-to-peak over (band, tap, fine) codes. A tap or band move inside the
    codes fails, because its size in fine codes is not known here."""
    if len(codes) < 2:
        raise LoopError("fewer than two updates for the dither")
    if len({(band, tap) for band, tap, _ in codes}) != 1:
        raise LoopError("the tap or band moved while locked")
    fines = [fine for _, _, fine in codes]
    return max(fines) - min(fines)


def locked_dither(trace):
    """Fine codes peak-to-peak while locked: high less low over the whole dither cycles that lie
    between the update at which lock was last asserted and the end of the trace. Returns that
    update's position, the window (first, last) and the dither. The window and the dither are
    None when lock is not held to the end or no whole cycle follows it."""
    held = lock_held(trace)
    window = dither_window(trace, held) if held is not None else None
    if window is None:
        return held, None, None
    first, last = window
    return held, window, dither_codes([(u.band, u.tap, u.fine) for u in trace[first:last]])


def alternate_edge_ps(clk_edges, start, stop):
    """Half the difference between the mean even and odd clk_out periods in [start, stop), in ps.

    That is how far every second edge sits from the middle of its two neighbours. An odd
    period at the end is dropped so that both kinds count alike."""
    edges = np.asarray(clk_edges, dtype=float)
    edges = edges[(edges >= start) & (edges < stop)]
    periods = np.diff(edges)
    if len(periods) % 2:
        periods = periods[:-1]
    if len(periods) < 4:
        raise LoopError("fewer than four clk_out periods for the alternate-edge difference")
    return abs(float(np.mean(periods[0::2]) - np.mean(periods[1::2]))) / 2 * 1e12


def divider_counts(ref_edges, lclk_edges):
    """Length of each whole lclk cycle in reference periods, rounded."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    lclk_edges = np.asarray(lclk_edges, dtype=float)
    if len(ref_edges) < 2 or len(lclk_edges) < 3:
        raise LoopError("fewer than two whole lclk cycles")
    period = float(np.median(np.diff(ref_edges)))
    return [int(round(length / period)) for length in np.diff(lclk_edges)]


def first_turn(trace):
    """Position of the first turn after the first move off trace[0]'s codes: the last update
    before the fine code first changes direction. None when the code never turns."""
    direction = 0
    for i in range(1, len(trace)):
        step = trace[i].fine - trace[i - 1].fine
        if step == 0:
            continue
        if direction != 0 and (step > 0) != (direction > 0):
            return i - 1
        direction = 1 if step > 0 else -1
    return None


REGISTER_LINE = re.compile(r"^(preset|preset_k) wrote ([0-9a-fA-F]{4}) read ([0-9a-fA-Fxz]{4})$")


def read_registers(path):
    """Register words the logic wrapper wrote and read back, by name, as (wrote, read) strings.
    None when the run left no file; a garbled or repeated line fails."""
    path = Path(path)
    if not path.is_file():
        return None
    words = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        match = REGISTER_LINE.match(line.strip())
        if not match or match.group(1) in words:
            raise LoopError(f"{path}: garbled or repeated line {line!r}")
        words[match.group(1)] = (match.group(2).lower(), match.group(3).lower())
    return words


def correction(trace):
    """Phase error before the first move off the preset, and the direction of that move
    (+1 up, -1 down). Right when the move is against the error. None before any move."""
    preset = (trace[0].band, trace[0].tap, trace[0].fine)
    for i in range(1, len(trace)):
        codes = (trace[i].band, trace[i].tap, trace[i].fine)
        if codes != preset:
            if codes[:2] != preset[:2]:
                raise LoopError("the first move off the preset moved the tap or band")
            step = trace[i - 1].err_ps
            direction = 1 if codes[2] > preset[2] else -1
            return {"error_ps": step, "direction": direction,
                    "right": math.isfinite(step) and step != 0 and direction * step < 0}
    return None


# STEP CAP

def step_difference(reference, candidate, period_ps=PERIOD_PS):
    """How far a run at a coarser step cap strays from a reference run of the same deck.

    Both are results of analyse. Returns the first update whose codes or decision differ (None
    when the traces agree), the largest difference in update error, and the mean and largest
    difference in the error of the same clk_out edge, in ps, with the number of edges paired.
    Edges pair when they lie within a quarter period of each other."""
    first_differing = None
    count = min(len(reference["trace"]), len(candidate["trace"]))
    for r, c in zip(reference["trace"][:count], candidate["trace"][:count]):
        if (r.band, r.tap, r.fine, r.late) != (c.band, c.tap, c.fine, c.late):
            first_differing = r.index
            break
    if first_differing is None and len(reference["trace"]) != len(candidate["trace"]):
        first_differing = reference["trace"][count - 1].index + 1
    updates = [c.err_ps - r.err_ps for r, c in zip(reference["trace"][:count], candidate["trace"][:count])
               if math.isfinite(r.err_ps) and math.isfinite(c.err_ps)]
    if not updates:
        raise LoopError("no update has an error in both runs")

    reference_time = np.asarray(reference["edge_time_ns"], dtype=float)
    reference_error = np.asarray(reference["edge_error_ps"], dtype=float)
    if len(reference_time) == 0:
        raise LoopError("the reference run has no clk_out edges")
    pairs = []
    for when, error in zip(candidate["edge_time_ns"], candidate["edge_error_ps"]):
        nearest = int(np.abs(reference_time - when).argmin())
        if abs(reference_time[nearest] - when) * 1e3 < period_ps / 4:
            pairs.append(error - reference_error[nearest])
    if not pairs:
        raise LoopError("no clk_out edge pairs between the two runs")
    return {"first_differing_update": first_differing,
            "update_worst_ps": max(abs(d) for d in updates),
            "edge_mean_ps": float(np.mean(pairs)), "edge_worst_ps": float(np.max(np.abs(pairs))),
            "edges": len(pairs)}


# DECKS

def bridge_models(vdd):
    half = vdd / 2
    return [f".model loop_in adc_bridge in_low={half:.4f} in_high={half:.4f} "
            f"rise_delay={BRIDGE_DELAY_PS}p fall_delay={BRIDGE_DELAY_PS}p",
            f".model loop_out dac_bridge out_low=0 out_high={vdd:.4f} "
            f"t_rise={LOGIC_EDGE_PS}p t_fall={LOGIC_EDGE_PS}p",
            f".model loop_code dac_bridge out_low=0 out_high={vdd:.4f} "
            f"t_rise={CODE_EDGE_PS}p t_fall={CODE_EDGE_PS}p"]


def control_lines(step_ps, stop_ns, writes, stop_when=None):
    """The .control block of a transient deck: one thread, the run, and one wrdata line for each
    (file, vectors) pair. stop_when, if given, ends the run early."""
    lines = ["",
             ".control",
             "set num_threads=1",
             "set wr_singlescale",
             "set wr_vecnames"]
    if stop_when is not None:
        lines.append(f"stop when {stop_when}")
    lines.append(f"tran {step_ps}p {stop_ns:.3f}n 0 {step_ps}p uic")
    lines += [f"wrdata {name} " + " ".join(vectors) for name, vectors in writes]
    return lines + ["quit", ".endc", ".end"]


def loop_deck(header, netlist, vdd, period_ps, preset, stop_ns, cosim=COSIM, step_ps=STEP_PS,
              preset_k=None, short_form=False, boot=False):
    """The closed loop from preset codes, with k in the preset when preset_k is given. The
    short form stops one update after the first turn that follows the first move. With boot the
    wrapper clocks the reset release and the three writes itself before lclk's first rising
    edge, so the preset codes stand from the first update."""
    band, tap, fine = preset
    write_edge = BOOT_WRITE_EDGE if boot else WRITE_EDGE
    if not (0 <= band <= 3 and 0 <= tap <= 15 and 0 <= fine <= 63):
        raise LoopError(f"preset {preset} is outside the code ranges")
    if preset_k is not None and not 0 <= preset_k <= 63:
        raise LoopError(f"preset k {preset_k} does not fit six bits")
    width = period_ps / 2 - EDGE_PS
    sim_args = [str(cosim), "+preset", f"+preset_band={band}", f"+preset_tap={tap}",
                f"+preset_fine={fine}", f"+write_edge={write_edge}", "+trace"]
    if preset_k is not None:
        sim_args.append(f"+preset_k={preset_k}")
    if short_form:
        sim_args.append("+short_form")
    if boot:
        sim_args.append("+boot")
    lines = [
        "* micskew closed loop on transistors, logic in d_cosim",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'spice' / 'dll_line.sp'}",
        f".include {ROOT / 'spice' / 'div16.sp'}",
        f".include {ROOT / 'spice' / 'dll.sp'}",
        ".options method=trap klu",
        "* The bridges would otherwise cut trtol to 1 for the whole deck.",
        ".options xtrtol=7",
        "",
        "* SUPPLY AND REFERENCE",
        f"Vdd vdd 0 PWL(0 0 {SUPPLY_RAMP_PS}p {vdd:.4f})",
        "Vss vss 0 0",
        f"Vref ref_src 0 PULSE(0 {vdd:.4f} 100p {EDGE_PS:.0f}p {EDGE_PS:.0f}p "
        f"{width:.3f}p {period_ps:.3f}p)",
        "Rref ref_src ref 50",
        "",
        "* DELAY PATH",
        "xdll ref clk_out lclk late " + " ".join(CODE_PINS) + " upd vss vdd vss dll",
        f"Cload clk_out vss {CLK_LOAD}",
        f"Clate late vss {LOGIC_LOAD}",
        f"Clclk lclk vss {LOGIC_LOAD}",
        "",
        "* MONITOR INPUT, IDLE",
        "xmon clk_out ref vss vss mon_a mon_b vdd vss mon_in",
        f"Cmona mon_a vss {MONITOR_LOAD}",
        f"Cmonb mon_b vss {MONITOR_LOAD}",
        "",
        "* LOGIC",
        f"Vrst rst_n 0 PWL(0 {vdd:.4f} {RESET_FALL_NS}n {vdd:.4f} {RESET_FALL_NS + 0.015:.3f}n 0 "
        f"{RESET_RISE_NS}n 0 {RESET_RISE_NS + 0.015:.3f}n {vdd:.4f})",
        "aloop_in [" + " ".join(LOGIC_INPUTS) + "] [" + " ".join(f"d_{n}" for n in LOGIC_INPUTS)
        + "] loop_in",
        "alogic [" + " ".join(f"d_{n}" for n in LOGIC_INPUTS) + "] ["
        + " ".join(f"d_{n}" for n in LOGIC_OUTPUTS) + "] logic",
        f".model logic d_cosim simulation=\"ivlng\" delay={LOGIC_DELAY_PS}p sim_args=["
        + " ".join(f'"{a}"' for a in sim_args) + "]",
        "aloop_code [" + " ".join(f"d_{n}" for n in LINE_INPUTS) + "] ["
        + " ".join(f"s_{n}" for n in LINE_INPUTS) + "] loop_code",
        "aloop_out [d_lock d_lol d_done] [lock lol done] loop_out",
    ]
    lines += [f"Rs_{n} s_{n} {n} {CODE_SOURCE_OHMS}" for n in LINE_INPUTS]
    lines += [
        f"Clock lock vss {LOGIC_LOAD}",
        f"Clol lol vss {LOGIC_LOAD}",
        f"Cdone done vss {LOGIC_LOAD}",
    ]
    lines += bridge_models(vdd)
    # The run ends when the logic marks done (run_end), or at stop_ns.
    lines += control_lines(step_ps, stop_ns, [("loop.dat", WAVES)], f"v(done) > {vdd / 2:.4f}")
    return "\n".join(lines) + "\n"


# CLOSED LOOP

def run(workdir, header, netlist, vdd, period_ps=PERIOD_PS, preset=(0, 0, 32), stop_ns=STOP_NS,
        step_ps=STEP_PS, preset_k=None, short_form=False, boot=False):
    """Closed loop from preset codes. Returns the trace, the phase error of every clk_out edge,
    lock, the mean phase error and supply power over whole dither cycles after lock, and the
    CPU seconds of the run."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    build = subprocess.run(["make", "-s", "-C", str(ROOT), "cosim"], capture_output=True, text=True)
    if build.returncode != 0 or not COSIM.is_file():
        raise LoopError("make cosim failed:\n" + build.stdout + build.stderr)
    for name in ("loop_trace.txt", "loop_registers.txt", "loop.dat"):
        (workdir / name).unlink(missing_ok=True)
    (workdir / "loop.sp").write_text(loop_deck(header, netlist, vdd, period_ps, preset, stop_ns,
                                               step_ps=step_ps, preset_k=preset_k,
                                               short_form=short_form, boot=boot))
    cpu_s = run_ngspice(workdir, "loop", TraceProgress(workdir / "loop_trace.txt", stop_ns))
    return analyse(workdir, vdd, period_ps, preset, cpu_s, preset_before_trace=boot)


def analyse(workdir, vdd, period_ps, preset, cpu_s=math.nan, preset_before_trace=False):
    """The run's measures from its folder. preset_before_trace says that the preset codes
    reached the line before lclk's first traced edge (the wrapper's boot edges), so that the
    first update already stands at them."""
    workdir = Path(workdir)
    period = period_ps * 1e-12
    time, wave = read_wrdata(workdir / "loop.dat", WAVES)
    trace = read_trace(workdir / "loop_trace.txt")
    ref_edges = rising_edges(time, wave["v(ref)"], vdd / 2)
    clk_edges = rising_edges(time, wave["v(clk_out)"], vdd / 2)
    lclk_edges = rising_edges(time, wave["v(lclk)"], vdd / 2)
    if len(clk_edges) < 10 or len(lclk_edges) < 4:
        raise LoopError("clk_out or lclk does not toggle")
    edge_time, error = edge_errors(ref_edges, clk_edges, period)

    # Each update is tied to the lclk edge that made it. The logic sees the edge a bridge
    # delay and one tick late, so the nearest edge must lie within a few ps.
    starts = []
    for update in trace:
        nearest = lclk_edges[np.abs(lclk_edges - update.t_ns * 1e-9).argmin()]
        if abs(nearest - update.t_ns * 1e-9) > 10e-12:
            raise LoopError(f"update {update.index} has no lclk edge near {update.t_ns:.3f} ns")
        starts.append(nearest)
    starts = np.array(starts)
    update_period = float(np.median(np.diff(starts)))

    # Codes set at a rising lclk edge reach the line in the low half of that cycle, so each
    # update is judged on the clk_out edges of its last quarter.
    for update, start in zip(trace, starts):
        inside = (edge_time >= start + 0.75 * update_period) & (edge_time < start + update_period)
        if np.any(inside):
            update.err_ps = float(np.mean(error[inside])) * 1e12

    # The reset and the two register writes come before the preset takes hold.
    begin = next((i for i, u in enumerate(trace) if (u.band, u.tap, u.fine) == tuple(preset)), None)
    if begin is None:
        raise LoopError(f"the logic never held the preset codes {tuple(preset)}")
    if preset_before_trace and begin != 0:
        raise LoopError(f"the preset codes {tuple(preset)} were not on the pins at lclk's first edge")
    trace, starts = trace[begin:], starts[begin:]

    held, window, dither = locked_dither(trace)
    turn = first_turn(trace)
    result = {"trace": trace, "edge_time_ns": edge_time * 1e9, "edge_error_ps": error * 1e12,
              "preset": tuple(preset), "locked": held is not None,
              "lock_update": trace[held].index if held is not None else None,
              "cpu_s": cpu_s, "end_ns": time[-1] * 1e9, "mean_error_ps": math.nan, "power_mw": math.nan,
              "window": None, "window_start_ns": math.nan, "window_end_ns": math.nan,
              "window_codes": [], "dither_codes": math.nan, "alternate_edge_ps": math.nan,
              "divider_counts": divider_counts(ref_edges, lclk_edges[lclk_edges >= starts[0]]),
              "correction": correction(trace), "turn": turn,
              "registers": read_registers(workdir / "loop_registers.txt"),
              "held_alternate_edge_ps": math.nan, "held_power_mw": math.nan, "held_window_ns": None}

    # Until the first move the preset codes stand still, which the short runs use for the
    # alternate-edge difference and the power. The preset codes reach the line in the low half
    # of the update that sets them, so the power is taken over whole lclk cycles from the next.
    # Codes set by the boot edges are on the line before the first update.
    move = next((i for i, u in enumerate(trace) if (u.band, u.tap, u.fine) != tuple(preset)), None)
    if move is not None:
        first_cycle = 0 if preset_before_trace else 1
        edges_from = starts[0] if preset_before_trace else starts[0] + 0.75 * update_period
        # A band change in the preset stops clk_out for up to a nanosecond, which must end
        # before the windows begin.
        count = np.count_nonzero((clk_edges >= edges_from) & (clk_edges < starts[move]))
        expected = (starts[move] - edges_from) / period
        if count < expected - 1:
            raise LoopError(f"{count} clk_out edges while the preset codes stand, against "
                            f"{expected:.0f} reference periods, so the line was not yet running")
        result["held_alternate_edge_ps"] = alternate_edge_ps(clk_edges, edges_from, starts[move])
        if move >= first_cycle + 1:
            result["held_power_mw"] = mean_power(time, wave["i(vdd)"], vdd, starts[first_cycle],
                                                 starts[move]) * 1e3
            result["held_window_ns"] = (starts[first_cycle] * 1e9, starts[move] * 1e9)
    if window is None:
        result["locked"] = False
        return result

    # The window is shifted like the judging of each update, so that it holds whole cycles of
    # applied codes.
    first, last = window
    start = starts[first] + 0.75 * update_period
    stop = starts[last] + 0.75 * update_period
    if stop > time[-1]:
        result["locked"] = False
        return result
    inside = (edge_time >= start) & (edge_time < stop)
    codes = [(u.band, u.tap, u.fine) for u in trace[first:last]]
    result.update(window=(trace[first].index, trace[last].index),
                  window_start_ns=start * 1e9, window_end_ns=stop * 1e9,
                  window_codes=codes, dither_codes=dither,
                  alternate_edge_ps=alternate_edge_ps(clk_edges, start, stop),
                  mean_error_ps=float(np.mean(error[inside])) * 1e12,
                  power_mw=mean_power(time, wave["i(vdd)"], vdd, start, stop) * 1e3)
    return result


def describe(result):
    """Lines for the bench's log: the window averaged and the codes in it."""
    band, tap, fine = result["preset"]
    if result["lock_update"] is None:
        state = "lock never held to the end"
    elif result["window"] is None:
        state = f"lock held from update {result['lock_update']}, no whole dither cycle after it"
    else:
        state = f"lock held from update {result['lock_update']}"
    lines = [f"loopdeck: preset band {band} tap {tap} fine {fine}, {state}, "
             f"cpu {result['cpu_s']:.0f} s"]
    if result["window"] is not None:
        first, last = result["window"]
        codes = " ".join(f"{b}/{t}/{f}" for b, t, f in result["window_codes"])
        lines.append(f"loopdeck: window updates {first} to {last}, "
                     f"{result['window_start_ns']:.3f} to {result['window_end_ns']:.3f} ns, "
                     f"codes {codes}")
        lines.append(f"loopdeck: mean error {result['mean_error_ps']:.3f} ps, "
                     f"power {result['power_mw']:.4f} mW")
    lines.append("loopdeck: update:fine:error_ps " + " ".join(
        f"{u.index}:{u.fine}:{u.err_ps:+.2f}" for u in result["trace"]))
    return lines


# SAMPLER MISMATCH

def read_subckt(netlist, name):
    """Text of .subckt name, found in netlist or the files it includes."""
    seen = set()

    def search(path):
        path = Path(path).resolve()
        if path in seen or not path.is_file():
            return None
        seen.add(path)
        text = path.read_text()
        match = re.search(rf"^\.subckt {re.escape(name)} .*?^\.ends\b[^\n]*$", text,
                          re.MULTILINE | re.DOTALL | re.IGNORECASE)
        if match:
            return match.group(0)
        for include in re.findall(r"^\.include\s+(\S+)", text, re.MULTILINE | re.IGNORECASE):
            found = search(path.parent / include.strip("\"'"))
            if found:
                return found
        return None

    found = search(netlist)
    if found is None:
        raise LoopError(f"no .subckt {name} in {netlist}")
    return found


def mismatch_subckt(text, new_name, seed):
    """The subckt renamed, with delvtrand drawn for every device (sigma 25 mV over root nfin)."""
    rng = np.random.default_rng(seed)
    lines = text.splitlines()
    head = lines[0].split()
    if len(head) < 2 or head[0].lower() != ".subckt":
        raise LoopError("subckt text does not start with .subckt")
    lines[0] = " ".join([head[0], new_name] + head[2:])
    devices = 0
    for i, line in enumerate(lines):
        if line[:1] in "Nn":
            match = re.search(r"\bnfin=(\d+)", line)
            if not match:
                raise LoopError(f"device without nfin: {line!r}")
            sigma = MISMATCH_SIGMA_V / math.sqrt(int(match.group(1)))
            lines[i] = f"{line} delvtrand={rng.normal(0.0, sigma):.6f}"
            devices += 1
    if devices == 0:
        raise LoopError("subckt has no devices")
    return "\n".join(lines) + "\n"


# SAMPLER OFFSET
# The sampler is benched with the edges that the loop gives it. A short run of the loaded pins
# records one cycle of ref and clk_out, and every ramp after it replays those cycles into pd alone.

OFFSET_STEP_PS = 0.5       # time step, finer than the loop's for a sub-ps threshold
RAMP_SETTLE = 1            # cycles before the ramp counts
WIDE_RAMP = (9.0, 60)      # span in ps and cycles
NOMINAL_RAMP = (1.6, 32)
SEED_RAMP = (2.0, 20)
PIN_CYCLES = 8
FIRST_REF_PS = 150.0
SHAPE_STEP_PS = 0.25
SHAPE_TOLERANCE_V = 0.2e-3
REPLAY_AGREEMENT_PS = 0.1
PD_PROBES = ["xdll.xpd.dref", "xdll.xpd.ck"]


class RampMiss(LoopError):
    pass


def rise_times(time, value, vdd, start):
    """20 to 80% rise time of every rising edge after start."""
    low = rising_edges(time, value, 0.2 * vdd)
    high = rising_edges(time, value, 0.8 * vdd)
    rises = []
    for edge in low[low >= start]:
        later = high[high > edge]
        if len(later):
            rises.append(later[0] - edge)
    if not rises:
        raise LoopError("no whole rising edge to time")
    return np.array(rises)


def simplify(times, volts, tolerance):
    """Fewest of the points whose straight segments stay within tolerance of every point."""
    times = np.asarray(times, dtype=float)
    volts = np.asarray(volts, dtype=float)
    keep = [0]
    anchor = 0
    while anchor < len(times) - 1:
        reach = anchor + 1
        while reach + 1 < len(times):
            span = slice(anchor, reach + 2)
            line = np.interp(times[span], [times[anchor], times[reach + 1]],
                             [volts[anchor], volts[reach + 1]])
            if np.max(np.abs(line - volts[span])) > tolerance:
                break
            reach += 1
        keep.append(reach)
        anchor = reach
    return times[keep], volts[keep]


def pin_shape(time, value, vdd, period):
    """One cycle of a periodic pin waveform around its last whole rising edge, as times from the
    edge's mid-supply crossing (from -period/4) and volts."""
    time = np.asarray(time, dtype=float)
    edges = rising_edges(time, value, vdd / 2)
    whole = edges[(edges - period / 4 >= time[0]) & (edges + 0.75 * period <= time[-1])]
    if len(whole) == 0:
        raise LoopError("no whole cycle to record")
    edge = whole[-1]
    step = SHAPE_STEP_PS * 1e-12
    offsets = -period / 4 + step * np.arange(int(round(period / step)))
    volts = np.interp(edge + offsets, time, value)
    if abs(volts[0] - volts[-1]) > 0.01 * vdd or volts[0] > 0.1 * vdd:
        raise LoopError("the recorded cycle does not start and end low")
    return simplify(offsets, volts, SHAPE_TOLERANCE_V)


def shape_source(name, node, shape, cycle_ps, first_edge_ps):
    """Source repeating a recorded cycle every cycle_ps, its first edge at first_edge_ps.

    A B source is used because a PWL source puts a breakpoint on every point, and the short
    steps after each breakpoint doubled the run time."""
    offsets, volts = shape
    start_ps = offsets[0] * 1e12
    delay_ps = first_edge_ps + start_ps
    if delay_ps < 0 or cycle_ps <= (offsets[-1] - offsets[0]) * 1e12:
        raise LoopError(f"{name}: a cycle of {cycle_ps:.3f} ps can't hold the recorded shape")
    points = [(t * 1e12 - start_ps, v) for t, v in zip(offsets, volts)] + [(cycle_ps, volts[0])]
    since = f"max(time-{delay_ps:.4f}p,0)"
    lines = [f"B{name} {node} 0 V=pwl({since}-{cycle_ps:.4f}p*floor({since}/{cycle_ps:.4f}p)"]
    for i in range(0, len(points), 8):
        lines.append("+ " + " ".join(f", {t:.4f}p, {v:.5f}" for t, v in points[i:i + 8]))
    lines.append("+ )")
    return lines


def ramp_timing(period_ps, center_ps, ramp):
    """Cycle of fb, skew of its first edge and stop time for a ramp centred on center_ps."""
    span, cycles = ramp
    step = span / cycles
    first = center_ps - span / 2 - RAMP_SETTLE * step
    stop = FIRST_REF_PS + (RAMP_SETTLE + cycles + 1) * (period_ps + step)
    return period_ps + step, first, stop


def stub_line(vdd, fb_cycle_ps, fb_delay_ps):
    """dll_line in place of the line: rxo carries the line's first cell, and clk_out comes from
    its own 15 ps source through rx and out_buf, as the fine stage would drive it."""
    return [".subckt dll_line rxo clk_out " + " ".join(CODE_PINS) + " upd rst vdd vss",
            "xc1 rxo p1 vdd vss coarse_cell",
            f"Vfb fb_src 0 PULSE(0 {vdd:.4f} {fb_delay_ps:.4f}p {EDGE_PS:.0f}p {EDGE_PS:.0f}p "
            f"{fb_cycle_ps / 2 - EDGE_PS:.4f}p {fb_cycle_ps:.4f}p)",
            "Rfb fb_src fbin 50",
            "xrx fbin fbrx vdd vss rx",
            "xbuf fbrx clk_out vdd vss out_buf",
            ".ends dll_line"]


def deck_control(stop_ps, vectors):
    return [".control",
            "set num_threads=1",
            "set wr_singlescale",
            "set wr_vecnames",
            f"tran {OFFSET_STEP_PS}p {stop_ps:.3f}p 0 {OFFSET_STEP_PS}p uic",
            "wrdata offset.dat " + " ".join(vectors),
            "quit",
            ".endc",
            ".end"]


def pins_deck(header, netlist, vdd, period_ps, fb_cycle_ps, fb_delay_ps, stop_ps, probes=()):
    """The dll level as the loop holds it, with the line replaced by stub_line: ref from its
    50 ohm source loaded by rx, the divider and mon_in, clk_out into 20 fF, mon_in and pd."""
    width = period_ps / 2 - EDGE_PS
    codes = " ".join("vss" for _ in CODE_PINS)
    lines = ["* micskew sampler with the loop's edges",
             f".include {header}",
             f".include {netlist}",
             f".include {ROOT / 'spice' / 'div16.sp'}",
             f".include {ROOT / 'spice' / 'dll.sp'}"]
    lines += stub_line(vdd, fb_cycle_ps, fb_delay_ps)
    lines += [".options method=trap",
              f"Vdd vdd 0 PWL(0 0 {SUPPLY_RAMP_PS}p {vdd:.4f})",
              "Vss vss 0 0",
              f"Vref ref_src 0 PULSE(0 {vdd:.4f} {FIRST_REF_PS - EDGE_PS / 2:.3f}p {EDGE_PS:.0f}p "
              f"{EDGE_PS:.0f}p {width:.3f}p {period_ps:.3f}p)",
              "Rref ref_src ref 50",
              f"xdll ref clk_out lclk late {codes} vss vss vdd vss dll",
              f"Cload clk_out vss {CLK_LOAD}",
              f"Clate late vss {LOGIC_LOAD}",
              f"Clclk lclk vss {LOGIC_LOAD}",
              "xmon clk_out ref vss vss mon_a mon_b vdd vss mon_in",
              f"Cmona mon_a vss {MONITOR_LOAD}",
              f"Cmonb mon_b vss {MONITOR_LOAD}"]
    vectors = ["v(ref)", "v(clk_out)", "v(late)"] + [f"v({p})" for p in probes]
    return "\n".join(lines + deck_control(stop_ps, vectors)) + "\n"


def offset_deck(header, netlist, vdd, subckt_text, subckt_name, sources, stop_ps):
    """pd alone, its pins driven by the given sources."""
    lines = ["* micskew sampler offset",
             f".include {header}",
             f".include {netlist}",
             subckt_text,
             ".options method=trap",
             f"Vdd vdd 0 PWL(0 0 {SUPPLY_RAMP_PS}p {vdd:.4f})",
             "Vss vss 0 0"]
    lines += sources
    lines += [f"xpd ref fb late vdd vss {subckt_name}",
              f"Clate late vss {LOGIC_LOAD}"]
    return "\n".join(lines + deck_control(stop_ps, ["v(ref)", "v(fb)", "v(late)"])) + "\n"


def decisions(time, ref, fb, late, vdd, period):
    """Skew of every fb edge against the nearest ref edge, and the decision it made.

    The retime flop takes the sample on the falling fb edge, so the decision of an fb edge is
    read three quarters of a period after it."""
    ref_edges = rising_edges(time, ref, vdd / 2)
    fb_edges = rising_edges(time, fb, vdd / 2)
    skews, levels = [], []
    for edge in fb_edges:
        when = edge + 0.75 * period
        if when > time[-1]:
            break
        nearest = ref_edges[np.abs(ref_edges - edge).argmin()]
        volts = float(np.interp(when, time, late))
        if 0.2 * vdd < volts < 0.8 * vdd:
            raise LoopError(f"late at {volts:.3f} V at {when * 1e9:.3f} ns is neither 0 nor 1")
        skews.append(edge - nearest)
        levels.append(1 if volts >= 0.8 * vdd else 0)
    return np.array(skews), np.array(levels)


def threshold(skews, levels):
    """Skew at which the decision turns from early (0) to late (1) along a rising ramp.

    Counting the early decisions keeps a single wrong decision near the threshold from moving
    the answer by more than one ramp step. Both ends of the ramp must agree with the sign."""
    skews = np.asarray(skews, dtype=float)
    levels = np.asarray(levels, dtype=int)
    if len(skews) < 4 or len(skews) != len(levels):
        raise LoopError("too few decisions to find a threshold")
    if np.any(np.diff(skews) <= 0):
        raise LoopError("skew does not ramp upwards")
    if levels[0] != 0 or levels[-1] != 1:
        raise RampMiss("the threshold lies outside the skew ramp")
    early = int(np.count_nonzero(levels == 0))
    step = float(np.mean(np.diff(skews)))
    return float(skews[0] + (early - 0.5) * step)


def ramp_result(folder, vdd, period_ps, fb_node, cycles):
    """Threshold over the ramp's decisions. Edges before half a period ahead of the first ref edge
    are left out, because out_buf's output rises with the supply."""
    time, wave = read_wrdata(folder / "offset.dat", ["v(ref)", f"v({fb_node})", "v(late)"])
    after = time >= (FIRST_REF_PS - period_ps / 2) * 1e-12
    skews, levels = decisions(time[after], wave["v(ref)"][after], wave[f"v({fb_node})"][after],
                              wave["v(late)"][after], vdd, period_ps * 1e-12)
    if len(skews) < RAMP_SETTLE + cycles:
        raise LoopError(f"{folder}: {len(skews)} decisions for a ramp of {cycles}")
    return threshold(skews[RAMP_SETTLE:RAMP_SETTLE + cycles], levels[RAMP_SETTLE:RAMP_SETTLE + cycles])


def replay_ramp(folder, header, netlist, vdd, period_ps, subckt, pins, center_ps, ramp,
                first_cut=False):
    """Threshold of pd (subckt: text and name) in seconds, and CPU seconds, with ref replayed and
    fb either replayed or, for the first cut's bench, from a 50 ohm source with 15 ps edges."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "offset.dat").unlink(missing_ok=True)
    cycle, first, stop = ramp_timing(period_ps, center_ps, ramp)
    sources = shape_source("ref", "ref", pins["ref"], period_ps, FIRST_REF_PS)
    if first_cut:
        sources += [f"Vfb fb_src 0 PULSE(0 {vdd:.4f} {FIRST_REF_PS + first - EDGE_PS / 2:.4f}p "
                    f"{EDGE_PS:.0f}p {EDGE_PS:.0f}p {cycle / 2 - EDGE_PS:.4f}p {cycle:.4f}p)",
                    "Rfb fb_src fb 50"]
    else:
        sources += shape_source("fb", "fb", pins["fb"], cycle, FIRST_REF_PS + first)
    text, name = subckt
    (folder / "offset.sp").write_text(offset_deck(header, netlist, vdd, text, name, sources, stop))
    cpu_s = run_ngspice(folder, "offset")
    return ramp_result(folder, vdd, period_ps, "fb", ramp[1]), cpu_s


def narrow_then_wide(run, center_ps, ramp):
    """A ramp about center_ps, and the wide ramp when the threshold falls outside it."""
    try:
        return run(center_ps, ramp)
    except RampMiss:
        return run(center_ps, WIDE_RAMP)


def loop_pins(folder, header, netlist, vdd, period_ps):
    """Short run of the loaded pins. Returns the recorded ref and fb cycles, the skew at which
    the stub's source puts fb, the 20 to 80% edges in ps and the CPU seconds."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "offset.dat").unlink(missing_ok=True)
    stop = FIRST_REF_PS + PIN_CYCLES * period_ps
    (folder / "offset.sp").write_text(pins_deck(header, netlist, vdd, period_ps, period_ps,
                                               FIRST_REF_PS, stop, PD_PROBES))
    cpu_s = run_ngspice(folder, "offset")
    names = ["v(ref)", "v(clk_out)", "v(late)"] + [f"v({p})" for p in PD_PROBES]
    time, wave = read_wrdata(folder / "offset.dat", names)
    period = period_ps * 1e-12
    settled = time[-1] - 3 * period
    ref_edges = rising_edges(time, wave["v(ref)"], vdd / 2)
    fb_edges = rising_edges(time, wave["v(clk_out)"], vdd / 2)
    fb_edges = fb_edges[fb_edges > settled]
    if len(ref_edges) == 0 or len(fb_edges) == 0:
        raise LoopError(f"{folder}: no settled edges on ref or clk_out")
    skew = fb_edges[-1] - ref_edges[np.abs(ref_edges - fb_edges[-1]).argmin()]
    edges = {key: float(np.mean(rise_times(time, wave[f"v({node})"], vdd, settled))) * 1e12
             for key, node in [("ref", "ref"), ("fb", "clk_out"), ("dref", PD_PROBES[0]),
                               ("ck", PD_PROBES[1])]}
    return {"ref": pin_shape(time, wave["v(ref)"], vdd, period),
            "fb": pin_shape(time, wave["v(clk_out)"], vdd, period),
            "skew_ps": skew * 1e12, "edges_ps": edges, "cpu_s": cpu_s}


def loaded_ramp(folder, header, netlist, vdd, period_ps, pins, center_ps, ramp):
    """Threshold of the nominal pd in the loaded deck, in seconds, and CPU seconds."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "offset.dat").unlink(missing_ok=True)
    cycle, first, stop = ramp_timing(period_ps, center_ps, ramp)
    delay = FIRST_REF_PS + (first - pins["skew_ps"]) % period_ps
    stop += 2 * period_ps  # the stub's first edges can reach clk_out a cycle or two later
    (folder / "offset.sp").write_text(pins_deck(header, netlist, vdd, period_ps, cycle, delay, stop))
    cpu_s = run_ngspice(folder, "offset")
    return ramp_result(folder, vdd, period_ps, "clk_out", ramp[1]), cpu_s


def pd_offset(workdir, header, netlist, vdd, period_ps=PERIOD_PS, seeds=MISMATCH_SEEDS, loaded=True):
    """Sampler offset at the loop's edges, over fixed mismatch seeds. Returns, in ps, the offset
    of the nominal pd in the loaded deck and replayed, each seed's offset, their mean and three
    standard deviations, the nominal offset with the first cut's 15 ps fb edge, the edges at the
    pins and the sampling nodes, and the CPU seconds of every run. With no seeds only the
    nominal offsets are measured, and the spread and the first cut's edge are left out. Without
    the loaded ramp the nominal offset is the replayed one."""
    seeds = list(seeds)
    if len(seeds) == 1:
        raise LoopError("need two seeds or more for a spread")
    workdir = Path(workdir)
    for name in ("pd", "mon_in"):
        try:
            read_subckt(netlist, name)
        except LoopError:
            raise LoopError(f"the bench netlist {netlist} lacks {name}, which the loop puts on "
                            f"the sampler's pins") from None
    pins = loop_pins(workdir / "pd_pins", header, netlist, vdd, period_ps)
    cpu = [pins["cpu_s"]]
    nominal = (read_subckt(netlist, "pd"), "pd")

    def replayed(subckt, folder, first_cut=False):
        def run(center_ps, ramp):
            found, cpu_s = replay_ramp(workdir / folder, header, netlist, vdd, period_ps, subckt,
                                       pins, center_ps, ramp, first_cut)
            cpu.append(cpu_s)
            return found * 1e12
        return run

    coarse = replayed(nominal, "pd_replay_wide")(0.0, WIDE_RAMP)
    replay = narrow_then_wide(replayed(nominal, "pd_replay"), coarse, NOMINAL_RAMP)

    offset = replay
    if loaded:
        found, cpu_s = loaded_ramp(workdir / "pd_loaded", header, netlist, vdd, period_ps, pins,
                                   replay, NOMINAL_RAMP)
        cpu.append(cpu_s)
        offset = found * 1e12
        if abs(offset - replay) > REPLAY_AGREEMENT_PS:
            raise LoopError(f"replayed pins give {replay:.3f} ps and the loaded deck {offset:.3f} ps")

    result = {"nominal_ps": offset, "replay_ps": replay, "loaded": loaded, "offsets_ps": [],
              "seeds": seeds, "mean_ps": math.nan, "sigma_ps": math.nan, "three_sigma_ps": math.nan,
              "first_cut_ps": math.nan, "edges_ps": pins["edges_ps"], "cpu_s": sum(cpu),
              "seed_cpu_s": 0.0}
    if not seeds:
        return result
    first_cut = narrow_then_wide(replayed(nominal, "pd_first_cut", first_cut=True), replay,
                                 NOMINAL_RAMP)
    nominal_cpu = sum(cpu)

    offsets = []
    for seed in seeds:
        subckt = (mismatch_subckt(nominal[0], f"pd_seed{seed}", seed), f"pd_seed{seed}")
        offsets.append(narrow_then_wide(replayed(subckt, f"pd_seed{seed}"), replay, SEED_RAMP))

    spread = float(np.std(offsets, ddof=1))
    result.update(offsets_ps=offsets, mean_ps=float(np.mean(offsets)), sigma_ps=spread,
                  three_sigma_ps=3 * spread, first_cut_ps=first_cut, cpu_s=sum(cpu),
                  seed_cpu_s=sum(cpu) - nominal_cpu)
    return result


# ENTRY FROM THE LOOP BENCH

def lock_codes(parameters, period_ps):
    """Codes whose fitted delay is one period plus the sampler offset, in the band the logic
    tracks in. The fine code must leave room for the preset offset inside the hand-off limits."""
    target = period_ps + parameters.get("pd_offset_ps", 0.0)
    band, tap, fine = agreement.codes_for_delay(parameters, target)
    if not 8 + PRESET_OFFSET <= fine <= 55 - PRESET_OFFSET:
        raise LoopError(f"lock codes {band}/{tap}/{fine} leave no room for the preset offset")
    return band, tap, fine


def run_loop(setting, parameters, period_ps=PERIOD_PS, stop_ns=STOP_NS, preset=None,
             offset=None, step_ps=STEP_PS, preset_k=None, short_form=False, boot=False):
    """The loop bench's closed-loop run at one corner, with the sampler's mismatch spread.

    Without a preset, the run starts PRESET_OFFSET fine codes late of the lock codes that the
    fitted line parameters give. offset is a pd_offset result over the mismatch seeds, and it is
    measured here when none is given."""
    folder = Path(setting["dir"])
    if preset is None:
        band, tap, fine = lock_codes(parameters, period_ps)
        preset = (band, tap, fine + PRESET_OFFSET)
    if offset is not None and len(offset["seeds"]) < 2:
        raise LoopError("the sampler's offset was measured without mismatch seeds")
    result = run(folder / ("short" if short_form else "loop"), setting["header"], setting["netlist"],
                 setting["vdd"], period_ps, preset, stop_ns, step_ps, preset_k, short_form, boot)
    if offset is None:
        offset = pd_offset(folder / "offset", setting["header"], setting["netlist"], setting["vdd"],
                           period_ps, MISMATCH_SEEDS)
    result["offset"] = offset
    result["offset_3sigma_ps"] = offset["three_sigma_ps"]
    for line in describe(result):
        print(line)
    print(f"loopdeck: sampler offset {offset['nominal_ps']:.3f} ps without mismatch, "
          f"3 sigma {offset['three_sigma_ps']:.3f} ps over {len(offset['seeds'])} seeds")
    return result
