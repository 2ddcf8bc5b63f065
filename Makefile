MELT = bin/melt

.PHONY: all char lib kit test signoff report check

all: char lib

char:
	$(MELT) char

lib: char
	$(MELT) lib

kit:
	$(MELT) kit

test: all kit
	tclsh tests/all.tcl

signoff: all kit
	signoff run signoff/melt.toml
	signoff run signoff/kit.toml

report: signoff
	$(MELT) report

check: test signoff report
