#!/usr/bin/env python3
import argparse
import os
import re
import sys
from dataclasses import dataclass, field

# One thread for numpy, because post scripts run beside single-threaded simulations
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np

from rawfile import RawFileError, read_raw


class NetlistError(ValueError):
    pass


class StressError(ValueError):
    pass


KIT_DEVICE = "sky130_fd_pr__"
KIT_CELL = "sky130_fd_sc_hd__"
THIN_DEVICES = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
MOS_TERMINALS = ("d", "g", "s", "b")
GROUND = {"0", "gnd"}
MAX_DEPTH = 64   # subcircuit nesting and include depth
REPORT_LENGTH = 10


def is_thin(model):
    return model.startswith(KIT_CELL) or model.startswith(THIN_DEVICES)


# READING SPICE
@dataclass
class Subcircuit:
    name: str
    pins: list
    body: list = field(default_factory=list)


@dataclass
class Deck:
    top: list = field(default_factory=list)
    subcircuits: dict = field(default_factory=dict)
    globals: set = field(default_factory=set)


def _strip_comment(line):
    stripped = line.strip()
    if stripped.startswith("*"):
        return ""
    line = line.split(";", 1)[0]
    match = re.search(r"(^|\s)\$(\s|$)", line)
    if match:
        line = line[:match.start()]
    return line.rstrip()


def _logical_lines(text, path):
    """Comment-free lines with '+' continuations joined."""
    lines = []
    for raw_line in text.splitlines():
        line = _strip_comment(raw_line)
        if not line.strip():
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError(f"{path}: continuation line with nothing to continue")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def tokenize(line):
    """Split on blanks outside braces and quotes, and join 'a = b' into 'a=b'."""
    tokens = []
    current = ""
    depth = 0
    quote = None
    for char in line:
        if quote:
            current += char
            if char == quote:
                quote = None
        elif char in "'\"":
            quote = char
            current += char
        elif char == "{":
            depth += 1
            current += char
        elif char == "}":
            depth -= 1
            current += char
        elif char.isspace() and depth == 0:
            if current:
                tokens.append(current)
            current = ""
        else:
            current += char
    if current:
        tokens.append(current)

    joined = []
    for token in tokens:
        if joined and (token.startswith("=") or joined[-1].endswith("=")):
            joined[-1] += token
        else:
            joined.append(token)
    return joined


def _is_kit_file(path):
    parts = os.path.normpath(path).split(os.sep)
    if "libs.tech" in parts or "libs.ref" in parts:
        return True
    pdk_root = os.environ.get("PDK_ROOT")
    if pdk_root:
        root = os.path.realpath(pdk_root)
        return os.path.realpath(path).startswith(root + os.sep)
    return False


def _resolve_include(name, including_file):
    name = os.path.expanduser(os.path.expandvars(name.strip("'\"")))
    if os.path.isabs(name):
        candidates = [name]
    else:
        candidates = [os.path.join(os.path.dirname(including_file), name), name]
    for candidate in candidates:
        if os.path.isfile(candidate):
            return candidate
    raise NetlistError(f"{including_file}: cannot find included file {name!r}")


class _Reader:
    def __init__(self):
        self.deck = Deck()
        self.stack = []

    def read_file(self, path, is_deck=False, depth=0):
        if depth > MAX_DEPTH:
            raise NetlistError(f"{path}: includes nested deeper than {MAX_DEPTH}")
        try:
            with open(path, encoding="latin-1") as handle:
                text = handle.read()
        except OSError as error:
            raise NetlistError(f"{path}: cannot read ({error.strerror})") from None

        if is_deck:
            title, _, text = text.partition("\n")
            if title.strip().lower().startswith((".subckt", ".include", ".inc ")):
                raise NetlistError(f"{path}: the first netlist must be the deck, whose first line is its title")

        in_control = False
        for line in _logical_lines(text, path):
            tokens = tokenize(line)
            card = tokens[0].lower()
            if in_control:
                in_control = card != ".endc"
                continue
            if card == ".control":
                in_control = True
            elif card == ".end":
                break
            elif card in (".include", ".inc"):
                if len(tokens) != 2:
                    raise NetlistError(f"{path}: bad include {line!r}")
                included = _resolve_include(tokens[1], path)
                if not _is_kit_file(included):
                    self.read_file(included, depth=depth + 1)
            elif card == ".subckt":
                self._open(tokens, path)
            elif card == ".ends":
                self._close(path)
            elif card == ".global":
                self.deck.globals.update(token.lower() for token in tokens[1:])
            elif card[0] in "xm":
                (self.stack[-1].body if self.stack else self.deck.top).append(tokens)
        if self.stack and is_deck:
            raise NetlistError(f"{path}: .subckt {self.stack[-1].name} has no .ends")

    def _open(self, tokens, path):
        if len(tokens) < 2:
            raise NetlistError(f"{path}: .subckt without a name")
        pins = []
        for token in tokens[2:]:
            if token.lower() == "params:" or "=" in token:
                break
            pins.append(token.lower())
        self.stack.append(Subcircuit(tokens[1].lower(), pins))

    def _close(self, path):
        if not self.stack:
            raise NetlistError(f"{path}: .ends without .subckt")
        subcircuit = self.stack.pop()
        known = self.deck.subcircuits.get(subcircuit.name)
        if known is not None and (known.pins, known.body) != (subcircuit.pins, subcircuit.body):
            raise NetlistError(f"{path}: .subckt {subcircuit.name} is defined twice, differently")
        self.deck.subcircuits[subcircuit.name] = subcircuit


def read_netlists(paths):
    """The first path is the simulated deck (title line first), the rest are libraries."""
    reader = _Reader()
    for number, path in enumerate(paths):
        reader.read_file(path, is_deck=number == 0)
        if reader.stack:
            raise NetlistError(f"{path}: .subckt {reader.stack[-1].name} has no .ends")
    return reader.deck


# FLATTENING
@dataclass
class Device:
    name: str
    model: str
    terminals: tuple
    nets: tuple
    in_array: bool

    @property
    def thin(self):
        return is_thin(self.model)


def _instance_parts(tokens):
    words = []
    for token in tokens[1:]:
        if token.lower() == "params:":
            break
        if "=" not in token:
            words.append(token.lower())
    if len(words) < 1:
        raise NetlistError(f"instance {tokens[0]} has no subcircuit name")
    return words[:-1], words[-1]


def flatten(deck, array=None):
    """Every kit device and kit cell reached from the top level, with ngspice net names."""
    devices = []
    array = array.lower() if array else None
    global_nets = GROUND | deck.globals

    def net_name(net, prefix, pin_map):
        if net in GROUND:
            return "0"
        if net in pin_map:
            return pin_map[net]
        if net in global_nets:
            return net
        return prefix + net

    def walk(lines, prefix, pin_map, in_array, depth):
        if depth > MAX_DEPTH:
            raise NetlistError(f"subcircuits nested deeper than {MAX_DEPTH} under {prefix!r}")
        for tokens in lines:
            name = prefix + tokens[0].lower()
            if tokens[0][0] in "mM":
                if len(tokens) < 6:
                    raise NetlistError(f"MOS {name} has fewer than four terminals and a model")
                model = tokens[5].lower()
                if model.startswith(KIT_DEVICE):
                    nets = tuple(net_name(net.lower(), prefix, pin_map) for net in tokens[1:5])
                    devices.append(Device(name, model, MOS_TERMINALS, nets, in_array))
                continue

            nodes, model = _instance_parts(tokens)
            nets = tuple(net_name(net, prefix, pin_map) for net in nodes)
            if model.startswith(KIT_DEVICE):
                if model.startswith(THIN_DEVICES) and len(nets) != 4:
                    raise NetlistError(f"{name}: {model} needs four terminals, got {len(nets)}")
                terminals = MOS_TERMINALS if len(nets) == 4 else tuple(f"t{i + 1}" for i in range(len(nets)))
                devices.append(Device(name, model, terminals, nets, in_array))
                continue

            subcircuit = deck.subcircuits.get(model)
            if model.startswith(KIT_CELL):
                if subcircuit is not None:
                    if len(subcircuit.pins) != len(nets):
                        raise NetlistError(f"{name}: {model} has {len(subcircuit.pins)} pins, got {len(nets)}")
                    terminals = tuple(subcircuit.pins)
                else:
                    terminals = tuple(f"p{i + 1}" for i in range(len(nets)))
                devices.append(Device(name, model, terminals, nets, in_array))
                continue

            if subcircuit is None:
                raise NetlistError(f"{name}: subcircuit {model!r} is not defined")
            if len(subcircuit.pins) != len(nets):
                raise NetlistError(f"{name}: {model} has {len(subcircuit.pins)} pins, got {len(nets)}")
            walk(subcircuit.body, name + ".", dict(zip(subcircuit.pins, nets)),
                 in_array or model == array, depth + 1)

    walk(deck.top, "", {}, False, 0)
    return devices


def stressed_devices(devices, array):
    ip = [device for device in devices if device.thin and not device.in_array]
    cells = [device for device in devices if device.thin and device.in_array] if array else []
    return ip, cells


# STRESS
@dataclass
class Stress:
    device: Device
    volts: float
    pair: tuple = ()
    nets: tuple = ()
    time: float = 0.0
    signed: float = 0.0


class _Waveforms:
    def __init__(self, raw):
        self.raw = raw
        self.zero = np.zeros_like(raw.time)
        self.buffer = np.empty_like(raw.time)
        self.pairs = {}

    def check(self, nets):
        missing = sorted({net for net in nets if net != "0" and net not in self.raw})
        if missing:
            shown = ", ".join(missing[:20]) + (" ..." if len(missing) > 20 else "")
            raise StressError(f"{len(missing)} nets are not in {self.raw.path}: {shown}")

    def voltage(self, net):
        return self.zero if net == "0" else self.raw.vector(net)

    def worst(self, first, second):
        """Largest |v(first) - v(second)| as (volts, signed value, sample)."""
        key = (first, second) if first <= second else (second, first)
        if key not in self.pairs:
            difference = np.subtract(self.voltage(key[0]), self.voltage(key[1]), out=self.buffer)
            highest = int(np.argmax(difference))
            lowest = int(np.argmin(difference))
            sample = highest if difference[highest] >= -difference[lowest] else lowest
            self.pairs[key] = (abs(float(difference[sample])), float(difference[sample]), sample)
        volts, signed, sample = self.pairs[key]
        return volts, signed if key == (first, second) else -signed, sample


def device_stress(device, waveforms):
    result = Stress(device, 0.0)
    count = len(device.nets)
    for i in range(count):
        for j in range(i + 1, count):
            if device.nets[i] == device.nets[j]:
                continue
            volts, signed, sample = waveforms.worst(device.nets[i], device.nets[j])
            if volts > result.volts:
                result = Stress(device, volts, (device.terminals[i], device.terminals[j]),
                                (device.nets[i], device.nets[j]), float(waveforms.raw.time[sample]), signed)
    return result


def measure(devices, raw):
    waveforms = _Waveforms(raw)
    waveforms.check([net for device in devices for net in device.nets])
    results = [device_stress(device, waveforms) for device in devices]
    return sorted(results, key=lambda item: -item.volts)


def save_card(nets, width=8):
    names = sorted({net for net in nets if net != "0"})
    if not names:
        raise StressError("no nets to save")
    words = [f"v({name})" for name in names]
    lines = [".save " + " ".join(words[:width])]
    lines += ["+ " + " ".join(words[i:i + width]) for i in range(width, len(words), width)]
    return "\n".join(lines)


def report_lines(title, results):
    lines = [f"# {title}"]
    for item in results[:REPORT_LENGTH]:
        if item.pair:
            lines.append(f"# {item.volts:8.4f} V  {item.device.name}  {item.device.model}  "
                         f"{item.pair[0]}-{item.pair[1]}  {item.nets[0]} to {item.nets[1]}  "
                         f"{item.signed:+.4f} V at {item.time:.4g} s")
        else:
            lines.append(f"# {item.volts:8.4f} V  {item.device.name}  {item.device.model}  all terminals on one net")
    return lines


# COMMAND LINE
DESCRIPTION = """\
Largest voltage between any two terminals of every thin-oxide device
(sky130_fd_pr__nfet_01v8*, sky130_fd_pr__pfet_01v8* and every
sky130_fd_sc_hd__ cell) over a whole transient. Prints
"vmax_thin_v = X" for the IP and "vmax_array_v = Y" for the devices inside
instances of the array subcircuit. The first --netlist is the simulated deck
(its first line is the title); later ones hold subcircuits. Includes are
followed, relative to the including file and then to the working directory,
except kit files (under $PDK_ROOT, libs.tech or libs.ref). Library calls
(.lib FILE SECTION) are not followed.

With the word "saves" first, prints instead the .save card of every net
those devices touch, for a bench to include:
  python3 tools/stress.py saves --netlist DECK [LIB ...]

Exit status 1 when a figure cannot be made (unreadable netlist or raw file,
a terminal net missing from the raw file, no thin device, an array asked
for and absent).
"""


def build_parser(saves):
    parser = argparse.ArgumentParser(
        prog="python3 tools/stress.py" + (" saves" if saves else ""), description=DESCRIPTION,
        formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--netlist", nargs="+", required=True, metavar="FILE",
                        help="the deck, then files with its subcircuits")
    if not saves:
        parser.add_argument("--raw", required=True, help="ngspice raw file of the transient")
        parser.add_argument("--report", action="store_true",
                            help="also list the worst devices and their terminal pairs, as '# ' lines")
    group = parser.add_mutually_exclusive_group()
    group.add_argument("--array", default="gaincell_array", metavar="CELL",
                       help="subcircuit whose devices are reported apart (default gaincell_array)")
    group.add_argument("--no-array", action="store_true", help="the deck holds no array")
    return parser


def run(arguments):
    saves = bool(arguments) and arguments[0] == "saves"
    options = build_parser(saves).parse_args(arguments[1:] if saves else arguments)
    array = None if options.no_array else options.array

    devices = flatten(read_netlists(options.netlist), array)
    ip, cells = stressed_devices(devices, array)
    if not ip:
        raise StressError("no thin device outside the array")
    if array and not cells:
        raise StressError(f"no thin device inside any instance of {array!r}")

    if saves:
        return [save_card([net for device in ip + cells for net in device.nets])]

    raw = read_raw(options.raw)
    ip_results = measure(ip, raw)
    lines = [f"vmax_thin_v = {ip_results[0].volts:.6g}"]
    cell_results = measure(cells, raw) if array else []
    if array:
        lines.append(f"vmax_array_v = {cell_results[0].volts:.6g}")
    if options.report:
        lines += report_lines(f"worst thin devices of the IP, {len(ip)} in all", ip_results)
        if array:
            lines += report_lines(f"worst thin devices in {array}, {len(cells)} in all", cell_results)
    return lines


def main(arguments):
    try:
        lines = run(arguments)
    except (NetlistError, StressError, RawFileError) as error:
        print(f"stress.py: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
