# ----------------------------------------------------------------------------
# spacing.mk   phase spacing measurement tests
# ----------------------------------------------------------------------------
.PHONY: spacing-test

TEST_TARGETS += spacing-test

spacing-test:
	python3 tests/test_spacing.py
