# Bias reference headroom and tracking

## What we saw

- The first Vgs-over-R core ran M1 at a high current density, so its gate sat near 0.9 V. With the follower's own gate-source voltage on top, the PMOS mirror feeding M1 had under 0.1 V and fell into triode, and the core settled at a wrong current.
- The resistor lengths had been worked out from a sheet resistance per square. The kit's res_high_po_0p35 model gives its resistance per micron of length, about 1 kOhm/um in the models that signoff uses, so every resistor came out near a third of its intended value.
- The OTA's PMOS diode was fed by a copy of M1 at a different drain voltage, and the tail, at a lower source-drain voltage than its diode at ss_cold, added its own channel-length error. The tail read 432, 385 and 477 uA at tt, ss_cold and ff_hot.

## Fix

- M1 is wide (W=20, L=1) and works in weak inversion, so its gate sits near 0.6 V and its gate-source voltage, and with it the reference current, rises at cold. The follower is an lvt device and the mirror is wide.
- Resistors are sized at about 1 kOhm per micron of res_high_po_0p35, checked against the simulated current.
- The OTA's PMOS units are L=2. The tail now reads 350, 312 and 388 uA at tt, ss_cold and ff_hot, and 365 uA at tt and -40 C. The 11% drop at ss_cold comes from the slow process and the lower supply, not from temperature, and is left in.
