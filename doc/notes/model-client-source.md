# The model read gm*R 1.2% high at slow, -40 C

The first model bench ran at the three corners and temperature ends and read gm*R from 0.96% under to 1.20% over the
gmr deck, the largest at slow, -40 C (model 1.2566 against 1.2417), against a limit of 1.5%.

Cause: the client's n and I_spec came from a sweep of one replica unit with its source on the bulk, while the client
pair's source sits at its tail, 0.45 to 0.58 V. At slow, -40 C the same unit at a source of 0.25 V already gave a 1.3%
lower gm at the client's current than with its source grounded, so the error grew with the tail voltage. A second
small error came from the first point of each sweep, where a one-sided difference raised gm/ID by about 3% and set n
at fast, 125 C.

Fix: the device fixture sweeps the unit with its source at 0, 0.25 and 0.6 V, the model predicts the client's tail
voltage from the large-signal fit (0.448 V against 0.449 V from the transistors at slow, -40 C), and the client's n
and I_spec are taken between the sweeps at that voltage. The end points of a sweep no longer count. In the runs that
followed, the error was +0.25% at slow, -40 C, +0.02% at fast, 125 C and -0.73% and +0.32% at typical, -40 and 125 C.
