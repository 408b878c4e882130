CONFIG := signoff/vinull.toml
CORNERS := tt slow fast

.PHONY: all rtl system test margins clean

all: system

rtl:
	$(MAKE) -C rtl

system: rtl
	signoff sim $(CONFIG) system --corner tt

test: rtl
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
