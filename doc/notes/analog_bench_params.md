# Deck parameters against the row's values

## What we saw

signoff writes a row's `at` values as `.param` lines above the deck. ngspice keeps the last definition of a parameter, so a default such as `.param ramp_us=1` in the start-up deck would silently replace the 100 us of the slow-ramp row.

## Fix

The start-up deck defines no default for ramp_us, so a run without it stops with an error. It also prints the ramp it saw (ramp_seen_us). A run while designing passes the value, for example `--at ramp_us=1`.
