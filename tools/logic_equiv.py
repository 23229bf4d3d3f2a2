"""Formal equivalence of rtl/ against micskew_logic from another commit, in Yosys.

Both designs are read with read_slang (SYNTHESIS defined), flattened, and every register of the
new design is matched by name to the register of the old one, with the instance path dropped.
Only ports and registers are matched; every other net is left to the solver. equiv_simple and
equiv_induct must then prove every matched pair, or the script exits non-zero.
"""
import argparse
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TOP = "micskew_logic"
FLOPS = "t:$dff t:$adff t:$dffe t:$adffe t:$sdff t:$sdffe t:$aldff"


def yosys(script, log):
    done = subprocess.run(["yosys", "-q", "-l", str(log), "-p", script], capture_output=True, text=True)
    if done.returncode != 0:
        raise SystemExit(f"yosys failed, see {log}:\n{done.stderr[-2000:]}")


def prepare(sources):
    return f"read_slang {' '.join(str(s) for s in sources)}; hierarchy -check -top {TOP}; proc; flatten; memory; opt_clean"


def names(folder, tag, sources):
    """Public wires, ports and register outputs of one design, without the module prefix."""
    lists = {kind: folder / f"{tag}_{kind}.txt" for kind in ("wires", "ports", "registers")}
    yosys(f"{prepare(sources)}; "
          f"tee -q -o {lists['wires']} select -list w:*; "
          f"tee -q -o {lists['ports']} select -list x:*; "
          f"tee -q -o {lists['registers']} select -list {FLOPS} %x:+[Q] w:* %i", folder / f"{tag}_names.log")
    result = {}
    for kind, path in lists.items():
        found = set()
        for line in path.read_text().splitlines():
            name = line.split("/", 1)[1] if "/" in line else line
            if not name.startswith("$"):
                found.add(name)
        result[kind] = found
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("commit", help="commit whose rtl/micskew_logic.sv is the reference")
    parser.add_argument("--work", help="folder for the scripts and logs (default: a temporary one)")
    args = parser.parse_args()

    folder = Path(args.work or tempfile.mkdtemp(prefix="logic_equiv_"))
    folder.mkdir(parents=True, exist_ok=True)
    gold_file = folder / "gold.sv"
    shown = subprocess.run(["git", "-C", str(ROOT), "show", f"{args.commit}:rtl/micskew_logic.sv"],
                           capture_output=True, text=True)
    if shown.returncode != 0:
        raise SystemExit(f"no rtl/micskew_logic.sv at {args.commit}: {shown.stderr.strip()}")
    gold_file.write_text(shown.stdout)
    gate_files = sorted((ROOT / "rtl").glob("*.sv"))
    if not gate_files:
        raise SystemExit("no SystemVerilog in rtl/")

    gold = names(folder, "gold", [gold_file])
    gate = names(folder, "gate", gate_files)

    # REGISTER MATCH
    # A register whose name is also a net at the top of the new design is matched through that net.
    renames = {}
    matched = set()
    unmatched_gate = []
    for name in sorted(gate["registers"]):
        base = name.split(".")[-1]
        if name in gold["registers"]:
            matched.add(name)
        elif base in gold["registers"] and base in gate["wires"]:
            matched.add(base)
        elif base in gold["registers"] and base not in renames.values():
            renames[name] = base
            matched.add(base)
        else:
            unmatched_gate.append(name)
    unmatched_gold = sorted(gold["registers"] - matched)
    if unmatched_gold or unmatched_gate:
        raise SystemExit(f"registers without a partner: old {unmatched_gold}, new {unmatched_gate}")

    keep = matched | gold["ports"]
    blacklist = folder / "blacklist.txt"
    blacklist.write_text("".join(f"{name}\n" for name in sorted((gold["wires"] | gate["wires"]
                                                                   | set(renames.values())) - keep)))

    rename_lines = "; ".join(f"rename {old} {new}" for old, new in renames.items())
    # The asynchronous resets are modelled as synchronous ones after the renames, which keep the register names.
    script = (f"{prepare([gold_file])}; async2sync; rename {TOP} gold; design -stash gold; "
              f"{prepare(gate_files)}; rename {TOP} gate; cd gate; {rename_lines}; cd; async2sync; design -stash gate; "
              "design -copy-from gold -as gold gold; design -copy-from gate -as gate gate; "
              f"equiv_make -blacklist {blacklist} gold gate equiv; hierarchy -top equiv; "
              "equiv_simple -seq 2; equiv_induct -seq 2; equiv_status -assert")
    log = folder / "equiv.log"
    yosys(script, log)
    summary = [line.strip() for line in log.read_text().splitlines() if "Of those cells" in line]
    if not summary or "Equivalence successfully proven" not in log.read_text():
        raise SystemExit(f"no proof in {log}")
    print(f"{len(matched)} registers and {len(gold['ports'])} ports matched, {len(renames)} by dropping the instance path")
    print(f"$equiv cells: {summary[-1]}")
    print(f"equivalent to {args.commit}; log {log}")


if __name__ == "__main__":
    sys.exit(main())
