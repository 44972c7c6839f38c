"""Turn the Yosys-mapped sequencer into a SPICE subcircuit of sky130_fd_sc_hd cells."""

import argparse
import os
import re
import sys

MODULE = "soalume_sequencer"
KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
CELL_PREFIX = "sky130_fd_sc_hd__"
SUPPLY_PINS = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
CONSTANTS = {"1'b0": "VSS", "1'h0": "VSS", "1'b1": "VDD", "1'h1": "VDD"}


def interface_ports():
    ports = [("clk", "CLK"), ("pd", "PD"), ("bias_ok", "BIAS_OK")]
    ports += [(f"cmp[{k}]", f"CMP{k}") for k in range(8)]
    ports += [(f"out[{k}]", f"OUT{k}") for k in range(8)]
    ports += [("bgood", "BGOOD"), ("osc_en", "OSC_EN")]
    return ports


class NetlistError(Exception):
    pass


# kit pin order

def read_kit_pins(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"cannot read the kit SPICE {path}: {error.strerror}")

    text = re.sub(r"\n\+", " ", text)
    pins = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            pins[fields[1]] = [field for field in fields[2:] if "=" not in field]
    if not pins:
        raise NetlistError(f"no .subckt found in the kit SPICE {path}")
    return pins


# Verilog reader

TOKEN = re.compile(r"""
    (?P<space>\s+|//[^\n]*|/\*.*?\*/|\(\*.*?\*\))
  | (?P<escaped>\\\S+)
  | (?P<number>\d*'[bBhHdD][0-9a-fA-FxXzZ_]+|\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<symbol>[()\[\];,.:={}])
""", re.S | re.X)


def tokenize(text):
    tokens = []
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            line = text.count("\n", 0, position) + 1
            raise NetlistError(f"line {line}: cannot read {text[position:position + 20]!r}")
        position = match.end()
        kind = match.lastgroup
        if kind == "space":
            continue
        value = match.group()
        if kind == "escaped":
            value = value[1:]
        tokens.append((kind, value, text.count("\n", 0, match.start()) + 1))
    return tokens


class Reader:
    def __init__(self, tokens):
        self.tokens = tokens
        self.index = 0

    def peek(self):
        if self.index >= len(self.tokens):
            return (None, None, self.tokens[-1][2] if self.tokens else 0)
        return self.tokens[self.index]

    def take(self, expected=None):
        kind, value, line = self.peek()
        if kind is None:
            raise NetlistError("unexpected end of file")
        if expected is not None and value != expected:
            raise NetlistError(f"line {line}: expected {expected!r}, found {value!r}")
        self.index += 1
        return value

    def fail(self, message):
        raise NetlistError(f"line {self.peek()[2]}: {message}")


def read_range(reader):
    if reader.peek()[1] != "[":
        return None
    reader.take("[")
    high = int(reader.take())
    reader.take(":")
    low = int(reader.take())
    reader.take("]")
    return high, low


def read_net(reader, buses):
    kind, value, line = reader.peek()
    if kind == "number":
        reader.take()
        if value not in CONSTANTS:
            reader.fail(f"unsupported constant {value}")
        return value
    if kind not in ("name", "escaped"):
        reader.fail(f"expected a net, found {value!r}")
    name = reader.take()
    if reader.peek()[1] == "[":
        reader.take("[")
        bit = reader.take()
        if reader.peek()[1] == ":":
            reader.fail(f"part-select of {name} is not supported")
        reader.take("]")
        name = f"{name}[{bit}]"
    elif name in buses:
        reader.fail(f"bus {name} connected as a whole; split it first")
    return name


def parse_verilog(text):
    reader = Reader(tokenize(text))
    modules = []
    while reader.peek()[0] is not None:
        if reader.take("module") == "module":
            modules.append(parse_module(reader))
    if not modules:
        raise NetlistError("no module found")
    return modules


def parse_module(reader):
    name = reader.take()
    ports = []
    if reader.peek()[1] == "(":
        reader.take("(")
        while reader.peek()[1] != ")":
            ports.append(reader.take())
            if reader.peek()[1] == ",":
                reader.take(",")
        reader.take(")")
    reader.take(";")

    directions = {}
    buses = {}
    instances = []
    assigns = []
    while True:
        keyword = reader.take()
        if keyword == "endmodule":
            break
        if keyword in ("input", "output", "inout", "wire"):
            bits = read_range(reader)
            while True:
                net = reader.take()
                if bits:
                    buses[net] = bits
                if keyword != "wire":
                    directions[net] = keyword
                if reader.peek()[1] != ",":
                    break
                reader.take(",")
            reader.take(";")
        elif keyword == "assign":
            left = read_net(reader, buses)
            reader.take("=")
            right = read_net(reader, buses)
            reader.take(";")
            assigns.append((left, right))
        elif re.fullmatch(r"[A-Za-z_][A-Za-z0-9_$]*", keyword):
            instance = reader.take()
            connections = {}
            reader.take("(")
            while reader.peek()[1] != ")":
                reader.take(".")
                pin = reader.take()
                reader.take("(")
                connections[pin] = None if reader.peek()[1] == ")" else read_net(reader, buses)
                reader.take(")")
                if reader.peek()[1] == ",":
                    reader.take(",")
            reader.take(")")
            reader.take(";")
            instances.append((keyword, instance, connections))
        else:
            reader.fail(f"unexpected {keyword!r} in module {name}")

    for port in ports:
        if port not in directions:
            raise NetlistError(f"port {port} of module {name} has no direction")
        if port in buses:
            raise NetlistError(f"port {port} is a bus; run splitnets -ports")
    return {"name": name, "ports": ports, "instances": instances, "assigns": assigns}


# SPICE writer

WIRE_BASE_FF = 1.0
WIRE_PER_PIN_FF = 0.5


def spice_node(net, rename):
    if net in CONSTANTS:
        return CONSTANTS[net]
    if net in rename:
        return rename[net]
    return "n_" + re.sub(r"[^A-Za-z0-9_]", "_", net)


def build_subcircuit(module, kit_pins, command):
    expected = interface_ports()
    expected_names = [verilog for verilog, _ in expected]
    unknown = [port for port in module["ports"] if port not in expected_names]
    if unknown:
        raise NetlistError(f"unknown port(s) {', '.join(unknown)} in module {module['name']}")
    missing = [port for port in expected_names if port not in module["ports"]]
    if missing:
        raise NetlistError(f"module {module['name']} lacks port(s) {', '.join(missing)}")
    rename = dict(expected)

    # Output ports driven through an assign take over the driving net's name.
    for left, right in module["assigns"]:
        if left not in rename:
            raise NetlistError(f"assign to internal net {left} is not supported")
        if right in CONSTANTS or right in expected_names:
            raise NetlistError(f"assign {left} = {right} needs a buffer cell in SPICE")
        if right in rename:
            raise NetlistError(f"net {right} drives two ports")
        rename[right] = rename[left]

    internal = {}
    pins_on = {}
    lines = []
    for cell, instance, connections in module["instances"]:
        if cell not in kit_pins:
            raise NetlistError(f"cell {cell} (instance {instance}) is not in the kit SPICE")
        extra = [pin for pin in connections if pin not in kit_pins[cell]]
        if extra:
            raise NetlistError(f"unknown pin(s) {', '.join(extra)} on {cell} (instance {instance})")
        nets = []
        for pin in kit_pins[cell]:
            if pin in SUPPLY_PINS and pin not in connections:
                nets.append(SUPPLY_PINS[pin])
            elif pin not in connections:
                raise NetlistError(f"pin {pin} of {cell} (instance {instance}) is not connected")
            elif connections[pin] is None:
                nets.append(f"nc_{instance}_{pin}")
            else:
                net = connections[pin]
                node = spice_node(net, rename)
                if net not in rename and net not in CONSTANTS:
                    if internal.setdefault(node, net) != net:
                        raise NetlistError(f"nets {internal[node]} and {net} both map to {node}")
                    pins_on[node] = pins_on.get(node, 0) + 1
                nets.append(node)
        name = "X" + re.sub(r"[^A-Za-z0-9_]", "_", instance)
        lines.append(wrap(f"{name} {' '.join(nets)} {cell}"))

    if not lines:
        raise NetlistError(f"module {module['name']} has no cells")
    # Estimated wire loads until the sequencer is placed: about 10 um of metal 1 to the first pin
    # and 5 um more to each further one, at 0.1 fF/um. The ports get theirs from the level above.
    if pins_on:
        lines.append("")
    for node in sorted(pins_on):
        load = WIRE_BASE_FF + WIRE_PER_PIN_FF * max(pins_on[node] - 2, 0)
        lines.append(f"Cwire_{node} {node} VSS {load:g}f")

    ports = ["VDD", "VSS"] + [spice for _, spice in expected]
    header = [f"* Generated by {command}; edit the RTL, not this file",
              wrap(f".subckt {MODULE} {' '.join(ports)}")]
    return "\n".join(header + lines + [f".ends {MODULE}", ""])


def wrap(line, width=100):
    words = line.split()
    out = [words[0]]
    for word in words[1:]:
        if len(out[-1]) + 1 + len(word) > width:
            out.append("+ " + word)
        else:
            out[-1] += " " + word
    return "\n".join(out)


def convert(verilog_text, kit_pins, command="python3 -m soalume.netlist"):
    modules = [module for module in parse_verilog(verilog_text) if module["name"] == MODULE]
    if not modules:
        raise NetlistError(f"module {MODULE} not found")
    return build_subcircuit(modules[0], kit_pins, command)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python3 -m soalume.netlist", description=__doc__)
    parser.add_argument("verilog", help="mapped netlist written by Yosys")
    parser.add_argument("-o", "--output", required=True, help="SPICE file to write")
    parser.add_argument("--kit", help="kit SPICE with the cells' pin order (default: from $PDK_ROOT)")
    args = parser.parse_args(argv)

    try:
        kit = args.kit
        if kit is None:
            if "PDK_ROOT" not in os.environ:
                raise NetlistError("PDK_ROOT is not set and no --kit was given")
            kit = os.path.join(os.environ["PDK_ROOT"], KIT_SPICE)
        try:
            with open(args.verilog) as handle:
                text = handle.read()
        except OSError as error:
            raise NetlistError(f"cannot read {args.verilog}: {error.strerror}")
        command = "python3 -m soalume.netlist " + " ".join(argv)
        spice = convert(text, read_kit_pins(kit), command)
    except NetlistError as error:
        print(f"soalume.netlist: error: {args.verilog}: {error}", file=sys.stderr)
        return 1

    directory = os.path.dirname(args.output)
    if directory:
        os.makedirs(directory, exist_ok=True)
    with open(args.output, "w") as handle:
        handle.write(spice)
    return 0


if __name__ == "__main__":
    sys.exit(main())
