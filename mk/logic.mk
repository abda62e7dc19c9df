# the logic's self-checking bench and its run through the stock flow

.PHONY: logic-bench flow

logic-bench:
	SIGNOFF_DIR=$(abspath $(BUILD))/logic_bench python3 benches/logic_bench.py

flow:
	SIGNOFF_DIR=$(abspath $(BUILD))/flow python3 benches/logic_flow.py
