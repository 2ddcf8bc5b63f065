MELT = bin/melt

.PHONY: all char lib kit nets direct sweep reduce macro lossy drivers em test signoff report check

all: char lib nets direct sweep reduce macro lossy drivers em

include meltcore/Makefile.inc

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

sweep: nets
	$(MELT) sweep

reduce: sweep meltcore lib
	$(MELT) reduce

macro: sweep meltcore
	$(MELT) macro

lossy: meltcore
	$(MELT) lossy

drivers: lib
	$(MELT) drivers

em: drivers sweep meltcore
	$(MELT) em direct
	$(MELT) em

test: all kit meltcore
	tclsh tests/all.tcl

signoff: all kit meltcore
	signoff run signoff/melt.toml
	signoff run signoff/kit.toml

report: signoff
	$(MELT) report

# the two libraries share the cores, so that the rounds of one fill the gaps of the other
check:
	$(MAKE) -j2 lib kit nets meltcore
	$(MELT) direct
	$(MELT) sweep
	$(MELT) reduce
	$(MELT) macro
	$(MELT) lossy
	$(MELT) drivers
	$(MELT) em direct
	$(MELT) em
	tclsh tests/all.tcl
	signoff run signoff/melt.toml
	signoff run signoff/kit.toml
	$(MELT) report
