# Input history in the model's hold block

## What we saw

The first version of the model's hold deck gave every DC level to two edges in a row, so path A always sampled a level 40 ns after it had changed and path B 90 ns after. The cubic fit then missed path A's held levels by 196 uV rms, and path A's gain looked 1.5e-3 away from path B's.

Two runs held each level for six edges instead, one with path A first after each change and one with path B first (tt, extracted sampler, hand-edited copies of the generated deck). On either path the first held sample after a change was about 1.9e-3 of the step short of its final value, the second about 1.6e-4, and the third within 2e-5. From the fourth edge on the held values stayed within a few microvolts. The last hold of each level moved by 25 to 35 uV more when the next level arrived 10 ns into it, a feedthrough tail that the OTA has not settled by the sampling offset.

| Samples after a 0.5 V step | Path first after the step | Error against the settled value |
|---|---|---|
| first (40 ns after the change) | A | -950 uV |
| first (40 ns after the change) | B | -950 uV |
| second (90 ns) | B, then A | -81 uV, -77 uV |
| third (140 ns) | either | under 10 uV |

## Cause

The held value depends on the input over the last 50 to 100 ns with a time constant near 20 ns, and in the same way on both paths. It is a small, common linear filter on the input, so it moves the gain and phase of both paths alike and adds no alias spur. We did not trace it to one node. The bench had turned it into a false gain difference by always giving the young level to the same path.

## Fix

benches/model.py now holds each level for five edges and fits only the third and fourth, one of each path, so the next change falls into a hold that is not used. Each ramp's start level is held for three edges before the ramp, and its end level for one edge after it. The groups have five edges, so the first path after a change alternates from group to group.
