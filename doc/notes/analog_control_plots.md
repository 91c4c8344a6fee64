# Worst case across operating points in ngspice

## What we saw

The operating-point deck took the smallest saturation margin over both ends of the swing with `let` inside a loop of `op` commands. Each `op` starts a new plot, and a vector made with `let` lives in the plot where it was made. The running minimum therefore restarted at every operating point, and the deck reported the worst device of the last end only. The OTA is symmetric, so both ends happened to agree, which hid the fault.

## Fix

Running results cross from one operating point to the next in `set` variables, and results of one analysis are read from another with the plot's name (`tran1.t_outp`, `ac1.oap`).
