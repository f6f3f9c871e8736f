"""Fit the model at this corner and hold it against the extracted macro."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "model"))
import macro  # noqa: E402


def compare(corner):
    parameters, figures, transistors = macro.fitted(corner)
    model = macro.model_response(corner, parameters)

    # fitted figures
    for name, value in parameters.items():
        print(f"fit_{name} = {value:.6g}")
    for name, value in figures.items():
        print(f"fit_{name} = {value:.6g}")
    print(f"resistance_ratio = {parameters['r_d'] / parameters['r_p']:.6g}")

    # model against transistors
    print(f"gain_transistors = {transistors['gain_1g']:.6g}")
    print(f"gain_model = {model['gain_1g']:.6g}")
    print(f"gain_error_pct = {100 * abs(model['gain_1g'] / transistors['gain_1g'] - 1):.6g}")
    print(f"bw_transistors_ghz = {transistors['bw_hz'] / 1e9:.6g}")
    print(f"bw_model_ghz = {model['bw_hz'] / 1e9:.6g}")

    # one stage from its schematic
    stage_transistors, stage_model = macro.stage_responses(corner, parameters)
    print(f"stage_gain_transistors = {stage_transistors['gain_1g']:.6g}")
    print(f"stage_gain_model = {stage_model['gain_1g']:.6g}")
    print(f"stage_error_pct = {100 * abs(stage_model['gain_1g'] / stage_transistors['gain_1g'] - 1):.6g}")
    print(f"stage_bw_transistors_ghz = {stage_transistors['bw_hz'] / 1e9:.6g}")
    print(f"stage_bw_model_ghz = {stage_model['bw_hz'] / 1e9:.6g}")

    # 1 MHz gain over 1 GHz gain; the transistors' AC figure has the thermal part's sign reversed
    print(f"shelf_model_pct = {100 * model['gain_1m'] / model['gain_1g']:.6g}")
    print(f"shelf_transistors_ac_pct = {100 * transistors['gain_1m'] / transistors['gain_1g']:.6g}")


if __name__ == "__main__":
    sys.exit(macro.main_guard(compare))
