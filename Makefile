CORNER ?= tt_025C_1v80
JOBS ?= $(shell nproc)
ACCRUE = tclsh bin/accrue

.PHONY: all caps char lib check test signoff clean

all: lib

caps:
	$(ACCRUE) caps --corner $(CORNER)

char: caps
	$(ACCRUE) char --corner $(CORNER) -j $(JOBS)

lib: char
	$(ACCRUE) lib --corner $(CORNER)

check: lib
	$(ACCRUE) check caps --corner $(CORNER)
	$(ACCRUE) check energy --corner $(CORNER) -j $(JOBS)
	$(ACCRUE) check path --corner $(CORNER) -j $(JOBS)

test: check
	tclsh tests/all.tcl

signoff: lib
	signoff run signoff/accrue.toml

clean:
	rm -rf build
