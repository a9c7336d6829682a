# ----------------------------------------------------------------------------
# block_checks.mk   filter and bank checks, and their tests
# ----------------------------------------------------------------------------
.PHONY: filter-check bank-check block-checks-test

TEST_TARGETS += block-checks-test

# built filter through the loop model on the committed tt table
filter-check: $(BUILD)/reif_model
	python3 bench/filter_check.py

# bank order and carry step of the extracted ring, remade first
bank-check:
	python3 bench/bank_check.py

block-checks-test:
	python3 tests/test_filter_check.py
	python3 tests/test_bank_check.py
