"""Crossings of process, supply, temperature and passives outside the locked corners."""

import csv
import sys

CROSSINGS = [
    ("ff_hot_low", "fast and hot at low supply", "ff", 1.08, 85, "bcs"),
    ("ss_cold_high", "slow and cold at high supply", "ss", 1.32, -20, "wcs"),
    ("ss_passives_fast", "slow transistors, fast passives", "ss", 1.08, 85, "bcs"),
    ("ff_passives_slow", "fast transistors, slow passives", "ff", 1.32, -20, "wcs"),
    ("tt_cold_low", "typical, low supply and cold", "tt", 1.08, -20, None),
    ("tt_hot_high", "typical, high supply and hot", "tt", 1.32, 85, None),
]


class CrossingDataError(ValueError):
    pass


def config_text(base="signoff/rufsdm.toml"):
    lines = [f'include = "{base}"', 'name = "crossings"']
    for name, about, process, vdd, temp, passives in CROSSINGS:
        lines += ["", f"# {about}", "[[corner]]", f'name = "{name}"', f'process = "{process}"',
                  f"vdd = {vdd}", f"temp = {temp}"]
        if passives:
            lines += [f'{key} = "{passives}"' for key in ("res", "cap", "hbt")]
    return "\n".join(lines) + "\n"


def read_values(path):
    """Rows of a values.csv that signoff sim leaves: {row: {crossing: (value, unit)}}."""
    names = {crossing[0] for crossing in CROSSINGS}
    table = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise CrossingDataError(f"{path}: no row, where, value and unit columns")
        for number, record in enumerate(reader, 2):
            where = record["where"]
            if where not in names:
                raise CrossingDataError(f"{path}:{number}: {where!r} is no crossing")
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise CrossingDataError(f"{path}:{number}: value {record['value']!r}") from None
            table.setdefault(record["row"], {})[where] = (value, record["unit"])
    if not table:
        raise CrossingDataError(f"{path}: no figures")
    return table


def rst_table(table):
    names = [crossing[0] for crossing in CROSSINGS]
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Row"]
    lines += [f"     - {name}" for name in names]
    for row in sorted(table):
        units = {unit for _, unit in table[row].values()}
        label = f"{row} ({units.pop()})" if len(units) == 1 and "" not in units else row
        lines.append(f"   * - {label}")
        for name in names:
            cell = table[row].get(name)
            lines.append(f"     - {cell[0]:.4g}" if cell else "     - not run")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) == 2 and argv[0] == "config":
        with open(argv[1], "w") as handle:
            handle.write(config_text())
        return 0
    if len(argv) == 1 and argv[0] == "names":
        print(",".join(crossing[0] for crossing in CROSSINGS))
        return 0
    if len(argv) == 2 and argv[0] == "table":
        try:
            print(rst_table(read_values(argv[1])), end="")
        except (OSError, CrossingDataError) as error:
            print(f"crossings: {error}", file=sys.stderr)
            return 1
        return 0
    print("usage: python3 -m rufsdm.crossings config FILE | names | table VALUES_CSV", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
