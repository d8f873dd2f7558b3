# Reset-contact fault patch and the centred drawing

The sensor column's planted fault reset_contact is a patch of `layout/sensor_column.py`. When the earlier sensor drawing was restored for a time, the patch was regenerated against it. When the centred loads came back, the script changed again and the patch did not.

## Failure

In the CI run of commit a740438 the sensor column's configuration ended in SIGNOFF FAIL. Its faults check reported that `patch` exited with 1 ("1 out of 1 hunk FAILED"), so the fault could not be planted. Every other check of that configuration passed.

## Fix

The patch of the centred drawing (the version before the restore) was put back in commit a5ee6b2. It applies to the script, and `signoff run signoff/sensor_column.toml --only faults` caught the fault. The CI run of commit a5ee6b2 ended in SIGNOFF PASS for the sensor column. A change of a layout script must carry its fault patches with it. The faults check is the only place where a stale patch shows.
