"""Long records of the fitted model at this corner: temperature, tail current, HD3 against amplitude."""

import json
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent.parent / "model"))
import macro  # noqa: E402

TEMPERATURES = list(range(0, 90, 5))
TAIL_SHARES = [0.5 + 0.1 * step for step in range(11)]
AMPLITUDES = [0.05 * step for step in range(1, 11)]


def records(corner):
    parameters, _, transistors = macro.fitted(corner)
    model = macro.model_response(corner, parameters)

    # refitted at each temperature, as the sign-off fits at each corner
    temperature = []
    for value in TEMPERATURES:
        other = corner.at_temperature(value)
        refitted, _, _ = macro.fitted(other)
        temperature.append((value, macro.model_response(other, refitted)["gain_1g"]))

    # the tail current moves in the model card, one run for each share
    tail = []
    for share in TAIL_SHARES:
        scaled = {**parameters, "itail": parameters["itail"] * share}
        point = macro.model_response(corner, scaled)
        tail.append((share, point["gain_1g"]))

    distortion = []
    for index, amplitude in enumerate(AMPLITUDES):
        hd3, output = macro.distortion(corner, parameters, model["gain_1g"], amplitude, name=f"tone_{index}")
        distortion.append((amplitude, output, hd3))

    record = {
        "corner": corner.name, "vdd": corner.vdd, "temperature": corner.temperature,
        "gain_transistors": transistors["gain_1g"], "gain_model": model["gain_1g"],
        "temperature_sweep": temperature, "tail_sweep": tail, "distortion_sweep": distortion,
        "parameters": parameters,
    }
    (corner.folder / "model_records.json").write_text(json.dumps(record, indent=1))

    gains = [gain for _, gain in temperature]
    print(f"temperature_drift_pct = {100 * (max(gains) - min(gains)) / model['gain_1g']:.6g}")
    tail_gains = [gain for _, gain in tail]
    print(f"tail_drift_pct = {100 * (max(tail_gains) - min(tail_gains)) / model['gain_1g']:.6g}")
    print(f"hd3_500mv_dbc = {distortion[-1][2]:.6g}")


if __name__ == "__main__":
    sys.exit(macro.main_guard(records))
