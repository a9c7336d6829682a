# ----------------------------------------------------------------------------
# ring.mk   ring measurement tests
# ----------------------------------------------------------------------------
.PHONY: ring-test

TEST_TARGETS += ring-test

ring-test:
	python3 tests/test_vco.py
