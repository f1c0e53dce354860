# Model records: trimmed current against temperature, burst schedule

import csv
import os
import subprocess
import sys

from logic.bench import header_point
from model import bursts, params
from model.bench import OUTPUTS, PORTS, SINKS, SOURCES
from model.params import MeasurementError
from trim import search
from trim.bench import command_inputs

SEARCH_TEMP = 27
SEARCH_VDD = 3.3
SUPPLIES = (2.7, 3.3, 3.6)
TEMP_START, TEMP_STOP, TEMP_STEP = -40, 105, 5
TEMPERATURE_FILE = "temperature.csv"
BURSTS_FILE = "bursts.csv"


def deck(title, osdi, parameters, code, body):
    lines = [f"* {title}", f".temp {SEARCH_TEMP}", params.model_card(parameters, "wattle_model")]

    lines += ["", "* supplies", f"Vvdd VDD 0 {SEARCH_VDD}", "Vvddd VDDD 0 1.2", "Vvss VSS 0 0"]

    lines += ["", "* reference", f"Vvref vref_drive 0 {params.VREF_V}", "Rvref vref_drive VREF 20k", "Cvref VREF 0 1p"]

    lines += ["", "* enable and trim pins", "Ven en_drive 0 1.2", "Ren en_drive EN 1k"]
    for bit in range(search.BITS):
        lines += [f"Vtrim{bit} trim{bit}_drive 0 {1.2 if code >> bit & 1 else 0}",
                  f"Rtrim{bit} trim{bit}_drive TRIM{bit} 1k"]

    lines += ["", "* outputs held at half supply, each source's current read positive"]
    lines += [f"V{pin.lower()} {pin} VSS {SEARCH_VDD / 2:g}" for pin in SINKS]
    lines += [f"V{pin.lower()} VDD {pin} {SEARCH_VDD / 2:g}" for pin in SOURCES]

    lines += ["", f"N1 {PORTS} wattle_model"]
    lines += ["", ".control", f"pre_osdi {osdi}", "set num_threads=1", "set numdgt=10"] + body + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def hold(vdd):
    """Return the control lines that move the supply and keep every output at half of it."""
    return [f"alter vvdd {vdd:g}"] + [f"alter v{pin.lower()} {vdd / 2:g}" for pin in OUTPUTS]


def sink_current(folder, osdi, parameters, code, runner):
    body = hold(SEARCH_VDD) + ["op", "let isnk0 = -i(visnk0)", "print isnk0"]
    text = deck(f"wattle-bias model, trim search at code {code}", osdi, parameters, code, body)
    log = params.simulate(folder, f"search_code{code:02d}", text, runner)
    return params.read_values(log, ["isnk0"])["isnk0"]


def temperature_rows(folder, osdi, parameters, code, corner, runner):
    """Return one row a supply and temperature of the worst sink and source at the code."""
    body = []
    tables = []
    for vdd in SUPPLIES:
        table = f"sweep_{vdd:g}v.txt".replace(".", "p", 1)
        tables.append((vdd, table))
        body += hold(vdd) + [f"dc temp {TEMP_START} {TEMP_STOP} {TEMP_STEP}"]
        body += [f"let {pin.lower()} = -i(v{pin.lower()})" for pin in OUTPUTS]
        body += ["set wr_singlescale", "set wr_vecnames", f"wrdata {table} {' '.join(pin.lower() for pin in OUTPUTS)}"]
    text = deck(f"wattle-bias model, code {code} against temperature", osdi, parameters, code, body)
    params.simulate(folder, "temperature", text, runner, [table for _, table in tables])

    rows = []
    for vdd, table in tables:
        columns = params.read_table(folder / table, ["temp-sweep"] + [pin.lower() for pin in OUTPUTS])
        if len(columns[0]) != (TEMP_STOP - TEMP_START) // TEMP_STEP + 1:
            raise MeasurementError(f"{table} holds {len(columns[0])} temperatures")
        rows += worst_rows(columns[0], dict(zip(OUTPUTS, columns[1:])), vdd, code, corner)
    return rows


def worst_rows(temps, currents, vdd, code, corner):
    """Return a row a temperature with the sink and the source furthest from 5 uA."""
    rows = []
    for index, temp in enumerate(temps):
        sink = max((currents[pin][index] for pin in SINKS), key=search.error_pct)
        source = max((currents[pin][index] for pin in SOURCES), key=search.error_pct)
        rows.append({"corner": corner, "code": code, "vdd_v": f"{vdd:g}", "temp_c": f"{temp:g}",
                     "isnk_ua": f"{sink * 1e6:.4f}", "isrc_ua": f"{source * 1e6:.4f}",
                     "err_pct": f"{max(search.error_pct(sink), search.error_pct(source)):.4f}"})
    return rows


def write_rows(path, rows):
    with open(path, "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


def main(environ=None, runner=subprocess.run):
    environ = os.environ if environ is None else environ
    corner = environ.get("SIGNOFF_CORNER", "unnamed")

    def say(text):
        print(f"records {corner}: {text}", file=sys.stderr, flush=True)

    # check the inputs
    try:
        header, netlist, folder = command_inputs(environ)
    except MeasurementError as failure:
        say(f"failed, {failure}")
        return 2

    try:
        # extract and compile
        parameters = params.extract(header, netlist, folder, say, runner, environ["PDK_ROOT"])
        osdi = params.compile_model(folder)

        # production trim on the model
        trim = search.find_code(lambda code: sink_current(folder, osdi, parameters, code, runner), say)
        say(f"code {trim.code} kept, ISNK0 {trim.current * 1e6:.4f} uA at {SEARCH_TEMP} C, {SEARCH_VDD:g} V")

        # sweep temperature at each supply
        rows = temperature_rows(folder, osdi, parameters, trim.code, corner, runner)
        write_rows(folder / TEMPERATURE_FILE, rows)
        say(f"wrote {len(rows)} rows to {TEMPERATURE_FILE}")

        # wake and sleep through the burst schedule
        temp, vdd, vddd = header_point(header.read_text())
        schedule = bursts.run(folder, parameters, osdi, temp, vdd, vddd, say)
        for row in schedule:
            row["corner"] = corner
        write_rows(folder / BURSTS_FILE, schedule)
        say(f"wrote {len(schedule)} bursts to {BURSTS_FILE}")
    except (MeasurementError, ValueError, OSError) as failure:
        say(f"failed, {failure}")
        return 1

    print(f"code = {trim.code}")
    print(f"temp_err_pct = {max(float(row['err_pct']) for row in rows):.4f}")
    print(f"bursts_failed = {sum(row['passed'] != 'yes' for row in schedule)}")
    margins = [float(row["margin_us"]) for row in schedule if row["margin_us"] != "none"]
    if margins:
        print(f"burst_margin_us = {min(margins):.3f}")
    sys.stdout.flush()
    return 0


if __name__ == "__main__":
    sys.exit(main())
