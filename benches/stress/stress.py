#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# stress.py    terminal voltages of every thick-oxide device
# ----------------------------------------------------------------------------

import csv
import os
import re
import subprocess
import sys
from array import array
from pathlib import Path

ROOT        = Path(__file__).resolve().parents[2]
TOP         = ROOT / "spice" / "belay_rail.spice"
HV_MODELS   = ("sg13_hv_nmos", "sg13_hv_pmos")
TERMINALS   = ("d", "g", "s", "b")

T_STEP_UP   = 300e-6
T_STEP_DOWN = 500e-6
T_MID_LOAD  = 700e-6
T_SEL_UP    = 750e-6
T_SEL_DOWN  = 1050e-6
T_END       = 1450e-6
EDGE        = 100e-9
PIN_EDGE    = 10e-9
ESR         = 0.2
TIE_V       = 1e-3

PHASES = (("start-up", 0.0), ("load step", T_STEP_UP), ("range change", T_MID_LOAD))

ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|"
                   r"interrupted due to error|Timestep too small|no such vector|"
                   r"Unable to open|^Undefined parameter|failed!|solution failed")


class StressError(Exception):
    pass


def setting(name):
    value = os.environ.get(name, "")
    if not value:
        raise StressError(f"{name} is not set; the bench runs under signoff")
    return value


# ----------------------------------------------------------------------------
# Netlist hierarchy
# ----------------------------------------------------------------------------

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def parse_subcircuits(*texts):
    """Map each subcircuit name to (ports, instances), all in lower case.

    An instance is (name, nodes, model, parameters).
    """
    found, current = {}, None
    for text in texts:
        for line in logical_lines(text):
            words = line.lower().split()
            if words[0] == ".subckt":
                ports = [word for word in words[2:] if "=" not in word]
                current = found[words[1]] = (ports, [])
            elif words[0] == ".ends":
                current = None
            elif words[0].startswith("x") and current is not None:
                plain = [word for word in words[1:] if "=" not in word]
                if len(plain) < 2:
                    raise StressError(f"instance line without nodes: {line}")
                parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
                current[1].append((words[0], plain[:-1], plain[-1], parameters))
    return found


def hv_devices(subcircuits, top_name, top_nodes, top_path="xdut"):
    """Every thick-oxide device under one top instance, with its terminal nodes.

    Each entry is (block, path, model, w, l, {terminal: node}). The block is the
    leaf cell placed in the top cell.
    """
    if top_name not in subcircuits:
        raise StressError(f"no subcircuit {top_name}")
    devices = []

    def walk(name, path, mapping, block):
        ports, instances = subcircuits[name]
        if len(ports) != len(mapping):
            raise StressError(f"{path} of {name} has {len(mapping)} nodes for {len(ports)} ports")
        local = dict(zip(ports, mapping))

        def node(net):
            if net == "0":
                return "0"
            return local.get(net, f"{path}.{net}")

        for instance, nodes, model, parameters in instances:
            nodes = [node(net) for net in nodes]
            if model in HV_MODELS:
                if len(nodes) != 4:
                    raise StressError(f"{path}.{instance} has {len(nodes)} terminals")
                devices.append((block or name, f"{path}.{instance}", model,
                                parameters.get("w", "?"), parameters.get("l", "?"),
                                dict(zip(TERMINALS, nodes))))
            elif model in subcircuits:
                walk(model, f"{path}.{instance}", nodes, block or (model if path != top_path else None))

    walk(top_name, top_path, list(top_nodes), None)
    return devices


# ----------------------------------------------------------------------------
# Raw file
# ----------------------------------------------------------------------------

def vector_name(name):
    name = name.lower()
    match = re.fullmatch(r"v\((.*)\)", name)
    return match.group(1) if match else name


def read_raw(path):
    """Vectors of a real binary ngspice raw file, by node name."""
    data = Path(path).read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise StressError(f"{path} is not a binary raw file")
    header = data[:marker].decode("ascii", "replace").splitlines()
    fields = {}
    names = []
    reading = False
    for line in header:
        if reading:
            words = line.split()
            if len(words) < 3:
                raise StressError(f"{path}: garbled variable line '{line}'")
            names.append(vector_name(words[1]))
            continue
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
        if key.strip() == "Variables":
            reading = True
    if "complex" in fields.get("Flags", ""):
        raise StressError(f"{path} holds complex data")
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise StressError(f"{path} has no variable or point count") from None
    if count != len(names):
        raise StressError(f"{path} lists {len(names)} variables, {count} announced")
    body = array("d")
    payload = data[marker + len(b"Binary:\n"):]
    if len(payload) % body.itemsize:
        raise StressError(f"{path} ends within a value")
    body.frombytes(payload)
    if len(body) != count * points or points < 2:
        raise StressError(f"{path} holds {len(body)} values, {count * points} announced")
    return {name: body[column::count] for column, name in enumerate(names)}


# ----------------------------------------------------------------------------
# Stress figures
# ----------------------------------------------------------------------------

def extremes(time, difference):
    """Largest and smallest value, each with the first time it is reached.

    A level held for a long time, such as the clamped rail, is placed where it
    first comes within TIE_V of its extreme rather than at its last ripple.
    """
    high, low = max(difference), min(difference)
    high_time = next(at for at, value in zip(time, difference) if value >= high - TIE_V)
    low_time = next(at for at, value in zip(time, difference) if value <= low + TIE_V)
    return high, high_time, low, low_time


def phase(time):
    name = PHASES[0][0]
    for label, start in PHASES:
        if time >= start:
            name = label
    return name


def stress_rows(devices, vectors):
    time = vectors.get("time")
    if time is None:
        raise StressError("the raw file has no time vector")

    def voltage(node):
        if node == "0":
            return [0.0] * len(time)
        if node not in vectors:
            raise StressError(f"node {node} was not saved")
        return vectors[node]

    rows = []
    for block, path, model, width, length, nodes in devices:
        drain, gate, source = (voltage(nodes[terminal]) for terminal in ("d", "g", "s"))
        row = {"block": block, "device": path, "model": model, "w": width, "l": length}
        for pair, first, second in (("gs", gate, source), ("gd", gate, drain), ("ds", drain, source)):
            difference = [one - two for one, two in zip(first, second)]
            high, high_time, low, low_time = extremes(time, difference)
            row[f"v{pair}_max"] = high
            row[f"v{pair}_min"] = low
            worst_time = high_time if abs(high) >= abs(low) else low_time
            row[f"v{pair}_abs"] = max(abs(high), abs(low))
            row[f"v{pair}_phase"] = phase(worst_time)
            row[f"v{pair}_time_us"] = worst_time * 1e6
        rows.append(row)
    return rows


def write_rows(rows, path):
    columns = list(rows[0])
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=columns)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.6g}" if isinstance(value, float) else value)
                             for key, value in row.items()})


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def deck(header, netlist, nodes, vin, vddl):
    load = (f"pwl(0 10u {T_STEP_UP:.6g} 10u {T_STEP_UP + EDGE:.6g} 20m {T_STEP_DOWN:.6g} 20m "
            f"{T_STEP_DOWN + EDGE:.6g} 10u {T_MID_LOAD:.6g} 10u {T_MID_LOAD + EDGE:.6g} 1m)")
    select = (f"pwl(0 0 {T_SEL_UP:.6g} 0 {T_SEL_UP + PIN_EDGE:.6g} {vddl} "
              f"{T_SEL_DOWN:.6g} {vddl} {T_SEL_DOWN + PIN_EDGE:.6g} 0)")
    lines = [
        "* stress run through start-up, load step and range change",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{TOP}"',
        "",
        "* Input ramp over 20 us, then VDDL on time at 20 us",
        f"vsup   vsup     0        pwl(0 0 20u {vin})",
        "rsup   vsup     vin      50m",
        "cin    vin      0        1u",
        f"vdl    vdl_src  0        pwl(0 0 20u 0 30u {vddl})",
        "rdl    vdl_src  vddl     10",
        "",
        "* Reference, target, bias and pins",
        "vrf    vref_src 0        0.6",
        "rrf    vref_src vref     10k",
        "crf    vref     0        1p",
        "vtg    tgt_src  0        0.6",
        "rtg    tgt_src  target   1k",
        "ibias  ibias    0        250n",
        f"vsl    sel_src  0        {select}",
        "rsl    sel_src  sel18    1k",
        "rsmp   sample   0        1k",
        "rclk   cmp_clk  0        1k",
        *[f"rt{bit}    trim{bit}    0        1k" for bit in range(4, -1, -1)],
        "ccmp   cmp_out  0        5f",
        "",
        "* Output capacitor and electronic load, 1 V per A",
        "cout   vout     vesr     470n",
        f"resr   vesr     0        {ESR}",
        f"vset   iset     0        {load}",
        "bload  vout     0        i = v(iset)*tanh(v(vout)/50m)",
        "",
        "xdut   vin vout 0 vddl ibias vref sel18 target sample cmp_clk cmp_out",
        "+      trim4 trim3 trim2 trim1 trim0 belay_rail",
        "",
        "* Tolerances of the start-up bench, for latch flips on nA nodes",
        ".option vntol=1e-9 trtol=1 chgtol=1e-16",
        "",
    ]
    saved = sorted(set(nodes) | {"vout", "vin", "sel18", "vddl"})
    lines += [".save " + " ".join(f"v({node})" for node in saved[first:first + 6])
              for first in range(0, len(saved), 6)]
    lines += [
        "",
        ".control",
        f"tran 100n {T_END:.6g} uic",
        "write stress.raw",
        f"meas tran vout_startup avg v(vout) from={T_STEP_UP - 20e-6:.6g} to={T_STEP_UP:.6g}",
        f"meas tran vout_load avg v(vout) from={T_STEP_DOWN - 20e-6:.6g} to={T_STEP_DOWN:.6g}",
        f"meas tran vout_range18 avg v(vout) from={T_SEL_DOWN - 20e-6:.6g} to={T_SEL_DOWN:.6g}",
        f"meas tran vout_end avg v(vout) from={T_END - 20e-6:.6g} to={T_END:.6g}",
        "echo stress done",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def check_log(text):
    for line in text.splitlines():
        if ERROR.search(line):
            raise StressError(f"ngspice: {line.strip()}")
    if not re.search(r"^stress done$", text, re.M):
        raise StressError("ngspice never finished the stress run")


def measured(text, name):
    found = re.findall(rf"^{name}\s+=\s+(\S+)", text, re.M)
    if len(found) != 1:
        raise StressError(f"ngspice printed no single measure {name}")
    return float(found[0])


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def main():
    header, netlist = setting("SIGNOFF_HEADER"), setting("SIGNOFF_NETLIST")
    folder = Path(setting("SIGNOFF_DIR"))
    vin, vddl = float(setting("SIGNOFF_VDD")), float(setting("SIGNOFF_VDDL"))

    subcircuits = parse_subcircuits(Path(netlist).read_text(), TOP.read_text())
    top_nodes = ("vin vout 0 vddl ibias vref sel18 target sample cmp_clk cmp_out "
                 "trim4 trim3 trim2 trim1 trim0").split()
    devices = hv_devices(subcircuits, "belay_rail", top_nodes)
    if not devices:
        raise StressError("no thick-oxide device found in the netlist")
    nodes = {node for *_, terminals in devices for node in terminals.values() if node != "0"}

    (folder / "stress.sp").write_text(deck(header, netlist, nodes, vin, vddl))
    (folder / "stress.raw").unlink(missing_ok=True)
    with open(folder / "stress.log", "w") as log:
        run = subprocess.run(["ngspice", "-b", "stress.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "stress.log").read_text()
    if run.returncode != 0:
        raise StressError(f"ngspice exited with {run.returncode}; see stress.log")
    check_log(text)

    rows = stress_rows(devices, read_raw(folder / "stress.raw"))
    write_rows(rows, folder / "stress.csv")
    (folder / "stress.raw").unlink()

    for name in ("vout_startup", "vout_load", "vout_range18", "vout_end"):
        print(f"{name}_v = {measured(text, name):.6g}")
    print(f"hv_devices = {len(rows)}")
    for pair in ("gs", "gd", "ds"):
        worst = max(rows, key=lambda row: row[f"v{pair}_abs"])
        print(f"worst_v{pair}_v = {worst[f'v{pair}_abs']:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (StressError, OSError) as error:
        print(f"stress: {error}", file=sys.stderr)
        sys.exit(1)
