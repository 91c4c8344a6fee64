# Operating point of the hold configuration

## What we saw

- The first DC stand-in for the held charge was a pair of equal high resistors across Cs and to a mirrored level. It holds the top plate at the mean of the output and the mirrored level, so any common-mode error of the output moves the top plate by half of it. The real held charge moves it by all of it. At ff_hot the operating point missed the settled transient by 15 mV.
- The transient also showed that the top plates end up 6 to 10 mV away from VCMI plus the output's common-mode error, from the charge of S2 and S4.
- `.noise` aborted twice. ngspice refuses a noise input source without an AC value, and the `save` list of the transient left the noise analysis nothing to store.
- Averaging the transient over a window took in the spikes at the CMFB clock edges and shifted the mean by 2 mV.

## Fix

- The top plate of Cs gets a noiseless high resistor to a source that sits the held voltage below the input plate. The held voltage and the boost of S3 start at their nominal values and are replaced by those of the settled transient before the final operating point. The CMFB node gets VBN plus the output common mode less VCM, which is what its sense capacitors hold.
- The operating point now matches the transient within 2.4 mV at every corner.
- The noise input source has an AC value and the deck saves all before `.noise`.
- The transient is read at one instant just before a CMFB clock edge.
