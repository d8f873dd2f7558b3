# Data cell wordline pad under the Metal1 minimum area

The first drawing of the data cell failed KLayout's M1.d (0.09 um2) on the Metal1 pad of the wordline contact at the cell centre. The pad sits between the two risers and the two load drains, and at a load drain 0.37 um below the centre it could grow to 0.40 x 0.22 um (0.088 um2) at most.

Both loads now sit 0.02 um further from the centre, which leaves room for a 0.36 x 0.26 um pad. The script derives the load position from the pad size, so the pad cannot shrink below the rule again without the loads moving with it.
