# Output common mode after reset

## What we saw

During reset the outputs are tied to VCM and the CMFB node to VBN, so the sense capacitors leave reset holding VCM - VBN. The OTA balances with its CMFB node a few tens of mV away from VBN, and the sense capacitors pass only about 0.15 of an output change to that node. After reset release the output common mode therefore starts several times that distance away from where it settles, and the switched-capacitor refresh closes about half of the remaining distance in each hold (design review R10).

The settling bench writes the output common mode less VCM at the end of every hold. Distance from the settled value (the mean of holds 12 and 13), in mV, for the first six holds after reset release:

| Corner, temperature | Hold 1 | Hold 2 | Hold 3 | Hold 4 | Hold 5 | Hold 6 | Settled, against VCM |
|---|---|---|---|---|---|---|---|
| tt, -40 C | -58.2 | -29.0 | -14.3 | -6.7 | -3.1 | -1.2 | -19.7 |
| tt, 85 C | 0.0 | 1.8 | 0.9 | 0.7 | 0.0 | 0.0 | -0.1 |
| ss_cold, -40 C | -89.5 | -43.8 | -21.3 | -10.1 | -4.6 | -2.0 | -30.4 |
| ss_cold, 85 C | -28.6 | -12.5 | -5.9 | -2.7 | -1.5 | -0.9 | -8.5 |
| ff_hot, -40 C | -29.4 | -14.1 | -6.6 | -2.8 | -1.1 | -0.3 | -9.9 |
| ff_hot, 85 C | 34.1 | 19.1 | 9.7 | 4.9 | 2.3 | 1.0 | 9.1 |

These come from `signoff sim signoff/outphase_hold.toml settling --corner tt,ss_cold,ff_hot -j 2` on commit 0a3136c, extracted sampler.

## Cause

The reference that the CMFB compares against is VBN, and the OTA's CMFB devices need a level that differs from VBN by the settled offset in the last column. That offset is also the common-mode error of the output in steady operation, because the switched-capacitor CMFB passes the output common mode to its node with a gain of one.

## Decision

We judge the transient after reset instead of removing it. A fix needs a replica of the folded-cascode half circuit that gives the CMFB level the OTA needs at each corner, used for the sense-capacitor refresh and for the reset. To follow the OTA's devices at their own drain voltages it would have to copy the cascodes and the tail as well, and it adds a port to the bias or CMFB block and to every bench that instantiates it. We did not build or simulate one.

- The own row reset_common_mode (settling bench, every corner at -40 and 85 C) takes the largest distance of the output common mode from its settled value over holds 6 to 13, and allows at most 5 mV. The settling and function rows read holds from CLK edge 12 on, long after the common mode has settled, so a hold within 5 mV of that state works as they judged it, within a tenth of the 50 mV margin over saturation that ota_saturation asks of the OTA.
- The first five held samples after reset release are therefore not valid, and the datasheet says so. The worst corner is ss_cold at -40 C, where hold 5 is 4.6 mV away and hold 6 2.0 mV.
- The settled offset itself, -30.4 to 9.1 mV against VCM over the corners, is not judged by a row of its own. The ota_op bench models the CMFB's sense capacitors, and its own operating point leaves nearly the same offset (-29.0 mV at ss_cold, +9.9 mV at ff_hot), so ota_saturation is judged at the shifted outputs (design review R21).
