# Kit tables

These tables hold gm/ID curves, npn13G2 fT and gate delays simulated from the ihp-sg13g2 models at the tt corner and 27 C, for first-cut sizing of our cells. MOS fT is gm/(2π Cgg) of a single 10 um finger, HBT fT comes from h21 at 10 GHz with Vce of 1.0 V, and every delay stage is loaded by copies of itself with no wire load. `make tables` regenerates them in about a minute (it runs `scripts/kit_tables.py` and needs ngspice and PDK_ROOT).
