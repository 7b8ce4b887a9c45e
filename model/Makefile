PYTHON ?= python3

all:
	$(PYTHON) loop.py build
