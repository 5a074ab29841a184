# baffle-sieve: benches, tests and sign-off

CONFIG  := signoff/channel.toml
CORNER  ?= tt
SIGNOFF := signoff
PYTHON  ?= python3
PYTHON_EXE ?= python3
GDS     := build/gds/integrator1.gds
CORES   := $(shell nproc)
# Both sign-offs run side by side, one run a core: an eighth of the cores (at least one) for integrator1's
# five extracted runs, the rest for the channel's 27 long ones. More runs than cores cost a quarter more
# CPU time a run.
I1_CORES := $(shell n=$(CORES); echo $$(( n / 8 > 0 ? n / 8 : 1 )))
CH_CORES := $(shell n=$(CORES); echo $$(( n - (n / 8 > 0 ? n / 8 : 1) > 0 ? n - (n / 8 > 0 ? n / 8 : 1) : 1 )))

BENCHES := response prefilter ripple settle noise clocks boot startup \
           loop_prefilter loop_integrator1 loop_integrator2 headroom_miller headroom_folded model agreement \
           divider_channel distortion_prefilter distortion_tight

.PHONY: all sim distortion divider-pulse ripple-paths divider-flow datasheet check test signoff signoff-channel signoff-integrator1 layout layout-png pending optable lock crossings $(BENCHES)

all: check

# one bench at one corner: make loop_prefilter CORNER=ss_cold
$(BENCHES):
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER)

sim:
	$(SIGNOFF) sim $(CONFIG) response --corner tt

# outside CI: the transistor channel's THD (1 kHz, 1 Vpp differential) beside the error model's, split by block:
# make distortion CORNER=ss_hot
distortion:
	mkdir -p build
	$(SIGNOFF) sim $(CONFIG) distortion model --corner $(CORNER) --out build/distortion_$(CORNER) | tee build/distortion_$(CORNER).txt

# outside CI: the prefilter on integrator1's input network with the THD case's tone, at two tolerances
distortion-kick:
	mkdir -p build
	$(SIGNOFF) sim $(CONFIG) distortion_kick --corner $(CORNER) --out build/distortion_kick_$(CORNER) \
		| tee build/distortion_kick_$(CORNER).txt

# outside CI: the distortion bench over one cycle with one part of the channel replaced, one run a variant:
# make thd-variants -j3, or make thd-variant-linear_otas THD_RELTOL=1e-5
THD_RELTOL ?= 1e-4
THD_VARIANTS := linear_otas fixed_switches ideal_plates buffered_prefilter
.PHONY: thd-variants distortion-kick
thd-variants: $(addprefix thd-variant-,$(THD_VARIANTS))

thd-variant-%:
	mkdir -p build/thd_variants
	THD_VARIANT=$* THD_RELTOL=$(THD_RELTOL) $(SIGNOFF) sim $(CONFIG) thd_variants --corner $(CORNER) \
		--out build/thd_variants/$*_$(CORNER)_$(THD_RELTOL) > build/thd_variants/$*_$(CORNER)_$(THD_RELTOL).txt

# outside CI: the divider bench at tt with sources of the logic's edges in place of the co-simulation
divider-pulse:
	mkdir -p build
	$(SIGNOFF) sim $(CONFIG) divider_pulse --corner tt | tee build/divider_pulse_tt.txt

# outside CI: one mismatch sample's ripple with vcm or vcmi freed of the ripple at one block at a time
RIPPLE_SEED ?= 10
RIPPLE_OUT ?= build/ripple_paths
RIPPLE_PATHS := plain plain_probe prefilter_vcm biquad_vcm biquad_vcmi phases_supply prefilter_supply \
                bias_mirror_supply integrator_ota_supply integrator_switch_supply \
                phases_supply_next_ripple int1_phases_clean int2_phases_clean early_phases_clean main_phases_clean \
                amplitude_clean int1_amplitude_clean int2_amplitude_clean phase_drivers_clean phase_timing_clean \
                phase_common_timing_clean phase_late_timing_clean phase_early_predrivers_clean \
                phase_delay_path_clean phase1_chain_clean phase2_chain_clean phase_early_drivers_clean \
                source_follows_vcm
ripple-paths: $(addprefix ripple-path-,$(RIPPLE_PATHS))

# the same at other tolerances: make ripple-path-plain RIPPLE_OPTIONS="reltol=1e-5 trtol=7 chgtol=1e-13" RIPPLE_OUT=...
ripple-path-%:
	mkdir -p $(RIPPLE_OUT)
	RIPPLE_PATH=$* RIPPLE_SEED=$(RIPPLE_SEED) RIPPLE_OPTIONS="$(RIPPLE_OPTIONS)" $(SIGNOFF) sim $(CONFIG) ripple_paths \
		--corner tt --out $(RIPPLE_OUT)/$* > $(RIPPLE_OUT)/$*.txt

# the divider through the stock OpenROAD flow, and its netlist of kit cells for the channel benches
divider-flow:
	flow/divider.sh

# the datasheet's table and plots from a whole sign-off: make datasheet SIGNOFF_RUN=build/signoff RUN="..."
SIGNOFF_RUN ?= build/signoff
RUN ?= the sign-off in $(SIGNOFF_RUN)
datasheet:
	$(PYTHON) -m sieve.datasheet $(SIGNOFF_RUN) --run "$(RUN)"

test:
	$(PYTHON) -m pytest -q tests

# both configurations at once, each printing its own report when it ends
signoff:
	$(MAKE) --no-print-directory -k -j2 --output-sync=target signoff-channel signoff-integrator1

signoff-channel:
	$(SIGNOFF) run signoff/channel.toml -j $(CH_CORES)

signoff-integrator1: layout
	$(SIGNOFF) run signoff/integrator1.toml -j $(I1_CORES)

# the drawn integrator1, Magic's netlist of it, and that netlist with each transistor's fingers joined,
# which integrator1's sign-off simulates (the merged = "" run asks signoff for Magic's own)
layout:
	$(PYTHON_EXE) layout/integrator1.py --output $(GDS)
	$(SIGNOFF) extract signoff/integrator1.toml integrator1 -D merged=
	$(PYTHON) layout/merge_fingers.py build/extracted/integrator1.spice build/extracted/integrator1_merged.spice

crossings:
	PYTHON=$(PYTHON) crossings/run.sh

layout-png:
	$(PYTHON_EXE) layout/integrator1.py --output $(GDS) --png doc/integrator1_layout.png

pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^#' signoff/pending | sed '/^$$/d'

check: test signoff pending

lock:
	$(SIGNOFF) lock

# operating points of both OTA families at ss_cold and 1.60 V
optable:
	$(SIGNOFF) sim $(CONFIG) headroom_miller headroom_folded --corner ss_cold --at vdd=1.6
	$(PYTHON) -m sieve.optable build/signoff/channel.sim.headroom_miller+headroom_folded > doc/operating_points.rst
