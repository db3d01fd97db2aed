import os

import numpy as np

from pllsim import fit, loopdeck, ngspice, report

STOP = float(os.environ.get("SETTLE_FULL_STOP", "1.5e-6"))


def main():
    """The whole settling run on transistors: preset band, trim and coarse, then release with a 100 ps step."""
    folder = ngspice.work_folder()
    target = loopdeck.RATIO * loopdeck.REFERENCE
    band, model = fit.oscillator(folder, target)
    trim = fit.divider_trim(folder, target)
    first_ref = loopdeck.RELEASE + 2e-9
    vectors = "v(xpll.fb) v(xpll.fine) v(xpll.coarse) v(ref) vsupply#branch"
    deck = loopdeck.pll_deck("whole loop settling run on transistors", band, trim, loopdeck.RATIO,
                             loopdeck.VMID_PRESET, first_ref, loopdeck.RELEASE, STOP, vectors, "whole",
                             hold_until=loopdeck.RELEASE)
    data = ngspice.run(deck, folder, "whole", stop=STOP)
    edges, errors, figures = loopdeck.settle_figures(data, first_ref, fb="xpll.fb", prefix="whole")
    np.savetxt(folder / "whole_errors.txt", np.column_stack([edges, errors]), header="reference_edge_s phase_error_s")
    figures.update(band=band, trim=trim, whole_stop_us=STOP * 1e6, whole_cpu_seconds=data["cpu_seconds"])
    report.emit(figures)


if __name__ == "__main__":
    report.run(main, "whole settling run")
