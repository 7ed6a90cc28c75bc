# ============================================================================
# Makefile    Caetone: logic model, tone run and tests
# ============================================================================
ROOT    := $(CURDIR)
PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all test tone

all: cosim

include rtl/build.mk
