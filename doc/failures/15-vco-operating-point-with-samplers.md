# 15: the vco decks' operating point with the samplers and refbuf

## Seen
Once the vco bench loaded the tank with the top's real stages, and refbuf had gained its CKR Schmitt trigger, the
operating point of every vco deck at typ failed: dynamic and true gmin stepping, source stepping and the transient
operating point ("timestep too small") all gave up. The same deck with the previous refbuf converged on dynamic gmin
stepping, and so did refbuf, sspd and lockdet alone, and the deck with refbuf replaced by sources. With the KLU
solver in place of the default Sparse the typ deck converged, after some 1800 iterations (about 7 s a deck). At ss
the opposite held: KLU met "singular matrix: check node xdivh1.xq8.t" and "h1n" during gmin stepping (the run went
on, but the bench runner counts the warning as a failure), and Sparse was clean.

## Cause
Not isolated further. The operating point of a deck this large is fragile (the whole loop deck's is too), and which
solver finds it changes with the corner and the netlist. Each half of the deck converges on its own.

## Fix
In the bench. At each corner a 30 ps deck (band 3, VI = 1.25 V) tries KLU with gmin = 1e-10 S, Sparse with
gmin = 1e-10 S, KLU, and Sparse, in that order, and the first with a clean operating point goes first for the
corner's decks. A deck that still fails is run again with the next settings, and the bench says so. gmin at
1e-10 S cut the typ operating point from some 1800 iterations to 560, and moved band 3 at VI = 1.3233 V from
6400.0511 to 6400.0513 MHz. The loop deck holds refbuf and the tank too and runs on Sparse; it was not run here.

## Shown by
`signoff sim` of the vco bench: KLU with gmin = 1e-10 S at typ, Sparse with gmin = 1e-10 S at ss, every deck
clean.
