"""Short table of what one `signoff sim` run printed, from its saved output."""

import re
import sys

FIGURES = re.compile(r"^(?P<bench>\w+) (?P<corner>\w+): (?P<figures>\w+=\S+(?:, \w+=\S+)*)$")
ROW = re.compile(r"^row (?P<name>\w+), (?P<status>met|missed)(?: on the \w+)?: "
                 r"(?P<value>\S+) (?P<unit>.*?) \((?P<limit>[^)]*)\) at (?P<where>.+)$")
UNMEASURED = re.compile(r"^row (?P<name>\w+), not measured: (?P<reason>.*)$")


def parse(text):
    figures = []
    rows = []
    for line in text.splitlines():
        line = line.strip()
        match = FIGURES.match(line)
        if match and not line.startswith("row "):
            for pair in match["figures"].split(", "):
                name, value = pair.split("=", 1)
                figures.append((f"{match['bench']}.{name}", value, match["corner"]))
            continue
        match = ROW.match(line)
        if match:
            rows.append({**match.groupdict()})
            continue
        match = UNMEASURED.match(line)
        if match:
            rows.append({"name": match["name"], "status": "not measured", "value": "-", "unit": "",
                         "limit": "", "where": "", "reason": match["reason"]})
    return figures, rows


def table(header, lines):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *lines)]
    out = ["  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip()]
    out.append("  ".join("-" * width for width in widths))
    out += ["  ".join(str(cell).ljust(width) for cell, width in zip(line, widths)).rstrip() for line in lines]
    return "\n".join(out)


def summary(text, source):
    """Report text and exit code: 0 when every row was measured, met or not."""
    figures, rows = parse(text)
    if not rows:
        return f"The run failed: it judged no row. Its output is in {source}.", 1

    parts = []
    if figures:
        parts += [table(["Figure", "Value", "Corner"], figures), ""]
    parts.append(table(["Row", "Value", "Limit", "Status"],
                       [(row["name"], f"{row['value']} {row['unit']}".strip(), row["limit"], row["status"])
                        for row in rows]))
    parts.append("")

    unmeasured = [row for row in rows if row["status"] == "not measured"]
    missed = [row for row in rows if row["status"] == "missed"]
    if unmeasured or not figures:
        reasons = "; ".join(f"{row['name']} was not measured ({row['reason']})" for row in unmeasured)
        parts.append(f"The run failed: {reasons or 'it printed no figures'}. Its output is in {source}.")
        return "\n".join(parts), 1
    if missed:
        parts.append("The run worked, and these rows missed their limits: "
                     + "; ".join(f"{row['name']} read {row['value']} {row['unit']} "
                                 f"where the limit is {row['limit']} {row['unit']}" for row in missed) + ".")
    else:
        parts.append("The run worked, and every row met its limit.")
    return "\n".join(parts), 0


def main(argv):
    if len(argv) != 2:
        print("usage: run_summary.py SAVED_OUTPUT", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            text = handle.read()
    except OSError as error:
        print(f"run_summary: {error}", file=sys.stderr)
        return 1
    report, code = summary(text, argv[1])
    print(report)
    return code


if __name__ == "__main__":
    sys.exit(main(sys.argv))
