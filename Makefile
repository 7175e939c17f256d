PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := metia_bias metia_tia_core metia_cmfb metia_postamp metia_outbuf metia_alr metia_clamp
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists main test signoff clean

all: netlists

netlists: $(NETLISTS)

# xschem can exit 0 without writing a netlist when HOME has no .xschem folder
build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	rm -f $@
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/netlist $<
	@grep -q '^\.subckt $*' $@ || { echo "no .subckt $* in $@"; exit 1; }

# the channel's main job at typical: transimpedance, bandwidth and pulse response, on the drawn core
main: netlists layout
	signoff sim signoff/metia.toml ac --corner tt
	signoff sim signoff/metia.toml pulse --corner tt

test: netlists layout
	$(PYTHON) -m pytest tests -q
	$(MAKE) signoff

signoff: netlists
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

clean:
	rm -rf build

# layout, records and sweeps outside CI
include $(wildcard mk/*.mk)
