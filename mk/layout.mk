MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_GDS := build/layout/metia_tia_core.gds
PYTHON_KLAYOUT ?= $(or $(PYTHON_EXE),python3)

.PHONY: layout layout-png

layout: $(LAYOUT_GDS)

# Magic exits 0 even when the script stops on an error, so the run is judged by its output file.
$(LAYOUT_GDS): layout/metia_tia_core.tcl layout/add_extblock.py
	@mkdir -p build/layout
	rm -f $@ build/layout/metia_tia_core_magic.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/metia_tia_core.tcl </dev/null >build/layout/magic.log 2>&1 || { tail -20 build/layout/magic.log; exit 1; }
	@grep -E '^(array|centroid|size|spacing|layout):' build/layout/magic.log || true
	@test -s build/layout/metia_tia_core_magic.gds || { tail -20 build/layout/magic.log; echo "layout: Magic wrote no GDS"; exit 1; }
	$(PYTHON_KLAYOUT) layout/add_extblock.py build/layout/metia_tia_core_magic.gds $@

layout-png: doc/metia_tia_core_layout.png

doc/metia_tia_core_layout.png: $(LAYOUT_GDS) tools/layout_png.py
	$(PYTHON_KLAYOUT) tools/layout_png.py $(LAYOUT_GDS) $@

# the core's configuration judges the drawn layout
signoff: layout
