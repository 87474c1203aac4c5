CORNER ?= tt_025C_1v80
JOBS ?= $(shell nproc)
ACCRUE = tclsh bin/accrue

.PHONY: all caps char lib check test signoff bench clean

all: lib

caps:
	$(ACCRUE) caps --corner $(CORNER) -j $(JOBS)

char: caps
	$(ACCRUE) char --corner $(CORNER) -j $(JOBS)

lib: char
	$(ACCRUE) lib --corner $(CORNER)

check: lib
	$(ACCRUE) check caps --corner $(CORNER)
	$(ACCRUE) check energy --corner $(CORNER) -j $(JOBS)
	$(ACCRUE) check path --corner $(CORNER) -j $(JOBS)
	$(ACCRUE) check disable --corner $(CORNER) -j $(JOBS)
	$(ACCRUE) check power --corner $(CORNER)
	$(ACCRUE) check map --corner $(CORNER)

test: check
	tclsh tests/all.tcl

signoff: lib
	signoff run signoff/accrue.toml

bench:
	$(ACCRUE) bench --corner $(CORNER)

clean:
	rm -rf build
