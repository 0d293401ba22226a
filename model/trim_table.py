import re
import sys
from pathlib import Path

root = Path(__file__).resolve().parent.parent

# trim rows in the order of the corners' trim index: the locked corners' rows 0 to 3 first
corners = ["typ_1p20V_27C", "slow_1p08V_85C", "slow_1p08V_m40C", "fast_1p32V_m40C"]
locked_records = "results/trim"

# then one row for each crossing with a trim search of its own, from index 4 on, sorted by name
crossing_records = "results/crossings/trim"


def swept(path):
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", path.read_text()))
    for name in ("trim_vctrl", "trim_code", "trim_tosc_ps"):
        if name not in figures:
            sys.exit(f"trim_table.py: {path} has no {name}")
    # a record without its verdict may hold a point that misses the trim rules
    if figures.get("trim_rules_met") not in ("0", "1"):
        sys.exit(f"trim_table.py: {path} has no trim verdict (trim_rules_met = 0 or 1); "
                 "run the trim search again for that corner")
    width = float(figures["trim_tosc_ps"])
    return float(figures["trim_vctrl"]), int(figures["trim_code"]), width, figures["trim_rules_met"] == "1"


def crossings(base=root):
    """Crossings with a recorded trim search; sorted, so that a crossing's index holds until one is added before it."""
    return sorted(path.stem for path in (base / crossing_records).glob("*.txt"))


def rows(base=root):
    records = []
    for corner in corners:
        if not (base / locked_records / f"{corner}.txt").is_file():
            sys.exit(f"trim_table.py: {base / locked_records / corner}.txt is missing; run make trim CORNER={corner}")
        records.append((corner, locked_records))
    for corner in crossings(base):
        if corner in corners:
            sys.exit(f"trim_table.py: {corner} is a locked corner, so its row comes from {locked_records}, "
                     f"not {crossing_records}")
        records.append((corner, crossing_records))

    table = []
    for index, (corner, folder) in enumerate(records):
        vctrl, code, width, met = swept(base / folder / f"{corner}.txt")
        source = f"sweep in {folder}/{corner}.csv"
        if not met:
            source += ", best point that misses the trim rules"
        table.append((index, corner, vctrl, code, f"{width:.1f}p", source))
    return table


def text(table):
    def chain(column):
        value = f"{table[-1][column]}"
        for row in reversed(table[:-1]):
            value = f"trim == {row[0]} ? {row[column]} : {value}"
        return value

    lines = [f"* trim table, written by model/trim_table.py from {locked_records} and {crossing_records}; "
             "do not edit by hand"]
    lines += [f"* row {index} {corner}: vctrl {vctrl:g} V, code {code}, tosc_width {width}, {source}"
              for index, corner, vctrl, code, width, source in table]
    lines += [
        ".param trim = 0",
        f".param vctrl_volts = {{{chain(2)}}}",
        f".param bank_code = {{{chain(3)}}}",
        f".param tosc_width = {{{chain(4)}}}",
        ".param d1_level = {vdd * (bank_code - 2 * floor(bank_code / 2))}",
        ".param d2_level = {vdd * floor(bank_code / 2)}",
    ]
    return "\n".join(lines) + "\n"


def main():
    (root / "benches" / "trim.spice").write_text(text(rows()))


if __name__ == "__main__":
    main()
