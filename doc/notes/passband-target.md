# make passband stopped before its plot

## Failure
`make passband` ran its five tone runs and then stopped without writing
`doc/passband_points.csv`.

## Cause
`signoff sim` exits non-zero when a row is missed, and the function rows (gain within 0.5 and
1 dB) judge 1.015625 MHz only. At 78 kHz, 2 MHz and 4 MHz the high-pass and the hold's sinc
put the gain outside those bounds by design, so every run of the target ended with a miss
and make stopped before the plot.

## Fix
The target no longer reads the status of `signoff sim`. It checks that each of the five
runs has its folder, and the plot script fails on a run without its gain, so a crashed run
still stops the target. Rerun on the present chain at tt: -3.47, 0.30, 0.20, -1.58 and
-4.06 dB at the five inputs (dsh extracted, others schematic, `make passband`).
