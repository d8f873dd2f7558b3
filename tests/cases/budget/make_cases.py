"""Write the trip-budget run logs that tests/test_budget.py reads."""

import pathlib

HERE = pathlib.Path(__file__).resolve().parent / "logs"
TRIPS = {"tt": 52.5, "ss_typical": 55.5, "ff_typical": 47.5, "sf_typical": 50.5, "fs_typical": 53.5,
         "slow_passives": 51.5, "fast_passives": 54.0}


def main():
    HERE.mkdir(exist_ok=True)
    (HERE / "commit").write_text("abc1234 clean\n")
    for corner, trip in TRIPS.items():
        (HERE / f"{corner}.log").write_text(
            f"sensor_trip {corner}: trip_shift_mv={trip}, reset_residual_mv=6.8, bracket_edge_cells=0\n"
            f"Not a sign-off. Schematic of timing, precharge; runs in build/trip_budget/{corner}/spec\n"
            "exit status 0\n")
        netlists = HERE / corner / "netlists"
        netlists.mkdir(parents=True, exist_ok=True)
        (netlists / "sensor_column.spice").write_text("* sensor_column, extracted by Magic\n")
        for cell in ("timing", "precharge"):
            (netlists / f"{cell}.schematic.spice").write_text(f"* {cell}\n")
    print(f"budget cases written to {HERE}")


if __name__ == "__main__":
    main()
