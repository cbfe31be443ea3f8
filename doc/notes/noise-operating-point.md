# Noise bench lost its operating point

The first `noise` run at typical printed the core current from its `.op` but then stopped with "Too many
iterations without convergence" inside the noise analysis.

Cause: the noise analysis solves the operating point again, and the default iteration limit was too small for the
beta multiplier with its start-up circuit from the node-set guess.

Fix: the deck sets `itl1=2000` and gives the input source an AC value. The bench prints `core_ua` so that a core
stuck at zero is seen.
