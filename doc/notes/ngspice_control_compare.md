# Comparisons in ngspice control scripts

## What we saw

The first strobe loop of the sequencer's d_cosim check failed on every line with "RHS invalid". In a `.control` section `>` and `<` redirect a command's output, so `let wrong = (a > b)` is read as a redirection. After `linearize`, the vectors made before it (the threshold and the error count) were no longer visible, because linearize starts a new plot.

## Fix

- Comparisons use the operators `gt` and `lt`.
- The threshold is derived again after `linearize`, and the count made before it is carried over in a `set` variable.
