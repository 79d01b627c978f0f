PYTHON ?= /usr/bin/python3
BUILD := build

.PHONY: all test clean
all: rtl

include rtl/rules.mk

clean:
	rm -rf $(BUILD)
