# Sizing on the wrong model library

## What we saw

The OTA and the bias were first sized with the kit's `sky130.lib.spice` corners in plain ngspice runs. signoff simulates with the continuous models under `libs.tech/combined`, and the two disagree across corners. The same bias gave a tail current of 354, 335 and 350 uA at tt, ss_cold and ff_hot with the first library and 395, 329 and 458 uA with the second, and the PMOS cascode at ff_hot lost its margin to saturation (39 mV against 50 mV wanted).

The binned lvt PMOS of `sky130.lib.spice` also rejects a finger width between its bins (W=252 with nf=36 found no model), which the continuous models accept.

## Fix

- Every analog run goes through `signoff sim` with the project's corners, so the models are those of the sign-off.
- Mirrored PMOS devices are repeated units of W=7 (a bin of either library), multiplied on the kit device.
