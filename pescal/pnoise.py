import argparse
import math
import re
from pathlib import Path

from pescal.wave import MeasureError, main_guard, report, run_dir

OFFSET = 1e6
RAILS = {"0", "vdd"}
HOLD_NET = re.compile(r"hs(\d+)")
DUT_PREFIXES = ("xarray.", "xbias.")
BIAS_CELL = "xbias."
COARSE_NETS = {"vbn", "vbp", "vbnc", "vbpc", "anc", "apc"}
FINE_NETS = {"vbnf", "vbpf", "anf", "apf"}
FLICKER_MARKS = ("flicker", "1overf", "1/f")
POLY_MODELS = ("rhigh", "rppd", "rsil")
GROUPS = ("ring_nmos", "ring_pmos", "coarse", "fine", "other")
VALUE_LINE = re.compile(r"^\s*(.+?)\s*=\s*(\S+)\s*$")
LISTING_LINE = re.compile(r"^\s*\d+\s*:\s*(\S.*)$")


class Device:
    def __init__(self, name, kind, nets, gate=None):
        self.name = name
        self.kind = kind
        self.nets = nets
        self.gate = gate

    @property
    def path(self):
        head, _, rest = self.name.partition(".")
        return rest if rest and len(head) == 1 else self.name

    @property
    def dut(self):
        return self.path.startswith(DUT_PREFIXES)


# READING
def read_values(path):
    """Every "name = value" line of an ngspice print, repeated names kept."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    values = []
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        match = VALUE_LINE.match(line)
        if not match:
            raise MeasureError(f"{path}: unreadable line: {line.strip()[:80]}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise MeasureError(f"{path}: {match.group(1)} is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}: {match.group(1)} is not finite")
        values.append((match.group(1).lower(), value))
    if not values:
        raise MeasureError(f"{path}: empty")
    return values


def scalars(path, names):
    found = dict(read_values(path))
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{path}: missing {', '.join(missing)}")
    return {name: found[name] for name in names}


def parse_listing(lines):
    """Flat devices from ngspice's expanded listing, keyed by element name."""
    devices = {}
    for line in lines:
        match = LISTING_LINE.match(line)
        if not match:
            continue
        tokens = match.group(1).split()
        name = tokens[0].lower()
        letter = name[0]
        if name.startswith("."):
            continue
        if letter == "n" and "." in name:
            head = []
            for token in tokens[1:]:
                if "=" in token:
                    break
                head.append(token.lower())
            if len(head) < 2:
                raise MeasureError(f"listing: no model on device {name}")
            nets, model = head[:-1], head[-1]
            if "nmos" in model or "pmos" in model:
                if len(nets) != 4:
                    raise MeasureError(f"listing: MOS {name} has {len(nets)} terminals")
                kind = "nmos" if "nmos" in model else "pmos"
                devices[name] = Device(name, kind, [nets[0], nets[2]], gate=nets[1])
            elif any(mark in model for mark in POLY_MODELS):
                devices[name] = Device(name, "poly", [nets[0], nets[2]])
            else:
                devices[name] = Device(name, "other", [])
        elif letter in "rcv" and len(tokens) >= 3:
            devices[name] = Device(name, {"r": "res", "c": "cap", "v": "source"}[letter],
                                   [tokens[1].lower(), tokens[2].lower()])
        elif letter in "iehgfbl" and len(tokens) >= 3:
            devices[name] = Device(name, "other", [])
    if not devices:
        raise MeasureError("listing: no devices")
    return devices


def noise_table(values, devices):
    """Per-device output noise (V/rtHz): total, white and flicker parts."""
    table = {}
    spectrum = {}
    for name, value in values:
        if name in ("frequency", "inoise_spectrum", "onoise_spectrum"):
            spectrum[name] = value
            continue
        if not name.startswith("onoise_"):
            raise MeasureError(f"noise print: unexpected vector {name}")
        rest = name[len("onoise_"):]
        if rest in devices:
            table.setdefault(rest, {"total": None, "white": 0.0, "flicker": 0.0, "parts": 0})["total"] = value
            continue
        device, source = None, None
        for index in range(len(rest) - 1, 0, -1):
            if rest[index] == "_" and rest[:index] in devices:
                device, source = rest[:index], rest[index + 1:]
                break
        if device is None:
            raise MeasureError(f"noise print: {name} names no device of the listing")
        entry = table.setdefault(device, {"total": None, "white": 0.0, "flicker": 0.0, "parts": 0})
        part = "flicker" if any(mark in source for mark in FLICKER_MARKS) else "white"
        entry[part] += value ** 2
        entry["parts"] += 1

    for key in ("frequency", "inoise_spectrum", "onoise_spectrum"):
        if key not in spectrum:
            raise MeasureError(f"noise print: no {key}")
    if abs(spectrum["frequency"] / OFFSET - 1) > 1e-6:
        raise MeasureError(f"noise print at {spectrum['frequency']:g} Hz, not at the 1 MHz offset")

    power = 0.0
    for device, entry in table.items():
        if entry["total"] is None:
            raise MeasureError(f"noise print: {device} has parts but no total")
        total = entry["total"] ** 2
        if entry["parts"] == 0:
            entry["white"] = total
        elif not math.isclose(entry["white"] + entry["flicker"], total, rel_tol=1e-3, abs_tol=1e-40):
            raise MeasureError(f"noise print: the parts of {device} do not add up to its total")
        power += total
    if not math.isclose(power, spectrum["onoise_spectrum"] ** 2, rel_tol=1e-3):
        raise MeasureError("noise print: the devices do not add up to the output noise")
    return table, spectrum


# CLASSIFICATION
def walk(devices, seeds, stops, allowed):
    """Devices reached from seed nets through conducting terminals, never through a stop net."""
    reached, frontier, seen = set(), list(seeds), set(seeds)
    while frontier:
        net = frontier.pop()
        for device in devices.values():
            if device.name in reached or not allowed(device) or net not in device.nets:
                continue
            reached.add(device.name)
            for other in device.nets:
                if other not in seen and other not in stops:
                    seen.add(other)
                    frontier.append(other)
    return reached


def held_nodes(devices):
    """Ring node of each stage, from the resistors that tie it to its hold source."""
    nodes = {}
    for device in devices.values():
        if device.kind != "res":
            continue
        for net in device.nets:
            match = HOLD_NET.fullmatch(net)
            if match:
                stage = int(match.group(1))
                if stage in nodes:
                    raise MeasureError(f"listing: two resistors on hold source {stage}")
                nodes[stage] = next(other for other in device.nets if other != net)
    if not nodes:
        raise MeasureError("listing: no resistor holds a ring node")
    if sorted(nodes) != list(range(1, len(nodes) + 1)):
        raise MeasureError(f"listing: hold sources {sorted(nodes)} are not numbered from one")
    return nodes


def classify(devices):
    """Group of each device, and (stage, side) for the devices read from a stage's sensed current."""
    nodes = held_nodes(devices)
    held = set(nodes.values())
    lines = COARSE_NETS | FINE_NETS
    mos = lambda device: device.kind in ("nmos", "pmos") and device.dut
    noisy = lambda device: device.dut and device.kind in ("nmos", "pmos", "poly", "res", "cap", "source")

    ring, gate_side = {}, {}
    for stage, node in nodes.items():
        found = walk(devices, {node}, RAILS | lines | (held - {node}), mos)
        if not found:
            raise MeasureError(f"held net {node} reaches no ring device: the ring's node names changed")
        for name in found:
            device = devices[name]
            side = "n" if device.kind == "nmos" else "p"
            ring[name] = (stage, side)
            if device.gate in RAILS or device.gate in lines or device.gate in held:
                continue
            if gate_side.setdefault(device.gate, (stage, side)) != (stage, side):
                raise MeasureError(f"gate net {device.gate} drives more than one stage path")

    outside = lambda device: noisy(device) and device.name not in ring
    stops = RAILS | held
    coarse = walk(devices, COARSE_NETS, stops | FINE_NETS, outside)
    fine = walk(devices, FINE_NETS, stops | COARSE_NETS, outside)
    reads = dict(ring)
    for net, key in gate_side.items():
        for name in walk(devices, {net}, stops | lines, outside):
            reads[name] = key

    groups = {}
    for name, device in devices.items():
        if name in ring:
            groups[name] = "ring_nmos" if device.kind == "nmos" else "ring_pmos"
        elif not device.dut:
            groups[name] = "bench"
        elif name in coarse:
            groups[name] = "coarse"
        elif name in fine or device.path.startswith(BIAS_CELL):
            groups[name] = "fine"
        else:
            groups[name] = "other"
    return groups, reads, len(nodes)


# CONVERSION
def estimate(gains, own, bias, groups, reads, stages):
    """Frequency noise of each group at the offset (Hz^2/Hz) and the phase noise in dBc/Hz.

    gains: line frequency gains in GHz/V (nc, pc, nf, pf). own: for each (side, stage), the
    device table of that stage's sensed current (A/rtHz) and its current gain from the coarse
    line of that side (A/V). bias: device table of the line frequency sum (GHz/rtHz).
    reads: devices read from a stage's sensed current, with their (stage, side).
    """
    # The NMOS lines must speed the ring up. The PMOS lines barely move it, since the
    # PMOS switches set the rising edges, and at ff_cold their gain turns positive.
    for line in ("nc", "nf"):
        if gains[line] <= 0:
            raise MeasureError(f"the ring's frequency gain on line {line} has the wrong sign ({gains[line]:g} GHz/V)")
    current = {side: sum(own[(side, stage)][1] for stage in range(1, stages + 1)) for side in "np"}
    if min(current.values()) <= 0:
        raise MeasureError("no current gain from the coarse lines at the held points")
    gain = {"n": gains["nc"] * 1e9 / current["n"], "p": abs(gains["pc"]) * 1e9 / current["p"]}
    fold = 2 * stages

    power = {group: 0.0 for group in GROUPS + ("bench",)}
    folded = 0.0
    for name, group in groups.items():
        if name in reads:
            stage, side = reads[name]
            entry = own[(side, stage)][0].get(name)
            if entry is None:
                continue
            k2 = gain[side] ** 2
            if group.startswith("ring_"):
                power[group] += k2 * (fold * entry["white"] + entry["flicker"])
                folded += k2 * (fold - 1) * entry["white"]
            else:
                power[group] += k2 * entry["total"] ** 2
        else:
            entry = bias.get(name)
            if entry is not None:
                power[group] += 1e18 * entry["total"] ** 2

    total = sum(power[group] for group in GROUPS)
    if total <= 0:
        raise MeasureError("no noise reaches the ring frequency")
    dbc = lambda s: 10 * math.log10(s / (2 * OFFSET ** 2)) if s > 0 else -math.inf
    figures = {"l1m_dbc": dbc(total)}
    for group in GROUPS:
        figures[f"{group}_dbc"] = dbc(power[group])
        figures[f"share_{group}_pct"] = 100 * power[group] / total
    figures["share_folding_pct"] = 100 * folded / total
    figures["bench_excluded_dbc"] = dbc(power["bench"])
    figures["kring_n_ghz_per_ma"] = gain["n"] * 1e-12
    figures["kring_p_ghz_per_ma"] = gain["p"] * 1e-12
    return figures


def resistor_check(devices, groups, bias, ratios):
    """Every poly resistor of the ring's bias must make thermal noise, of the right size."""
    poly = [name for name, group in groups.items() if group in ("coarse", "fine") and devices[name].kind == "poly"]
    silent = [name for name in poly if bias.get(name, {"white": 0.0})["white"] <= 0]
    if not poly:
        raise MeasureError("no poly resistor found in the ring's bias")
    if silent:
        raise MeasureError(f"poly resistors without thermal noise: {', '.join(sorted(silent))}")
    for name, ratio in ratios.items():
        if not 0.9 < ratio < 1.1:
            raise MeasureError(f"{name} is {ratio:.3g}: the kit's resistor noise is not 4kTR")
    return {"poly_resistors_noisy": float(len(poly)), **ratios}


def measure(folder):
    folder = Path(folder)
    gains_raw = scalars(folder / "pnoise_gains.txt", ["vlock", "landed", "f_ring_ghz", "gnc", "gpc", "gnf", "gpf"])
    if gains_raw["landed"] != 1:
        raise MeasureError("the line did not lock: no vctrl between 0 and VDD gives a 10 ns line")
    if gains_raw["f_ring_ghz"] <= 0:
        raise MeasureError("the ring did not run")
    gains = {line: gains_raw["g" + line] for line in ("nc", "pc", "nf", "pf")}
    ratios = scalars(folder / "pnoise_resistors.txt", ["rhigh_noise_ratio", "rppd_noise_ratio"])

    listing = folder / "pnoise_listing.txt"
    if not listing.is_file():
        raise MeasureError(f"{listing}: no such file")
    with listing.open() as handle:
        devices = parse_listing(handle)
    groups, reads, stages = classify(devices)

    own = {}
    for side in "np":
        for stage in range(1, stages + 1):
            table, spectrum = noise_table(read_values(folder / f"pnoise_own_{side}{stage}.txt"), devices)
            own[(side, stage)] = (table, spectrum["onoise_spectrum"] / spectrum["inoise_spectrum"])
    bias, _ = noise_table(read_values(folder / "pnoise_bias.txt"), devices)

    figures = {
        "f_ring_ghz": gains_raw["f_ring_ghz"],
        "vctrl_lock_v": gains_raw["vlock"],
        **{f"gain_{line}_ghz_per_v": value for line, value in gains.items()},
    }
    figures.update(estimate(gains, own, bias, groups, reads, stages))
    figures.update(resistor_check(devices, groups, bias, ratios))
    return figures


def main():
    parser = argparse.ArgumentParser(description="Free-running ring phase noise at 1 MHz from .noise")
    parser.add_argument("folder", nargs="?", help="run folder (default: SIGNOFF_DIR)")
    args = parser.parse_args()
    print("Phase noise at 1 MHz: an estimate from .noise at DC points, converted through the ring's gains")
    report(measure(args.folder or run_dir()))


if __name__ == "__main__":
    main_guard(main)
