"""Noise sources of the jitter budget at one corner's 600 MHz point, run by hand on the extracted ring."""

import argparse
import json
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from bauquad import measure, ringnoise, spice  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
REPORT_HZ = (1e5, 1e6, 1e7)


def load(path):
    if not path.exists():
        raise ringnoise.NoiseError(f"{path} is missing; run benches/model.py at this corner first")
    return json.loads(path.read_text())


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", required=True)
    parser.add_argument("--point", required=True,
                        help="folder of the model bench's model_params.json and model_point.json")
    parser.add_argument("--workdir", default="build/ring_noise")
    parser.add_argument("--cells", default="build/cells_extracted")
    options = parser.parse_args()
    log = lambda text: print(f"# {text}", flush=True)
    started = time.time()

    try:
        point = load(Path(options.point) / "model_point.json")
        params = load(Path(options.point) / "model_params.json")
        if params.get("corner") != options.corner:
            raise ringnoise.NoiseError(f"{options.point} holds corner {params.get('corner')}, "
                                       f"not {options.corner}")
        bench = spice.Bench.hand(options.corner, Path(options.workdir) / options.corner,
                                 cells_from=options.cells)
        origin = "extracted ring" if "extracted" in str(options.cells) else "schematic"
        found, info = ringnoise.sources(bench, point["band"], point["vctrl"], point["settled"],
                                        params, log=log, origin=origin)
    except (spice.SimulationError, measure.MeasureError, KeyError) as error:
        print(f"# ring noise failed: {error}", file=sys.stderr)
        return 1
    elapsed = time.time() - started
    info["run_s"] = elapsed
    (bench.workdir / "noise_sources.json").write_text(json.dumps(found, indent=1) + "\n")
    (bench.workdir / "noise_info.json").write_text(json.dumps(info, indent=1) + "\n")

    # DENSITIES AT THE REPORTED OFFSETS
    for entry in found:
        values = [float(ringnoise.np.interp(at, entry["freq_hz"], entry["psd"])) for at in REPORT_HZ]
        print(f"{entry['name']:<17} {entry['path']:<9} " + "  ".join(f"{value:.3e}" for value in values))
    print(f"l_1mhz_dbc = {info['l_1mhz_dbc']:.2f}")
    print(f"l_1mhz_thermal_dbc = {info['l_1mhz_thermal_dbc']:.2f}")
    print(f"ring_power_mw = {info['ring_power_w'] * 1e3:.3f}")
    print(f"carrier_mhz = {info['carrier_hz'] / 1e6:.2f}")
    print(f"fom_db = {info['fom_db']:.2f}")
    print(f"fom_thermal_db = {info['fom_thermal_db']:.2f}")
    print(f"fom_limit_db = {info['fom_limit_db']:.2f}")
    print(f"linearity_pct = {100 * info['linearity_error']:.1f}")
    print(f"run_s = {elapsed:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
