# PULSE COMPRESSION IN EACH RANGE
# The sweep runs on the extracted core, so the layout is built first.
.PHONY: compression compression-sens

compression: netlists layout
	$(PYTHON) -m metia.records compression

compression-sens: netlists layout
	$(PYTHON) -m metia.records compression_sens
