"""Phase margin from a double-injection (Middlebrook) loop probe.

The stab bench breaks each loop at a pair of channel ports with a probe: a voltage
source from the driving side x to the driven side y, and a current source into x.
Run 1 injects 1 V and gives vx and vy; run 2 injects 1 A and gives ip, the probe
current from x to y. With Tv = -vx/vy and Ti = (1 - ip)/ip the return ratio is
T = (Tv Ti - 1) / (Tv + Ti + 2), and the phase margin is 180 degrees plus the phase
of T where |T| falls through one. |T| at the 1 MHz carrier is printed as
t_LOOP_1m, the least over a loop's files, where the sweep spans 1 MHz.

The gain loop's dc return ratio T0 cannot be read at low frequency, where the dc
path takes the loop over, so it is fitted: a single pole gives 1/|T|^2 = 1/T0^2 +
(f / fc)^2, a straight line in f^2 through |T| at 0.5 and 2 MHz. T0 is printed as
t0_gain; a fit that gives no finite T0 fails.
"""

import cmath
import math
import os
import sys

from spicedata import DataError, columns, need


def return_ratio(vx, vy, ip):
    """Middlebrook's return ratio from the two injections at one frequency."""
    if vy == 0 or ip == 0:
        raise DataError("probe data has a zero where the formula divides")
    tv = -vx / vy
    ti = (1 - ip) / ip
    if tv + ti + 2 == 0:
        raise DataError("probe data has a zero where the formula divides")
    return (tv * ti - 1) / (tv + ti + 2)


def unwrapped_phase(values):
    """Phases in degrees, unwrapped along the frequency axis."""
    phases = []
    for value in values:
        phase = math.degrees(cmath.phase(value))
        if phases:
            while phase - phases[-1] > 180:
                phase -= 360
            while phase - phases[-1] < -180:
                phase += 360
        phases.append(phase)
    return phases


def margins(frequency, ratio):
    """(frequency, phase margin) at each point where |T| falls through one."""
    if len(frequency) != len(ratio) or len(frequency) < 2:
        raise DataError("too few frequency points")
    phases = unwrapped_phase(ratio)
    found = []
    for index in range(len(frequency) - 1):
        m0, m1 = abs(ratio[index]), abs(ratio[index + 1])
        if m0 >= 1 > m1:
            span = math.log(m1) - math.log(m0)
            share = (0 - math.log(m0)) / span
            f0, f1 = math.log(frequency[index]), math.log(frequency[index + 1])
            at = math.exp(f0 + share * (f1 - f0))
            phase = phases[index] + share * (phases[index + 1] - phases[index])
            margin = (180 + phase + 180) % 360 - 180
            found.append((at, margin))
    return found


CARRIER = 1e6


def magnitude_at(frequency, ratio, target):
    """|T| at target, interpolated on log axes; None outside the sweep."""
    for index in range(len(frequency) - 1):
        f0, f1 = frequency[index], frequency[index + 1]
        if f0 <= target <= f1:
            m0, m1 = abs(ratio[index]), abs(ratio[index + 1])
            if m0 <= 0 or m1 <= 0:
                raise DataError("|T| is zero next to the carrier")
            share = (math.log(target) - math.log(f0)) / (math.log(f1) - math.log(f0)) if f1 > f0 else 0.0
            return math.exp(math.log(m0) + share * (math.log(m1) - math.log(m0)))
    return None


FIT_FREQUENCIES = (0.5e6, 2e6)


def single_pole_t0(frequency, ratio, points=FIT_FREQUENCIES):
    """(T0, unity crossing fc) of 1/|T|^2 = 1/T0^2 + (f/fc)^2 through two points."""
    magnitudes = [magnitude_at(frequency, ratio, point) for point in points]
    if any(value is None for value in magnitudes):
        raise DataError("the sweep does not span the T0 fit's frequencies")
    (f1, f2), (t1, t2) = points, magnitudes
    slope = (1 / t2 ** 2 - 1 / t1 ** 2) / (f2 ** 2 - f1 ** 2)
    floor = 1 / t1 ** 2 - slope * f1 ** 2
    if slope <= 0 or floor <= 0:
        raise DataError(f"|T| of {t1:.3g} and {t2:.3g} fit no single pole")
    return 1 / math.sqrt(floor), 1 / math.sqrt(slope)


def loop_ratio(path):
    table = columns(path, complex_vectors=("vx", "vy", "ip"))
    frequency, vx, vy, ip = need(table, "frequency", "vx", "vy", "ip", path=path)
    return frequency, [return_ratio(*point) for point in zip(vx, vy, ip)]


def loop_margin(path):
    """(frequency, least phase margin, |T| at the carrier or None) for one probe file."""
    frequency, ratio = loop_ratio(path)
    found = margins(frequency, ratio)
    if not found:
        low, high = abs(ratio[0]), abs(ratio[-1])
        raise DataError(f"{path}: |T| never falls through 1 (from {low:.3g} to {high:.3g})")
    return min(found, key=lambda item: item[1]) + (magnitude_at(frequency, ratio, CARRIER),)


def main(argv):
    """Arguments LOOP=FILE; each loop's least margin is printed as pm_LOOP_deg."""
    folder = os.environ.get("SIGNOFF_DIR", ".")
    worst = {}
    carrier = {}
    dc = {}
    try:
        if len(argv) < 2:
            raise DataError("usage: loopgain.py LOOP=FILE ...")
        for argument in argv[1:]:
            loop, _, name = argument.partition("=")
            if not loop or not name:
                raise DataError(f"not LOOP=FILE: {argument}")
            at, margin, t_carrier = loop_margin(os.path.join(folder, name))
            print(f"{loop}: {name} crosses at {at:.4g} Hz with {margin:.3g} deg")
            if loop not in worst or margin < worst[loop]:
                worst[loop] = margin
            if t_carrier is not None and (loop not in carrier or t_carrier < carrier[loop]):
                carrier[loop] = t_carrier
            if loop == "gain":
                t0, _ = single_pole_t0(*loop_ratio(os.path.join(folder, name)))
                if "gain" not in dc or t0 < dc["gain"]:
                    dc["gain"] = t0
    except DataError as error:
        print(f"loopgain: {error}", file=sys.stderr)
        return 2
    for loop, margin in worst.items():
        print(f"pm_{loop}_deg = {margin:.4g}")
    for loop, magnitude in carrier.items():
        print(f"t_{loop}_1m = {magnitude:.4g}")
    for loop, magnitude in dc.items():
        print(f"t0_{loop} = {magnitude:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
