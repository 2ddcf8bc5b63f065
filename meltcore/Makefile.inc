.PHONY: meltcore

meltcore: build/meltcore.so

MELTCORE_SOURCES := $(sort $(wildcard meltcore/*.cpp))
MELTCORE_HEADERS := $(sort $(wildcard meltcore/*.h))
MELTCORE_OBJECTS := $(patsubst meltcore/%.cpp,build/meltcore/%.o,$(MELTCORE_SOURCES))

build/meltcore.so: $(MELTCORE_OBJECTS)
	g++ -shared -o $@ $(MELTCORE_OBJECTS) -ltclstub8.6

build/meltcore/%.o: meltcore/%.cpp $(MELTCORE_HEADERS) meltcore/Makefile.inc
	mkdir -p build/meltcore
	g++ -O2 -std=c++17 -fPIC -DUSE_TCL_STUBS -I/usr/include/tcl8.6 -I/usr/include/eigen3 -c -o $@ $<
