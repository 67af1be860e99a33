import json
from pathlib import Path

import numpy as np
from pyibisami.ibis.parser import parse_ibis_file

from model.admittance import BAND

COLUMNS = ("typ", "slow", "fast")
VOLTAGES = np.round(np.linspace(-1.26, 2.52, 91), 6)
WAVE_TIMES = np.round(np.arange(0, 1.5001e-9, 25e-12), 15)
WAVE_LEAD = 100e-12
GENERATOR = "python3 -m model.views"


def iv_tables(voltage, currents, vdd):
    """IBIS I-V tables of one corner on the common voltage grid, currents into the pin.

    The clamp table is the driver in high impedance over the whole sweep, so no power clamp is
    written. The pull-up and pull-down tables leave the clamp current out, and the pull-up is
    tabulated against vdd less the pad voltage.
    """
    voltage = np.asarray(voltage, dtype=float)
    if np.any(np.diff(voltage) <= 0):
        raise ValueError("the sweep voltages must rise")
    if voltage[0] > min(VOLTAGES[0], vdd - VOLTAGES[-1]) + 1e-9 or \
            voltage[-1] < max(VOLTAGES[-1], vdd - VOLTAGES[0]) - 1e-9:
        raise ValueError(f"the sweep {voltage[0]:.3g} to {voltage[-1]:.3g} V does not cover the tables")
    for name in ("up", "down", "off", "rx"):
        if len(currents[name]) != voltage.size or not np.all(np.isfinite(currents[name])):
            raise ValueError(f"the {name} current does not fit the sweep")

    def at(name, points):
        return np.interp(points, voltage, currents[name])

    clamp = at("off", VOLTAGES)
    return {"pulldown": (at("down", VOLTAGES) - clamp).tolist(),
            "pullup": (at("up", vdd - VOLTAGES) - at("off", vdd - VOLTAGES)).tolist(),
            "gnd_clamp": clamp.tolist(),
            "receiver": at("rx", VOLTAGES).tolist()}


def waveform_tables(vt, vdd):
    """Rising and falling pad voltage into each fixture on the common time grid."""
    time = np.asarray(vt["time"])
    tables = {}
    for edge, start in (("rising", vt["rise_at"]), ("falling", vt["fall_at"])):
        grid = start - WAVE_LEAD + WAVE_TIMES
        if grid[-1] > time[-1]:
            raise ValueError("the V-t run ends before the table")
        for fixture in ("ground", "supply"):
            tables[f"{edge}_{fixture}"] = np.interp(grid, time, vt[fixture]).tolist()
    return tables


def ramp(vt):
    """20-80 % slew rates (V/s) into 50 ohm, rising with the load to ground and falling to the supply."""
    result = {}
    for edge, fixture, start, sign in (("rising", "ground", vt["rise_at"], 1), ("falling", "supply", vt["fall_at"], -1)):
        time = np.asarray(vt["time"])
        wave = np.asarray(vt[fixture])
        before = np.interp(start - WAVE_LEAD, time, wave)
        after = np.interp(start + 1.4e-9, time, wave)
        swing = after - before
        if sign * swing <= 0:
            raise ValueError(f"{edge} edge does not move the pad the right way")
        window = (time > start - WAVE_LEAD) & (time < start + 1.4e-9)
        t, v = time[window], (wave[window] - before) / swing
        t20 = t[np.argmax(v >= 0.2)]
        t80 = t[np.argmax(v >= 0.8)]
        result[edge] = (0.6 * abs(swing), float(t80 - t20))
    return result


def corner_tables(corner_name, vdd, temp, iv, vt, capacitance, receiver_threshold, front_end):
    tables = {"corner": corner_name, "vdd": vdd, "temp": temp, "front_end": front_end,
              "iv": iv_tables(iv["voltage"], iv, vdd), "waves": waveform_tables(vt, vdd),
              "ramp": ramp(vt), "c_comp_tx": capacitance["c_tx"], "c_comp_rx": capacitance["c_rx"],
              "threshold": receiver_threshold}
    if "rx_fit" in capacitance:
        tables["c_comp_rx_fit"] = {**capacitance["rx_fit"], "frequency": capacitance["rx_frequency"],
                                   "admittance": capacitance["rx_admittance"]}
    return tables


def _value(number, unit=""):
    if number is None or (isinstance(number, float) and np.isnan(number)):
        return "NA"
    return f"{number:.5g}{unit}"


def _row(first, values, unit=""):
    return f"{first:<12}" + "".join(f"{_value(v, unit):>14}" for v in values)


def _columns(corners, key, *path):
    result = []
    for name in COLUMNS:
        data = corners.get(name)
        if data is None:
            result.append(None)
            continue
        value = data[key]
        for part in path:
            value = value[part]
        result.append(value)
    return result


def _table(corners, name, voltages=VOLTAGES):
    columns = _columns(corners, "iv", name)
    lines = []
    for index, voltage in enumerate(voltages):
        row = [None if c is None else c[index] for c in columns]
        if row[0] is None or (isinstance(row[0], float) and np.isnan(row[0])):
            continue
        lines.append(_row(f"{voltage:.4g}", row))
    return lines


def write_ibis(corners, file_name, source):
    """IBIS text for the driver and the receiver, typ, min and max from the typ, slow and fast corners.

    corners maps a column name to one corner's tables; a corner that is absent gives NA.
    """
    if "typ" not in corners:
        raise ValueError("the typ column must be present")
    front_ends = {data["front_end"] for data in corners.values()}
    if len(front_ends) != 1:
        raise ValueError("the corners come from different front ends: " + "; ".join(sorted(front_ends)))
    lines = ["[IBIS Ver]   5.0",
             f"[File Name]  {file_name}",
             "[File Rev]   1.0",
             f"[Source]     {source}",
             "[Notes]      Die models of one tram-line data bit, transmit and receive, at the die pad.",
             "             Pad metal (98 fF in the project's channel model) and the bump belong to",
             "             the interposer's own netlist. min is the slow corner (ss, 125 C) and",
             "             max the fast corner (ff, -40 C), each on its own receive-die supply.",
             f"             Written by {GENERATOR}.",
             f"             Simulated on the {front_ends.pop()}.",
             "[Disclaimer] Models from simulation, not from silicon.",
             "",
             "[Component]  tram_line_tx",
             "[Manufacturer] tram-line project",
             "[Package]",
             "|            typ           min           max",
             "R_pkg        0             NA            NA",
             "L_pkg        0             NA            NA",
             "C_pkg        0             NA            NA",
             "[Pin]  signal_name  model_name",
             "data_tx  data_tx  tram_line_tx",
             "clock_tx clock_tx tram_line_tx",
             "vdd_tx   vdd_tx   POWER",
             "vss_tx   vss_tx   GND",
             "",
             "[Component]  tram_line_rx",
             "[Manufacturer] tram-line project",
             "[Package]",
             "|            typ           min           max",
             "R_pkg        0             NA            NA",
             "L_pkg        0             NA            NA",
             "C_pkg        0             NA            NA",
             "[Pin]  signal_name  model_name",
             "data_rx  data_rx  tram_line_rx",
             "clock_rx clock_rx tram_line_rx",
             "vdd_rx   vdd_rx   POWER",
             "vss_rx   vss_rx   GND",
             ""]
    vdd = _columns(corners, "vdd")
    temp = _columns(corners, "temp")

    # transmit
    lines += ["[Model]  tram_line_tx",
              "Model_type   3-state",
              _row("C_comp", _columns(corners, "c_comp_tx"), ""),
              "|",
              _row("[Voltage Range]", vdd),
              _row("[Temperature Range]", temp),
              "[Pulldown]", "| voltage     I(typ)        I(min)        I(max)", *_table(corners, "pulldown"),
              "[Pullup]", "| vdd-voltage I(typ)        I(min)        I(max)", *_table(corners, "pullup"),
              "[GND Clamp]", "| voltage     I(typ)        I(min)        I(max)", *_table(corners, "gnd_clamp"),
              "[Ramp]",
              "R_load = 50"]
    for edge, key in (("rising", "dV/dt_r"), ("falling", "dV/dt_f")):
        values = _columns(corners, "ramp", edge)
        cells = ["NA" if v is None else f"{v[0]:.4g}/{v[1] * 1e12:.4g}p" for v in values]
        lines.append(f"{key:<12}" + "".join(f"{cell:>16}" for cell in cells))
    for edge in ("rising", "falling"):
        for fixture, level in (("ground", None), ("supply", "vdd")):
            fixture_volts = [None if v is None else (0.0 if level is None else v) for v in vdd]
            lines += [f"[{edge.capitalize()} Waveform]", "R_fixture = 50",
                      f"V_fixture = {_value(fixture_volts[0])}",
                      f"V_fixture_min = {_value(fixture_volts[1])}",
                      f"V_fixture_max = {_value(fixture_volts[2])}",
                      "| time        V(typ)        V(min)        V(max)"]
            columns = _columns(corners, "waves", f"{edge}_{fixture}")
            for index, time in enumerate(WAVE_TIMES):
                lines.append(_row(f"{time * 1e12:.0f}p", [None if c is None else c[index] for c in columns]))
    lines.append("")

    # receive
    thresholds = _columns(corners, "threshold")
    lines += ["[Model]  tram_line_rx",
              "Model_type   Input",
              f"Vinl = {thresholds[0][0]:.4g}",
              f"Vinh = {thresholds[0][1]:.4g}",
              _row("C_comp", _columns(corners, "c_comp_rx")),
              "| C_comp is the die capacitance at the pad, fitted beside the tia's input branch",
              f"| (R in series with L, L damped by a conductance) from {BAND[0] / 1e6:g} MHz to {BAND[1] / 1e9:g} GHz",
              "|",
              _row("[Voltage Range]", vdd),
              _row("[Temperature Range]", temp),
              "| the tia's input termination and the ESD diodes, in one table",
              "[GND Clamp]", "| voltage     I(typ)        I(min)        I(max)", *_table(corners, "receiver"),
              "[Algorithmic Model]",
              "Executable Linux_gcc_64 tram_line_rx.so tram_line_rx.ami",
              "[End Algorithmic Model]",
              "",
              "[End]", ""]
    return "\n".join(lines)


def check_ibis(text):
    """Parse IBIS text with pyibis-ami's parser; raise unless both models come out."""
    message, contents = parse_ibis_file(text)
    if message != "Success!":
        raise ValueError(f"IBIS parser: {message}")
    if contents.get("warnings"):
        raise ValueError("IBIS parser: " + "; ".join(contents["warnings"]))
    models = contents.get("models", {})
    for name in ("tram_line_tx", "tram_line_rx"):
        if name not in models:
            raise ValueError(f"IBIS parser found no model {name}")
    return contents


def read_corner(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such file")
    data = json.loads(path.read_text())
    for key in ("corner", "vdd", "temp", "front_end", "iv", "waves", "ramp", "c_comp_tx", "c_comp_rx", "threshold"):
        if key not in data:
            raise ValueError(f"{path}: no {key}")
    return data
