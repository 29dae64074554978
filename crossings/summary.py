"""Tables of the runs made outside CI, read from their run folders under build/crossings."""

import re
import sys
from pathlib import Path

from ishex import spice

CORNERS = ["tt", "ss_cold", "ff_hot", "ss_cold_1v98", "ff_hot_1v62", "tt_cold", "tt_hot",
           "ff_hot_rc_high", "ss_cold_rc_low"]

FIGURES = {
    "ac": ["gain_db", "f_hp_hz", "f_lp_khz", "xcm_mv", "ocm_mv"],
    "noise": ["vn_uvrms"],
    "cmrr": ["cmrr_db"],
    "stab": ["pm_dm_deg", "pm_cm_deg", "a0_db"],
    "startup": ["settle_ms"],
    "rps": ["rps_null_mv"],
    "thd": ["range_mvpp", "cm_peak_mv", "xcm_mv"],
    "channel": ["gain_db", "test_gain_err_pct", "power_uw"],
    "rfi": ["shift_mv", "shift_p_mv", "shift_n_mv", "pair_mv", "switch_mv", "rps_mv", "xcm_mv"],
    "headroom": ["sink_margin_mv", "sink_vds_ut", "cascode_margin_mv", "cascode_vds_ut",
                 "load_margin_mv", "load_vds_ut", "load_cascode_margin_mv", "load_cascode_vds_ut",
                 "tail_margin_mv", "tail_cascode_margin_mv", "follower_margin_mv", "follower_source_margin_mv"],
}
FIGURES["rfi_electrode_high"] = FIGURES["rfi_electrode_low"] = FIGURES["rfi_tight"] = FIGURES["rfi"]
BAND = ["rfi_band_10", "rfi_band_30", "rfi", "rfi_band_300", "rfi_band_1000"]
FIGURES.update({bench: FIGURES["rfi"] for bench in BAND})
FIGURES["model_converge"] = ["rfi_shift_mv", "check_shift_mv", "tight_shift_mv", "rfi_against_tight_pct",
                              "convergence_pct"]

# signoff's words for a run or a row that gave nothing
FAILED = re.compile(r"failed|exited with|not measured|no value|error", re.IGNORECASE)
SAMPLE = re.compile(r"^(.*)_sample_(\d+)$")


class Section:
    def __init__(self, root, name):
        self.name = name
        self.folder = root / name
        self.log = root / f"{name}.log"
        self.cpu = root / "cpu" / f"{name}.txt"
        self.missing = []

    def runs(self, bench, subfolder=""):
        """Figures of every run of bench: {corner: {"nominal": values, "samples": [values]}}."""
        found = {}
        base = self.folder / subfolder / "spec" / bench
        for run in sorted(base.glob("*/")) if base.is_dir() else []:
            values = {}
            for log in ("run.log", "post.log", "command.log"):
                if (run / log).exists():
                    values.update(spice.read_values(run / log))
            match = SAMPLE.match(run.name)
            corner = match.group(1) if match else run.name
            entry = found.setdefault(corner, {"nominal": None, "samples": []})
            if match:
                entry["samples"].append(values)
            else:
                entry["nominal"] = values
        return found

    def value(self, values, figure, where):
        if values is None or figure not in values:
            self.missing.append(f"{where}: {figure}")
            return None
        return values[figure]

    def cell(self, entry, figure, where):
        """The nominal figure, then the least and greatest over the samples with their count."""
        parts = []
        if entry["nominal"] is not None:
            number = self.value(entry["nominal"], figure, where)
            parts.append("none" if number is None else fmt(number))
        if entry["samples"]:
            numbers = [self.value(values, figure, f"{where} sample") for values in entry["samples"]]
            numbers = [number for number in numbers if number is not None]
            parts.append(f"{fmt(min(numbers))} to {fmt(max(numbers))} ({len(numbers)})" if numbers else "none")
        return "; ".join(parts)

    def by_corner(self, benches, subfolder=""):
        rows, corners = [], []
        tables = {bench: self.runs(bench, subfolder) for bench in benches}
        for table in tables.values():
            corners += [corner for corner in table if corner not in corners]
        corners.sort(key=lambda corner: CORNERS.index(corner) if corner in CORNERS else len(CORNERS))
        for bench, table in tables.items():
            if not table:
                self.missing.append(f"{bench}: no run")
                continue
            for figure in FIGURES[bench]:
                rows.append([f"{bench}.{figure}"] + [
                    self.cell(table[corner], figure, f"{bench} {corner}") if corner in table else "not run"
                    for corner in corners])
        return ["figure"] + corners, rows

    def notes(self):
        """signoff's own lines about failed runs and missed rows, then the CPU time."""
        lines = []
        if self.log.exists():
            for line in self.log.read_text(errors="replace").splitlines():
                # the netlists that the runs used, in signoff's words
                if line.startswith("Not a sign-off.") and line.split(";")[0] not in lines:
                    lines.append(line.split(";")[0])
                if FAILED.search(line) or "missed" in line:
                    lines.append(line.strip())
                    if FAILED.search(line):
                        self.missing.append(line.strip()[:120])
        if self.cpu.exists():
            # time adds a line of its own when a command exits non-zero
            seconds = [float(word) for line in self.cpu.read_text().splitlines()
                       if line.split()[:1] == [self.name] for word in line.split()[1:3]]
            lines.append(f"CPU {sum(seconds) / 60:.1f} min (user and system, all processes)")
        return lines


def fmt(number):
    return f"{number:.4g}"


def render(header, rows):
    widths = [max(len(str(row[column])) for row in [header] + rows) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(text).ljust(width) for text, width in zip(header, widths)), rule]
    lines += ["  ".join(str(text).ljust(width) for text, width in zip(row, widths)) for row in rows]
    return "\n".join(lines + [rule])


def review_gmin(section):
    base, low = section.runs("ac", "base"), section.runs("ac", "low")
    rows = []
    for corner in [corner for corner in CORNERS if corner in base or corner in low]:
        for figure in ("gain_db", "f_hp_hz", "xcm_mv"):
            before = section.value(base.get(corner, {}).get("nominal"), figure, f"gmin 1e-16 {corner}")
            after = section.value(low.get(corner, {}).get("nominal"), figure, f"gmin 1e-17 {corner}")
            change = "none"
            if before is not None and after is not None:
                if figure == "gain_db":
                    change = f"{100 * (10 ** ((after - before) / 20) - 1):+.3f} %"
                elif figure == "f_hp_hz":
                    change = f"{100 * (after - before) / abs(before):+.3f} %"
                else:
                    change = f"{after - before:+.2f} mV"
            rows.append([corner, figure] + [fmt(x) if x is not None else "none" for x in (before, after)] + [change])
    if not rows:
        section.missing.append("ac: no run")
    return ["corner", "figure", "gmin 1e-16", "gmin 1e-17", "change"], rows


def review_leak(section):
    scales = ["half", "nominal", "double"]
    runs = {scale: section.runs("ac", scale).get("ff_hot", {}).get("nominal") for scale in scales}
    rows = []
    for figure in ("xcm_mv", "gain_db", "f_hp_hz"):
        numbers = [section.value(runs[scale], figure, f"Mreset_x {scale}") for scale in scales]
        rows.append([figure] + ["none" if number is None else fmt(number) for number in numbers])
    return ["figure at ff_hot", "Mreset_x junctions x0.5", "as drawn", "x2"], rows


def review_headroom(section):
    header, rows = section.by_corner(["headroom"], "corners")
    samples = section.runs("headroom", "samples")
    for figure in FIGURES["headroom"]:
        for corner, entry in samples.items():
            rows.append([f"headroom.{figure}, {corner} samples"] + [section.cell(entry, figure, f"headroom {corner}")]
                        + [""] * (len(header) - 2))
    if not samples:
        section.missing.append("headroom: no samples run")
    return header, rows


SECTIONS = {
    "crossings-blocks": ("Block benches at the crossings",
                         ["ac", "noise", "cmrr", "stab", "startup", "rps", "thd", "channel"]),
    "crossings-rfi": ("rfi at the crossings", ["rfi"]),
    "review-thd": ("thd at ss_cold over mismatch samples", ["thd"]),
    "review-gmin": ("ac at ten times lower gmin", review_gmin),
    "review-electrode": ("rfi with the electrodes' dc at vref_e + 0.3 V (high) and - 0.3 V (low)",
                         ["rfi_electrode_high", "rfi_electrode_low"]),
    "review-rfi-mismatch": ("rfi over mismatch samples", ["rfi"]),
    "review-leak": ("ac at ff_hot with the junctions of Mreset_x scaled", review_leak),
    "review-rfi-band": ("rfi with the carrier at 10, 30, 100, 300 and 1000 MHz", BAND),
    "review-headroom": ("OTA and follower dc headroom with each output 0.25 V from its operating point",
                        review_headroom),
    "review-rfi-convergence": ("rfi at its own tolerances and at ten times tighter ones", ["rfi", "rfi_tight"]),
    "review-model-convergence": ("the model check's transistor run at the rfi bench's, its own and tighter tolerances",
                                 ["model_converge"]),
}


def main(argv) -> int:
    if not argv:
        print("usage: summary.py RUN_FOLDER [SECTION ...]")
        return 2
    root, asked = Path(argv[0]), argv[1:]
    failed = False
    for name in asked or SECTIONS:
        if name not in SECTIONS:
            print(f"unknown section {name}; known: {', '.join(SECTIONS)}")
            return 2
        title, build = SECTIONS[name]
        section = Section(root, name)
        print(f"\n{title} ({name})\n")
        if not section.folder.is_dir():
            print("not run")
            failed = failed or bool(asked)
            continue
        header, rows = build(section) if callable(build) else section.by_corner(build)
        print(render(header, rows))
        for line in section.notes():
            print(line)
        if section.missing:
            failed = True
            print("no value: " + "; ".join(section.missing))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
