"""The rating case, one converter and one divide-by-2, as an ASCII ngspice raw file."""

NAMES = ["v(vreg)", "v(a)", "v(y)", "v(z)"]
POINTS = [
    (0.0, [0.0, 0.0, 0.0, 0.0]),
    (1e-9, [2.5, 0.9, 0.3, 1.25]),
    (2e-9, [2.5, 1.1, 1.2, 0.4]),
]


def raw_text():
    lines = ["Title: Rating case: one converter and one divide-by-2", "Plotname: Transient Analysis",
             "Flags: real", f"No. Variables: {len(NAMES) + 1}", f"No. Points: {len(POINTS)}", "Variables:",
             "\t0\ttime\ttime"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(NAMES, 1)]
    lines.append("Values:")
    for index, (time, values) in enumerate(POINTS):
        lines.append(f" {index}\t{time:.15e}")
        lines += [f"\t{value:.15e}" for value in values]
    return "\n".join(lines) + "\n"


def write_raw(path):
    path.write_text(raw_text())
    return path
