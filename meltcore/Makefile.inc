.PHONY: meltcore

meltcore: build/meltcore.so

build/meltcore.so: meltcore/meltcore.cpp
	mkdir -p build
	g++ -O2 -std=c++17 -shared -fPIC -DUSE_TCL_STUBS -I/usr/include/tcl8.6 -I/usr/include/eigen3 -o $@ meltcore/meltcore.cpp -ltclstub8.6
