# Test cases in a folder named runs

The project's `.gitignore` leaves out every folder named `runs/`, which keeps the run folders of the studies out of the repository. The test cases of the trip-budget table and of the table of the macro runs at the cold corners were first written by their generators to `tests/cases/budget/runs/` and `tests/cases/macro_start/runs/`. The tests passed in the working tree, where the generators had run, but git did not take the cases, so a clean clone would have failed both tests for a missing folder.

Both generators now write to a folder named `logs/`, which is committed with them. A case folder must not take a name that `.gitignore` lists.
