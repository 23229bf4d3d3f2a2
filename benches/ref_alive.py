import os
import re
import resource
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import linemeas as lm
import logcheck

EDGE = 15e-12
FIRST_EDGE = 200e-12
BURST = 2e-9                 # toggling before the stop and after the restart
GAP = 30e-9                  # reference held still
SHORTEST_GAP = 1e-9          # a pause between edges longer than this is the stop
POWER_FREQUENCY = 4e9
POWER_SETTLE = 4             # periods before the power window
POWER_PERIODS = 4
TAIL = 200e-12
STEP = 1e-12
LOAD = 1e-15                 # asynchronous clear and set inputs of the logic, estimate
CELLS = ("rx", "coarse_cell", "tap_buf", "ref_alive")

# Each run stops the reference in one state, so both the last edge before the stop and the
# first edge after it are seen in both directions.
RUNS = (("3g", 3.0e9, False), ("5g", 5.0e9, True))


class BenchError(Exception):
    pass


def fail(message):
    print(f"ref_alive bench failed: {message}", file=sys.stderr)
    sys.exit(1)


def note(message):
    print(f"ref_alive: {message}", file=sys.stderr)


# STIMULUS

def burst(start, period, cycles, vdd):
    """Points of whole cycles from start, each a rising then a falling edge."""
    points = []
    for cycle in range(cycles):
        at = start + cycle * period
        points += [(at, 0.0), (at + EDGE, vdd), (at + period / 2, vdd), (at + period / 2 + EDGE, 0.0)]
    return points


def stop_and_restart(period, vdd, stop_high):
    """Reference points for a burst, GAP with no edge and a second burst, and the run's end.

    Held high, the reference gets one more rising edge before the stop and its first edge back is
    the falling edge of that cycle.
    """
    cycles = round(BURST / period)
    points = burst(FIRST_EDGE, period, cycles, vdd)
    if stop_high:
        rise = FIRST_EDGE + cycles * period
        points += [(rise, 0.0), (rise + EDGE, vdd)]
    restart = points[-1][0] + GAP
    if stop_high:
        points += [(restart, vdd), (restart + EDGE, 0.0)]
        points += burst(restart + period / 2, period, cycles, vdd)
    else:
        points += burst(restart, period, cycles, vdd)
    return points, points[-1][0] + TAIL


def pwl(points):
    return " ".join(f"{t:.6e} {v:.4f}" for t, v in points)


def deck(env, name, points, stop):
    vdd = float(env["SIGNOFF_VDD"])
    lines = [
        f"micskew ref_alive bench {name}",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        ".options method=trap",
        f"vdd vdd 0 {vdd}",
        f"valive vdd_alive 0 {vdd}",
        "vss vss 0 0",
        f"vref src 0 pwl({pwl(points)})",
        "rref src ref 50",
        "xrx ref rxo vdd vss rx",

        # RX OUTPUT LOAD
        # The line's first coarse cell and band buffer, as in dll_line.sp, and its wire with the
        # leaf's terminal added.
        "xcell rxo p1 vdd vss coarse_cell",
        "xtap rxo bb0 vdd vss tap_buf",
        "cw_rxo rxo vss {0.65f*wire_scale*wire_spread}",
        "cw_p1 p1 vss {0.35f*wire_scale*wire_spread}",
        "cw_bb0 bb0 vss {0.35f*wire_scale*wire_spread}",

        "xalive rxo ref_alive vdd_alive vss ref_alive",
        f"cload ref_alive vss {LOAD:.3e}",
        # The operating point fails here, as in the line decks, so runs start from power-up with
        # hold empty and ref_alive rising.
        f".tran {STEP:.1e} {stop:.4e} uic",
        ".control",
        "set num_threads=1",
        "run",
        f"wrdata {name}.dat v(ref) v(ref_alive) i(valive)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# MEASUREMENT

def edges(time, values, level):
    return [at for at, _ in lm.node_edges(time, values, level)]


def find_stop(ref_edges):
    """Last reference edge before the stop and first edge after it; exactly one pause may exceed SHORTEST_GAP."""
    pauses = [(a, b) for a, b in zip(ref_edges, ref_edges[1:]) if b - a > SHORTEST_GAP]
    if len(pauses) != 1:
        raise BenchError(f"{len(pauses)} pauses in the reference where one was expected")
    return pauses[0]


def level_at(at, rises, falls):
    """1 or 0 from the latest crossing before at, None when there is none."""
    before = [(t, 1) for t in rises if t < at] + [(t, 0) for t in falls if t < at]
    return max(before)[1] if before else None


def stop_delay(last, first, rises, falls):
    """Time from the last reference edge to ref_alive falling, which must come before the restart."""
    if level_at(last, rises, falls) != 1:
        raise BenchError("ref_alive was not high when the reference stopped")
    inside = [t for t in falls if last < t < first]
    if not inside:
        raise BenchError("ref_alive did not fall while the reference was still")
    return inside[0] - last


def return_delay(first, rises, falls):
    """Time from the first reference edge back to ref_alive rising."""
    if level_at(first, rises, falls) != 0:
        raise BenchError("ref_alive was not low when the reference returned")
    after = [t for t in rises if t > first]
    if not after:
        raise BenchError("ref_alive did not rise after the reference returned")
    return after[0] - first


def drops(last, first, rises, falls):
    """Falls of ref_alive after its first rise, other than the one in the stop."""
    if not rises:
        raise BenchError("ref_alive never rose")
    return sum(1 for t in falls if t > rises[0] and not last < t < first)


def mean_power(time, current, vdd, start, stop):
    """Mean power drawn from a source over [start, stop], from its branch current (negative when it supplies)."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise BenchError("power window lies outside the run")
    energy = 0.0
    for t0, t1, i0, i1 in zip(time, time[1:], current, current[1:]):
        a, b = max(t0, start), min(t1, stop)
        if b <= a:
            continue
        slope = (i1 - i0) / (t1 - t0)
        energy += (i0 + slope * ((a + b) / 2 - t0)) * (b - a)
    power = -vdd * energy / (stop - start)
    if power <= 0:
        raise BenchError("the leaf draws no power from its supply")
    return power


def worst(values, pick):
    if not values:
        raise BenchError("no runs to choose from")
    return pick(values)


# RUNS

def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def simulate(env, name, points, stop):
    folder = env["SIGNOFF_DIR"]
    with open(os.path.join(folder, f"{name}.sp"), "w") as handle:
        handle.write(deck(env, name, points, stop))
    before = children_cpu()
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    note(f"cpu {name}: {children_cpu() - before:.1f} s")
    log = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        raise BenchError(f"ngspice exit {result.returncode} in {name}")
    line = logcheck.failure(log)
    if line is not None:
        raise BenchError(f"ngspice reported '{line}' in {name}")
    path = os.path.join(folder, f"{name}.dat")
    if not os.path.exists(path):
        raise BenchError(f"{name} wrote no waveform")
    try:
        time, (ref, alive, current) = lm.read_table(path, 3)
    except ValueError as error:
        raise BenchError(str(error)) from None
    if time[-1] < stop * 0.999:
        raise BenchError(f"{name} ended at {time[-1]:.4e} s, before {stop:.4e} s")
    return time, ref, alive, current


def stop_run(env, name, frequency, stop_high):
    vdd = float(env["SIGNOFF_VDD"])
    points, stop = stop_and_restart(1 / frequency, vdd, stop_high)
    time, ref, alive, _ = simulate(env, name, points, stop)
    half = vdd / 2
    last, first = find_stop(edges(time, ref, half))
    rises = lm.crossings(time, alive, half, True)
    falls = lm.crossings(time, alive, half, False)
    result = {
        "stop": stop_delay(last, first, rises, falls),
        "return": return_delay(first, rises, falls),
        "drops": drops(last, first, rises, falls),
    }
    note(f"{name}: last edge {last * 1e9:.3f} ns, first edge back {first * 1e9:.3f} ns")
    return result


def power_run(env):
    vdd = float(env["SIGNOFF_VDD"])
    period = 1 / POWER_FREQUENCY
    start = FIRST_EDGE + POWER_SETTLE * period
    stop = start + POWER_PERIODS * period
    points = burst(FIRST_EDGE, period, POWER_SETTLE + POWER_PERIODS + 1, vdd)
    time, _, _, current = simulate(env, "power", points, stop + TAIL)
    return mean_power(time, current, vdd, start, stop)


def missing_cells(netlist_text):
    defined = set(re.findall(r"^\s*\.subckt\s+(\S+)", netlist_text, re.M | re.I))
    return [cell for cell in CELLS if cell not in defined]


def main():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        fail("missing " + " ".join(missing))
    env = os.environ
    with open(env["SIGNOFF_NETLIST"]) as handle:
        absent = missing_cells(handle.read())
    if absent:
        fail("the cell netlist lacks " + " ".join(absent))

    figures = {}
    try:
        results = {name: stop_run(env, f"stop_{name}", frequency, high) for name, frequency, high in RUNS}
        for name, result in results.items():
            figures[f"stop_{name}_ns"] = result["stop"] * 1e9
            figures[f"return_{name}_ns"] = result["return"] * 1e9
        stops = [result["stop"] for result in results.values()]
        figures["stop_min_ns"] = worst(stops, min) * 1e9
        figures["stop_max_ns"] = worst(stops, max) * 1e9
        figures["return_ns"] = worst([result["return"] for result in results.values()], max) * 1e9
        figures["drops"] = sum(result["drops"] for result in results.values())
        figures["power_uw"] = power_run(env) * 1e6
    except (BenchError, ValueError) as error:
        fail(str(error))
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
