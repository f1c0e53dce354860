# Model agreement bench

import math
import os
import subprocess
import sys

from model import params
from model.params import MeasurementError
from trim.bench import command_inputs

TOP_FILES = ("spice/wattle_core.sp", "spice/wattle_bias.sp")
PORTS = ("VDD VSS VDDD VREF EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 "
         "ISNK0 ISNK1 ISNK2 ISNK3 ISRC0 ISRC1 ISRC2 ISRC3 AWAKE")
SINKS = ("ISNK0", "ISNK1", "ISNK2", "ISNK3")
SOURCES = ("ISRC0", "ISRC1", "ISRC2", "ISRC3")
OUTPUTS = SINKS + SOURCES
LOWEST_A = 1e-6
HIGHEST_A = 20e-6

# Comparison points: name, supply (None for the corner's), distance of every output from its rail.
# Only the main point is judged.
MAIN = "main"
MAIN_DISTANCE_V = 1.5
POINTS = ((MAIN, None, MAIN_DISTANCE_V), ("d0p8", None, 0.8), ("d2p5", None, 2.5),
          ("v2p7", 2.7, MAIN_DISTANCE_V), ("v3p6", 3.6, MAIN_DISTANCE_V))
FIGURES = {"d0p8": "err_0p8_pct", "d2p5": "err_2p5_pct", "v2p7": "err_2p7v_pct", "v3p6": "err_3p6v_pct"}


def holder(pin):
    """Return the bench source name of an output pin."""
    return ("vk" if pin in SINKS else "vs") + pin[-1]


def deck(title, header, device, vdd):
    lines = [f"* {title}", f'.include "{header}"'] + device["includes"]

    lines += ["", "* supplies", "Vvdd VDD 0 {vdd}", "Vvddd VDDD 0 {vddd}", "Vvss VSS 0 0"]

    lines += ["", "* reference", f"Vvref vref_drive 0 {params.VREF_V}", "Rvref vref_drive VREF 20k", "Cvref VREF 0 1p"]

    lines += ["", "* enable and trim pins from VDDD", "Ven en_drive 0 {vddd}", "Ren en_drive EN 1k"]
    for bit in range(5):
        level = "{vddd}" if params.CODE >> bit & 1 else "0"
        lines += [f"Vtrim{bit} trim{bit}_drive 0 {level}", f"Rtrim{bit} trim{bit}_drive TRIM{bit} 1k"]

    # Hold each source from VDD, so that one alter sets its distance and its current reads positive.
    lines += ["", "* outputs held by their distance from the rail they serve"]
    lines += [f"{holder(pin).upper()} {pin} VSS {MAIN_DISTANCE_V}" for pin in SINKS]
    lines += [f"{holder(pin).upper()} VDD {pin} {MAIN_DISTANCE_V}" for pin in SOURCES]

    lines += ["", device["instance"]]

    lines += ["", ".control"] + device["control"] + ["set num_threads=1", "set numdgt=10"]
    for name, supply, distance in POINTS:
        lines += [f"* point {name}", f"alter vvdd {supply if supply is not None else vdd:g}"]
        lines += [f"alter {holder(pin)} {distance:g}" for pin in OUTPUTS]
        lines += ["op"]
        lines += [f"let {name}_{pin.lower()} = -i({holder(pin)})" for pin in OUTPUTS]
        lines += [f"print {' '.join(f'{name}_{pin.lower()}' for pin in OUTPUTS)}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def transistors(netlist, includes):
    return {"includes": [f'.include "{netlist}"'] + [f'.include "{path}"' for path in includes],
            "instance": f"X1 {PORTS} wattle_bias", "control": []}


def behavioural(osdi, parameters):
    return {"includes": [params.model_card(parameters, "wattle_model")],
            "instance": f"N1 {PORTS} wattle_model", "control": [f"pre_osdi {osdi}"]}


def read_points(text, checked):
    """Return each point's eight output currents from a comparison log."""
    names = [f"{name}_{pin.lower()}" for name, _, _ in POINTS for pin in OUTPUTS]
    values = params.read_values(text, names)
    currents = {name: {pin: values[f"{name}_{pin.lower()}"] for pin in OUTPUTS} for name, _, _ in POINTS}
    if checked:
        for name, outputs in currents.items():
            for pin, value in outputs.items():
                if not LOWEST_A <= value <= HIGHEST_A:
                    raise MeasurementError(f"{pin} at point {name} is {value:g} A, "
                                           f"outside {LOWEST_A:g} to {HIGHEST_A:g} A")
    return currents


def worst_output(model, transistor):
    """Return the output with the largest relative error of model against transistor, and that error in %."""
    if not model or set(model) != set(transistor):
        raise MeasurementError("the model and the transistors give different outputs")
    errors = {}
    for pin in transistor:
        if not transistor[pin] or not math.isfinite(model[pin]):
            raise MeasurementError(f"{pin} cannot be compared ({model[pin]:g} A against {transistor[pin]:g} A)")
        errors[pin] = 100 * abs(model[pin] / transistor[pin] - 1)
    pin = max(errors, key=errors.get)
    return pin, errors[pin]


def figures(parameters, temp):
    return {
        "ir_ua": params.reference_current(parameters, temp) * 1e6,
        "r_unit_kohm": parameters["r_unit"] / 1e3,
        "tc1_ppm_per_k": parameters["tc1"] * 1e6,
        "tc2_ppm_per_k2": parameters["tc2"] * 1e6,
        "tnom_c": parameters["tnom"],
        "k_snk": parameters["k_snk"],
        "k_src": parameters["k_src"],
        "va_snk_v": parameters["va_snk"],
        "va_src_v": parameters["va_src"],
        "v_half_v": parameters["v_half"],
        "knee_snk_v": parameters["knee_snk"],
        "knee_src_v": parameters["knee_src"],
        "line_pct_per_v": parameters["line"] * 100,
        "vdd_ref_v": parameters["vdd_ref"],
        "tau_wake_us": parameters["tau_wake"] * 1e6,
    }


def main(environ=None, runner=subprocess.run):
    environ = os.environ if environ is None else environ
    corner = environ.get("SIGNOFF_CORNER", "unnamed")

    def say(text):
        print(f"model {corner}: {text}", file=sys.stderr, flush=True)

    # check the inputs
    includes = [(params.ROOT / path).resolve() for path in TOP_FILES]
    try:
        header, netlist, folder = command_inputs(environ, includes)
    except MeasurementError as failure:
        say(f"failed, {failure}")
        return 2

    try:
        # extract and compile
        parameters = params.extract(header, netlist, folder, say, runner, environ["PDK_ROOT"])
        osdi = params.compile_model(folder)
        say(f"compiled {osdi.name}")
        temp, vdd = params.corner_point(header.read_text())

        # compare at every point
        where = f"{temp:g} C, {vdd:g} V, code {params.CODE}"
        say("whole macro on transistors")
        text = deck(f"wattle-bias on transistors, {where}", header, transistors(netlist, includes), vdd)
        measured = read_points(params.simulate(folder, "transistors", text, runner), checked=True)
        say("whole macro as the model")
        text = deck(f"wattle-bias as the model, {where}", header, behavioural(osdi, parameters), vdd)
        modelled = read_points(params.simulate(folder, "model", text, runner), checked=False)
        results = {name: worst_output(modelled[name], measured[name]) for name, _, _ in POINTS}
        for pin in OUTPUTS:
            say(f"{pin} {measured[MAIN][pin] * 1e6:.4f} uA on transistors, {modelled[MAIN][pin] * 1e6:.4f} uA modelled")
    except (MeasurementError, ValueError, OSError) as failure:
        say(f"failed, {failure}")
        return 1

    pin, error = results[MAIN]
    print(f"err_pct = {error:.4f}")
    print(f"# worst output {pin}")
    for name, value in figures(parameters, temp).items():
        print(f"{name} = {value:.6g}")
    for name, figure in FIGURES.items():
        print(f"{figure} = {results[name][1]:.4f}")
    sys.stdout.flush()
    return 0


if __name__ == "__main__":
    sys.exit(main())
