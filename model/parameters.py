import json
import math
from pathlib import Path

UI_PS = 500
SCALARS = ["pulse_step_ps", "zero_mv", "tx_offset_mv", "idle_mv", "offset_sigma_mv", "duty_ps",
           "noise_mv_rms", "jitter_ps_rms"]
LISTS = {"pulse_mv": None, "neighbour_mv": None, "trim_mv": 127, "delay_ps": 256, "fine_ps": 16,
         "skew_ps": 16}
KEYS = ["corner", "source", "ui_ps", *SCALARS, *LISTS, "decision_ps", "word_latency_bits"]


class ParameterError(ValueError):
    pass


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(f"{name} must be a finite number, not {value!r}")
    return float(value)


def check(parameters):
    """Raise ParameterError unless parameters hold exactly the link model's schema."""
    if not isinstance(parameters, dict):
        raise ParameterError("parameters must be a JSON object")
    missing = [key for key in KEYS if key not in parameters]
    extra = [key for key in parameters if key not in KEYS]
    if missing or extra:
        raise ParameterError(f"missing {missing}, unexpected {extra}")
    for key in ("corner", "source"):
        if not isinstance(parameters[key], str) or not parameters[key]:
            raise ParameterError(f"{key} must be a non-empty string")
    if parameters["ui_ps"] != UI_PS:
        raise ParameterError(f"ui_ps must be {UI_PS}")
    for key in SCALARS:
        _number(key, parameters[key])
    if parameters["pulse_step_ps"] <= 0:
        raise ParameterError("pulse_step_ps must be positive")
    for key, length in LISTS.items():
        values = parameters[key]
        if not isinstance(values, list) or not values:
            raise ParameterError(f"{key} must be a non-empty list")
        if length is not None and len(values) != length:
            raise ParameterError(f"{key} holds {len(values)} values, not {length}")
        for value in values:
            _number(key, value)
    if len(parameters["neighbour_mv"]) != len(parameters["pulse_mv"]):
        raise ParameterError("pulse_mv and neighbour_mv must be equally long")
    decision = parameters["decision_ps"]
    if not isinstance(decision, dict) or sorted(decision) != ["even", "odd"]:
        raise ParameterError("decision_ps must hold exactly even and odd")
    for side in ("even", "odd"):
        _number(f"decision_ps.{side}", decision[side])
    latency = parameters["word_latency_bits"]
    if not isinstance(latency, dict) or sorted(latency) != ["base", "by_fine"]:
        raise ParameterError("word_latency_bits must hold exactly base and by_fine")
    values = [latency["base"], *latency["by_fine"]] if isinstance(latency["by_fine"], list) else None
    if values is None or len(values) != 17 or any(isinstance(v, bool) or not isinstance(v, int) for v in values):
        raise ParameterError("word_latency_bits needs an integer base and sixteen integers by_fine")
    return parameters


def write(parameters, path):
    check(parameters)
    Path(path).write_text(json.dumps(parameters, indent=1) + "\n")


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"{path}: no such file")
    try:
        parameters = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path}: {error}") from None
    return check(parameters)
