# ==================================================================================================
# make_cases.py
# hrr logs with known bb phases for the load-check tests
# ==================================================================================================

# The logs in this folder are written by this script (python3 make_cases.py). Every phase is the ideal
# progression of n x 45 degrees a path from a bin's offset, plus the case's deviations, so the
# deviations are exact to the printed digits.

import os

HERE  = os.path.dirname(os.path.abspath(__file__))
PATHS = 8

# Offsets of the third's and the fifth's bins, degrees
THIRD_OFFSET = 12.5
FIFTH_OFFSET = -31.25


def wrap(angle):
    wrapped = (angle + 180.0) % 360.0 - 180.0
    return 180.0 if wrapped == -180.0 else wrapped


def phases(offset, harmonic, deviations):
    return [wrap(offset + harmonic * 45.0 * k + deviations.get(k, 0.0)) for k in range(PATHS)]


def log(windows, drop=None, garble=None):
    lines = [
        "Circuit: * hrr.sp",
        "lo_cycles = 1.200000e+02",
        "points_per_cycle = 8.720000e+02",
    ]
    for suffix, third, fifth in windows:
        lines += [f"gconv_ms{suffix} = 4.591000e+01", f"hrr3_db{suffix} = 4.596000e+01", f"hrr5_db{suffix} = 4.656000e+01"]
        for k in range(PATHS):
            for bin_name, values in (("third", third), ("fifth", fifth)):
                name = f"bb{k}_{bin_name}_deg{suffix}"
                if name == drop:
                    continue
                value = f"{values[k]:.6e}"
                if name == garble:
                    value = value[:4] + "x" + value[5:]
                lines.append(f"{name} = {value}")
    lines += ["Transient analysis time = 512.3", "Transient timepoints = 104650"]
    return "\n".join(lines) + "\n"


def window(third_deviations, fifth_deviations, suffix="", third_offset=THIRD_OFFSET, fifth_offset=FIFTH_OFFSET):
    return (suffix, phases(third_offset, 3, third_deviations), phases(fifth_offset, 5, fifth_deviations))


def case(third_deviations, fifth_deviations, **options):
    damage = {key: options.pop(key) for key in ("drop", "garble") if key in options}
    return log([window(third_deviations, fifth_deviations, **options)], **damage)


# The third's bin is not held, so 0.5 degree there passes
CASES = {
    "inside.txt":       case({0: 0.5, 4: -0.5}, {3: 0.099, 7: -0.099}),
    "past_high.txt":    case({}, {3: 0.101, 7: -0.099}),
    "past_low.txt":     case({}, {3: 0.099, 7: -0.101}),
    "worst_bb5.txt":    case({}, {2: 0.3, 5: -0.4}),
    "worst_bb2.txt":    case({}, {2: -0.4, 5: 0.3}),
    "wrap.txt":         case({2: 0.06, 6: -0.06}, {1: 0.08, 5: -0.08}, third_offset=-179.97, fifth_offset=179.95),
    "no_bb6_fifth.txt": case({}, {}, drop="bb6_fifth_deg"),
    "garbled.txt":      case({}, {}, garble="bb3_fifth_deg"),
    "two_windows.txt":  log([window({}, {3: 0.3}, "_50"), window({}, {3: 0.05, 7: -0.05}, "_150")]),
}

for name, text in CASES.items():
    with open(os.path.join(HERE, name), "w") as out:
        out.write(text)
