"""Figure tables of README.md and doc/datasheet.rst, written between their markers from the run
folders of a schematic run and an extracted run (signoff sim or signoff run output folders)."""

import argparse
import re
import sys
from pathlib import Path

from ishex import spice

CORNERS = ("tt", "ss_cold", "ff_hot")
ROOT = Path(__file__).resolve().parent.parent

# label, limit, (bench, figure) on transistors or None, (bench, figure) on the model or None, format
ROWS = [
    ("Midband gain at 1 kHz, dB (ac)", "39.4 to 40.6", ("ac", "gain_db"), ("model", "model_gain_db"), "{:.2f}"),
    ("Input noise, 0.5 Hz to 5 kHz, uVrms (noise)", "at most 5", ("noise", "vn_uvrms"), ("model", "model_vn_uvrms"), "{:.2f}"),
    ("Input range at 1 % THD, 1 kHz, mVpp (thd)", "at least 10", ("thd", "range_mvpp"), ("model", "model_range_mvpp"), "{:.1f}"),
    ("CMRR at 50 Hz, worst of 30 samples, dB (cmrr)", "at least 50", ("cmrr", "cmrr_db"), None, "{:.1f}"),
    ("RFI shift, 80 mV at 100 MHz, mV (rfi)", "at most 2", ("rfi", "shift_mv"), ("model", "band_100mhz_mv"), "{:.3f}"),
    ("Pair part of the shift, worse entry, mV (rfi)", "none", ("rfi", "pair_mv"), None, "{:.3f}"),
    ("Electrode switch part, mV (rfi)", "none", ("rfi", "switch_mv"), None, "{:.3f}"),
    ("Pseudo-resistor part, mV (rfi)", "none", ("rfi", "rps_mv"), None, "{:.4f}"),
    ("Largest RFI shift, 10 MHz to 1 GHz, mV (model)", "at most 2", None, ("model", "shift_max_mv"), "{:.3f}"),
    ("Model against transistors, 20 mV at 100 MHz, % (model_check)", "at most 30", ("model_check", "rfi_err_pct"), None, "{:.1f}"),
    ("Dynamic range, dB (model, stretch)", "at least 60", None, ("model", "dr_db"), "{:.1f}"),
    ("Test-mode gain error, % (channel)", "at most 2", ("channel", "test_gain_err_pct"), None, "{:.3f}"),
    ("Power, uW (channel)", "at most 90 at tt", ("channel", "power_uw"), None, "{:.1f}"),
    ("Gain through the sequencer, dB (channel)", "39.4 to 40.6", ("channel", "gain_db"), None, "{:.2f}"),
    ("Differential phase margin, deg (stab)", "at least 45", ("stab", "pm_dm_deg"), None, "{:.1f}"),
    ("Common-mode phase margin, deg (stab)", "at least 45", ("stab", "pm_cm_deg"), None, "{:.1f}"),
    ("Start-up to settled, ms (startup)", "at most 1", ("startup", "settle_ms"), None, "{:.3f}"),
    ("High-pass corner, Hz (ac)", "at most 1 at tt (stretch)", ("ac", "f_hp_hz"), ("model", "model_f_hp_hz"), "{:.3g}"),
    ("Low-pass corner, kHz (ac)", "none", ("ac", "f_lp_khz"), ("model", "model_f_lp_khz"), "{:.1f}"),
    ("OTA input common mode against VCM, mV (ac)", "within 20", ("ac", "xcm_mv"), None, "{:.1f}"),
    ("Output common-mode peak at 10 and 14 mVpp, mV (thd)", "at most 20", ("thd", "cm_peak_mv"), None, "{:.1f}"),
    ("Pseudo-resistor pump at 0.50 +- 0.25 V, mV (rps)", "within 20", ("rps", "rps_null_mv"), None, "{:.1f}"),
]
EMPTY = "-"
BAND_LINE = re.compile(r"^model_band_\d+: (?P<mhz>[-+0-9.eE]+) MHz, shift (?P<shift>[-+0-9.eE]+) mV", re.M)


def figures(out, bench, corner):
    """Every figure a bench printed at a corner; the worst sample where there are samples."""
    base = Path(out) / "spec" / bench
    runs = [base / corner] if (base / corner).is_dir() else sorted(base.glob(f"{corner}_sample_*"))
    if not runs:
        raise FileNotFoundError(f"{out}: no run of {bench} at {corner}")
    found = []
    for run in runs:
        values = {}
        for log in ("run.log", "post.log", "command.log"):
            if (run / log).exists():
                values.update(spice.read_values(run / log))
                if log == "command.log":
                    for match in BAND_LINE.finditer((run / log).read_text()):
                        if abs(float(match["mhz"]) - 100) < 1e-6:
                            values["band_100mhz_mv"] = float(match["shift"])
        found.append(values)
    return found


def cell(out, source, corner, form):
    if source is None:
        return EMPTY
    bench, figure = source
    runs = figures(out, bench, corner)
    numbers = [values[figure] for values in runs if figure in values]
    if len(numbers) != len(runs):
        raise ValueError(f"{out}: {bench} at {corner} gave no {figure} in {len(runs) - len(numbers)} runs")
    # only CMRR runs over mismatch samples, and its worst sample is its lowest
    return form.format(min(numbers))


def table(schematic, extracted):
    rows = []
    for label, limit, transistor, modelled, form in ROWS:
        row = [label, limit]
        for corner in CORNERS:
            for out in (schematic, extracted):
                row.append(cell(out, transistor, corner, form))
            # the model's figures come from the extracted run, whose block runs used the drawn core
            row.append(cell(extracted, modelled, corner, form))
        rows.append(row)
    return rows


def header():
    return ["Figure (bench)", "Limit"] + [f"{corner} {kind}" for corner in CORNERS for kind in ("sch", "ext", "mod")]


def markdown(rows):
    lines = ["| " + " | ".join(header()) + " |", "|" + "---|" * len(header())]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def restructured(rows):
    lines = [".. list-table::", "   :header-rows: 1", "   :stub-columns: 1", ""]
    for row in [header()] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {value}" for value in row[1:]]
    return "\n".join(lines)


def replace_between(path, begin, end, text):
    content = path.read_text()
    pattern = re.compile(re.escape(begin) + r".*?" + re.escape(end), re.S)
    if len(pattern.findall(content)) != 1:
        raise ValueError(f"{path}: not exactly one pair of table markers")
    path.write_text(pattern.sub(lambda _: f"{begin}\n\n{text}\n\n{end}", content))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 doc/tables.py", description=__doc__)
    parser.add_argument("--schematic", required=True, help="output folder of the schematic run")
    parser.add_argument("--extracted", required=True, help="output folder of the extracted run")
    arguments = parser.parse_args(argv)
    rows = table(arguments.schematic, arguments.extracted)
    replace_between(ROOT / "README.md", "<!-- table written by doc/tables.py -->",
                    "<!-- end of the written table -->", markdown(rows))
    replace_between(ROOT / "doc" / "datasheet.rst", ".. table written by doc/tables.py",
                    ".. end of the written table", restructured(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
