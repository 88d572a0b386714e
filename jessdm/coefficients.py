"""The iteration follows the thesis "Low Power Continuous-Time Delta-Sigma ADC:
The robustness of finite amplifier GBW compensation" (section 3.4, appendix
C.1), with the pole of each summing node taken from the physical element
values and the designed loop delay td added to both GBW delays of its
equation 3.26.  Times are in units of Ts and poles in units of fs.
"""

import argparse
import math
import sys
from dataclasses import dataclass, replace

FS = 6.4e6
K1 = 0.25
K2_IDEAL = 0.375


@dataclass(frozen=True)
class Coefficients:
    k1: float
    kv: float
    k2: float
    kh: float
    ge1: float
    ge2: float
    tau1: float
    tau2: float
    iterations: int


@dataclass(frozen=True)
class Elements:
    r1: float
    rdac1: float
    r2: float
    rdac2: float
    rh: float
    c1: float
    c2: float


def feedback_delays(w1, w2):
    """GBW-induced delays tau_D1st and tau_D2nd (thesis equations 3.24, 3.25)."""
    if w1 <= 0 or w2 <= 0:
        raise ValueError("summing-node poles must be positive")
    tau1 = (1 - math.exp(-w2)) / w2
    if abs(w1 - w2) < 1e-9 * max(w1, w2):
        # equal poles: the limit of equation 3.25
        w = w1
        return tau1, 2 * (1 - math.exp(-w)) / w - math.exp(-w)
    tau2 = (w1 ** 2 * (1 - math.exp(-w2)) - w2 ** 2 * (1 - math.exp(-w1))) / (w1 * w2 * (w1 - w2))
    return tau1, tau2


def compensated(tau1, tau2):
    """k2 and kh that match the ideal loop for the given delays (equation 3.26)."""
    k2 = (6 * tau1 + 4 * tau1 * tau2 - tau2 ** 2) / (8 * tau1)
    kh = (3 * tau1 + 2 * tau1 * tau2 - tau2 ** 2) / (4 * tau1)
    return k2, kh


def derive(c, td=0.0, scale1=1.0, scale2=1.0, tolerance=1e-12, max_iterations=500):
    """Iterate delays and coefficients to a fixed point.

    c is GBW / (2 pi fs), td the loop delay in Ts, scale1 and scale2 the
    state scaling of x1 and x2 against the unscaled loop.  The returned
    coefficients are those of the unscaled loop; the physical integrator
    gains are k times the scaling (see elements()).
    """
    if c <= 0:
        raise ValueError("c must be positive")
    if td < 0 or td >= 0.5:
        raise ValueError("td must lie in [0, 0.5) Ts")
    if scale1 <= 0 or scale2 <= 0:
        raise ValueError("state scaling must be positive")

    gbw = 2 * math.pi * c

    # gain error of the first integrator, corrected through kv
    w1 = gbw + (K1 + K1) * scale1
    ge1 = gbw / w1
    kv = 1 / ge1

    k2, kh = K2_IDEAL, 0.0
    for iteration in range(1, max_iterations + 1):
        w2 = gbw + (kv * scale2 / scale1 + k2 * scale2 + kh * scale2)
        tau1, tau2 = feedback_delays(w1, w2)
        new_k2, new_kh = compensated(tau1 + td, tau2 + td)
        converged = abs(new_k2 - k2) < tolerance and abs(new_kh - kh) < tolerance
        k2, kh = new_k2, new_kh
        if converged:
            break
    else:
        raise RuntimeError(f"no convergence after {max_iterations} iterations (c = {c}, td = {td})")

    w2 = gbw + (kv * scale2 / scale1 + k2 * scale2 + kh * scale2)
    tau1, tau2 = feedback_delays(w1, w2)
    return Coefficients(K1, kv, k2, kh, ge1, gbw / w2, tau1 + td, tau2 + td, iteration)


def elements(coefficients, c1, c2, scale1, scale2, fs=FS):
    """Per-side resistors for given capacitors: 1/(R C) = k fs times the state scaling."""
    def resistor(gain, capacitor):
        return 1 / (gain * fs * capacitor)

    k = coefficients
    return Elements(
        r1=resistor(k.k1 * scale1, c1),
        rdac1=resistor(k.k1 * scale1, c1),
        r2=resistor(k.kv * scale2 / scale1, c2),
        rdac2=resistor(k.k2 * scale2, c2),
        rh=resistor(k.kh * scale2, c2),
        c1=c1,
        c2=c2,
    )


DESIGN = dict(c=0.5, td_ns=4.0, scale1=0.25, scale2=0.1, c1=25e-12, c2=6.25e-12)


# the passives move every RC product from 0.825 (bcs, fast_hot) to 1.2 times (wcs, slow_cold) of design,
# and C1 at 1.25 times its derived value gave the best worst-corner peak SNDR of the model's search over that spread
CENTRING = dict(c1=1.25)


def design(td_ns=DESIGN["td_ns"]):
    """Coefficients and per-side elements of the design set at the loop delay td_ns."""
    k = derive(DESIGN["c"], td_ns * 1e-9 * FS, DESIGN["scale1"], DESIGN["scale2"])
    return k, elements(k, DESIGN["c1"], DESIGN["c2"], DESIGN["scale1"], DESIGN["scale2"])


def drawn(derived, centring=CENTRING):
    """The elements as drawn: the derived set with each centred element scaled by its factor."""
    for name, factor in centring.items():
        if name not in Elements.__dataclass_fields__:
            raise ValueError(f"no element {name}")
        if factor <= 0:
            raise ValueError(f"{name}: factor {factor} must be positive")
    return replace(derived, **{name: getattr(derived, name) * factor for name, factor in centring.items()})


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jessdm.coefficients",
                                     description="compensated loop coefficients and element values")
    parser.add_argument("--c", type=float, default=DESIGN["c"], help="GBW / (2 pi fs)")
    parser.add_argument("--td-ns", type=float, default=DESIGN["td_ns"], help="loop delay")
    parser.add_argument("--scale1", type=float, default=DESIGN["scale1"])
    parser.add_argument("--scale2", type=float, default=DESIGN["scale2"])
    parser.add_argument("--c1", type=float, default=DESIGN["c1"])
    parser.add_argument("--c2", type=float, default=DESIGN["c2"])
    args = parser.parse_args(argv)

    td = args.td_ns * 1e-9 * FS
    k = derive(args.c, td, args.scale1, args.scale2)
    e = elements(k, args.c1, args.c2, args.scale1, args.scale2)
    print(f"c = {args.c}, td = {args.td_ns} ns ({td:.4f} Ts), x1 scale {args.scale1}, x2 scale {args.scale2}")
    print(f"k1 = {k.k1:.4f}  kv = {k.kv:.4f}  k2 = {k.k2:.4f}  kh = {k.kh:.4f}  GE1 = {k.ge1:.4f}  GE2 = {k.ge2:.4f}")
    print(f"tau_D1st + td = {k.tau1:.4f} Ts  tau_D2nd + td = {k.tau2:.4f} Ts  ({k.iterations} iterations)")
    print(f"R1 = Rdac1 = {e.r1 / 1e3:.1f} kOhm  C1 = {e.c1 * 1e12:.2f} pF")
    print(f"R2 = {e.r2 / 1e3:.1f} kOhm  Rdac2 = {e.rdac2 / 1e3:.1f} kOhm  Rh = {e.rh / 1e3:.1f} kOhm  C2 = {e.c2 * 1e12:.2f} pF")

    # drawn values
    d = drawn(e)
    for name, factor in CENTRING.items():
        value = getattr(d, name)
        text = f"{value * 1e12:.2f} pF" if name.startswith("c") else f"{value / 1e3:.1f} kOhm"
        print(f"drawn, centred on the passives' spread: {name.upper()} = {text} ({factor:g} times derived)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
