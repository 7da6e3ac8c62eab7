#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# results_table.py  results table of a sign-off run with sources
# ------------------------------------------------------------------------------
"""Turn spec/table.md of a `signoff run` into the datasheet's results table.

Each row of the run's table is matched to its [[spec]] entry by its text, and
gains the row's name and the source of its figure, which follows from the
bench that prints it. Writes reStructuredText for the datasheet or Markdown
for the README, each headed by a line naming the run.
"""

import argparse
import pathlib
import re
import sys
import tomllib

# what each bench simulates
SOURCES = {
    "tone":      "transistors, extracted OTA",
    "ota_ac":    "transistors, extracted OTA",
    "settle":    "transistors, extracted OTA",
    "startup":   "transistors, extracted OTA",
    "trim":      "transistors, extracted OTA",
    "trim_step": "transistors, extracted OTA",
    "ota_alone": "extracted OTA",
    "latch":     "schematic",
    "offset":    "schematic",
    "model":     "model, block runs on transistors, extracted OTA",
    "ddc":       "mixer RTL in Icarus",
    "ddc_flow":  "mixer routed by the stock flow, OpenSTA",
}
MODEL_FIGURES = {figure: "model against transistors, extracted OTA"
                 for figure in ("tone.tone_delta_db", "tone.model_phase_delta_deg", "tone.model_bits_differ")}
MODEL_FIGURES.update({figure: "mixer's committed taps, computed response"
                      for figure in ("ddc.ripple_db", "ddc.fir_stop_db", "ddc.cic_rejection_db",
                                     "ddc.output_bound")})


class TableError(ValueError):
    pass


def spec_rows(config):
    """[[spec]] entries of a configuration and of the files it includes, in order."""
    config = pathlib.Path(config)
    data = tomllib.loads(config.read_text())
    rows = []
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        rows += spec_rows(pathlib.Path(include))
    return rows + data.get("spec", [])


def read_table(path):
    lines = [line for line in pathlib.Path(path).read_text().splitlines() if line.startswith("|")]
    if len(lines) < 3 or not lines[0].startswith("| Row | Limit |"):
        raise TableError(f"{path} is not a results table of signoff")
    rows = []
    for line in lines[2:]:
        cells = [cell.strip().replace(r"\|", "|") for cell in re.split(r"(?<!\\)\|", line.strip()[1:-1])]
        if len(cells) != 8:
            raise TableError(f"{path}: cannot read the row {line!r}")
        rows.append(cells)
    return rows


def source_of(entry):
    figure = entry["figure"]
    if figure in MODEL_FIGURES:
        return MODEL_FIGURES[figure]
    bench = figure.split(".")[0]
    if bench not in SOURCES:
        raise TableError(f"no source known for bench {bench} (row {entry['name']})")
    return SOURCES[bench]


def merged(table, entries):
    by_text = {}
    for entry in entries:
        by_text.setdefault(entry.get("about", entry["name"]), entry)
    out = []
    for about, limit, worst, unit, where, _least, _greatest, status in table:
        if about not in by_text:
            raise TableError(f"no [[spec]] entry has the text {about!r}")
        entry = by_text[about]
        out.append([entry["name"], about, limit, " ".join(filter(None, [worst, unit])) or "not measured",
                    where or "", status, source_of(entry)])
    return out


def rst(rows, title):
    # a bar would open a substitution in reStructuredText
    rows = [[str(cell).replace("|", r"\|") for cell in row] for row in rows]
    header = ["Row", "Description", "Limit", "Worst", "Where", "Status", "Source"]
    widths = [max(len(str(row[i])) for row in rows + [header]) for i in range(len(header))]
    rule = " ".join("=" * width for width in widths)
    lines = [f".. {title}", "", rule, " ".join(h.ljust(w) for h, w in zip(header, widths)), rule]
    lines += [" ".join(str(cell).ljust(w) if cell else "..".ljust(w) for cell, w in zip(row, widths)).rstrip()
              for row in rows]
    lines.append(rule)
    return "\n".join(lines) + "\n"


def markdown(rows, title):
    lines = [f"<!-- {title} -->", "", "| Row | Description | Limit | Worst | Where | Status | Source |",
             "|---|---|---|---|---|---|---|"]
    lines += ["| " + " | ".join(cell.replace("|", r"\|") for cell in row) + " |" for row in rows]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="spec/table.md of a signoff run")
    parser.add_argument("--config", default="signoff/masbpres.toml")
    parser.add_argument("--run", required=True, help="the run named in the heading line")
    parser.add_argument("--format", choices=["rst", "md"], default="rst")
    args = parser.parse_args()
    try:
        rows = merged(read_table(args.table), spec_rows(args.config))
    except (OSError, TableError, KeyError) as error:
        sys.exit(f"results_table: {error}")
    title = f"Generated by tools/results_table.py from {args.run}; do not edit by hand."
    sys.stdout.write((rst if args.format == "rst" else markdown)(rows, title))


if __name__ == "__main__":
    main()
