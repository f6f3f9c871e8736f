"""Third harmonic of the fitted model at 250 mVppd output and 1 GHz."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "model"))
import macro  # noqa: E402

OUTPUT_VPPD = 0.25


def third_harmonic(corner):
    parameters, _, _ = macro.fitted(corner)
    model = macro.model_response(corner, parameters)
    hd3, output = macro.distortion(corner, parameters, model["gain_1g"], OUTPUT_VPPD)
    print(f"output_vppd = {output:.6g}")
    print(f"hd3_dbc = {hd3:.6g}")


if __name__ == "__main__":
    sys.exit(macro.main_guard(third_harmonic))
