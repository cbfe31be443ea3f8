# Unused control ports in the servo and the follower

The first `make build/gds/celgm_servo.gds` stopped in `layout/rows.py` with "celgm_servo: port active has no
terminal". The follower had the same fault on `run_n`.

Cause: each amplifier took both phases of its control and used one. In the servo the head cut (PMOS) and the five
ties (NMOS) all switch on `active_n`; in the follower the foot cut (NMOS) and the four ties (PMOS) all switch on
`run`. A port that reaches no device has no track to label, and a pin on a lone piece of metal would only give the
parent a wire to nowhere.

Fix:

- `active` was dropped from `celgm_servo` and `run_n` from `celgm_follow`, and from their instances in
  `spice/celgm.spice`, `bench/loop.sp` and `bench/shares.sp`. The test block still drives both `keep` and
  `keep_n`: the follower now takes `keep` alone and the servo `keep_n` alone.
- `bench/servo.sp` and `bench/follow.sp` lost the sources that fed the dropped ports.
- `layout/rows.py` is unchanged; every port of a drawn block must still reach a device.

The `op`, `loop` and `shares` benches of `signoff/celgm.toml` run as before at typical, 27 C (core 19.994 uA,
loop margin 51.8 deg).
