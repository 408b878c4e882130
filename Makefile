CONFIG := signoff/vinull.toml
DESIGN := build/design.toml
CORNERS := tt slow fast
CROSSINGS := slow,ff_hot_low,ss_hot_low,sf,fs,ss_passives_low,ff_passives_high
CROSSING_BENCHES := system loop balance bias_loop startup comparator mismatch
SKEW_CORNERS := tt,fast,$(CROSSINGS)

.PHONY: all rtl layout picture system test margins crossings skew solvers tail duty methods transfer plots clean

all: system

rtl:
	$(MAKE) -C rtl

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# every layout that the configuration names, which signoff reads in place of the schematic
LAYOUTS := $(shell sed -n 's/^layout *= *"\(.*\)"$$/\1/p' $(CONFIG))

DRAWN := core feedback

layout: $(DRAWN:%=build/layout/%.gds)

# stdin from /dev/null, so a script error ends magic instead of leaving it at its prompt
# each script writes its block's gds and lef
build/layout/%.gds: layout/%.tcl layout/procs.tcl
	mkdir -p build/layout
	rm -f $@ build/layout/$*.lef
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl </dev/null >$*.log 2>&1
	test -s $@ && test -s build/layout/$*.lef || { tail -20 build/layout/$*.log; exit 1; }

picture: layout
	for block in $(DRAWN); do $(PYTHON_EXE) layout/picture.py build/layout/$$block.gds doc/$${block}_layout.png || exit 1; done

system: rtl $(LAYOUTS)
	signoff sim $(CONFIG) system --corner tt

test: rtl layout
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || exit 1; \
	done
	python3 -m pytest -q tests

$(DESIGN): $(CONFIG) signoff/design/runs.toml
	mkdir -p build
	printf 'include = ["$(CONFIG)", "signoff/design/runs.toml"]\n' > $@

margins: $(DESIGN)
	for corner in $(CORNERS); do signoff sim $(DESIGN) margins --corner $$corner --schematic; done

# the whole set of crossings, nominal circuit, outside ci
crossings: rtl layout $(DESIGN)
	signoff sim $(DESIGN) $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 -j 8 --out build/crossings/run

# calibration from either side: 0.4 mV (about 2.5 trim steps) in series with one pair gate
skew: rtl $(DESIGN)
	status=0; \
	for side in plus minus; do \
	  copy=build/skew/$$side; rm -rf $$copy; mkdir -p $$copy/build; \
	  tar --exclude=./build --exclude=./.git -cf - . | tar -xf - -C $$copy; \
	  ln -s $(CURDIR)/build/sar $$copy/build/sar; \
	  case $$side in plus) skew=0.4m;; minus) skew=-0.4m;; esac; \
	  sed -i -e 's/^\(xpa [a-z_]* \)gate_p /\1gate_skew /' \
	    -e "s/^.ends core/vskew gate_skew gate_p $$skew\n.ends core/" $$copy/spice/core.sp; \
	  grep -q '^vskew' $$copy/spice/core.sp && grep -q '^xpa [a-z_]* gate_skew ' $$copy/spice/core.sp || exit 1; \
	  cp $(DESIGN) $$copy/build/; \
	  (cd $$copy && signoff sim $(DESIGN) mismatch --schematic --corner $(SKEW_CORNERS) --samples 0 -j 8 --out build/run) || status=1; \
	done; \
	exit $$status

# calibration at two solver settings: the benches' own (ngspice defaults, 1 us step cap) and a
# tight reference (reltol 1e-4, chgtol 0.1 fC, 100 ns steps); the r13 case (nominal mismatch
# bench at ff, 1.62 V, 85 C) also without the step cap
SOLVER_CORNERS := tt,slow,fast,fs,sf
SOLVER_CROSSINGS := $(SOLVER_CORNERS),ff_hot_low,ss_hot_low,ss_passives_low,ff_passives_high
CALIBRATION_DECKS := benches/system.sp benches/mismatch.sp
solvers: rtl layout $(DESIGN)
	status=0; \
	for setting in benches reference uncapped; do \
	  copy=build/solvers/$$setting; rm -rf $$copy; mkdir -p $$copy/tree/build; \
	  tar --exclude=./build --exclude=./.git -cf - . | tar -xf - -C $$copy/tree; \
	  ln -s $(CURDIR)/build/sar $$copy/tree/build/sar; ln -s $(CURDIR)/build/layout $$copy/tree/build/layout; \
	  cp $(DESIGN) $$copy/tree/build/; \
	  case $$setting in \
	    reference) sed -i -e '1a .option reltol=1e-4 chgtol=1e-16' -e 's/^\(tran 20n [0-9]*u 0\) 1u$$/\1 100n/' \
	      $(addprefix $$copy/tree/,$(CALIBRATION_DECKS));; \
	    uncapped) sed -i -e 's/^\(tran 20n [0-9]*u\) 0 1u$$/\1/' $(addprefix $$copy/tree/,$(CALIBRATION_DECKS));; \
	  esac; \
	  grep -h '^tran\|^.option' $(addprefix $$copy/tree/,$(CALIBRATION_DECKS)) | sed "s/^/$$setting: /"; \
	  runs=$(CURDIR)/$$copy/runs; \
	  if [ $$setting = uncapped ]; then \
	    (cd $$copy/tree && signoff sim $(DESIGN) mismatch --corner ff_hot_low --samples 0 -j 8 --out $$runs/nominal) || status=1; \
	    continue; \
	  fi; \
	  (cd $$copy/tree && signoff sim $(DESIGN) system --corner $(SOLVER_CORNERS) -j 8 --out $$runs/system) || status=1; \
	  (cd $$copy/tree && signoff sim $(DESIGN) mismatch --corner $(SOLVER_CROSSINGS) --samples 0 -j 8 --out $$runs/nominal) || status=1; \
	  (cd $$copy/tree && signoff sim $(DESIGN) mismatch --corner tt --samples 5 -j 8 --out $$runs/samples) || status=1; \
	done; \
	python3 benches/solvers.py build/solvers/benches/runs build/solvers/reference/runs || status=1; \
	python3 benches/solvers.py build/solvers/uncapped/runs build/solvers/benches/runs || status=1; \
	exit $$status

# 50 mismatch samples at each temperature of the mismatch rows, drawn apart from ci's
# (--seed 21 gives seeds 210001 to 210050)
tail: rtl layout
	signoff sim $(CONFIG) mismatch --corner tt --samples 50 --seed 21 -j 8 --out build/tail/run; \
	status=$$?; python3 benches/samples.py build/tail/run || status=1; exit $$status

# the 40 samples of the mismatch rows at both ends of the chop clock's duty range
duty: rtl layout
	signoff sim $(CONFIG) mismatch --corner tt --samples 20 --at duty=0.45,0.55 -j 8 --out build/duty/run; \
	status=$$?; python3 benches/samples.py build/duty/run || status=1; exit $$status

# the samples of the mismatch rows, and the same samples at 27 C, at trapezoidal and gear integration
methods:
	bash benches/methods.sh 20 8

# the model's final code against offset over the whole trim range, with the tt parameters
transfer: rtl layout
	signoff sim $(CONFIG) model --corner tt --samples 0 --out build/transfer/run
	python3 model/transfer.py build/transfer/run/spec/model/tt build/transfer

# the datasheet's curves from the records of make test (or another signoff run) and make transfer
SIGNOFF_RUN ?= build/signoff/vinull
RUN_NAME ?= signoff run of signoff/vinull.toml at $(shell git rev-parse --short HEAD), extracted core
plots:
	python3 model/plots.py $(SIGNOFF_RUN) build/transfer doc --run "$(RUN_NAME)"

clean:
	$(MAKE) -C rtl clean
	rm -rf build
