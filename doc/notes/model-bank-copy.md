# The model missed the bank's copy at fast, 125 C

The first sign-off run with the new core and bank failed `model_gmr` at fast, 125 °C with −2.21% (limit ±1.5%),
and every corner read low (−0.47 to −2.21%).

Cause: the model put the core fixture's branch current into the client's tail. The new bank's outputs carry
more than the core's branch, 2.9% more at fast, 125 °C (top bench 25.66 µA against the fixture's 24.90 µA),
because the feed's eight 10/4 µm fingers see a larger V_SD than MP1 now that the reference sits near gm/ID 15 at
a lower gate voltage.

Fix: the model bench puts the extracted bank into the core fixture with its outputs held at 0.5 V, and the
model's `copy_gain` (an output's current over the core's branch) scales the client's tail. A rerun of the
`model` bench at fast, 125 °C gave copy_gain 1.0286 and −0.38%.
