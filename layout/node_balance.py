"""Wiring capacitance of the sensor nodes in an extracted column."""

import argparse
import collections
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from midlife import netlist  # noqa: E402

ROWS = 16
BALANCE_FF = 0.2

# Neighbours of each node, named from its own side: q faces blb, qb faces bl
GROUPS = ("other node", "own bitline", "far bitline", "own wordline", "vdd_s", "vdd", "vss", "rst", "rest")


class BalanceError(ValueError):
    pass


def capacitances(text):
    """{net: {other net: fF}} from the capacitor lines of a netlist."""
    table = collections.defaultdict(lambda: collections.defaultdict(float))
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words or words[0][0] not in "cC":
            continue
        if len(words) < 4:
            raise BalanceError(f"line {number} is not a capacitor: {line.strip()!r}")
        try:
            value = netlist.spice_number(words[3]) * 1e15
        except netlist.NetlistError as error:
            raise BalanceError(f"line {number}: {error}") from error
        first, second = words[1].lower(), words[2].lower()
        table[first][second] += value
        table[second][first] += value
    return table


def group_of(row, node, other):
    """The neighbour group of net `other` as seen from `node` of cell `row`."""
    own_bitline, far_bitline = ("blb", "bl") if node == "q" else ("bl", "blb")
    names = {f"x{row}_{'qb' if node == 'q' else 'q'}": "other node", own_bitline: "own bitline",
             far_bitline: "far bitline", f"wl{row}": "own wordline"}
    if other in names:
        return names[other]
    return other if other in ("vdd_s", "vdd", "vss", "rst") else "rest"


def node_split(table, row, node):
    """Total and split by neighbour group of one storage node, in fF."""
    net = f"x{row}_{node}"
    if net not in table:
        raise BalanceError(f"no capacitance on {net}")
    split = dict.fromkeys(GROUPS, 0.0)
    for other, value in table[net].items():
        split[group_of(row, node, other)] += value
    return sum(split.values()), split


def balance(text, rows=range(ROWS)):
    """Per cell: (row, q total, qb total, q split, qb split), and the row of the largest |q - qb|."""
    table = capacitances(text)
    cells = []
    for row in rows:
        q_total, q_split = node_split(table, row, "q")
        qb_total, qb_split = node_split(table, row, "qb")
        cells.append((row, q_total, qb_total, q_split, qb_split))
    if not cells:
        raise BalanceError("no cell to compare")
    worst = max(cells, key=lambda cell: abs(cell[1] - cell[2]))[0]
    return cells, worst


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", default=str(ROOT / "build" / "extracted" / "sensor_column.spice"))
    parser.add_argument("--limit", type=float, default=BALANCE_FF, help="largest |q - qb| in fF")
    parser.add_argument("--rows", type=int, default=ROWS)
    arguments = parser.parse_args()
    try:
        text = pathlib.Path(arguments.netlist).read_text()
        cells, worst = balance(text, range(arguments.rows))
    except (OSError, BalanceError) as error:
        sys.exit(f"node_balance: {error}")

    print(f"node_balance: wiring capacitance in fF from {arguments.netlist}")
    print(f"{'row':>3} {'q':>7} {'qb':>7} {'q-qb':>7}")
    for row, q_total, qb_total, _, _ in cells:
        print(f"{row:>3} {q_total:7.3f} {qb_total:7.3f} {q_total - qb_total:7.3f}")
    row, q_total, qb_total, q_split, qb_split = next(cell for cell in cells if cell[0] == worst)
    print(f"node_balance: row {row}, split by neighbour")
    print(f"{'neighbour':>13} {'q':>7} {'qb':>7}")
    for group in GROUPS:
        print(f"{group:>13} {q_split[group]:7.3f} {qb_split[group]:7.3f}")
    difference = q_total - qb_total
    print(f"q_wiring_ff = {q_total:.3f}")
    print(f"qb_wiring_ff = {qb_total:.3f}")
    print(f"worst_difference_ff = {difference:.3f}")
    if abs(difference) > arguments.limit:
        sys.exit(f"node_balance: row {row} differs by {difference:.3f} fF, over {arguments.limit} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
