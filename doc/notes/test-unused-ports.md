# Two ports of the test block had no device

`make build/gds/celgm_test.gds` stopped with "celgm_test: port run has no terminal", and after that with the same
for `dump`.

Cause: no device of the test block uses `run` or `dump`. The test block used `run` when the follower was still
inside it, and `dump` drives nothing since the dummy load is a PMOS switch on `dump_n`. The layout script labels
each port on the track of its net, so a port with no device has no place to go, and LVS would have to match an
empty pin.

Fix: both ports left `celgm_test`, and its instances in `spice/celgm.spice`, `bench/shares.sp`, `bench/loop.sp`
and `bench/test_block.sp` lost them. The decoder still drives `run` to the other blocks, and keeps `dump` as an
output with no load.
