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

# the two libraries share the cores, so that the rounds of one fill the gaps of the other
check:
	$(MAKE) -j2 lib kit
	tclsh tests/all.tcl
	signoff run signoff/melt.toml
	signoff run signoff/kit.toml
	$(MELT) report
