import re
import sys
from pathlib import Path

root = Path(__file__).resolve().parent.parent

# trim rows in the order of the corners' trim index
corners = ["typ_1p20V_27C", "slow_1p08V_85C", "slow_1p08V_m40C", "fast_1p32V_m40C"]


def swept(corner):
    path = root / "results" / "trim" / f"{corner}.txt"
    if not path.is_file():
        sys.exit(f"trim_table.py: {path} is missing; run make trim CORNER={corner}")
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", path.read_text()))
    for name in ("trim_vctrl", "trim_code", "trim_tosc_ps"):
        if name not in figures:
            sys.exit(f"trim_table.py: {path} has no {name}")
    width = float(figures["trim_tosc_ps"])
    met = figures.get("trim_rules_met", "1") == "1"
    return float(figures["trim_vctrl"]), int(figures["trim_code"]), width, met


def main():
    rows = []
    for index, corner in enumerate(corners):
        vctrl, code, width, met = swept(corner)
        source = f"sweep in results/trim/{corner}.csv"
        if not met:
            source += ", best point that misses the trim rules"
        rows.append((index, corner, vctrl, code, f"{width:.1f}p", source))

    def chain(column):
        text = f"{rows[-1][column]}"
        for row in reversed(rows[:-1]):
            text = f"trim == {row[0]} ? {row[column]} : {text}"
        return text

    lines = ["* trim table, written by model/trim_table.py from results/trim; do not edit by hand"]
    lines += [f"* row {index} {corner}: vctrl {vctrl:g} V, code {code}, tosc_width {width}, {source}"
              for index, corner, vctrl, code, width, source in rows]
    lines += [
        ".param trim = 0",
        f".param vctrl_volts = {{{chain(2)}}}",
        f".param bank_code = {{{chain(3)}}}",
        f".param tosc_width = {{{chain(4)}}}",
        ".param d1_level = {vdd * (bank_code - 2 * floor(bank_code / 2))}",
        ".param d2_level = {vdd * floor(bank_code / 2)}",
    ]
    (root / "benches" / "trim.spice").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
