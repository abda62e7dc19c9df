# integration views: the prefixed netlist and the symbols (build/views)
.PHONY: views
views: all
	python3 scripts/views.py
