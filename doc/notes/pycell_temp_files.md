# Kit devices made by several processes at once

## What failed

In the CI run of commit 96fc197, the write driver's planted fault pull_length ended in an error and not in a catch: the fault's `make layout` stopped in `layout/devices.py` with `FileNotFoundError: /tmp/bondpad_code_pre.py`. The sign-off run builds each planted fault's layout in a copy of the project under /var/tmp. The error shows that another process of the kit's library was running at the same time.

The kit's PCell library (`sg13g2_pycell_lib`) preprocesses some of its PCell modules when it is imported. It writes each one to `<temp dir>/<module>_pre.py`, imports it and then deletes the file. The temp dir is the same for every process, so one process can delete a file that another is about to import or delete. Twelve runs of `layout/devices.py` started at once on the data cell's devices failed 4 times out of 12 with the same error. That was one try, outside CI.

## Fix

`layout/devices.py` now gives its own process a private temp dir while it imports the kit's library, and removes it afterwards. Five batches of 16 runs at once on the sense amplifier's devices, and one of 16 on the data cell's, all exited 0. Two of the data cell's outputs were compared, and they were byte-identical.

`tests/test_layout_devices.py` starts 8 runs at once with one TMPDIR, and expects all of them to exit 0 and to leave nothing behind in it. A race can't be caught every time: with the fix taken out, the test failed in 6 of 7 tries.
