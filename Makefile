# ==============================================================================
# Makefile  Layout, sign-off and tests of the abeclamp macro
# ==============================================================================

PYTHON     ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
PDK_ROOT   ?= /opt/pdk
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
DRAWN      := abeclamp_detector abeclamp_bigfet abeclamp_pad \
              abeclamp33_detector abeclamp33_bigfet abeclamp33_pad

# Variant of the curves and of the kit comparison (abeclamp or abeclamp33).
# Its records and plots carry the variant's suffix, none for abeclamp.
VARIANT    ?= abeclamp
SUFFIX     := $(VARIANT:abeclamp%=%)

# Both variants are drawn, so every run needs the layout and the model
NEEDED     := layout model

export PDK_ROOT

.PHONY: all layout model pictures signoff crossings waveforms kit-comparison rail \
        tlp-iv cdomain-sweep standby-temp slow-charge pad-substrate pad-lvs test pytest \
        pending packages clean

all: signoff

# Python packages
# Installed once for each change of requirements.txt, before anything that
# runs Python, so that a fresh machine needs no step of its own.
PACKAGES := build/packages.stamp

packages: $(PACKAGES)

$(PACKAGES): requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

# Drawn blocks
# Each script writes its GDS, and anything else it makes, under build/layout.
layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/kit_resistance.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null

# The pad cells and the BigFETs of both variants share one drawing each,
# and the detectors their drawing helpers
build/layout/abeclamp_pad.gds build/layout/abeclamp33_pad.gds: layout/pad_cell.tcl
build/layout/abeclamp_bigfet.gds build/layout/abeclamp33_bigfet.gds: layout/bigfet_array.tcl
build/layout/abeclamp_detector.gds build/layout/abeclamp33_detector.gds: layout/detector_procs.tcl

# Behavioural model, compiled by OpenVAF for ngspice
model: build/model/abeclamp.osdi

build/model/abeclamp.osdi: models/abeclamp.va
	@mkdir -p build/model
	openvaf $< -o $@

# Pictures of the drawn blocks for the documents, from their GDS
pictures: $(DRAWN:%=doc/%.png)

doc/%.png: build/layout/%.gds layout/render.py | $(PACKAGES)
	$(PYTHON_EXE) layout/render.py $< $* $@

# Sign-off on every configuration, then the open items
signoff: layout model | $(PACKAGES)
	@status=0; \
	for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || status=1; \
	done; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

# Every bench at the crossing corners, on the schematic and, where the
# variant is drawn, extracted, outside CI. The record goes to
# runs/crossings$(SUFFIX).txt.
crossings: $(NEEDED) | $(PACKAGES)
	runs/crossings.sh $(VARIANT)

# Waveforms of the datasheet at tt, into runs/ and doc/, outside CI
waveforms: layout model | $(PACKAGES)
	$(PYTHON) runs/waveforms.py

# The kit's rail clamp beside the variant on the same benches, outside CI:
# sky130_fd_io__top_lvclamp beside abeclamp, sky130_fd_io__top_hvclamp beside
# abeclamp33. The record goes to runs/kit_clamp_comparison$(SUFFIX).txt and
# the plot to doc/kit_clamp_comparison$(SUFFIX).png.
kit-comparison: $(NEEDED) | $(PACKAGES)
	$(PYTHON) -m measure.kit_comparison --variant $(VARIANT)

# Twenty clamp models on a resistive bus, fitted afresh at each corner, and
# three extracted clamps against three models, outside CI. The record goes
# to runs/rail_of_twenty.txt and its plot to doc/rail_of_twenty.png.
rail: layout model | $(PACKAGES)
	$(PYTHON) runs/rail_of_twenty.py
	$(PYTHON) runs/rail_plot.py runs/rail_of_twenty.txt doc/rail_of_twenty.png

# Datasheet curves, outside CI
# Each writes its record under runs/ and then draws its PNG under doc/ from
# that record.
tlp-iv: $(NEEDED) | $(PACKAGES)
	$(PYTHON) runs/tlp_iv.py --variant $(VARIANT)
	$(PYTHON) runs/plot_tlp_iv.py --variant $(VARIANT) runs/tlp_iv$(SUFFIX).txt doc/tlp_iv$(SUFFIX).png

cdomain-sweep: layout model | $(PACKAGES)
	$(PYTHON) runs/cdomain_sweep.py
	$(PYTHON) runs/plot_cdomain_sweep.py runs/cdomain_sweep.txt doc/cdomain_sweep.png

standby-temp: $(NEEDED) | $(PACKAGES)
	$(PYTHON) runs/standby_temp.py --variant $(VARIANT)
	$(PYTHON) runs/plot_standby_temp.py --variant $(VARIANT) runs/standby_temp$(SUFFIX).txt doc/standby_temp$(SUFFIX).png

# Rail and clamp current under a slow charge, 10 nF at 10 mV/ns and 1 nF at
# 1 mV/ns, at tt and ss_cold. The 1.8 V macro alone has the level trigger.
slow-charge: layout model | $(PACKAGES)
	$(PYTHON) runs/slow_charge.py
	$(PYTHON) runs/plot_slow_charge.py runs/slow_charge.txt doc/slow_charge.png

# Substrate current of the up diode's vertical PNP under the 1 A pad zap,
# outside CI. The record goes to runs/pad_substrate.txt.
pad-substrate: layout model | $(PACKAGES)
	$(PYTHON) runs/pad_substrate.py

# Pad cell LVS, read back from each GDS with the hierarchy kept
# signoff's lvs reads the GDS flattened, where Magic leaves the cathodes of
# the native-threshold diodes open (signoff/pending). Read back whole, both
# pad cells must give netgen's unique match. Every cell is judged before the
# target fails. Magic exits 0 even when it reads or writes nothing, so its
# netlist is checked before netgen runs.
PAD_LVS   := build/pad_lvs
PAD_CELLS := abeclamp_pad abeclamp33_pad

pad-lvs: $(PAD_CELLS:%=build/layout/%.gds) layout/pad_lvs_setup.tcl measure/lvs_verdict.py
	rm -rf $(PAD_LVS)
	@status=0; \
	for cell in $(PAD_CELLS); do \
		echo "== pad-lvs $$cell"; \
		mkdir -p $(PAD_LVS)/$$cell; \
		( cd $(PAD_LVS)/$$cell && printf '%s\n' "gds read $(CURDIR)/build/layout/$$cell.gds" \
			"load $$cell" 'extract all' 'ext2spice lvs' \
			"ext2spice -o $$cell.spice" 'quit -noprompt' | \
			magic -dnull -noconsole -rcfile $(MAGICRC) >magic.log 2>&1 ); \
		if ! test -s $(PAD_LVS)/$$cell/$$cell.spice; then \
			echo "pad-lvs: no netlist, see $(PAD_LVS)/$$cell/magic.log" >&2; \
			status=1; continue; \
		fi; \
		netgen -batch lvs "$(PAD_LVS)/$$cell/$$cell.spice $$cell" \
			"circuits/$$cell.sp $$cell" layout/pad_lvs_setup.tcl \
			$(PAD_LVS)/$$cell/report.txt >$(PAD_LVS)/$$cell/netgen.log 2>&1; \
		$(PYTHON) -m measure.lvs_verdict $(PAD_LVS)/$$cell/report.txt || status=1; \
	done; \
	exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

pytest: | $(PACKAGES)
	$(PYTHON) -m pytest -q tests

test: pytest signoff pad-lvs

clean:
	rm -rf build
