CORNER ?= tt_025C_1v80
# the corners whose libraries are committed and judged whole
CORNERS = tt_100C_1v80 ss_100C_1v60 ss_n40C_1v60 ff_100C_1v95 ff_n40C_1v95 hh_025C_1v80 ll_025C_1v80
# the corners of signoff/accrue_sg13g2.limits.toml whose capacitor stage runs (its sizing corner first)
KIT_CAP_CORNERS = typ_1p20V_25C capbcs_1p20V_25C capwcs_1p20V_25C
# the corners of the same file whose libraries are written and committed (typical first)
KIT_CORNERS = typ_1p20V_25C capwcs_1p20V_25C capbcs_1p20V_25C
JOBS ?= $(shell nproc)
ACCRUE = tclsh bin/accrue
# each step's wall and CPU time go to $(ACCRUE_STEPS) where it is set (.ci/run sets it)
STEP = bin/step
# make lib grows the grids; make test and make signoff write the library on the committed grids
GRIDS ?=
test signoff corners: GRIDS = lib/accrue_$(CORNER).lib

.PHONY: all caps kit-caps kit-lib kit-sample kit-check char lib sample corners check check-corners test signoff bench clean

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

# The committed libraries outside tt: the drawn plates measured and every cell
# characterised at every corner in one pool, each library written and copied to lib/,
# the Verilog models written over every corner, the full lists of unseen points checked,
# and reports/corners.md with the timed paths of every corner in one OpenSTA session.
# Their capacitor figures (cards, ratios to tt and playback) are judged here, not in CI.
# The report compares each switch's C_Z with tt's, so tt is characterised first, on the
# grids of its committed library.
corners: char
	$(ACCRUE) caps $(CORNERS:%=--corner %) -j $(JOBS)
	$(ACCRUE) char $(CORNERS:%=--corner %) -j $(JOBS)
	for corner in $(CORNERS); do \
	    $(ACCRUE) lib --corner $$corner && cp build/lib/$$corner/accrue_$$corner.lib lib/ || exit 1; \
	done
	$(ACCRUE) verilog
	$(ACCRUE) check caps energy path disable map $(CORNERS:%=--corner %) -j $(JOBS)
	$(ACCRUE) report corners
	$(ACCRUE) check corners -j $(JOBS)

check: lib
	$(STEP) checks $(ACCRUE) check caps energy path disable power map --corner $(CORNER) -j $(JOBS)

# the committed libraries outside tt, each on its fixed list of unseen points
check-corners: lib
	$(STEP) corners $(ACCRUE) check energy path disable map $(CORNERS:%=--corner %) --committed --fixed -j $(JOBS)

# the capacitor stage of the other kit: ladders, fits, ratios, plates and playback, then judged
kit-caps:
	$(STEP) kit_caps sh -c '$(ACCRUE) caps $(KIT_CAP_CORNERS:%=--corner %) -j $(JOBS) && \
	    $(ACCRUE) check caps $(KIT_CAP_CORNERS:%=--corner %) -j $(JOBS)'

# The other kit's libraries, each corner characterised on the grids of its committed
# library (lib/accrue_CORNER.lib) and written, then the Verilog models over them
kit-lib: kit-caps
	$(STEP) kit_lib sh -c 'for corner in $(KIT_CORNERS); do \
	    $(ACCRUE) char --corner $$corner --grids lib/accrue_$$corner.lib -j $(JOBS) && \
	    $(ACCRUE) lib --corner $$corner || exit 1; done && \
	    $(ACCRUE) verilog --corner $(firstword $(KIT_CORNERS))'

# Its committed libraries, made as make sample makes sky130's: the grids grown, then
# each corner characterised once more on them
kit-sample: kit-caps
	for corner in $(KIT_CORNERS); do \
	    $(ACCRUE) char --corner $$corner -j $(JOBS) && $(ACCRUE) lib --corner $$corner && \
	    cp build/lib/$$corner/accrue_$$corner.lib lib/ && \
	    $(ACCRUE) char --corner $$corner --grids lib/accrue_$$corner.lib -j $(JOBS) && $(ACCRUE) lib --corner $$corner && \
	    cp build/lib/$$corner/accrue_$$corner.lib lib/ || exit 1; \
	done

# its own checks on every library written: energy, delay and slew at unseen points,
# the timed path and the Yosys mapping
kit-check: kit-lib
	$(STEP) kit_checks $(ACCRUE) check energy path map $(KIT_CORNERS:%=--corner %) -j $(JOBS)

test: check check-corners kit-check
	$(STEP) tcltest tclsh tests/all.tcl -j $(JOBS)

signoff: lib
	signoff run signoff/accrue.toml

bench: caps
	$(ACCRUE) bench --corner $(CORNER) -j $(JOBS)

clean:
	rm -rf build
