# Set margin bench

import os
import re
import statistics
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from trim import search
from trim.bench import (LOWEST_A, HIGHEST_A, PORTS, SINKS, SOURCES, TOP_CELL, MeasurementError, Simulator,
                        command_inputs, macro_lines, production_trim, read_values, run_logged, spiceinit)

ROOT = Path(__file__).resolve().parents[1]
TOP_FILES = ("spice/wattle_core.sp", "spice/wattle_bias.sp")
BLOCK = "dist"
# ends of the trim range, printed beside the rows' production code
RANGE_CODES = (search.LOWEST_CODE, search.HIGHEST_CODE)
NGSPICE_SECONDS = 600
MODELS = {"sg13_hv_nmos": "nmos", "sg13_hv_pmos": "pmos"}


@dataclass(frozen=True)
class Side:
    """Nets of dist that the search for one polarity starts from."""
    kind: str
    outputs: tuple
    cascode_gate: str
    mirror_gates: tuple
    rail: str
    reference: str
    figure: str
    reference_figure: str


SIDES = (
    Side("nmos", SINKS, "VBNC", ("VBN",), "VSS", "VBN", "snk", "xmn2r"),
    Side("pmos", SOURCES, "VBPC", ("VBP", "VBPF"), "VDD", "VBP", "src", "xmp2r"),
)


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str

    @property
    def channel(self):
        return {self.drain, self.source}

    def other(self, net):
        """Return the diffusion net across the channel from net."""
        return self.source if self.drain == net else self.drain


@dataclass(frozen=True)
class Stack:
    output: str
    cascode: tuple
    upper: tuple
    lower: tuple


# Netlist reading

def logical_lines(text):
    """Return the lines of a SPICE text with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s[;$]", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def block_devices(text, block=BLOCK):
    """Return the MOS devices of one subcircuit of a netlist, nets in upper case."""
    devices, inside, found = [], False, False
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == block.lower():
            if found:
                raise MeasurementError(f"the netlist defines {block} twice")
            inside = found = True
            continue
        if keyword == ".ends" and inside:
            inside = False
            continue
        if not inside or not keyword.startswith("x"):
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        if len(nodes) == 5 and nodes[4].lower() in MODELS:
            drain, gate, source = (net.upper() for net in nodes[:3])
            devices.append(Device(words[0].lower(), MODELS[nodes[4].lower()], drain, gate, source))
    if not found:
        raise MeasurementError(f"the netlist has no subcircuit {block}")
    if inside:
        raise MeasurementError(f"subcircuit {block} has no .ends")
    if not devices:
        raise MeasurementError(f"subcircuit {block} holds no sg13_hv MOS device")
    return devices


def one_net(nets, what):
    if len(nets) != 1:
        raise MeasurementError(f"{what} is on {len(nets)} nets ({', '.join(sorted(nets)) or 'none'})")
    return next(iter(nets))


def find_stack(devices, side, output):
    """Return the cascode and the two mirror halves that serve one output.

    The cascode has its gate on the cascode line and one diffusion on the output. The upper half
    (A) has its gate on a mirror line and one diffusion on the cascode's other side, and the lower
    half (B) joins A's other side to the rail. The netlist's drain and source order is not trusted.
    """
    mine = [device for device in devices if device.kind == side.kind]
    cascode = [device for device in mine if device.gate == side.cascode_gate and output in device.channel]
    if not cascode:
        raise MeasurementError(f"no {side.kind} with its gate on {side.cascode_gate} reaches {output}")
    top = one_net({device.other(output) for device in cascode}, f"the cascode of {output}")

    upper = [device for device in mine
             if device.gate in side.mirror_gates and top in device.channel and device not in cascode]
    if not upper:
        raise MeasurementError(f"no mirror device of {output} reaches its cascode's source {top}")
    middle = one_net({device.other(top) for device in upper}, f"the upper mirror half of {output}")
    if middle == side.rail:
        raise MeasurementError(f"the mirror device of {output} is a single device, not a series pair")

    lower = [device for device in mine
             if device.gate in side.mirror_gates and device.channel == {middle, side.rail}]
    if not lower:
        raise MeasurementError(f"no mirror device joins {middle} of {output} to {side.rail}")
    if any(device.gate != upper[0].gate for device in upper + lower):
        raise MeasurementError(f"the two mirror halves of {output} sit on different gate lines")
    return Stack(output, tuple(cascode), tuple(upper), tuple(lower))


def find_reference(devices, side):
    """Return the fingers of the reference cascode, gate on the cascode line, one side on the mirror's diode."""
    found = [device for device in devices if device.kind == side.kind and device.gate == side.cascode_gate
             and side.reference in device.channel]
    if not found:
        raise MeasurementError(f"no {side.kind} with its gate on {side.cascode_gate} reaches {side.reference}")
    one_net({device.other(side.reference) for device in found}, f"the reference cascode on {side.reference}")
    return tuple(found)


def instance_name(text, cell):
    """Return the name of the one instance of cell in a SPICE text."""
    names = [line.split()[0] for line in logical_lines(text)
             if line[0] in "xX" and [word for word in line.split() if "=" not in word][-1].lower() == cell.lower()]
    if len(names) != 1:
        raise MeasurementError(f"{len(names)} instances of {cell} where one was expected")
    return names[0].lower()


def block_path(core_text, top_text):
    """Return the path from the top instance X1 down to dist."""
    return f"x1.{instance_name(top_text, 'wattle_core')}.{instance_name(core_text, BLOCK)}"


# Deck

def probe(path, device, quantity):
    return f"@n.{path}.{device.name}.nsg13_hv_{device.kind}[{quantity}]"


def deck(title, header, netlist, includes, path, devices, code):
    lines = macro_lines(title, header, netlist, includes, code)

    lines += ["", ".control", "set num_threads=1", "set numdgt=10", "op"]
    lines += [f"let i_{pin.lower()} = abs(i(v{pin.lower()}))" for pin in SINKS + SOURCES]
    lines += [f"print {' '.join(f'i_{pin.lower()}' for pin in SINKS + SOURCES)}"]
    for index, device in enumerate(devices):
        lines += [f"let d{index}_vds = {probe(path, device, 'vds')}",
                  f"let d{index}_vdss = {probe(path, device, 'vdss')}",
                  f"print d{index}_vds d{index}_vdss"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_devices(text, devices):
    """Return {device: (vds, vdss)} in volts from a log, after checking the outputs' currents."""
    currents = read_values(text, [f"i_{pin.lower()}" for pin in SINKS + SOURCES])
    for name, value in currents.items():
        if not LOWEST_A <= value <= HIGHEST_A:
            raise MeasurementError(f"{name[2:].upper()} carries {value:g} A, outside {LOWEST_A:g} to {HIGHEST_A:g} A")
    names = [f"d{index}_{quantity}" for index in range(len(devices)) for quantity in ("vds", "vdss")]
    values = read_values(text, names)
    found = {}
    for index, device in enumerate(devices):
        vds, vdss = values[f"d{index}_vds"], values[f"d{index}_vdss"]
        if vdss <= 0:
            raise MeasurementError(f"{device.name} reports a V_DSsat of {vdss:g} V")
        found[device] = (vds, vdss)
    return found


# Margins

def stack_margin(stack, operating):
    """Return V_DS1, V_Dsat1 and their difference for one mirror stack, in volts.

    The pair saturates when its upper half does, so V_Dsat1 is the lower half's V_DS plus the
    upper half's V_DSsat, and the margin is the upper half's own V_DS - V_DSsat.
    """
    upper_vds = statistics.mean(operating[device][0] for device in stack.upper)
    upper_vdss = statistics.mean(operating[device][1] for device in stack.upper)
    lower_vds = statistics.mean(operating[device][0] for device in stack.lower)
    return upper_vds + lower_vds, lower_vds + upper_vdss, upper_vds - upper_vdss


def saturation(fingers, operating):
    """Return V_DS - V_DSsat of a device drawn as parallel fingers, in volts."""
    return statistics.mean(operating[device][0] - operating[device][1] for device in fingers)


def main(environ=None, runner=subprocess.run):
    environ = os.environ if environ is None else environ
    corner = environ.get("SIGNOFF_CORNER", "unnamed")

    def say(text):
        print(f"margin {corner}: {text}", file=sys.stderr, flush=True)

    # check the inputs
    includes = [ROOT / path for path in TOP_FILES]
    try:
        header, netlist, folder = command_inputs(environ, includes)
    except MeasurementError as failure:
        say(f"failed, {failure}")
        return 2

    try:
        # find the stacks and the reference cascodes by their nets
        devices = block_devices(netlist.read_text(errors="replace"))
        path = block_path(includes[0].read_text(), includes[1].read_text())
        say(f"{BLOCK} holds {len(devices)} MOS devices, reached as {path}")
        stacks, references = {}, {}
        for side in SIDES:
            stacks[side] = [find_stack(devices, side, output) for output in side.outputs]
            references[side] = find_reference(devices, side)
            for stack in stacks[side]:
                say(f"{stack.output}: cascode {' '.join(device.name for device in stack.cascode)}, "
                    f"upper {' '.join(device.name for device in stack.upper)}, "
                    f"lower {' '.join(device.name for device in stack.lower)}")
            say(f"{side.reference_figure.upper()}: {' '.join(device.name for device in references[side])}")
        probed = [device for side in SIDES for stack in stacks[side] for device in stack.upper + stack.lower]
        probed += [device for side in SIDES for device in references[side]]

        # production code, as the accuracy row takes it
        (folder / ".spiceinit").write_text(spiceinit(environ["PDK_ROOT"]))
        simulator = Simulator(folder, netlist, includes, runner, say)
        production = production_trim(simulator, header, say).code

        # operating point at the production code and at both ends of the range
        operating = {}
        for code in dict.fromkeys((production, *RANGE_CODES)):
            say(f"operating point at code {code}, outputs at half supply")
            (folder / f"margin_code{code:02d}.sp").write_text(
                deck(f"wattle-bias set margin, code {code}", header, netlist, includes, path, probed, code))
            text = run_logged(["ngspice", "-b", f"margin_code{code:02d}.sp"], folder, f"margin_code{code:02d}",
                              NGSPICE_SECONDS, runner)
            operating[code] = read_devices(text, probed)
    except (MeasurementError, ValueError, OSError) as failure:
        say(f"failed, {failure}")
        return 1

    # V_DSsat is the kit model's operating-point value at every corner
    print(f"code = {production}")
    for code, suffix in ((production, ""), *((code, f"_code{code}") for code in RANGE_CODES)):
        for side in SIDES:
            for stack in stacks[side]:
                vds1, vdsat1, margin = stack_margin(stack, operating[code])
                say(f"code {code}: {stack.output} V_DS1 {vds1 * 1e3:.1f} mV, V_Dsat1 {vdsat1 * 1e3:.1f} mV, "
                    f"margin {margin * 1e3:.1f} mV")
                print(f"{side.figure}_margin{suffix}_mv = {margin * 1e3:.2f}")
                print(f"{side.figure}_vdsat{suffix}_mv = {vdsat1 * 1e3:.2f}")
            print(f"{side.reference_figure}_sat{suffix}_mv = {saturation(references[side], operating[code]) * 1e3:.2f}")
    sys.stdout.flush()
    return 0


if __name__ == "__main__":
    sys.exit(main())
