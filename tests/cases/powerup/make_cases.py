#!/usr/bin/env python3
"""Write the power-up test tables"""

import pathlib

HERE = pathlib.Path(__file__).resolve().parent
VDD = 1.2
RELEASE = 11000.0      # ns
FIRST_EDGE = 11005.0   # ns
PERIOD = 10.0
EDGES = 24
SENSORS = 16


def clock_points():
    points = [(0.0, 0.0), (9.95, 0.0), (10.05, VDD), (14.95, VDD), (15.05, 0.0)]
    for k in range(EDGES):
        rise = FIRST_EDGE + k * PERIOD
        points += [(rise - 0.05, 0.0), (rise + 0.05, VDD),
                   (rise + PERIOD / 2 - 0.05, VDD), (rise + PERIOD / 2 + 0.05, 0.0)]
    points.append((FIRST_EDGE + EDGES * PERIOD - 1.0, 0.0))
    return points


def write_table(name, busy_edges, tripped, trip_bits, garble=False, edges=EDGES):
    """busy_edges: edges after the release that sample BUSY high; tripped: sensors left tripped."""
    times = [time for time, _ in clock_points()]
    clock = dict(clock_points())
    last_edge = FIRST_EDGE + (edges - 1) * PERIOD
    header = ["time", "clk", "busy"] + [f"trip{b}" for b in range(16)]
    for cell in range(SENSORS):
        header += [f"xsensor.xcol.x{cell}.q", f"xsensor.xcol.x{cell}.qb"]
    busy_fall = FIRST_EDGE + (busy_edges - 1) * PERIOD + 1.0 if busy_edges else 0.0
    lines = [" ".join(header)]
    for time in times:
        if time > last_edge + PERIOD / 2 + 0.05 and time < times[-1]:
            continue
        busy = VDD if busy_edges and time < busy_fall else 0.0
        row = [time * 1e-9, clock[time], busy]
        row += [VDD if bit in trip_bits and time > RELEASE else 0.0 for bit in range(16)]
        for cell in range(SENSORS):
            fresh = cell not in tripped
            row += [VDD if fresh else 0.0, 0.0 if fresh else VDD]
        lines.append(" ".join([f"{row[0]:.8g}"] + [f"{value:g}" for value in row[1:]]))
    if garble:
        fields = lines[len(lines) // 2].split()
        fields[3] = "1.2.0"
        lines[len(lines) // 2] = " ".join(fields)
    path = HERE / name
    path.write_text("\n".join(lines) + "\n")
    print(f"wrote {path.name}")


def main():
    # after the poll that follows reset: 19 busy edges, every sensor fresh
    write_table("fresh.txt", 19, set(), set())

    # no poll after reset: three sensors left tripped and one TRIP bit set
    write_table("stale.txt", 0, {2, 7, 15}, {9})

    # a sample that is no number
    write_table("garbled.txt", 19, set(), set(), garble=True)

    # the run stops four edges early
    write_table("short.txt", 19, set(), set(), edges=EDGES - 4)


if __name__ == "__main__":
    main()
