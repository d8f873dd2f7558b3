# Column deck under KLU stopped its own tests

## Failure

With `.options klu noopiter` added to the column deck, `make test` failed in four tests of the bitline split (test_column_bench). Those tests run the deck with stand-ins for the array and periphery, ideal sources on both bitlines and no transistors, and ngspice stopped the transient with "doAnalyses: out of memory". Every figure then printed its placeholder, and the runner failed on the aborted simulation.

## Cause

KLU could not factor the stand-in circuit, whose bitlines are held only by ideal voltage sources. Sparse factors it. The real column deck ran under KLU with the same figures as under Sparse (a copy of the tt sample 1 and ss_cold decks of the CI run of commit 8536f6e), so only the stand-in circuit is affected.

## Fix

The column deck stays on Sparse. KLU had saved 10 to 18% of its CPU time, about 90 s of a CI run, which is too little to justify a second solver setting for its tests. The trip bisection, the first poll read and the power-up testbench run KLU with noopiter. Their tests do not build such a circuit, and they passed.
