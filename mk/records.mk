# RECORDS
# Each target simulates through signoff sim on two cores and rewrites its record in doc/records.
.PHONY: stages switches crossings

stages: netlists
	$(PYTHON) -m metia.records stages

switches: netlists
	$(PYTHON) -m metia.records switches

crossings: netlists
	$(PYTHON) -m metia.records crossings

