# Parallel layout builds collided in the kit's PCell library

`make setup results` on a clean clone stopped in its build: KLayout reported `FileNotFoundError:
/tmp/via_stack_code_pre.py` while drawing the OTA's device cells, and `make` gave up on the bank's.

Cause: `make results` builds with `-j 8`, so the four blocks' PCell runs start together. The kit's PCell library
writes each preprocessed module into the temporary folder under a fixed name and deletes it after loading, so one
run removed a file that another was still reading. CI's `make all` builds one block at a time and never met it.

Fix: the Makefile gives each block's PCell run a temporary folder of its own (`TMPDIR` under
`build/gds/devices/`). `make setup results` from a clean clone with an empty HOME then built and ran in 1 min 21 s
(commit df9e572).
