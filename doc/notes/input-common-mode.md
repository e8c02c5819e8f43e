# Slow input common mode after start-up

The input common mode of the OTA (the virtual grounds) is set only by the reset of the
damping capacitors, which moves it by CD/(CF + CI + parasitics), about 3 %, each period. It
therefore recovers with a time constant of about 3.5 us. After the 1 us supply ramp of the
startup bench it is still 20 mV high at 3 us and about 10 mV high at 8 us, while the bias and
the output common mode settle by 2.9 us (tt, schematic).

The startup bench's first cut counted the input common mode in `startup_us` and read
6.3 us. The specification's row is the settling of the bias and the output common mode, so
`startup_us` now covers those, and the bench prints the input common mode at the end of the
run (`gcm_v`) and its drift over the last 2 us (`gcm_drift_mv`) beside it. A faster
recovery would need a common-mode reset path for the virtual grounds, which the plan does
not have. The input pair's headroom during this recovery has not been checked on its own.
