CORNER ?= tt_025C_1v80
JOBS ?= $(shell nproc)
ACCRUE = tclsh bin/accrue
# each step's wall and CPU time go to $(ACCRUE_STEPS) where it is set (.ci/run sets it)
STEP = bin/step

.PHONY: all caps char lib check test signoff bench clean

all: lib

caps:
	$(STEP) caps $(ACCRUE) caps --corner $(CORNER) -j $(JOBS)

char: caps
	$(STEP) char $(ACCRUE) char --corner $(CORNER) -j $(JOBS)

lib: char
	$(STEP) lib $(ACCRUE) lib --corner $(CORNER)

check: lib
	$(STEP) checks $(ACCRUE) check caps energy path disable power map --corner $(CORNER) -j $(JOBS)

test: check
	$(STEP) tcltest tclsh tests/all.tcl -j $(JOBS)

signoff: lib
	signoff run signoff/accrue.toml

bench: caps
	$(ACCRUE) bench --corner $(CORNER) -j $(JOBS)

clean:
	rm -rf build
