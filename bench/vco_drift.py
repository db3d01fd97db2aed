import os
import pathlib

from bench import vco
from pllsim import ngspice, report

VMID = 0.35
TARGET = 7.0e9
SUPPLIES = (0.665, 0.70, 0.735)
TEMPERATURES = (-40, 25, 125)
NOMINAL = (0.70, 25)


def includes(vdd, temperature, root):
    models = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/ngspice/7nm_TT.pm"
    return "\n".join([
        f".include {models}",
        f".temp {temperature}",
        f".param vdd={vdd} rscale=1 cscale=1 cwire=0.15f",
        f'.include "{root / "analog/bias.sp"}"',
        f'.include "{root / "analog/vco.sp"}"',
    ])


def main():
    root = pathlib.Path.cwd().resolve()
    top = pathlib.Path(os.environ.get("SIGNOFF_DIR", "build/vco_drift")).resolve()
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")

    def folder(vdd, temperature):
        path = top / f"v{round(vdd * 1000)}_t{temperature}"
        path.mkdir(parents=True, exist_ok=True)
        (path / ".spiceinit").write_text(
            f"set num_threads=1\nset ng_nomodcheck\nosdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")
        return path

    # band nearest the target at the nominal point
    vdd, temperature = NOMINAL
    nominal = vco.run_points([(band, VMID, VMID) for band in range(16)], folder(vdd, temperature),
                             includes(vdd, temperature, root), vdd)
    band = min(range(16), key=lambda index: abs(nominal[index]["frequency"] - TARGET))
    centre = nominal[band]["frequency"]

    rows = []
    for vdd in SUPPLIES:
        for temperature in TEMPERATURES:
            if (vdd, temperature) == NOMINAL:
                frequency = centre
            else:
                result = vco.run_points([(band, VMID, VMID)], folder(vdd, temperature),
                                        includes(vdd, temperature, root), vdd)
                frequency = result[0]["frequency"]
            rows.append((vdd, temperature, frequency))

    print(f"band {band}, coarse and fine at {VMID} V, tt process")
    print("| supply (V) | temperature (C) | frequency (GHz) | change (%) |")
    print("|---|---|---|---|")
    for vdd, temperature, frequency in rows:
        print(f"| {vdd:.3f} | {temperature} | {frequency / 1e9:.4f} | {100 * (frequency / centre - 1):+.2f} |")
    low = min(row[2] for row in rows)
    high = max(row[2] for row in rows)
    print(f"drift_low_pct = {100 * (low / centre - 1):.3f}")
    print(f"drift_high_pct = {100 * (high / centre - 1):.3f}")


if __name__ == "__main__":
    report.run(main, "vco drift")
