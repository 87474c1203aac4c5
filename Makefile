CORNER ?= tt_025C_1v80
JOBS ?= $(shell nproc)
ACCRUE = tclsh bin/accrue
# each step's wall and CPU time go to $(ACCRUE_STEPS) where it is set (.ci/run sets it)
STEP = bin/step
# make lib grows the grids; make test and make signoff write the library on the committed grids
GRIDS ?=
test signoff: GRIDS = lib/accrue_$(CORNER).lib

.PHONY: all caps char lib sample check test signoff bench clean

all: lib

caps:
	$(STEP) caps $(ACCRUE) caps --corner $(CORNER) -j $(JOBS)

char: caps
	$(STEP) char $(ACCRUE) char --corner $(CORNER) $(if $(GRIDS),--grids $(GRIDS)) -j $(JOBS)

lib: char
	$(STEP) lib $(ACCRUE) lib --corner $(CORNER)

# The committed library: the grids grown by make lib, then the cells characterised once
# more on those grids as make test and CI do, so that CI rebuilds it figure for figure
# (a point's window can carry from the point before it, so the cut into decks matters).
sample:
	$(MAKE) lib GRIDS=
	cp build/lib/$(CORNER)/accrue_$(CORNER).lib lib/accrue_$(CORNER).lib
	$(MAKE) lib GRIDS=lib/accrue_$(CORNER).lib
	cp build/lib/$(CORNER)/accrue_$(CORNER).lib lib/accrue_$(CORNER).lib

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
