# integration views: the prefixed netlist and the symbols (build/views)
.PHONY: views
views: all
	python3 scripts/views.py

# the datasheet from a sign-off run: RUN is the project folder whose build/ holds it
RUN ?= .
RUN_LABEL ?= sign-off run in $(RUN)
.PHONY: datasheet
datasheet: setup
	python3 scripts/datasheet.py --run $(RUN) --label "$(RUN_LABEL)"
