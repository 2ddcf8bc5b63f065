.PHONY: meltcore meltcore_digest

meltcore: build/meltcore.so

MELTCORE_SOURCES := $(sort $(wildcard meltcore/*.cpp))
MELTCORE_HEADERS := $(sort $(wildcard meltcore/*.h))
MELTCORE_OBJECTS := $(patsubst meltcore/%.cpp,build/meltcore/%.o,$(MELTCORE_SOURCES))
MELTCORE_FLAGS := -O2 -std=c++17 -fPIC -DUSE_TCL_STUBS -I/usr/include/tcl8.6 -I/usr/include/eigen3

# meltcore::version returns this digest of every source, header and this file,
# so that a cache keyed on it never serves results of other sources
MELTCORE_DIGEST := $(shell sha256sum $(MELTCORE_SOURCES) $(MELTCORE_HEADERS) meltcore/Makefile.inc | sha256sum | cut -c1-16)

build/meltcore.so: $(MELTCORE_OBJECTS)
	g++ -shared -o $@ $(MELTCORE_OBJECTS) -ltclstub8.6

build/meltcore/%.o: meltcore/%.cpp $(MELTCORE_HEADERS) meltcore/Makefile.inc
	mkdir -p build/meltcore
	g++ $(MELTCORE_FLAGS) -c -o $@ $<

# rewritten only when the digest changes, which a removed source also does
build/meltcore/digest: meltcore_digest
	@mkdir -p build/meltcore
	@echo $(MELTCORE_DIGEST) | cmp -s - $@ || echo $(MELTCORE_DIGEST) > $@

build/meltcore/version.o: build/meltcore/digest
build/meltcore/version.o: MELTCORE_FLAGS += -DMELTCORE_DIGEST='"$(MELTCORE_DIGEST)"'
