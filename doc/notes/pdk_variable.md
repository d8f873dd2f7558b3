# PDK variable for standalone ngspice runs

The kit's .spiceinit loads its OSDI models from `$PDK_ROOT/$PDK`. On these machines PDK is set to another kit by default, so a standalone run of the co-simulation deck first failed to load psp103.osdi and then could not find cornerMOSlv.lib.

The runner benches/char/logic_cosim.py sets PDK=ihp-sg13g2 for ngspice itself. Set it the same way when you run one of the decks by hand.
