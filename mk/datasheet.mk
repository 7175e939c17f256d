# DATASHEET
.PHONY: datasheet

# The plots read the last signoff run in build/signoff/metia and the compression record; neither is rebuilt here.
datasheet:
	$(PYTHON) -m metia.datasheet
