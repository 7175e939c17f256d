# CLAMP AGAINST THE PHOTOCURRENT'S EDGE TIME
# The clamp bench on the extracted core at 2, 5 and 10 ns edges, so the layout is built first.
.PHONY: clamp-edges

clamp-edges: netlists layout
	$(PYTHON) -m metia.records clamp_edges
