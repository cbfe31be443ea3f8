# A larger OTA load cost the loop its margin

The model's shares at typical put σ(gm·R)/gm·R at 0.82% over 1,000 samples, of which the OTA's PMOS load gave
0.20%. We drew the load as two 10/8 µm fingers a side, the W/L of one 10/4 µm finger at four times its area,
which takes that share to about 0.10% and the total to about 0.80%.

The `loop` bench at fast, −40 °C (extracted core, OTA, start-up and bank) then gave 42.8° of phase margin against
the row's 45°, down from 50.5°, with the crossover at 1.87 MHz. The load's gate capacitance on d1 sets the
mirror's pole, and four times the area moved it toward the crossover.

Fix: the load stays one 10/4 µm finger a side. The model's σ(gm·R) stays at 0.82% at typical and the 30
transistor samples give 0.68%, under the 1% row. A larger load would need the loop retuned with it.
