import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).absolute().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))

import agreement  # noqa: E402
import line_tables  # noqa: E402
import logcheck  # noqa: E402
import loopdeck  # noqa: E402
from loopdeck import LoopError  # noqa: E402

COSIM = ROOT / "build" / "cosim" / "settle_cosim.vvp"

REF_DELAY_PS = 100.0        # PULSE delay of the reference source
COSIM_DELAY_PS = loopdeck.LOGIC_DELAY_PS
LCLK_EDGE_PS = loopdeck.LOGIC_EDGE_PS
CODE_PS = loopdeck.LOGIC_DELAY_PS + loopdeck.CODE_EDGE_PS / 2   # logic to the line's pins in the whole loop
BLANK_EDGES = 3
STOP_NS = 200.0
CAL_STOP_NS = 7.0          # holds a rising and a falling lclk edge after CAL_SETTLED_NS at every corner and wire scale
CAL_SETTLED_NS = 1.0
BRIDGE_STOP_NS = 2.5
EDGE_TOLERANCE_PS = 0.5     # behavioural clk_out edge against the fitted delay
TABLE_NAME = "settle_line.txt"  # read by settle_line from the run folder
# d_cosim's notes on output it could not place in time
COSIM_FAILURES = ("impossible delay", "in the past")
FOUT_WAVES = ["v(ref)", "v(fout)"]
CAL_WAVES = ["v(ref)", "v(rxo)", "v(tout)", "v(fout)", "v(clk_out)", "v(lclk)"]


# LINE TABLE
# The behavioural line spans rxo to the fine stage's output. rx and out_buf are on transistors in
# the deck, so their delays, measured in the calibration run, come off the fitted delay from the
# ref pin to clk_out.

def fitted_delays(parameters):
    """Ref pin to clk_out at fine 0 by (band, tap), and the delay over fine 0 by fine code, in ps.
    A line table file in the parameters is taken before the fit's own delays."""
    if parameters.get("line_tables"):
        try:
            tables = line_tables.read_tables(parameters["line_tables"])
        except (OSError, ValueError) as error:
            raise LoopError(f"line tables: {error}") from None
        coarse, fine = dict(tables["coarse"]), dict(tables["fine"])
    else:
        try:
            coarse = {(band, tap): agreement.delay_ps(parameters, band, tap, 0)
                      for band in range(4) for tap in range(16)}
            fine = {code: code * parameters["t_fine_ps"] for code in range(64)}
        except KeyError as error:
            raise LoopError(f"fit parameters lack {error}") from None
    for key, value in list(coarse.items()) + list(fine.items()):
        if not math.isfinite(value):
            raise LoopError(f"fitted delay at {key} is not a number")
    return coarse, fine


def line_table(parameters, rx_ps, out_buf_ps):
    """Delays of the behavioural line from rxo to fout, in ps."""
    coarse, fine = fitted_delays(parameters)
    table = {"coarse": {key: value - rx_ps - out_buf_ps for key, value in coarse.items()},
             "fine": dict(fine)}
    short = [key for key, value in table["coarse"].items() if value <= 0]
    if short:
        raise LoopError(f"the line's delay at {short[0]} is shorter than rx and out_buf")
    return table


def write_line_table(path, table, header=()):
    lines = [f"# {text}" for text in header]
    lines.append("span rxo_fout")
    for band in range(4):
        for tap in range(16):
            lines.append(f"coarse {band} {tap} {table['coarse'][(band, tap)]:.4f}")
    for code in range(64):
        lines.append(f"fine {code} {table['fine'][code]:.4f}")
    Path(path).write_text("\n".join(lines) + "\n")


RECORD = re.compile(r"^(coarse (\d) (\d+)|fine (\d+)) (\S+)$")


def read_line_table(path):
    """The table as settle_line reads it. A missing, repeated or garbled record fails."""
    path = Path(path)
    if not path.is_file():
        raise LoopError(f"{path}: no line table")
    span, coarse, fine = None, {}, {}
    for number, text in enumerate(path.read_text().splitlines(), 1):
        text = text.strip()
        if not text or text.startswith("#"):
            continue
        if text.startswith("span "):
            if span is not None or text != "span rxo_fout":
                raise LoopError(f"{path}:{number}: bad span record {text!r}")
            span = text
            continue
        match = RECORD.match(text)
        try:
            value = float(match.group(5)) if match else math.nan
        except ValueError:
            value = math.nan
        if not match or not math.isfinite(value):
            raise LoopError(f"{path}:{number}: garbled record {text!r}")
        if match.group(2) is not None:
            key = (int(match.group(2)), int(match.group(3)))
            if key in coarse or key[0] > 3 or key[1] > 15 or value <= 0:
                raise LoopError(f"{path}:{number}: bad or repeated record {text!r}")
            coarse[key] = value
        else:
            key = int(match.group(4))
            if key in fine or key > 63:
                raise LoopError(f"{path}:{number}: bad or repeated record {text!r}")
            fine[key] = value
    if span is None or len(coarse) != 64 or len(fine) != 64:
        raise LoopError(f"{path}: {len(coarse)} coarse and {len(fine)} fine records"
                        f"{'' if span else ', no span record'}")
    return {"coarse": coarse, "fine": fine}


# SHARED DECK PARTS

def thermometer(fine):
    """Levels of the fine stage's select lines t0 .. t6 and b0 .. b2 for a fine code."""
    segments = fine >> 3
    return [int(segments > line) for line in range(7)] + [(fine >> bit) & 1 for bit in range(3)]


def reference_lines(vdd, period_ps):
    width = period_ps / 2 - loopdeck.EDGE_PS
    return [f"Vref ref_src 0 PULSE(0 {vdd:.4f} {REF_DELAY_PS:.0f}p {loopdeck.EDGE_PS:.0f}p "
            f"{loopdeck.EDGE_PS:.0f}p {width:.3f}p {period_ps:.3f}p)",
            "Rref ref_src ref 50"]


def receiver_lines():
    """rx with the line's first cell and band buffer on rxo, and the divider's own rx."""
    return ["xrx ref rxo vdd vss rx",
            "xc1 rxo p1 vdd vss coarse_cell",
            "xbb0 rxo bb0 vdd vss tap_buf",
            "cw_rxo rxo vss {0.55f*wire_scale*wire_spread}",
            "cw_bb0 bb0 vss {0.35f*wire_scale*wire_spread}",
            "xrxd ref refd vdd vss rx",
            "cw_refd refd vss {0.35f*wire_scale*wire_spread}"]


def output_lines():
    """out_buf into the converter's load, pd and mon_in held idle."""
    return ["xbuf fout clk_out vdd vss out_buf",
            "cw_fout fout vss {0.35f*wire_scale*wire_spread}",
            f"Cload clk_out vss {loopdeck.CLK_LOAD}",
            "xpd ref clk_out late vdd vss pd",
            f"Clate late vss {loopdeck.LOGIC_LOAD}",
            "xmon clk_out ref vss vss mon_a mon_b vdd vss mon_in",
            f"Cmona mon_a vss {loopdeck.MONITOR_LOAD}",
            f"Cmonb mon_b vss {loopdeck.MONITOR_LOAD}"]


def supply_lines(vdd):
    return [".options method=trap",
            f"Vdd vdd 0 PWL(0 0 {loopdeck.SUPPLY_RAMP_PS:.0f}p {vdd:.4f})",
            "Vss vss 0 0"]


# CALIBRATION RUN
# The transistor parts alone, with the whole divider and the fine stage driving out_buf, give the
# delays that the behavioural parts must take off or add.

def calibration_deck(header, netlist, vdd, period_ps, fine, step_ps=loopdeck.STEP_PS,
                     stop_ns=CAL_STOP_NS):
    width = period_ps / 2 - loopdeck.EDGE_PS
    lines = ["* micskew settling run, transistor parts measured alone",
             f".include {header}",
             f".include {netlist}",
             f".include {ROOT / 'spice' / 'div16.sp'}"]
    lines += supply_lines(vdd)
    lines += ["", "* REFERENCE AND RECEIVERS"] + reference_lines(vdd, period_ps) + receiver_lines()
    lines += ["xdiv refd lclk vdd vss div16",
              f"Clclk lclk vss {loopdeck.LOGIC_LOAD}",
              "",
              "* FINE STAGE AT THE PRESET CODE",
              f"Vtout tout_src 0 PULSE(0 {vdd:.4f} {REF_DELAY_PS + 60:.0f}p {loopdeck.EDGE_PS:.0f}p "
              f"{loopdeck.EDGE_PS:.0f}p {width:.3f}p {period_ps:.3f}p)",
              "Rtout tout_src tout 50",
              "cw_tout tout vss {0.55f*wire_scale*wire_spread}",
              "xfine tout fout s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 u0 u1 u2 u3 u4 u5 u6 fend vdd vss fine_stage",
              # fend drives line_sync's clkg inverter in the line
              "Nfendp clkg fend vdd vdd pmos_lvt nfin=6",
              "Nfendn clkg fend vss vss nmos_lvt nfin=6",
              "cw_fend fend vss {0.35f*wire_scale*wire_spread}",
              "cw_clkg clkg vss {1.35f*wire_scale*wire_spread}"]
    levels = thermometer(fine)
    lines += [f"Vs{i} s{i} 0 {vdd * level:.4f}" for i, level in enumerate(levels)]
    # both banks hold the same code once the late bank has opened
    lines += [f"Vu{i} u{i} 0 {vdd * level:.4f}" for i, level in enumerate(levels[:7])]
    lines += ["", "* OUTPUT"] + output_lines()
    lines += loopdeck.control_lines(step_ps, stop_ns, [("calibration.dat", CAL_WAVES)])
    return "\n".join(lines) + "\n"


def falling_edges(time, value, level):
    return loopdeck.rising_edges(time, -np.asarray(value, dtype=float), -level)


def follow(cause, effect, limit):
    """Delay from each cause edge to the first effect edge after it, within limit."""
    delays = []
    for edge in cause:
        later = effect[(effect > edge) & (effect < edge + limit)]
        if len(later):
            delays.append(later[0] - edge)
    if not delays:
        raise LoopError("no edge follows its cause")
    return np.array(delays)


def edge_time(time, value, vdd, rising=True):
    """20 to 80% time of every whole edge, rising or falling."""
    sign = 1 if rising else -1
    low = loopdeck.rising_edges(time, sign * np.asarray(value), sign * (0.2 if rising else 0.8) * vdd)
    high = loopdeck.rising_edges(time, sign * np.asarray(value), sign * (0.8 if rising else 0.2) * vdd)
    return follow(low, high, 100e-12)


def calibration(time, wave, vdd, period_ps):
    """Delays and edges of the transistor parts in ps, from the calibration run's waveforms."""
    period = period_ps * 1e-12
    settled = CAL_SETTLED_NS * 1e-9
    half = vdd / 2

    def rises(name):
        edges = loopdeck.rising_edges(time, wave[name], half)
        return edges[edges > settled]

    def falls(name):
        edges = falling_edges(time, wave[name], half)
        return edges[edges > settled]

    ref = rises("v(ref)")
    if len(ref) < 4:
        raise LoopError("calibration: fewer than four settled reference edges")
    index = np.round((ref - (REF_DELAY_PS + loopdeck.EDGE_PS / 2) * 1e-12) / period)
    first_ref = ref - index * period

    fout_rise, fout_fall = rises("v(fout)"), falls("v(fout)")
    lclk_rise, lclk_fall = rises("v(lclk)"), falls("v(lclk)")
    if len(lclk_rise) == 0 or len(lclk_fall) == 0:
        raise LoopError("calibration: lclk has no settled rising and falling edge")
    if len(fout_rise) < 4 or len(fout_fall) < 4:
        raise LoopError("calibration: the fine stage's output does not toggle")

    def after_ref(edges):
        # The divider's delay counts from the last reference edge before its output edge.
        return np.array([(edge - ref[ref < edge][-1]) % period for edge in edges if np.any(ref < edge)])

    fout_rise_times = edge_time(time[time > settled], wave["v(fout)"][time > settled], vdd, True)
    fout_fall_times = edge_time(time[time > settled], wave["v(fout)"][time > settled], vdd, False)
    result = {
        "first_ref_ps": float(np.mean(first_ref)) * 1e12,
        "rx_ps": float(np.mean(follow(ref, rises("v(rxo)"), period))) * 1e12,
        "tout_fout_ps": float(np.mean(follow(rises("v(tout)"), fout_rise, period))) * 1e12,
        "out_buf_ps": float(np.mean(follow(fout_rise, rises("v(clk_out)"), period))) * 1e12,
        "out_buf_fall_ps": float(np.mean(follow(fout_fall, falls("v(clk_out)"), period))) * 1e12,
        "fout_rise_ps": float(np.mean(fout_rise_times)) * 1e12,
        "fout_fall_ps": float(np.mean(fout_fall_times)) * 1e12,
        "div_rise_ps": float(np.mean(after_ref(lclk_rise))) * 1e12,
        "div_fall_ps": float(np.mean(after_ref(lclk_fall))) * 1e12,
    }
    for key, value in result.items():
        if not math.isfinite(value) or (key != "first_ref_ps" and value <= 0):
            raise LoopError(f"calibration: {key} is {value}")
    # A delay of a quarter period or more in rx or out_buf, or half of one in the fine stage, is
    # an edge paired with the wrong cause.
    for key, bound in (("rx_ps", 0.25), ("out_buf_ps", 0.25), ("out_buf_fall_ps", 0.25),
                       ("tout_fout_ps", 0.5), ("fout_rise_ps", 0.25), ("fout_fall_ps", 0.25)):
        if result[key] >= bound * period_ps:
            raise LoopError(f"calibration: {key} of {result[key]:.1f} ps is not a delay of that part")
    return result


def bridge_deck(header, netlist, vdd, period_ps, rise_ps, fall_ps, step_ps=loopdeck.STEP_PS,
                stop_ns=BRIDGE_STOP_NS):
    """out_buf driven by the bridge's linear edges, with the settling deck's loads."""
    width = period_ps / 2 - (rise_ps + fall_ps) / 2
    lines = ["* micskew settling run, out_buf behind the bridge's edge",
             f".include {header}",
             f".include {netlist}"]
    lines += supply_lines(vdd)
    lines += ["", "* REFERENCE AND RECEIVERS"] + reference_lines(vdd, period_ps) + receiver_lines()
    lines += ["xdiv1 refd q1 q1b vdd vss tspc_div2",
              "",
              "* BRIDGE EDGE",
              f"Vfout fout 0 PULSE(0 {vdd:.4f} {REF_DELAY_PS + 60:.0f}p {rise_ps:.4f}p {fall_ps:.4f}p "
              f"{width:.4f}p {period_ps:.3f}p)",
              "", "* OUTPUT"] + output_lines()
    lines += loopdeck.control_lines(step_ps, stop_ns, [("bridge.dat", ["v(fout)", "v(clk_out)"])])
    return "\n".join(lines) + "\n"


def calibrate(workdir, header, netlist, vdd, period_ps, fine, step_ps=loopdeck.STEP_PS):
    """Calibration of the transistor parts in two runs: the parts with the fine stage at the
    preset code, then out_buf behind a linear edge with the fine stage's 20 to 80% times. The
    second run's delay is the one taken off the line, because that is the edge out_buf sees in
    the settling run."""
    folder = Path(workdir)
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("calibration.dat", "bridge.dat"):
        (folder / name).unlink(missing_ok=True)
    (folder / "calibration.sp").write_text(calibration_deck(header, netlist, vdd, period_ps, fine,
                                                            step_ps))
    cpu_s = loopdeck.run_ngspice(folder, "calibration")
    time, wave = loopdeck.read_wrdata(folder / "calibration.dat", CAL_WAVES)
    result = calibration(time, wave, vdd, period_ps)

    rise, fall = bridge_ramp_ps(result["fout_rise_ps"]), bridge_ramp_ps(result["fout_fall_ps"])
    (folder / "bridge.sp").write_text(bridge_deck(header, netlist, vdd, period_ps, rise, fall, step_ps))
    cpu_s += loopdeck.run_ngspice(folder, "bridge")
    time, wave = loopdeck.read_wrdata(folder / "bridge.dat", ["v(fout)", "v(clk_out)"])
    settled = time > CAL_SETTLED_NS * 1e-9
    fout = loopdeck.rising_edges(time[settled], wave["v(fout)"][settled], vdd / 2)
    clk = loopdeck.rising_edges(time[settled], wave["v(clk_out)"][settled], vdd / 2)
    result["edge_out_buf_ps"] = result["out_buf_ps"]
    result["out_buf_ps"] = float(np.mean(follow(fout, clk, period_ps * 1e-12))) * 1e12
    result["cpu_s"] = cpu_s
    return result


# SETTLING DECK

def bridge_ramp_ps(edge_2080_ps):
    """Full ramp of a linear bridge edge with the given 20 to 80% time."""
    return edge_2080_ps / 0.6


def sim_arguments(preset, k, cal, fine_table, period_ps):
    """Plusargs of settle_cosim. The line and the divider lead their nodes by the cosim delay and
    half the bridge's ramp, so that each node crosses mid-supply when the fit says it should."""
    band, tap, fine = preset
    rise = bridge_ramp_ps(cal["fout_rise_ps"])
    fall = bridge_ramp_ps(cal["fout_fall_ps"])
    # tout to fout at fine 0, from the calibration at the preset code
    tout_ps = cal["tout_fout_ps"] - fine_table[fine]
    arguments = [str(COSIM), "+preset", f"+preset_band={band}", f"+preset_tap={tap}",
                 f"+preset_fine={fine}", f"+write_edge={loopdeck.BOOT_WRITE_EDGE}", "+boot"]
    if k is not None:
        arguments.append(f"+preset_k={int(k)}")
    arguments += ["+trace",
                  f"+period_ps={period_ps:.4f}",
                  f"+first_ref_ps={cal['first_ref_ps']:.4f}",
                  f"+rx_ps={cal['rx_ps']:.4f}",
                  f"+rise_lead_ps={COSIM_DELAY_PS + rise / 2:.4f}",
                  f"+fall_lead_ps={COSIM_DELAY_PS + fall / 2:.4f}",
                  f"+tout_ps={tout_ps:.4f}",
                  f"+blank_edges={BLANK_EDGES}",
                  f"+div_rise_ps={cal['div_rise_ps']:.4f}",
                  f"+div_fall_ps={cal['div_fall_ps']:.4f}",
                  f"+lclk_lead_ps={COSIM_DELAY_PS + LCLK_EDGE_PS / 2:.4f}",
                  f"+code_ps={CODE_PS:.4f}"]
    return arguments, rise, fall


def settle_deck(header, netlist, vdd, period_ps, preset, k, cal, fine_table, stop_ns=STOP_NS,
                step_ps=loopdeck.STEP_PS):
    band, tap, fine = preset
    if not (0 <= band <= 3 and 0 <= tap <= 15 and 0 <= fine <= 63):
        raise LoopError(f"preset {preset} is outside the code ranges")
    if k is not None and not 0 <= int(k) <= 63:
        raise LoopError(f"k {k} does not fit in PRESET_K")
    arguments, rise, fall = sim_arguments(preset, k, cal, fine_table, period_ps)
    half = vdd / 2
    lines = ["* micskew settling run, behavioural line and div16 in d_cosim",
             f".include {header}",
             f".include {netlist}"]
    lines += supply_lines(vdd)
    lines += ["* The bridges would otherwise cut trtol to 1 for the whole deck.",
              ".options xtrtol=7",
              "",
              "* REFERENCE AND RECEIVERS"]
    lines += reference_lines(vdd, period_ps) + receiver_lines()
    lines += ["* The divider's first stage stays on transistors as the load of its rx.",
              "xdiv1 refd q1 q1b vdd vss tspc_div2",
              "",
              "* OUTPUT"]
    lines += output_lines()
    lines += ["",
              "* LOGIC, LINE AND DIVIDER",
              f"Vrst rst_n 0 PWL(0 {vdd:.4f} {loopdeck.RESET_FALL_NS}n {vdd:.4f} "
              f"{loopdeck.RESET_FALL_NS + 0.015:.3f}n 0 {loopdeck.RESET_RISE_NS}n 0 "
              f"{loopdeck.RESET_RISE_NS + 0.015:.3f}n {vdd:.4f})",
              "asettle_in [rst_n late] [d_rst_n d_late] settle_in",
              "alogic [d_rst_n d_late] [d_fout d_lclk d_lock d_lol d_done] logic",
              f".model logic d_cosim simulation=\"ivlng\" delay={COSIM_DELAY_PS}p sim_args=["
              + " ".join(f'"{a}"' for a in arguments) + "]",
              "afine [d_fout] [fout] settle_fine",
              "aout [d_lclk d_lock d_lol d_done] [lclk lock lol done] settle_out",
              f"Clclk lclk vss {loopdeck.LOGIC_LOAD}",
              f"Clock lock vss {loopdeck.LOGIC_LOAD}",
              f"Clol lol vss {loopdeck.LOGIC_LOAD}",
              f"Cdone done vss {loopdeck.LOGIC_LOAD}",
              f".model settle_in adc_bridge in_low={half:.4f} in_high={half:.4f} "
              f"rise_delay={loopdeck.BRIDGE_DELAY_PS}p fall_delay={loopdeck.BRIDGE_DELAY_PS}p",
              f".model settle_fine dac_bridge out_low=0 out_high={vdd:.4f} "
              f"t_rise={rise:.4f}p t_fall={fall:.4f}p",
              f".model settle_out dac_bridge out_low=0 out_high={vdd:.4f} "
              f"t_rise={LCLK_EDGE_PS}p t_fall={LCLK_EDGE_PS}p"]
    lines += loopdeck.control_lines(step_ps, stop_ns, [("loop.dat", loopdeck.WAVES),
                                                       ("fout.dat", FOUT_WAVES)], f"v(done) > {half:.4f}")
    return "\n".join(lines) + "\n"


def sync_margins(cal, table, codes, period_ps):
    """Where upd reaches the line's pins against the falling tout edges at the given codes, in ps:
    after the edge before it and before the edge that samples it. An error in the line_sync
    timing smaller than both leaves the first edge with a new code where it is."""
    band, tap, fine = codes
    tout_ps = cal["tout_fout_ps"] - table["fine"][fine]
    sample = period_ps / 2 + cal["rx_ps"] + table["coarse"][(band, tap)] - tout_ps
    upd = 8 * period_ps + cal["div_fall_ps"] + CODE_PS
    after = (upd - sample) % period_ps
    return after, period_ps - after


# BEHAVIOURAL EDGES

def edge_residuals(result, coarse, fine, period_ps):
    """clk_out error of each rising edge less the fitted delay less one period, in ps, over the
    updates whose codes stood through the update before as well."""
    trace = result["trace"]
    times = np.asarray(result["edge_time_ns"])
    errors = np.asarray(result["edge_error_ps"])
    residuals = []
    for before, update, after in zip(trace, trace[1:], trace[2:]):
        codes = (update.band, update.tap, update.fine)
        if (before.band, before.tap, before.fine) != codes:
            continue
        inside = (times >= update.t_ns) & (times < after.t_ns)
        expected = coarse[codes[:2]] + fine[codes[2]] - period_ps
        residuals += list(errors[inside] - expected)
    if not residuals:
        raise LoopError("no update held its codes for two updates, so no edge can be checked")
    return np.array(residuals)


def out_buf_delay(time, fout, clk_edges_ns, vdd, period_ps):
    """Mean delay from the bridge's rising fout to clk_out in the settling run, in ps."""
    fout_edges = loopdeck.rising_edges(time, fout, vdd / 2)
    delays = follow(fout_edges, np.asarray(clk_edges_ns) * 1e-9, period_ps * 1e-12)
    return float(np.mean(delays)) * 1e12


def registers_held(words):
    """Whether the logic held the PRESET_K word written before the load. A PRESET word that did
    not read back, or no read-back at all, fails: the run would not start from the preset."""
    if words is None or set(words) != {"preset", "preset_k"}:
        raise LoopError("the logic wrapper left no read-back of PRESET and PRESET_K")
    wrote, read = words["preset"]
    if wrote != read:
        raise LoopError(f"PRESET wrote {wrote} and read {read}")
    wrote, read = words["preset_k"]
    return wrote == read


def settle(workdir, header, netlist, vdd, parameters, preset, k, period_ps=loopdeck.PERIOD_PS,
           stop_ns=STOP_NS, step_ps=loopdeck.STEP_PS, cal=None):
    """The settling run of the two-run form from preset codes with k in the preset (None for no
    valid k). Returns loopdeck.analyse's result with the calibration, the behavioural edge check
    and the run's name added. cal is an earlier calibration at the same corner, preset fine code
    and step, and the calibration run is made when none is given."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    build = subprocess.run(["make", "-s", "-C", str(ROOT), "settle-cosim"], capture_output=True,
                           text=True)
    if build.returncode != 0 or not COSIM.is_file():
        raise LoopError("make settle-cosim failed:\n" + build.stdout + build.stderr)

    if cal is None:
        cal = calibrate(workdir / "calibration", header, netlist, vdd, period_ps, preset[2], step_ps)
    table = line_table(parameters, cal["rx_ps"], cal["out_buf_ps"])
    source = parameters.get("line_tables") or "the fit parameters"
    write_line_table(workdir / TABLE_NAME, table,
                     [f"rxo to fout in ps: fitted ref pin to clk_out delays from {source}",
                      f"less rx {cal['rx_ps']:.3f} ps and out_buf {cal['out_buf_ps']:.3f} ps "
                      f"from the calibration run",
                      "Written by benches/settledeck.py"])
    read_line_table(workdir / TABLE_NAME)

    for name in ("loop_trace.txt", "loop.dat", "fout.dat"):
        (workdir / name).unlink(missing_ok=True)
    (workdir / "settle.sp").write_text(settle_deck(header, netlist, vdd, period_ps, preset, k, cal,
                                                   table["fine"], stop_ns, step_ps))
    cpu_s = loopdeck.run_ngspice(workdir, "settle",
                                 loopdeck.TraceProgress(workdir / "loop_trace.txt", stop_ns))
    try:
        logcheck.check(workdir / "settle.log", COSIM_FAILURES)
    except logcheck.LogError as error:
        raise LoopError(f"settle: the log reports a failure ({error})") from None

    result = loopdeck.analyse(workdir, vdd, period_ps, preset, cpu_s, preset_before_trace=True)
    # The transistor parts draw a small share of the line's power, and the behavioural line
    # repeats every edge alike, so neither figure belongs to this run.
    for key in ("power_mw", "alternate_edge_ps", "held_alternate_edge_ps", "held_power_mw"):
        result.pop(key, None)
    k_held = registers_held(result["registers"])

    coarse, fine = fitted_delays(parameters)
    residuals = edge_residuals(result, coarse, fine, period_ps)
    fout_time, fout_wave = loopdeck.read_wrdata(workdir / "fout.dat", FOUT_WAVES)
    edge_worst = float(np.max(np.abs(residuals)))
    band, tap, fine_code = preset
    result.update(
        calibration=cal, k=k, k_held=k_held, cpu_s=cpu_s + cal["cpu_s"], settle_cpu_s=cpu_s,
        edge_mean_ps=float(np.mean(residuals)), edge_worst_ps=edge_worst,
        edges_checked=len(residuals), sync_margins_ps=sync_margins(cal, table, preset, period_ps),
        out_buf_ps=out_buf_delay(fout_time, fout_wave["v(fout)"], result["edge_time_ns"], vdd,
                                 period_ps),
        run=(f"settling run in ngspice, behavioural line and div16, rx/out_buf/pd on transistors, "
             f"from ({band}, {tap}, {fine_code}) k "
             + ("none" if k is None else f"{k}" if k_held else f"{k} (PRESET_K not held by the logic)")))
    if edge_worst > EDGE_TOLERANCE_PS:
        raise LoopError(f"behavioural clk_out edges stray {edge_worst:.3f} ps from the fitted delay")
    return result


def describe(result):
    """Lines for a bench log, each naming the run."""
    cal = result["calibration"]
    lines = [f"settledeck: {result['run']}",
             f"settledeck: rx {cal['rx_ps']:.3f} ps, out_buf {cal['out_buf_ps']:.3f} ps "
             f"({result['out_buf_ps']:.3f} ps behind the bridge), divider {cal['div_rise_ps']:.3f} "
             f"ps, fine stage edge {cal['fout_rise_ps']:.2f}/{cal['fout_fall_ps']:.2f} ps",
             f"settledeck: upd reaches the line {result['sync_margins_ps'][0]:.0f} ps after a falling "
             f"tout edge and {result['sync_margins_ps'][1]:.0f} ps before the one that samples it",
             f"settledeck: clk_out against the fitted delay {result['edge_mean_ps']:+.3f} ps mean, "
             f"{result['edge_worst_ps']:.3f} ps worst over {result['edges_checked']} edges"]
    if result["lock_update"] is None:
        state = "lock never held to the end"
    elif result["window"] is None:
        state = f"lock held from update {result['lock_update']}, no whole dither cycle after it"
    else:
        first, last = result["window"]
        state = (f"lock held from update {result['lock_update']}, window {first} to {last}, "
                 f"mean error {result['mean_error_ps']:.3f} ps, dither {result['dither_codes']} codes")
    lines.append(f"settledeck: {state}, {result['end_ns']:.1f} ns, cpu {result['settle_cpu_s']:.0f} s "
                 f"and {cal['cpu_s']:.0f} s for the calibration")
    return lines
