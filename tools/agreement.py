import math
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path


class AgreementError(Exception):
    pass


@dataclass
class Update:
    index: int
    band: int
    tap: int
    fine: int
    err_ps: float
    lock: int = 0


@dataclass
class ModelRun:
    trace: list
    lock_time_us: float | None


# MODEL OUTPUT

UPDATE_KEYS = ["t_ns", "band", "tap", "fine", "late", "lock", "lol", "cal_fail", "err_ps"]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LOCK_TIME = re.compile(rf"^lock_time_us\s*=\s*({NUMBER})\s*$")


def parse_update(line):
    """One 'update N key value ...' line of the model into an Update."""
    words = line.split()
    if len(words) != 2 + 2 * len(UPDATE_KEYS) or words[0] != "update":
        raise AgreementError(f"garbled update line: {line!r}")
    fields = dict(zip(words[2::2], words[3::2]))
    if sorted(fields) != sorted(UPDATE_KEYS):
        raise AgreementError(f"update line has fields {sorted(fields)}: {line!r}")
    try:
        update = Update(index=int(words[1]), band=int(fields["band"]), tap=int(fields["tap"]),
                        fine=int(fields["fine"]), err_ps=float(fields["err_ps"]),
                        lock=int(fields["lock"]))
    except ValueError:
        raise AgreementError(f"unreadable number in update line: {line!r}") from None
    if not math.isfinite(update.err_ps):
        raise AgreementError(f"phase error is not a number: {line!r}")
    return update


def parse_model_output(text):
    """Trace and lock time from the model's output. Lines other than updates and the lock time
    are passed over, so the model may print its own notes."""
    trace, lock_time = [], None
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("update "):
            trace.append(parse_update(line))
        elif line.startswith("lock_time_us"):
            match = LOCK_TIME.match(line)
            if not match:
                raise AgreementError(f"garbled lock time: {line!r}")
            lock_time = float(match.group(1))
    if not trace:
        raise AgreementError("the model printed no updates")
    indices = [u.index for u in trace]
    if indices != list(range(indices[0], indices[0] + len(indices))):
        raise AgreementError("the model's updates are not numbered one after another")
    return ModelRun(trace=trace, lock_time_us=lock_time)


# MODEL RUNS

class Model:
    """model_top with the block models and the logic in Icarus, compiled once."""

    def __init__(self, root, folder):
        self.root = Path(root)
        self.folder = Path(folder)
        self.binary = None

    def compile(self):
        for required in ("model/model_top.sv", "rtl/micskew_logic.sv"):
            if not (self.root / required).is_file():
                raise AgreementError(f"{self.root / required}: no such file")
        sources = sorted((self.root / "rtl").glob("*.sv")) + sorted((self.root / "model").glob("*.sv"))
        self.folder.mkdir(parents=True, exist_ok=True)
        self.binary = self.folder / "model.vvp"
        done = subprocess.run(["iverilog", "-g2012", "-s", "model_top", "-o", str(self.binary)]
                              + [str(s) for s in sources], capture_output=True, text=True)
        if done.returncode != 0:
            raise AgreementError("iverilog failed:\n" + done.stderr)

    def run(self, parameters, period_ps, preset=None, max_updates=2000, extra_latency=0, log=None,
            allow_unlocked=False, preset_k=None):
        if self.binary is None:
            self.compile()
        arguments = [f"+period_ps={period_ps:.4f}",
                     f"+t_fixed_ps={parameters['t_fixed_ps']:.4f}",
                     f"+t_coarse_ps={parameters['t_coarse_ps']:.4f}",
                     f"+t_fine_ps={parameters['t_fine_ps']:.4f}",
                     f"+pd_offset_ps={parameters['pd_offset_ps']:.4f}",
                     f"+extra_latency={extra_latency}",
                     f"+max_updates={max_updates}"]
        if "line_tables" in parameters:
            arguments.append(f"+line_tables={parameters['line_tables']}")
        elif "t_segment_ps" in parameters or "band_ps" in parameters:
            table = self.folder / "coarse_table.txt"
            table.write_text("".join(f"{d:.4f}\n" for d in coarse_table(parameters)))
            arguments.append(f"+coarse_table={table}")
        if preset is not None:
            band, tap, fine = preset
            arguments += ["+preset=1", f"+preset_band={band}", f"+preset_tap={tap}",
                          f"+preset_fine={fine}"]
            if preset_k is not None:
                arguments.append(f"+preset_k={preset_k}")
        done = subprocess.run(["vvp", "-n", str(self.binary)] + arguments, capture_output=True,
                              text=True, cwd=self.folder)
        if log is not None:
            Path(log).write_text(" ".join(arguments) + "\n" + done.stdout + done.stderr)
        output = done.stdout + done.stderr
        unlocked = "lock never asserted" in output
        if done.returncode != 0 and not (unlocked and allow_unlocked):
            raise AgreementError("model run failed:\n" + "\n".join(output.splitlines()[-5:]))
        run = parse_model_output(done.stdout)
        if done.returncode != 0:
            run.lock_time_us = None
        elif run.lock_time_us is None:
            raise AgreementError("the model ended without a lock time")
        return run


# MODEL ALGEBRA

def tracking_band(position):
    """Band in which the logic holds a coarse position while it tracks."""
    return 0 if position < 13 else 1 if position < 23 else 2 if position < 33 else 3


def coarse_delay_ps(parameters, band, tap):
    """Coarse part of the delay, from the measured tables where the fit has them."""
    fixed_point = parameters.get("anchor")
    if fixed_point and (fixed_point["band"], fixed_point["tap"]) == (band, tap):
        return fixed_point["coarse_ps"]
    if "band_ps" in parameters:
        return parameters["band_ps"][band] + parameters["tap_ps"][tap]
    segment = parameters.get("t_segment_ps", parameters["t_coarse_ps"])
    return 10 * band * segment + tap * parameters["t_coarse_ps"]


def coarse_table(parameters):
    """Coarse delay at each position 0 to 45, taken in the band used while tracking."""
    table = []
    for position in range(46):
        band = tracking_band(position)
        table.append(coarse_delay_ps(parameters, band, position - 10 * band))
    return table


def delay_ps(parameters, band, tap, fine):
    return (parameters["t_fixed_ps"] + coarse_delay_ps(parameters, band, tap)
            + fine * parameters["t_fine_ps"])


def codes_for_delay(parameters, target_ps, fine_base=32):
    """Band, tap and fine code whose model delay is nearest target_ps, clamped to the line.
    The coarse position is the last one that leaves the delay short with fine at fine_base."""
    fine_step = parameters["t_fine_ps"]
    chosen = 0
    for position in range(46):
        band = tracking_band(position)
        if delay_ps(parameters, band, position - 10 * band, fine_base) <= target_ps:
            chosen = position
    band = tracking_band(chosen)
    tap = chosen - 10 * band
    fine = round((target_ps - delay_ps(parameters, band, tap, 0)) / fine_step)
    return band, tap, min(max(fine, 0), 63)


# AGREEMENT

def first_move(trace, preset):
    """Position in the trace of the first fine step after the preset codes took hold."""
    start = next((i for i, u in enumerate(trace) if (u.band, u.tap, u.fine) == tuple(preset)), None)
    if start is None:
        raise AgreementError(f"the trace never holds the preset codes {tuple(preset)}")
    for i in range(start + 1, len(trace)):
        if (trace[i].band, trace[i].tap, trace[i].fine) != tuple(preset):
            return i
    raise AgreementError("the trace never leaves its preset codes")


def approach_end(trace, move, turns=3):
    """Position of the last update compared: one after the fine code's third turn.

    The first turn ends the approach, and the next two close one whole dither cycle. An extra
    update of latency shows mostly as a longer overshoot at each turn, which the approach alone
    hides behind a large step."""
    direction = 0
    seen = 0
    for i in range(move, len(trace)):
        step = trace[i].fine - trace[i - 1].fine
        if step == 0:
            continue
        sign = 1 if step > 0 else -1
        if direction != 0 and sign != direction:
            seen += 1
            if seen == turns:
                return min(i + 1, len(trace) - 1)
        direction = sign
    raise AgreementError(f"the reference trace turns {seen} times, short of {turns}")


def worst_difference(reference, candidate, reference_move, candidate_move, count, where=""):
    """Largest phase-error difference over count updates from each trace's first move."""
    worst = 0.0
    for j in range(count):
        r = reference[reference_move - 1 + j]
        c = candidate[candidate_move - 1 + j]
        if not (math.isfinite(r.err_ps) and math.isfinite(c.err_ps)):
            raise AgreementError(f"no phase error at update {r.index}{where}")
        worst = max(worst, abs(c.err_ps - r.err_ps))
    return worst


def agreement_pct(reference, candidate, preset, lock_ps=0.0):
    """Model against reference on the response to the preset's phase step.

    Both traces are lined up at their first fine step after the preset. The step is the
    reference's phase error just before that move, taken from lock_ps, the error at which the
    loop settles (the sampler's offset). From there to one update after the
    reference's third turn, the largest difference in phase error at the same update is
    returned as a percentage of the step, with the number of updates compared."""
    if not reference or not candidate:
        raise AgreementError("an empty trace")
    reference_move = first_move(reference, preset)
    candidate_move = first_move(candidate, preset)
    step = abs(reference[reference_move - 1].err_ps - lock_ps)
    if not math.isfinite(step) or step == 0:
        raise AgreementError("the reference starts at its lock point, with no phase step")
    end = approach_end(reference, reference_move)
    count = end - reference_move + 2
    if candidate_move - 1 + count > len(candidate):
        raise AgreementError("the candidate trace ends before the reference's approach does")
    worst = worst_difference(reference, candidate, reference_move, candidate_move, count,
                             " of the approach")
    return 100.0 * worst / step, count


def held_agreement(reference, candidate, preset, lock_ps=0.0):
    """Model against a short reference run on every update the reference holds.

    Both traces are lined up at their first fine step after the preset, and the step is the
    reference's phase error just before that move from lock_ps, as in agreement_pct. Every reference update
    from there to its end is compared, and a reference update without a phase error fails."""
    if not reference or not candidate:
        raise AgreementError("an empty trace")
    reference_move = first_move(reference, preset)
    candidate_move = first_move(candidate, preset)
    step = abs(reference[reference_move - 1].err_ps - lock_ps)
    if not math.isfinite(step) or step == 0:
        raise AgreementError("the reference has no phase error before its first move")
    count = len(reference) - reference_move + 1
    if count < 3:
        raise AgreementError(f"only {count} updates from the first move to the end of the reference")
    if candidate_move - 1 + count > len(candidate):
        raise AgreementError("the candidate trace ends before the reference does")
    worst = worst_difference(reference, candidate, reference_move, candidate_move, count)
    return 100.0 * worst / step, count


def short_window(trace, preset):
    """The trace from its start through the update after the first turn that follows the first
    move off the preset codes: the window of the short transistor run. A trace that never turns
    fails."""
    move = first_move(trace, preset)
    direction = 0
    for i in range(move, len(trace)):
        step = trace[i].fine - trace[i - 1].fine
        if step == 0:
            continue
        if direction != 0 and (step > 0) != (direction > 0):
            return trace[:i + 1]
        direction = 1 if step > 0 else -1
    raise AgreementError("the trace never turns after its first move")


def end_of_update(trace):
    """The model's trace with each update carrying the error seen at the end of its own cycle.

    The model prints the error of the last edge before a rising lclk edge, which is the code of
    the update before. The transistor trace takes the edges at the end of each update, so the
    model's errors move back by one update and its last update is dropped."""
    shifted = []
    for update, following in zip(trace, trace[1:]):
        shifted.append(Update(index=update.index, band=update.band, tap=update.tap,
                              fine=update.fine, err_ps=following.err_ps, lock=update.lock))
    return shifted


def shift_tables(source, shift_ps, target):
    """A copy of a line table file with every coarse delay moved by shift_ps. The model with
    tables has no fixed delay of its own, so the coarse records carry the alignment."""
    lines = []
    for text in Path(source).read_text().splitlines():
        words = text.split()
        if words[:1] == ["coarse"]:
            if len(words) != 4:
                raise AgreementError(f"{source}: garbled coarse record {text!r}")
            try:
                value = float(words[3]) + shift_ps
            except ValueError:
                raise AgreementError(f"{source}: garbled coarse record {text!r}") from None
            text = f"coarse {words[1]} {words[2]} {value:.4f}"
        lines.append(text)
    Path(target).write_text("\n".join(lines) + "\n")
    return str(target)


def step_error(trace, preset):
    """Phase error just before the first move from the preset codes."""
    return trace[first_move(trace, preset) - 1].err_ps


def compare(model, parameters, period_ps, preset, reference, extra_latency=0, log=None,
            measure=agreement_pct, preset_k=None):
    """Run the model from the reference's preset with its fixed delay set so that it starts from
    the reference's phase error, and return the agreement, the updates compared and the run.
    The reference takes its errors at the end of each update, as the transistor trace does.

    The comparison is on the response to a phase step, so the fit's error in the fixed delay
    must not count. The step is measured from the model's sampler offset, where the loop
    settles. The error before the first move depends only on the preset codes and the
    fixed delay, so one corrected run is enough."""
    target = step_error(reference, preset)
    if not math.isfinite(target):
        raise AgreementError("the reference has no phase error before its first move")
    length = len(reference) + 64
    first = model.run(parameters, period_ps, preset=preset, max_updates=length,
                      extra_latency=extra_latency, allow_unlocked=True, preset_k=preset_k)
    shift = target - step_error(end_of_update(first.trace), preset)
    aligned = dict(parameters)
    aligned["t_fixed_ps"] = parameters["t_fixed_ps"] + shift
    if "line_tables" in parameters:
        aligned["line_tables"] = shift_tables(parameters["line_tables"], shift,
                                              model.folder / "line_tables_aligned.txt")
    run = model.run(aligned, period_ps, preset=preset, max_updates=length,
                    extra_latency=extra_latency, log=log, allow_unlocked=True, preset_k=preset_k)
    percent, count = measure(reference, end_of_update(run.trace), preset,
                             lock_ps=parameters["pd_offset_ps"])
    return percent, count, run
