# CMFB kick on the held output

## What we saw

With sense capacitors of about 0.2 pF, each change of the CMFB clocks kicked the outputs by up to 18 mV peak to peak. A refreshed set holds VCM on its output plate, and connecting it to outputs at VCM plus and minus 0.25 V shares charge with each output differently, while its other plates meet on the common CMFB node. The OTA then has to remove a differential error of several per cent of the load.

## Fix

All four sense capacitors and the two fixed ones are about 65 fF (MIM, 5.5 x 5.5 um). The kick falls to about 4 mV and is gone within 10 ns. The common-mode loop is slower (unity gain near 20 MHz against 100 MHz or more for the differential loop), which does not matter for the held difference. The kick coincides with the hand-over, so the settling bench sees it at the start of the hold.
