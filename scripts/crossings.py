#!/usr/bin/env python3
"""Runs the block benches at the crossings of process, temperature, supply, passives and IREF, and writes doc/crossings.rst."""

import argparse
import math
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
from convergence import table  # noqa: E402
CONFIG = "signoff/crossings/hesfir_crossings.toml"
OUT = Path("build/signoff/crossings")
BENCHES = ("trcap", "addblk", "toutblk", "loop", "startup", "noise")
WORKERS = 2
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")

# what each bench must print
NEEDED = {
    "trcap": ("w0_ns", "w40_ns", "w4_0_ns", "w4_40_ns", "a3", "a4", "d_t_ns", "d_tp_ns", "q_worst_fc",
              "vbn_step_mv", "vbc_step_mv"),
    "addblk": ("tap_ns", "y0_ns", "g0", "g1", "g2", "g3", "d_a_ns", "vmin_mv", "ramp_a", "ramp_b"),
    "toutblk": ("skew_ns",),
    "loop": ("pm_deg",),
    "startup": ("settle_us",),
    "noise": ("out_ps", "tap_ps", "adder_ps"),
}

# addblk samples its plate 302 and 308 ns into its run
ADDER_RAMP_NS = 6.0
TAP_GAINS = (0.21, 0.28, 0.28, 0.21)

# the whole filter's zero-input output width at tt, from the step bench (corner sequence, signoff sim at tt,
# extracted core) with the branch enables out of the capture window
STEP_TT_NS = 16.37
STEP_TT_SOURCE = "``step`` through ``signoff sim`` at tt with the branch enables out of the capture window"


class Unread(Exception):
    pass


class Row:
    """One judged figure: key, words, unit, bounds and the benches it comes from."""

    def __init__(self, key, words, unit, low, high, runs):
        self.key, self.words, self.unit, self.low, self.high, self.runs = key, words, unit, low, high, runs

    def limit(self):
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g} {self.unit}"
        if self.low is not None:
            return f"at least {self.low:g} {self.unit}" if self.low else f"above 0 {self.unit}"
        return f"at most {self.high:g} {self.unit}"

    def held(self, value):
        # a figure that meets a lone maximum only by being negative is a broken measurement
        if self.low is None and value < 0:
            return False
        if self.low is not None and (value < self.low or (self.low == 0 and value <= 0)):
            return False
        return self.high is None or value <= self.high


ROWS = (
    Row("tap_longest_ns", "Tap pulse at zero input (longest)", "ns", None, 46, ("trcap",)),
    Row("tap_shortest_ns", "Tap pulse at 40 ns input (shortest)", "ns", 4, None, ("trcap",)),
    Row("offset_ns", "Output offset O", "ns", 8, 40, ("trcap", "addblk")),
    Row("output_max_ns", "Output at 40 ns input", "ns", None, 95, ("trcap", "addblk")),
    Row("adder_margin_mv", "Adder plate above VDD/2 at the end of phase 2, zero input", "mV", 0, None,
        ("trcap", "addblk")),
    Row("gain_error_pct", "Worst tap gain error (a times g)", "%", None, 2, ("trcap", "addblk")),
    Row("d_tp_ns", "Tap trip delay d_T, from the plate", "ns", None, 2, ("trcap",)),
    Row("d_t_ns", "Tap trip delay d_T, from the sense line", "ns", None, 2, ("trcap",)),
    Row("d_a_ns", "Adder trip delay d_A", "ns", None, 3, ("addblk",)),
    Row("capture_fc", "Capture charge error, 0.5 to 2 ns pulses", "fC", None, 3, ("trcap",)),
    Row("bias_step_mv", "VBN or VBC step, capture to readout", "mV", None, 0.5, ("trcap",)),
    Row("noise_ps", "Output noise at 40 ns input (estimate)", "ps", None, 80, ("noise",)),
    Row("tap_noise_ps", "Tap stage noise (estimate)", "ps", None, 15, ("noise",)),
    Row("adder_noise_ps", "Adder stage noise (estimate)", "ps", None, 30, ("noise",)),
    Row("pm_deg", "Trip-point loop phase margin", "deg", 45, None, ("loop",)),
    Row("settle_us", "Trip-point loop start-up", "us", None, 20, ("startup",)),
    Row("tout_skew_ns", "TOUT rise less fall delay into 2 pF", "ns", None, 0.1, ("toutblk",)),
)


def read_figures(text, names):
    """{name: value} for the names, from 'name = value' lines; a missing or garbled figure is refused."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match[1] in names:
            found[match[1]] = match[2]
    figures = {}
    for name in names:
        if name not in found:
            raise Unread(f"{name} was not printed")
        try:
            figures[name] = float(found[name])
        except ValueError:
            raise Unread(f"{name} = {found[name]} is not a number") from None
        if not math.isfinite(figures[name]):
            raise Unread(f"{name} = {found[name]} is not finite")
    return figures


def derive(printed):
    """{row key: value} from the printed figures of each bench; rows whose benches are missing are left out."""
    values = {}
    tr = printed.get("trcap")
    add = printed.get("addblk")

    if tr:
        values["tap_longest_ns"] = max(tr["w0_ns"], tr["w4_0_ns"])
        values["tap_shortest_ns"] = min(tr["w40_ns"], tr["w4_40_ns"])
        values["d_tp_ns"] = tr["d_tp_ns"]
        values["d_t_ns"] = tr["d_t_ns"]
        values["capture_fc"] = abs(tr["q_worst_fc"])
        values["bias_step_mv"] = max(abs(tr["vbn_step_mv"]), abs(tr["vbc_step_mv"]))
    if add:
        values["d_a_ns"] = add["d_a_ns"]

    # addblk drives its tap lines with trcap's zero-input width at this crossing. The adder is
    # linear in the time its input branches run, so the small step to the four-unit taps' width
    # and the output at 40 ns input follow by each tap's gain g_k. Taps 0 and 3 have three capture
    # units, taps 1 and 2 four.
    if tr and add:
        g = (add["g0"], add["g1"], add["g2"], add["g3"])
        zero = (tr["w0_ns"], tr["w4_0_ns"], tr["w4_0_ns"], tr["w0_ns"])
        full = (tr["w40_ns"], tr["w4_40_ns"], tr["w4_40_ns"], tr["w40_ns"])
        values["offset_ns"] = add["y0_ns"] + sum(gk * (add["tap_ns"] - w) for gk, w in zip(g, zero))
        values["output_max_ns"] = add["y0_ns"] + sum(gk * (add["tap_ns"] - w) for gk, w in zip(g, full))
        slope_v_per_ns = (add["ramp_a"] - add["ramp_b"]) / ADDER_RAMP_NS
        longer_ns = sum(gk * (w - add["tap_ns"]) for gk, w in zip(g, zero))
        values["adder_margin_mv"] = add["vmin_mv"] - 1000 * slope_v_per_ns * longer_ns
        a = (tr["a3"], tr["a4"], tr["a4"], tr["a3"])
        values["gain_error_pct"] = max(abs(ak * gk / nominal - 1) * 100
                                       for ak, gk, nominal in zip(a, g, TAP_GAINS))

    if "noise" in printed:
        values["noise_ps"] = printed["noise"]["out_ps"]
        values["tap_noise_ps"] = printed["noise"]["tap_ps"]
        values["adder_noise_ps"] = printed["noise"]["adder_ps"]
    if "loop" in printed:
        values["pm_deg"] = printed["loop"]["pm_deg"]
    if "startup" in printed:
        values["settle_us"] = printed["startup"]["settle_us"]
    if "toutblk" in printed:
        values["tout_skew_ns"] = printed["toutblk"]["skew_ns"]
    return values


def judge(values):
    """(row, value or None, held) for every row; a row without a value is not held."""
    return [(row, values.get(row.key), row.key in values and row.held(values[row.key])) for row in ROWS]


def crossings(config=ROOT / CONFIG):
    """The typical corner of the included limits as a reference, then the configuration's own corners."""
    with open(config, "rb") as file:
        own = tomllib.load(file)
    with open(ROOT / own["include"], "rb") as file:
        typical = [corner for corner in tomllib.load(file)["corner"] if corner["name"] == "tt"]
    return typical + own["corner"]


def folder(bench, corner):
    return OUT / bench / corner


def simulate(bench, corner, at=()):
    """Runs one bench at one crossing and keeps its output and CPU time beside its run folder."""
    out = folder(bench, corner)
    command = ('TIMEFORMAT="cpu %U %S"; time signoff sim "$0" "$1" --corner "$2" --out "$3" "${@:4}"; '
               'echo "exit $?"')
    extra = [f"--at={name}={value:.6g}" for name, value in at]
    run = subprocess.run(["bash", "-c", command, CONFIG, bench, corner, str(out)] + extra, cwd=ROOT,
                         capture_output=True, text=True)
    log = ROOT / out.parent / f"{corner}.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(run.stdout + run.stderr)
    return collect(bench, corner)


def collect(bench, corner):
    """(figures, CPU seconds) of a finished run, from its kept output and its run folder."""
    log = ROOT / folder(bench, corner).parent / f"{corner}.log"
    if not log.exists():
        raise Unread("never run")
    text = log.read_text()
    status = re.findall(r"(?m)^exit (\d+)$", text)
    times = re.findall(r"(?m)^cpu (\S+) (\S+)$", text)
    cpu = sum(float(value) for value in times[-1]) if times else math.nan
    if not status or status[-1] != "0":
        raise Unread(f"signoff sim failed (see {log.relative_to(ROOT)})")
    # a run with --at has the parameter in its folder's name
    runs = [path for path in (ROOT / folder(bench, corner) / "spec" / bench).glob(f"{corner}*") if path.is_dir()]
    if len(runs) != 1:
        raise Unread(f"{len(runs)} run folders")
    run = runs[0]
    logs = [run / "run.log"] + ([run / "post.log"] if (run / "post.log").exists() else [])
    try:
        text = "\n".join(path.read_text() for path in logs)
    except OSError as error:
        raise Unread(str(error)) from None
    return read_figures(text, NEEDED[bench]), cpu


def number(value):
    return f"{value:.3g}" if abs(value) < 10 else f"{value:.1f}"


def describe(corner):
    passives = f"res and cap {corner.get('res', 'typical')}"
    iref = corner.get("params", {}).get("iref", 10e-6) * 1e6
    return (corner["name"], corner["process"], f"{corner['temp']:g}", f"{corner['vdd']:g}", passives, f"{iref:g}")


def report(corners, verdicts, errors, cpu, reused=False, again=()):
    """The document's text and the exit status: 2 for a failed or unread run, 1 for a missed limit."""
    names = [corner["name"] for corner in corners]
    lines = ["Crossings",
             "=========",
             "",
             "Generated by ``make crossings`` (scripts/crossings.py); do not edit. Every figure below is from",
             "a run of the block bench named in the Run column on the extracted core (hesfir_tr) and the",
             "other cells' schematics, made by",
             "``signoff sim signoff/crossings/hesfir_crossings.toml BENCH --corner CROSSING`` in that",
             "``make crossings``. The whole-filter benches are not run here, because they cost about 35 CPU",
             "seconds a period.",
             ""]
    if reused:
        lines += ["This copy was written by ``scripts/crossings.py --reuse``, which read the kept runs of the",
                  "last full ``make crossings`` and simulated "
                  + ("; ".join(again) if again else "nothing") + " again.",
                  ""]
    lines += [
             "The crossings pair each transistor corner with temperatures and passives that the CI corners",
             "keep apart. Slow and hot and fast and cold keep their own corner's passives. IREF moves the",
             "ramp time as VDD C / IREF, so its two crossings sit at the two ends of that range, about 0.72",
             "and 1.38 of nominal. The typical corner tt runs too, as a reference, and shows which misses",
             "are not the crossings' own.",
             ""]
    typical = dict((row.key, value) for row, value, _ in verdicts.get("tt", ()))
    if typical.get("offset_ns") is not None:
        lines += [f"Note that the block figures give O = {typical['offset_ns']:.2f} ns at tt, where the whole",
                  f"filter's zero-input width is {STEP_TT_NS:.2f} ns ({STEP_TT_SOURCE}), so O here is an",
                  "estimate to within about that difference, not a replacement for the whole-filter figure.",
                  ""]
    lines += table(("Crossing", "Process", "Temp (C)", "VDD (V)", "Passives", "IREF (uA)"),
                   [describe(corner) for corner in corners]) + [""]
    lines += ["How the filter figures are formed",
              "---------------------------------",
              "",
              "The tap pulses are trcap's widths of hesfir_tr with its pool, at zero input and at 40 ns with",
              "three and four capture units. addblk then runs at the same crossing with every tap line driven",
              "by trcap's zero-input width, so its output is the filter's zero-input output O, which is",
              "(t_A - 2.8 t_T) + d_A - 2.8 d_T. The output at 40 ns input follows from the shorter tap",
              "widths and the adder's measured gains g_k, and must end by 195 ns, that is 95 ns after the",
              "phase-3 edge. The adder margin is how far its plate stays above VDD/2 at the end of phase 2",
              "with the zero-input tap pulses, from the same addblk run. A tap's gain error is that of a_k",
              "times g_k against 0.21 or 0.28. The noise",
              "figures are estimates from .noise through benches/noise_sum.py, as in CI.",
              "",
              "d_T is given twice. The plate's ramp extrapolated to VDD/2 is the reference that O needs, and",
              "the sense line's is the older figure. The two differ wherever the sense switch lets the sense",
              "line trail the plate near VDD/2.",
              "",
              "Results",
              "-------",
              ""]
    body = []
    misses = []
    for index, row in enumerate(ROWS):
        cells = []
        for name in names:
            result = verdicts[name][index]
            _, value, held = result
            if value is None:
                cells.append("not run")
            elif held:
                cells.append(number(value))
            else:
                cells.append(f"**{number(value)}** (missed)")
                misses.append((name, row, value))
        body.append([row.words, row.limit(), ", ".join(row.runs)] + cells)
    lines += table(["Figure", "Limit", "Run"] + names, body) + [""]
    lines += ["Misses and failed runs", "----------------------", ""]
    if not misses and not errors:
        lines += ["Every figure met its limit at every crossing.", ""]
    for name, row, value in misses:
        note = " The figure is negative, so its measurement did not work there." if value < 0 and row.low is None else ""
        words = row.words[0].lower() + row.words[1:] if row.words[1].islower() else row.words
        lines.append(f"- {name}: {words} is {number(value)} {row.unit} against"
                     f" {row.limit()} ({', '.join(row.runs)}).{note}")
    for (bench, name), error in sorted(errors.items()):
        lines.append(f"- {name}: ``{bench}`` gave no figures ({error}).")
    if misses or errors:
        lines.append("")
    total = sum(value for value in cpu.values() if math.isfinite(value))
    lines += [f"The {len(cpu)} runs of ``signoff sim`` took {total:.0f} CPU seconds in all, two at a time.", ""]
    return "\n".join(lines), 2 if errors else 1 if misses else 0


def register_and_adder(corner, run):
    """trcap, then addblk with its tap lines at trcap's zero-input width; an error of either is kept."""
    results = {}
    try:
        results["trcap"] = run("trcap", corner)
    except Unread as error:
        return {"trcap": error, "addblk": Unread("no tap width from trcap")}
    width = results["trcap"][0]["w0_ns"] * 1e-9
    try:
        results["addblk"] = run("addblk", corner, (("tapw", width),))
    except Unread as error:
        results["addblk"] = error
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--reuse", action="store_true", help="read the kept runs instead of simulating")
    parser.add_argument("--rerun", nargs="+", choices=BENCHES, default=(),
                        help="with --reuse, simulate these benches again")
    args = parser.parse_args(argv)
    corners = crossings()

    simulated = set()

    # a run that was never kept is simulated even with --reuse
    def run(bench, corner, at=()):
        kept = (ROOT / folder(bench, corner).parent / f"{corner}.log").exists()
        if args.reuse and bench not in args.rerun and kept:
            return collect(bench, corner)
        simulated.add((bench, corner))
        return simulate(bench, corner, at)

    # the long trcap runs go first, each followed by its adder run
    with ThreadPoolExecutor(WORKERS) as pool:
        pairs = {corner["name"]: pool.submit(register_and_adder, corner["name"], run) for corner in corners}
        others = {(bench, corner["name"]): pool.submit(run, bench, corner["name"])
                  for corner in corners for bench in BENCHES if bench not in ("trcap", "addblk")}
    outcomes = {}
    for name, future in pairs.items():
        for bench, result in future.result().items():
            outcomes[bench, name] = result
    for key, future in others.items():
        try:
            outcomes[key] = future.result()
        except Unread as error:
            outcomes[key] = error
    printed = {corner["name"]: {} for corner in corners}
    errors, cpu = {}, {}
    for (bench, name), result in outcomes.items():
        if isinstance(result, Unread):
            errors[bench, name] = str(result)
        else:
            printed[name][bench], cpu[bench, name] = result
    verdicts = {name: judge(derive(figures)) for name, figures in printed.items()}
    again = []
    if args.reuse:
        for bench in BENCHES:
            names = [corner["name"] for corner in corners if (bench, corner["name"]) in simulated]
            if names:
                again.append(f"``{bench}`` at " + ("every corner" if len(names) == len(corners) else ", ".join(names)))
    text, status = report(corners, verdicts, errors, cpu, args.reuse, again)
    (ROOT / "doc" / "crossings.rst").write_text(text)
    print(text)
    return status


if __name__ == "__main__":
    sys.exit(main())
