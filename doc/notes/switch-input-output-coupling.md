# Input to output coupling of the sampling device

The first extraction of the drawn switch (`signoff extract signoff/sar_bootstrap_switch.toml sar_bootstrap_switch`) gave 1.44 fF between VIN and VOUT. Nearly all of it lies along the source and drain strips of the 5 um sampling device, which the kit's generator covers with Metal1 and Metal2 0.31 um apart over their whole length. Magic's extraction of that generated device alone gives 1.43 fF between its strips, and 0.72 fF when the Metal2 strips are left out. In hold this capacitance couples the input onto the top plate, so about 0.18 % of the input change during a conversion (1.44 fF against the 812 fF of one side) reaches the sampled charge.

MSAMPLE is now generated with `viasrc 0 viadrn 0`. VIN leaves its strip through a Via1 below the device (to the VIN pin) and through a via stack at the upper end (to MINPUT and MINSTART), and VOUT leaves through a Via1 halfway along its strip toward the right edge. The extracted coupling is 0.73 fF. The remaining part is the Metal1 of the two strips, which the device needs.
