# The model counted the OTA's offset as an offset at the core's gates

The model put σ(gm·R)/gm·R at 0.82% over 1,000 samples at typical, over the 0.8% aim, with shares of 0.22% from
the OTA's input pair and 0.20% from its load. Both were about fifty times too large.

Cause: the model added the OTA's input-referred offset to the offset between M1's and M2's gates. In the core the
OTA only sets V(B) − V(A), and a drain difference moves the branch current through the drains' conductance
alone. In the transistor runs of design review DR46, 1 mV at the OTA's input moved gm·R by 0.014%, and 1 mV
between M1's and M2's gates by 0.68%.

Fix:
- The core fixture of the `model` bench holds an offset of +5 mV and then −5 mV at the OTA's input after its
  supply steps, and the model takes the branch current's slope against it (`drain_slope`, printed as
  `drain_slope_pct_per_mv`).
- The OTA's input pair and load now enter the samples and the shares as a drain difference through that slope.

The `model` bench at typical, 27 °C (extracted core, OTA, start-up and bank in the fixture) gave a slope of
−0.0202% per mV, so 0.0143% of gm·R per mV at the client's current gain of 0.706, as the DR46 run.
The OTA's shares fell to 0.0044% and 0.0040%, and σ(gm·R)/gm·R to 0.765% over the same 1,000 samples. M1's
share of 0.537% for 0.78 mV is 0.69% per mV, against 0.68% in the DR46 gate-offset run. We ran no single-offset transistor run of our
own beyond the fixture's.

The model's noise still counts the OTA's thermal noise at the core's gates. At 1 MHz the loop is near its
crossover and the OTA's noise reaches VP, so that share was left as it was.
