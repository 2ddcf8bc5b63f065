MELT = bin/melt

.PHONY: all char lib test check

all: char lib

char:
	$(MELT) char

lib: char
	$(MELT) lib

test: all
	tclsh tests/all.tcl

check: test
	signoff run signoff/melt.toml
