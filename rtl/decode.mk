# DECODER NETLIST
YOSYS ?= yosys
PYTHON ?= python3

DECODE_STDCELL = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
DECODE_LIBERTY = build/synth/sg13g2_stdcell_typ_1p20V_25C.lib
DECODE_PORTS = vdd vss pd tsel3 tsel2 tsel1 tsel0 run run_n \
	pin1 pin2 pin3 pin4 pin5 pin6 pin1_n pin2_n pin3_n pin4_n pin5_n pin6_n \
	tst1 tst2 tst3 tst4 tst5 tst6 tst1_n tst2_n tst3_n tst4_n tst5_n tst6_n \
	rep rep_n dump dump_n fwd fwd_n rev rev_n ref ref_n step step_n active active_n

.PHONY: decode
decode: build/spice/celgm_decode.spice

# Yosys scripts do not expand environment variables, so the Liberty is linked
# to a fixed path that scripts/synth_decode.ys reads.
$(DECODE_LIBERTY):
	@test -n "$(PDK_ROOT)" || { echo "decode.mk: PDK_ROOT is not set" >&2; exit 1; }
	@test -f $(DECODE_STDCELL)/lib/$(notdir $@) || { echo "decode.mk: $(DECODE_STDCELL)/lib/$(notdir $@) not found" >&2; exit 1; }
	mkdir -p $(dir $@)
	ln -sf $(DECODE_STDCELL)/lib/$(notdir $@) $@

build/synth/celgm_decode.json: rtl/celgm_decode.sv scripts/synth_decode.ys $(DECODE_LIBERTY)
	$(YOSYS) -q -l build/synth/celgm_decode.log scripts/synth_decode.ys

build/spice/celgm_decode.spice: build/synth/celgm_decode.json scripts/netlist_to_spice.py
	@test -n "$(PDK_ROOT)" || { echo "decode.mk: PDK_ROOT is not set" >&2; exit 1; }
	$(PYTHON) scripts/netlist_to_spice.py $< --kit $(DECODE_STDCELL)/spice/sg13g2_stdcell.spice \
		--top celgm_decode --ports $(DECODE_PORTS) -o $@
