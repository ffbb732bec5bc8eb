# The tests: pytest over tests/ (measurements, posts, the logic's Icarus benches through their own
# pytest wrappers). This is the README's test command.
.PHONY: test
test:
	$(PY) -m pytest -q tests
