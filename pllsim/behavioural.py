import math


def oscillator_and_dividers(fit, ratio, first_edge, coarse="coarse", fine="fine", fb="fb", vss="vss"):
    """Behavioural oscillator with the feedback path folded in, for the settling run.

    The oscillator's phase runs on a quadrature pair (x, y) at the feedback rate,
    f(coarse, fine) / ratio, so that the time step follows the detector and not the
    oscillator. fb rises when x crosses zero going up. The first such edge falls at
    first_edge, and the feedback path's delay is part of that time. The control
    nodes see the oscillator's measured input capacitance and nothing else."""
    f0, kc, kc2, kf = fit["f0"], fit["kc"], fit["kc2"], fit["kf"]
    vc0, vf0 = fit["vc0"], fit["vf0"]
    omega0 = 2 * math.pi * f0 / ratio
    theta = -omega0 * first_edge
    frequency = (f"({f0:.9e} + {kc:.9e}*(v({coarse})-{vc0}) + {kc2:.9e}*(v({coarse})-{vc0})^2"
                 f" + {kf:.9e}*(v({fine})-{vf0}))")
    omega = f"(6.283185307179586*{frequency}/{ratio})"
    restore = "2e8*(1-v(osc_x)^2-v(osc_y)^2)"
    return "\n".join([
        f"Cosc_coarse {coarse} {vss} {fit['c_coarse']:.6e}",
        f"Cosc_fine {fine} {vss} {fit['c_fine']:.6e}",
        "Cosc_x osc_x 0 1p",
        "Cosc_y osc_y 0 1p",
        f"Bosc_x 0 osc_x I = 1p*(-{omega}*v(osc_y) + {restore}*v(osc_x))",
        f"Bosc_y 0 osc_y I = 1p*({omega}*v(osc_x) + {restore}*v(osc_y))",
        # the feedback divider's output stage: rail-to-rail edges of about 25 ps behind 200 Ohm
        "Bfb_edge fb_edge 0 V = {vdd}/2*(1+tanh(v(osc_x)/0.02))",
        f"Rfb_out fb_edge {fb} 200",
        f".ic v(osc_x)={math.sin(theta):.9f} v(osc_y)={-math.cos(theta):.9f}",
    ])
