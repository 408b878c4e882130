CONFIG := signoff/vinull.toml
CORNERS := tt slow fast

.PHONY: all rtl layout picture system test margins clean

all: system

rtl:
	$(MAKE) -C rtl

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/core.gds

# stdin from /dev/null, so a script error ends magic instead of leaving it at its prompt
build/layout/core.gds: layout/core.tcl
	mkdir -p build/layout
	rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/core.tcl </dev/null >magic.log 2>&1
	test -s $@ || { tail -20 build/layout/magic.log; exit 1; }

picture: layout
	$(PYTHON_EXE) layout/picture.py build/layout/core.gds doc/core_layout.png

system: rtl
	signoff sim $(CONFIG) system --corner tt

test: rtl layout
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || exit 1; \
	done
	python3 -m pytest -q tests

margins:
	for corner in $(CORNERS); do signoff sim $(CONFIG) margins --corner $$corner --schematic; done

clean:
	$(MAKE) -C rtl clean
	rm -rf build
