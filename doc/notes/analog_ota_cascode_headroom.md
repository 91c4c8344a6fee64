# OTA cascode headroom at the fast, hot, low-supply crossing

## What we saw

The crossing run of the ota_op bench at ff, 1.7 V, 85 C (`signoff sim crossings/crossings.toml ota_op --corner ff_hot_low`, schematic) gave 15.8 mV of margin over saturation against the 50 mV that ota_saturation asks. The worst device was the PMOS cascode of the side at the top of the swing (1.1 V output). The PMOS sources had 133 mV there, and every corner of the specification still passed (84.8 mV at ff_hot, 113 mV at ss_cold).

## Cause

The cascode bias VBCP comes from the narrow diode xcpdiode (1.2 by 2 um at 6 uA) in the bias block. It was sized to give the PMOS sources their margin at ss_cold, and so left most of the headroom to them. Fast PMOS at 85 C need a smaller source-gate voltage on the cascode than the diode's, while the supply is 0.2 V lower than at ff_hot, so the cascode's share fell short.

## Fix

xcpdiode is 1.6 um wide. That raises VBCP by about 60 mV and splits the headroom evenly at the crossing, where the sources and the cascodes now sit 78 and 77 mV over saturation. An own row, ota_saturation_low_supply, runs the ota_op bench at ff_hot with a 1.7 V supply and VCM at 0.85 V in CI.

## Results

ota_op bench after the change, schematic (`signoff sim crossings/crossings.toml ota_op --corner CORNER`):

| Corner | Margin (mV) | Worst device |
|---|---|---|
| tt | 75.3 | PMOS source |
| ss_cold | 65.5 | PMOS source |
| ff_hot | 81.2 | PMOS source |
| ff, 1.7 V, 85 C | 76.8 | PMOS cascode |
| ss, 1.7 V, -40 C, res and cap low | 77.4 | PMOS source |
| ff, 1.9 V, 85 C, res and cap high | 64.7 | CMFB current source |
