# OVERLOAD COMPRESSION
# The sweep runs on the extracted core, so the layout is built first.
.PHONY: compression

compression: netlists layout
	$(PYTHON) -m metia.records compression
