MELT = bin/melt

.PHONY: all char lib kit nets direct test signoff report check

all: char lib nets direct

char:
	$(MELT) char

lib: char
	$(MELT) lib

kit:
	$(MELT) kit

nets:
	$(MELT) nets

direct: lib nets
	$(MELT) direct

test: all kit
	tclsh tests/all.tcl

signoff: all kit
	signoff run signoff/melt.toml
	signoff run signoff/kit.toml

report: signoff
	$(MELT) report

# the two libraries share the cores, so that the rounds of one fill the gaps of the other
check:
	$(MAKE) -j2 lib kit nets
	$(MELT) direct
	tclsh tests/all.tcl
	signoff run signoff/melt.toml
	signoff run signoff/kit.toml
	$(MELT) report
