#!/usr/bin/env python3
"""Writes the whole-filter bench decks benches/NAME.sp from the sequences in benches/sequences.py."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import sequences  # noqa: E402
from sequences import start_ns  # noqa: E402

EDGE_NS = 0.2
NETLIST = ROOT / "cells" / "hesfir.spice"

# Transient settings. On the first cut a comparator trip that fell between breakpoints was stepped over
# and moved widths by up to 1.8 ns; on the pooled plates these settings agree with tighter ones
# (see Transient convergence).
SETTINGS = {
    "ci": {"options": "klu reltol=1e-4", "cap_ns": 0.5, "about": "reltol 1e-4, 0.5 ns step cap"},
    "tight": {"options": "klu reltol=2.5e-5", "cap_ns": 0.125, "about": "reltol 2.5e-5, 0.125 ns step cap"},
}


def pulse_train(widths, delay_ns):
    """PWL points of one pulse a period, 50 % widths as given; a zero width is no pulse."""
    points = ["0 0"]
    for period, width in enumerate(widths):
        if width <= 0:
            continue
        rise = start_ns(period) + delay_ns - EDGE_NS / 2
        fall = rise + width
        points += [f"{rise:.3f}n 0", f"{rise + EDGE_NS:.3f}n {{vdd}}", f"{fall:.3f}n {{vdd}}", f"{fall + EDGE_NS:.3f}n 0"]
    return points


def levels(values, at_ns):
    """PWL points of a logic level that takes values[i] from at_ns[i] on."""
    level = {0: "0", 1: "{vdd}"}
    points = [f"0 {level[values[0]]}"]
    for before, value, time in zip(values, values[1:], at_ns[1:]):
        points += [f"{time:.3f}n {level[before]}", f"{time + EDGE_NS:.3f}n {level[value]}"]
    return points


def pwl(name, node, points):
    lines = [f"v{name} {node}_s 0 PWL("]
    for index in range(0, len(points), 6):
        lines.append("+ " + " ".join(points[index:index + 6]))
    lines.append("+ )")
    lines.append(f"r{name} {node}_s {node} 500")
    return lines


def width(name, node, period, offset_ns):
    delay = start_ns(period) + offset_ns
    return (f".meas tran {name} TRIG v({node}) VAL='vdd/2' RISE=1 TD={delay:.1f}n "
            f"TARG v({node}) VAL='vdd/2' FALL=1 TD={delay:.1f}n")


def frame(bench):
    """FRAME's source: a pulse a period, or PWL points where the skew changes from period to period."""
    if not bench.frame_skews:
        return [f"vframe frame_s 0 PULSE(0 {{vdd}} {sequences.FIRST_FRAME_NS}n 0.2n 0.2n 49.8n 200n)",
                "rframe frame_s frame 500"]
    points = ["0 0"]
    for period in range(bench.periods):
        rise = start_ns(period) + bench.skew(period)
        points += [f"{rise:.3f}n 0", f"{rise + EDGE_NS:.3f}n {{vdd}}", f"{rise + 50:.3f}n {{vdd}}",
                   f"{rise + 50 + EDGE_NS:.3f}n 0"]
    return pwl("frame", "frame", points)


class SplitError(Exception):
    pass


def subcircuits(text):
    """{name: (ports, element lines)} of a netlist, continuation lines joined and comments dropped."""
    joined = []
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    found, current = {}, None
    for line in joined:
        words = line.split()
        if words[0].lower() == ".subckt":
            current = words[1].lower()
            found[current] = (words[2:], [])
        elif words[0].lower() == ".ends":
            current = None
        elif current:
            found[current][1].append(words)
    return found


def is_vdd(node):
    return node.lower() == "vdd"


def wrapped(words, width=100):
    lines = [words[0]]
    for word in words[1:]:
        if len(lines[-1]) + 1 + len(word) > width:
            lines.append("+")
        lines[-1] += " " + word
    return lines


def split_cell(cells, name, blocks, written, done=None):
    """Writes split_NAME, a copy of subcircuit NAME with VDD_<block> in place of VDD; returns its blocks in order."""
    done = {} if done is None else done
    if name.lower() in done:
        return done[name.lower()]
    ports, elements = cells[name.lower()]
    used, body = set(), []
    for words in elements:
        instance, nodes = words[0], words[1:]
        if instance[0].lower() == "x" and words[-1].lower() in cells:
            inner = split_cell(cells, words[-1], blocks, written, done)
            inner_ports = cells[words[-1].lower()][0]
            if len(inner_ports) != len(words) - 2:
                raise SplitError(f"{instance} in {name} has {len(words) - 2} nodes for {words[-1]}'s {len(inner_ports)} ports")
            nodes = []
            for port, node in zip(inner_ports, words[1:-1]):
                if is_vdd(port) != is_vdd(node):
                    raise SplitError(f"{instance} in {name} joins {node} to {words[-1]}'s port {port}")
                nodes += [f"VDD_{block.upper()}" for block in inner] if is_vdd(port) else [node]
            nodes.append(f"split_{words[-1]}")
            used.update(inner)
        elif any(map(is_vdd, nodes)):
            if instance[0].lower() != "x":
                raise SplitError(f"{instance} in {name} is a device on VDD, in no block")
            block = [block for block, pattern in blocks.items() if re.fullmatch(pattern, instance, re.I)]
            if len(block) != 1:
                raise SplitError(f"{instance} in {name} is on VDD and in {len(block) or 'no'} blocks")
            nodes = [f"VDD_{block[0].upper()}" if is_vdd(node) else node for node in nodes]
            used.add(block[0])
        body += wrapped([instance, *nodes])
    order = [block for block in blocks if block in used]
    header = [".subckt", f"split_{name}"]
    for port in ports:
        header += [f"VDD_{block.upper()}" for block in order] if is_vdd(port) else [port]
    written += wrapped(header) + body + [f".ends split_{name}", ""]
    done[name.lower()] = order
    return order


def split_netlist(text, top, blocks):
    """The top cell and the subcircuits under it as split_ copies, each block on its own VDD net."""
    cells = subcircuits(text)
    if top.lower() not in cells:
        raise SplitError(f"no subcircuit {top}")
    written = []
    order = split_cell(cells, top, blocks, written)
    if missing := [block for block in blocks if block not in order]:
        raise SplitError(f"no instance on VDD in block {', '.join(missing)}")
    return written, order


def supply_lines(bench, order):
    """The split copy's instance, fed from vdd through a 0 V source a part."""
    lines = ["* every block's VDD and the reference current through a 0 V source of its own"]
    lines += [f"vidd_{part} vdd vdd_{part} 0" for part in bench.parts]
    lines += ["",
              "* reference current with its source resistance",
              "iref vdd_ref iref 10u",
              "rref vdd_ref iref 10meg",
              "",
              *wrapped(["xdut", *(f"vdd_{block}" for block in order),
                        *"0 clk frame rstn in iref out tout ten tsel0 tsel1 test".split(), f"split_{bench.top}"])]
    return lines


def deck(bench, setting="ci"):
    stop = start_ns(bench.periods)
    about = bench.about if setting == "ci" else f"{bench.about}, {SETTINGS[setting]['about']}"
    lines = [f"hesfir whole filter: {about}",
             "* generated by scripts/make_benches.py from benches/sequences.py; do not edit"]
    if isinstance(bench, sequences.SupplyBench):
        split, order = split_netlist(NETLIST.read_text(), bench.top, bench.blocks)
        lines += ["",
                  f"* {bench.top} and the subcircuits under it in cells/hesfir.spice, copied by the generator as",
                  "* split_ cells with one VDD net a block, so that each block's current can be measured.",
                  "* The product keeps one VDD.",
                  *split]
    else:
        lines += [".include cells/hesfir.spice", ""]
    lines += ["vdd vdd 0 {vdd}",
              "",
              "* clock, frame and reset through 500 ohm with 0.2 ns edges",
              "vclk clk_s 0 PULSE(0 {vdd} 0 0.2n 0.2n 24.8n 50n)",
              "rclk clk_s clk 500",
              *frame(bench),
              f"vrstn rstn_s 0 PWL(0 0 {sequences.RESET_RELEASE_NS}n 0 {sequences.RESET_RELEASE_NS + EDGE_NS}n {{vdd}})",
              "rrstn rstn_s rstn 500",
              "",
              "* input pulses"]
    lines += pwl("in", "in", pulse_train(bench.inputs, sequences.IN_DELAY_NS))
    lines += ["", "* test controls"]
    if isinstance(bench, sequences.ToutBench):
        periods = sorted(bench.selected)
        taps = [0] + [bench.selected[p] for p in periods]
        times = [0.0] + [start_ns(p - 1) + 160 for p in periods]
        lines += pwl("tsel0", "tsel0", levels([tap & 1 for tap in taps], times))
        lines += pwl("tsel1", "tsel1", levels([tap >> 1 for tap in taps], times))
        lines += ["vten ten_s 0 {vdd}", "rten ten_s ten 500"]
    else:
        lines += ["vten ten_s 0 0", "rten ten_s ten 500", "vtsel0 tsel0_s 0 0", "rtsel0 tsel0_s tsel0 500",
                  "vtsel1 tsel1_s 0 0", "rtsel1 tsel1_s tsel1 500"]
    if isinstance(bench, sequences.ProdtestBench):
        lines += pwl("test", "test", levels([0, 1], [0.0, bench.test_rise_ns]))
    else:
        lines += ["vtest test_s 0 0", "rtest test_s test 500"]
    if isinstance(bench, sequences.SupplyBench):
        lines += ["", *supply_lines(bench, order)]
    else:
        lines += ["",
                  "* reference current with its source resistance",
                  "iref vdd iref 10u",
                  "rref vdd iref 10meg",
                  "",
                  f"xdut vdd 0 clk frame rstn in iref out tout ten tsel0 tsel1 test {bench.top}"]
    lines += ["cout out 0 100f",
              "ctout tout 0 2p",
              ""]

    saves = ["v(out)"]
    measures = [width(f"y{p}", "out", p, 95) for p in bench.outputs]
    if isinstance(bench, sequences.GainBench):
        saves += ["v(xdut.xcore.vbn)", "v(xdut.xcore.vbc)"]
        period = bench.bias_period
        for net in ("vbn", "vbc"):
            measures += [f".meas tran {net}_cap FIND v(xdut.xcore.{net}) AT={start_ns(period) + 4.9:.1f}n",
                         f".meas tran {net}_read FIND v(xdut.xcore.{net}) AT={start_ns(period) + 49.9:.1f}n",
                         f".meas tran {net}_step_mv param='1000*({net}_read-{net}_cap)'"]
    if isinstance(bench, sequences.RampBench):
        saves += ["v(xdut.xcore.vbn)", "v(xdut.xcore.vbc)"]
        for edge, at_ns in bench.edges_ns.items():
            for net in ("vbn", "vbc"):
                for when, offset in (("before", -1.0), ("after", 10.0)):
                    at = start_ns(bench.bias_period) + at_ns + offset
                    measures.append(f".meas tran {net}_{edge}_{when} FIND v(xdut.xcore.{net}) AT={at:.1f}n")
    if isinstance(bench, sequences.ToutBench):
        saves += ["v(tout)"] + [f"v(xdut.xcore.t{k})" for k in range(4)]
        for p in bench.measured_periods:
            measures += [width(f"t{p}", f"xdut.xcore.t{bench.selected[p]}", p, 45), width(f"tout{p}", "tout", p, 45)]
    if isinstance(bench, sequences.ProdtestBench):
        saves += ["v(tout)"]
        measures += [width(f"tout{p}", "tout", p, 45) for p in bench.tap_lines]
    if isinstance(bench, sequences.SupplyBench):
        saves += ["i(vdd)"] + [f"i(vidd_{part})" for part in bench.parts]
        first, last = bench.average_periods[0], bench.average_periods[-1] + 1
        window = f"FROM={start_ns(first):.1f}n TO={start_ns(last):.1f}n"
        measures += [f".meas tran iavg AVG i(vdd) {window}", ".meas tran idd_ua param='-iavg*1e6'"]
        for part in bench.parts:
            measures += [f".meas tran iavg_{part} AVG i(vidd_{part}) {window}",
                         f".meas tran idd_{part}_ua param='iavg_{part}*1e6'"]

    control = []
    if isinstance(bench, sequences.HandoverBench):
        gates = [net for plates in bench.pools.values() for _, nmos, pmos in plates for net in (nmos, pmos) if net]
        gates = list(dict.fromkeys(gates))
        saves = [f"v({net})" for net in gates]
        control = [".control", "run", "set wr_singlescale", "set wr_vecnames",
                   f"wrdata gates.txt {' '.join(saves)}", ".endc", ""]

    options = SETTINGS[setting]
    lines += [f".option {options['options']}", f".save {' '.join(saves)}",
              f".tran 0.1n {stop:.0f}n 0 {options['cap_ns']}n", ""]
    lines += measures + control + [".end"]
    return "\n".join(lines) + "\n"


def main():
    decks = [(bench.name, deck(bench)) for bench in sequences.ALL]
    decks.append((f"{sequences.SEQ.name}_tight", deck(sequences.SEQ, "tight")))
    for name, text in decks:
        path = ROOT / "benches" / f"{name}.sp"
        path.write_text(text)
        print(f"wrote {path.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
