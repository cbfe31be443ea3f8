# A single 40 um PMOS finger carried less than a 20 um one

A scratch DC sweep of sg13_lv_pmos at ss, 125 C gave 28 uA for w = 40 um, l = 2 um at V_SG = 0.68 V, less than the
33 uA of w = 20 um. The same 20 um total as two fingers gave twice a 10 um device.

Cause: not traced inside the model; the kit's PSP parameters are not meant for single fingers that wide.

Fix: every wide device is drawn as fingers of at most 10 um, as separate instances (MP1, MP2, every copy of VP) or
with `ng` (the bank's 30 um cascodes as three fingers).
