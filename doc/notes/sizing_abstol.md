# Slow PMOS sweep with a very small abstol

The first MOS sweep set `abstol=1e-16` to resolve sub-picoampere drain currents at ss_cold. The NMOS sweep finished in a fraction of a second, but each PMOS sweep ran for several minutes, because the PMOS terminal currents do not settle to that tolerance and every point iterated far longer. The sweep now uses `gmin=1e-15 abstol=1e-15 reltol=1e-6`, which keeps the leakage floor below the smallest currents in the tables and runs all four corners in about 25 s.
