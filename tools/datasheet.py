import csv
import datetime
import json
import pathlib
import subprocess
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "signoff"
DOC = ROOT / "doc"
PLOTS = DOC / "plots"
CORNERS = ["typ", "ss_3v0_-40", "ff_3v6_105"]
CONFIGS = ["cicbiquad", "crossings", "uvc_core"]
MODES = ["lp", "hp", "bp", "notch", "ap"]
MODE_NAMES = {"lp": "low-pass", "hp": "high-pass", "bp": "band-pass", "notch": "notch", "ap": "all-pass"}

# SOURCES
# The netlist that each bench simulates. The conveyor core is extracted, the other leaf cells are schematics.
CORE_BENCHES = {"loop_follower", "loop_zbuf", "loop_zinv", "port", "psrr_follower", "psrr_zbuf", "psrr_zinv"}
SCHEMATIC_BENCHES = {"startup", "insel", "rtrim", "loop_outbuf", "psrr_outbuf"}
SOURCES = {
    "model": "model against transistors",
    "logic": "RTL in Icarus",
    "flow": "ctrl routed by OpenROAD",
    "rules": "drawn layout",
    "mode_change": "core extracted, others schematic, ctrl RTL in d_cosim",
}


class Missing(Exception):
    pass


def source_of(bench):
    if bench in SOURCES:
        return SOURCES[bench]
    if bench in CORE_BENCHES:
        return "extracted"
    if bench in SCHEMATIC_BENCHES:
        return "schematic"
    return "core extracted, others schematic"


# RAW FILES
def read_raw(path):
    """Last plot of an ngspice ASCII raw file, as a dict of numpy arrays."""
    if not path.is_file():
        raise Missing(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if "Binary:" in lines:
        raise Missing(f"{path}: binary raw file")
    starts = [i for i, line in enumerate(lines) if line.startswith("Plotname:")]
    head = lines[starts[-1]:]
    count = int(next(line for line in head if line.startswith("No. Variables:")).split(":")[1])
    points = int(next(line for line in head if line.startswith("No. Points:")).split(":")[1])
    first = next(i for i, line in enumerate(head) if line.startswith("Variables:"))
    names = [head[first + 1 + k].split()[1] for k in range(count)]
    values = next(i for i, line in enumerate(head) if line.startswith("Values:"))
    tokens = " ".join(head[values + 1:]).split()
    if len(tokens) < points * (count + 1):
        raise Missing(f"{path}: {len(tokens)} values for {points} points of {count} vectors")
    data = {name: [] for name in names}
    for point in range(points):
        row = tokens[point * (count + 1) + 1:(point + 1) * (count + 1)]
        for name, token in zip(names, row):
            if "," in token:
                real, imaginary = token.split(",")
                data[name].append(complex(float(real), float(imaginary)))
            else:
                data[name].append(float(token))
    return {name: np.array(vector) for name, vector in data.items()}


def axis(data, name):
    return np.real(data[name])


# LIMITS AND FIGURES
def spec_rows(config):
    rows = []
    for path in [ROOT / "signoff" / f"{config}.limits.toml", ROOT / "signoff" / f"{config}.toml"]:
        if not path.is_file():
            continue
        text = tomllib.loads(path.read_text())
        rows += text.get("spec", [])
    return rows


def values(config):
    path = BUILD / config / "spec" / "values.csv"
    if not path.is_file():
        raise Missing(f"{path}: no such file; run signoff run signoff/{config}.toml first")
    with path.open() as handle:
        return list(csv.DictReader(handle))


def report(config):
    path = BUILD / config / "report.json"
    if not path.is_file():
        raise Missing(f"{path}: no such file; run signoff run signoff/{config}.toml first")
    return json.loads(path.read_text())


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']} to {row['max']}{unit}"
    if "min" in row:
        return f"at least {row['min']}{unit}"
    return f"at most {row['max']}{unit}"


def worst(row, numbers):
    if not numbers:
        return None
    if "min" in row and "max" in row:
        middle = (row["min"] + row["max"]) / 2
        return max(numbers, key=lambda value: abs(value - middle))
    if "min" in row:
        return min(numbers)
    return max(numbers)


def number(value):
    if value is None:
        return ""
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    magnitude = abs(value)
    if magnitude >= 100:
        return f"{value:.1f}"
    if magnitude >= 1:
        return f"{value:.2f}"
    return f"{value:.3g}"


def spread(row, numbers):
    """One corner's figure, or the span of its samples."""
    if not numbers:
        return ""
    if len(numbers) == 1:
        return number(numbers[0])
    return f"{number(min(numbers))} to {number(max(numbers))}"


def row_table(config, crossings_values):
    rows = spec_rows(config)
    table = values(config)
    items = {item["name"]: item for item in report(config)["checks"]["spec"]["items"]}
    lines = ["| row | limit | typ | ss_3v0_-40 | ff_3v6_105 | crossed corners, worst | source | status |",
             "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        name = row["name"]
        bench = row["figure"].split(".")[0]
        cells = []
        for corner in CORNERS:
            numbers = [float(entry["value"]) for entry in table
                       if entry["row"] == name and entry["where"].split(" ")[0] == corner]
            cells.append(spread(row, numbers))
        crossed = [float(entry["value"]) for entry in crossings_values if entry["row"] == name]
        item = items.get(name)
        if row.get("stretch"):
            # A stretch row gates nothing, so the report lists it in a note: judge its figures here.
            every = [float(entry["value"]) for entry in table if entry["row"] == name]
            met = every and all(row.get("min", -np.inf) <= value <= row.get("max", np.inf) for value in every)
            status = "stretch, met" if met else "stretch, missed"
        elif item is None:
            raise Missing(f"row {name} is not in the report of signoff/{config}.toml")
        else:
            status = item["status"]
            if "pending" in item:
                status += f" (pending: {item['pending']})"
        about = row.get("about", name)
        lines.append(f"| {about} | {limit_text(row)} | " + " | ".join(cells)
                     + f" | {number(worst(row, crossed))} | {source_of(bench)} | {status} |")
    return lines


def crossings_only_table(crossings_values):
    main = {row["name"] for row in spec_rows("cicbiquad")}
    corners = sorted({entry["where"].split(" ")[0] for entry in crossings_values})
    items = {item["name"]: item for item in report("crossings")["checks"]["spec"]["items"]}
    lines = ["| row | limit | " + " | ".join(corners) + " | source | status |",
             "|---|---|" + "---|" * len(corners) + "---|---|"]
    for row in spec_rows("crossings"):
        if row["name"] in main:
            continue
        cells = []
        for corner in corners:
            numbers = [float(entry["value"]) for entry in crossings_values
                       if entry["row"] == row["name"] and entry["where"].split(" ")[0] == corner]
            cells.append(spread(row, numbers))
        status = items.get(row["name"], {}).get("status", "not in the report")
        lines.append(f"| {row.get('about', row['name'])} | {limit_text(row)} | " + " | ".join(cells)
                     + f" | {source_of(row['figure'].split('.')[0])} | {status} |")
    return lines


# PLOTS
def figure(name, size=(6.4, 4.0)):
    fig = plt.figure(figsize=size, dpi=90)
    return fig, name


def save(fig, name):
    PLOTS.mkdir(parents=True, exist_ok=True)
    fig.tight_layout()
    fig.savefig(PLOTS / f"{name}.png")
    plt.close(fig)
    return f"plots/{name}.png"


def spec_dir(config, bench, where):
    return BUILD / config / "spec" / bench / where


def plot_modes():
    fig, name = figure("modes", (9.0, 5.4))
    for index, mode in enumerate(MODES):
        ax = fig.add_subplot(2, 3, index + 1)
        for corner in CORNERS:
            data = read_raw(spec_dir("cicbiquad", "modes", corner) / f"modes_{mode}.raw")
            ax.semilogx(axis(data, "frequency"), 20 * np.log10(np.abs(data["v(out)"])), label=corner)
        ax.set_title(MODE_NAMES[mode], fontsize=9)
        ax.set_ylim(-40, 5)
        ax.grid(True, which="both", alpha=0.3)
        ax.tick_params(labelsize=7)
    ax = fig.add_subplot(2, 3, 6)
    for corner in CORNERS:
        data = read_raw(spec_dir("cicbiquad", "modes", corner) / "modes_ap.raw")
        ax.semilogx(axis(data, "frequency"), np.degrees(np.unwrap(np.angle(data["v(out)"]))), label=corner)
    ax.set_title("all-pass phase (deg)", fontsize=9)
    ax.grid(True, which="both", alpha=0.3)
    ax.tick_params(labelsize=7)
    ax.legend(fontsize=7)
    fig.supxlabel("frequency (Hz)", fontsize=9)
    fig.supylabel("gain (dB)", fontsize=9)
    return save(fig, name)


def plot_psrr():
    fig, name = figure("psrr")
    ax = fig.add_subplot(1, 1, 1)
    for corner, colour in zip(CORNERS, ("C0", "C1", "C2")):
        for raw, style, mode in (("psrr.raw", "-", "LP"), ("psrr_ap.raw", "--", "AP")):
            data = read_raw(spec_dir("cicbiquad", "psrr", corner) / raw)
            ax.semilogx(axis(data, "frequency"), -20 * np.log10(np.abs(data["v(out)"])),
                        style, color=colour, label=f"{corner} {mode}")
    ax.plot([1e4], [45], "kv", label="limits")
    ax.plot([1e6], [20], "kv")
    ax.plot([1e3, 50e6], [30, 30], "k:", label="band budget")
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("PSRR, vdd to out (dB)")
    ax.set_title("supply rejection, low-pass and all-pass, nominal runs")
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=8)
    return save(fig, name)


def plot_allpass():
    fig, name = figure("allpass", (9.0, 3.4))
    for index, corner in enumerate(CORNERS):
        ax = fig.add_subplot(1, 3, index + 1)
        samples = sorted((BUILD / "cicbiquad" / "spec" / "allpass").glob(f"{corner}_sample_*"))
        if not samples:
            raise Missing(f"no mismatch samples of the allpass bench at {corner}")
        for sample in samples:
            data = read_raw(sample / "allpass.raw")
            frequency = axis(data, "frequency")
            band = (frequency >= 1e3) & (frequency <= 5e5)
            ax.semilogx(frequency[band], 20 * np.log10(np.abs(data["v(out)"][band])), lw=0.7)
        ax.set_title(f"{corner}, {len(samples)} samples", fontsize=9)
        ax.grid(True, which="both", alpha=0.3)
        ax.tick_params(labelsize=7)
    fig.supxlabel("frequency (Hz)", fontsize=9)
    fig.supylabel("all-pass gain (dB)", fontsize=9)
    return save(fig, name)


def block_noise():
    path = spec_dir("cicbiquad", "noise", "typ") / "post.log"
    if not path.is_file():
        raise Missing(f"{path}: no such file")
    shares = {}
    for line in path.read_text().splitlines():
        name, _, value = line.partition(" = ")
        if name.startswith("noise_") and name.endswith("_uvrms") and name not in (
                "noise_uvrms", "noise_check_uvrms", "noise_sources_uvrms", "noise_network_hand_uvrms"):
            shares[name[len("noise_"):-len("_uvrms")]] = float(value)
    if not shares:
        raise Missing(f"{path}: no block figures")
    return shares


def plot_noise():
    fig, name = figure("noise", (9.0, 3.6))
    data = read_raw(spec_dir("cicbiquad", "noise", "typ") / "noise_density.raw")
    ax = fig.add_subplot(1, 2, 1)
    ax.loglog(axis(data, "frequency"), 1e9 * np.real(data["onoise_spectrum"]))
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("output noise (nV/rtHz)")
    ax.set_title("low-pass mode, typ", fontsize=9)
    ax.grid(True, which="both", alpha=0.3)
    shares = block_noise()
    ax = fig.add_subplot(1, 2, 2)
    names = sorted(shares, key=shares.get)
    ax.barh(names, [shares[block] for block in names])
    ax.set_xlabel("share, 10 Hz to 1 MHz (uVrms)")
    ax.set_title("each block's share", fontsize=9)
    ax.tick_params(labelsize=7)
    return save(fig, name)


def plot_loop():
    fig, name = figure("loop", (6.4, 5.0))
    gain = fig.add_subplot(2, 1, 1)
    phase = fig.add_subplot(2, 1, 2, sharex=gain)
    for corner in CORNERS:
        data = read_raw(spec_dir("cicbiquad", "loop_uvc", corner) / "loop_uvc_lp.raw")
        frequency = axis(data, "frequency")
        gain.semilogx(frequency, 20 * np.log10(np.abs(data["t"])), label=corner)
        phase.semilogx(frequency, np.degrees(np.unwrap(np.angle(data["t"]))), label=corner)
    gain.set_ylabel("loop gain (dB)")
    gain.set_title("conveyor loop, broken at z- into C1, low-pass mode", fontsize=9)
    gain.grid(True, which="both", alpha=0.3)
    gain.legend(fontsize=8)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.grid(True, which="both", alpha=0.3)
    return save(fig, name)


def plot_startup():
    fig, name = figure("startup")
    ax = fig.add_subplot(1, 1, 1)
    for corner in CORNERS:
        data = read_raw(spec_dir("cicbiquad", "startup", corner) / "startup.raw")
        ax.plot(1e6 * axis(data, "time"), 1e6 * np.abs(axis(data, "i(vm1)")), label=corner)
    ax.axvspan(0, 10, color="0.9", label="supply ramp")
    ax.set_xlabel("time (us)")
    ax.set_ylabel("bias current (uA)")
    ax.set_title("bias start-up on a 10 us supply ramp", fontsize=9)
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=8)
    return save(fig, name)


def plot_mode_change():
    fig, name = figure("mode_change")
    ax = fig.add_subplot(1, 1, 1)
    for corner in CORNERS:
        data = read_raw(spec_dir("cicbiquad", "mode_change", corner) / "mode_change.raw")
        ax.plot(1e6 * axis(data, "time"), 1e3 * (axis(data, "v(out)") - axis(data, "v(vmid)")), label=corner)
    for edge, text in [(5, "LP"), (65, "BP"), (125, "LP"), (185, "trim 4")]:
        ax.axvline(edge, color="0.6", lw=0.8)
        ax.text(edge + 1, 128, text, fontsize=8)
    ax.set_ylim(-40, 140)
    ax.set_xlabel("time (us)")
    ax.set_ylabel("out - vmid (mV)")
    ax.set_title("mode and trim written through ctrl, 100 mV input step", fontsize=9)
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=8, loc="lower right")
    return save(fig, name)


# TEXT
def readme_section(title):
    lines = (ROOT / "README.md").read_text().splitlines()
    start = lines.index(f"## {title}")
    end = next((i for i in range(start + 1, len(lines)) if lines[i].startswith("## ")), len(lines))
    return [line for line in lines[start + 1:end]]


def run_text():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True, check=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True, check=True).stdout.strip()
    stamps = []
    for config in CONFIGS:
        stamp = datetime.datetime.fromtimestamp((BUILD / config / "report.json").stat().st_mtime,
                                                datetime.timezone.utc)
        verdict = report(config)["verdict"]
        stamps.append(f"signoff/{config}.toml ended SIGNOFF {verdict} at {stamp:%Y-%m-%d %H:%M} UTC")
    state = " with uncommitted changes" if dirty else ""
    return commit, state, stamps


def main():
    crossings_values = values("crossings")
    commit, state, stamps = run_text()
    plots = {
        "The five modes at the three corners": plot_modes(),
        "Supply rejection against frequency": plot_psrr(),
        "All-pass magnitude over the mismatch samples": plot_allpass(),
        "Output noise density and each block's share": plot_noise(),
        "Conveyor loop gain": plot_loop(),
        "Bias start-up on the 10 us supply ramp": plot_startup(),
        "Mode and trim change under ctrl": plot_mode_change(),
    }

    lines = ["# cicbiquad datasheet", ""]
    lines += [
        "cicbiquad is a continuous-time universal biquad for the analog front end of an IHP SG13G2 "
        "microcontroller. One universal voltage conveyor and its RC network form a three-input filter "
        "with f0 = 100 kHz and Q = 1. Three select bits give low-pass, high-pass, band-pass, notch or "
        "all-pass, and a 4-bit code trims f0. Its main figure is supply rejection at 1 MHz, held at every "
        "corner. The analog part runs from 3.0 to 3.6 V and -40 to 105 C, and the ctrl register bank from 1.2 V.",
        "",
        f"Every figure below comes from the reports of `signoff run` on commit {commit}{state}, "
        "as written by `make datasheet`:",
        "",
    ]
    lines += [f"- {stamp}" for stamp in stamps]
    lines += ["", "## Pins"] + readme_section("Pins")
    lines += ["## Registers"] + readme_section("Registers")
    lines += [
        "## Performance",
        "",
        "Each corner column gives the figure, or for rows with mismatch samples the span of the 20 samples. "
        "The crossed corners (slow and fast MOS against opposed passives) come from signoff/crossings.toml. "
        "The source says which netlist the bench simulates: the conveyor core (uvc_follower, uvc_cdiff, "
        "zbuf, zinv) from its drawn layout extracted with C only, the other leaf cells from their schematics "
        "with estimated wire loads, or the behavioural model.",
        "",
        "f0 is read as the frequency where the low-pass phase crosses -90 degrees, which on this filter lies "
        "below the band-pass centre and below the natural frequency of the pole pair. The follower phase margins "
        "are taken with ideal 5 uA bias sources and single resistors at code 8, so they leave out the fast "
        "corner's higher bias current and the trim strings' distributed capacitance, which both lower the margin. "
        "The lowest follower margin below is the lowest on that bench, not the filter's worst case.",
        "",
    ]
    lines += row_table("cicbiquad", crossings_values)
    lines += ["", "### Crossed corners only", "",
              "These rows of signoff/crossings.toml have no counterpart in the main configuration.", ""]
    lines += crossings_only_table(crossings_values)
    lines += ["", "### Drawn core", "",
              "The follower row is taken as in the performance table, with ideal 5 uA bias sources and single "
              "resistors at code 8.", ""]
    lines += row_table("uvc_core", [])
    core_checks = report("uvc_core")["checks"]
    lines.append("")
    names = {"drc": "DRC, the kit's deck", "lvs": "LVS against the schematics", "pex": "extraction, C only"}
    for check, title in names.items():
        result = core_checks[check]
        cells = ", ".join(f"{item['name']} {item['status']}" for item in result["items"])
        lines.append(f"- {title}: {result['status']} ({cells})")
    lines += ["", "## Plots", ""]
    for title, path in plots.items():
        lines += [f"### {title}", "", f"![{title}]({path})", ""]
    lines += ["### Conveyor core layout", "", "![conveyor core layout](uvc_core.png)", ""]
    lines += ["## Pending", "",
              "Rows and parts not met or not built yet, as signoff/pending lists them:", "", "```"]
    lines += (ROOT / "signoff" / "pending").read_text().rstrip("\n").splitlines()
    lines += ["```", ""]
    (DOC / "datasheet.md").write_text("\n".join(lines))
    print(f"wrote {DOC / 'datasheet.md'} and {len(plots)} plots in {PLOTS}")


if __name__ == "__main__":
    try:
        main()
    except (Missing, KeyError, ValueError, StopIteration) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(1)
