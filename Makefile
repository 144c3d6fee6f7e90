# conloop: make targets name what they make.
#   make venv     .venv, the project's editable install with pip, on Python 3.11 or 3.12 (Hdl21 7.0.0 needs
#                 below 3.13): the first of python3.12, python3.11, python3 on PATH that runs and is in range,
#                 or PYTHON_BOOT=<python> (tools/pick_python.sh); made anew when its python is another one
#   make demo     the main job: the 1 kHz filter for SKY130 netlisted from the committed design and circuit
#                 files, its ac bench at tt, each row at tt with its limit, the predicted and simulated value,
#                 met or missed (conloop demo, src/conloop/demo.py)
#   make test     the unit tests
#   make design   designs/tlquad.toml, the quad sized for both kits by conloop size from loops/tlquad.toml
#   make size-time  the sizer's time for the quad (a benchmark, not a test)
#   make netlist  cells/<kit>/tlquad.spice from designs/tlquad.toml, and cells/<kit>/loglpf.spice with its
#                 loads (_loads.toml), the benches' include (_bench.spice) and its local loops (_loops.toml)
#                 from designs/loglpf.toml and filters/loglpf_circuit.toml (generated, committed); prints each
#                 kit's supply budget
#   make layout   build/gds/tlquad.gds and build/lef/tlquad.lef from layout/sky130/tlquad.tcl
#   make signoff  signoff run signoff/tlquad_sky130.toml (after make layout), then signoff/loglpf_sky130.toml
#   make lef      lef/tlquad.lef, the committed copy of the built LEF
#   make png      doc/img/tlquad.png, the layout picture for doc/tlquad.md
#   make check-pending  the missed stretch rows of each signed-off configuration against signoff/pending
#                 (after signoff run; reads build/signoff/<config>/report.json)
#   make extract  kits/<kit>/<device>.toml for the four devices (full extraction; commit the code first)
#   make plots    doc/img/extraction_*.png, the pictures of doc/extraction.md (after make extract)
#   make check-extract  a reduced extraction of sky130 nfet_01v8, held against kits/sky130/nfet_01v8.toml
#   make check-size  the sized quad's predicted sigma against 300 Monte Carlo samples, both kits (after signoff)
#   make caps     kits/<kit>/caps.toml, the gate and MIM capacitances the synthesis takes (commit the code first)
#   make synth    designs/loglpf.toml, predict/loglpf_<kit>.toml and loops/loglpf_*_<kit>.toml, the filter
#                 synthesised by conloop synth from filters/loglpf.toml for both kits
#   make step     the filter's step, power-up and supply-coupling benches at the five SKY130 corners
#                 (build/step/), their figures, and doc/img/loglpf_step.png (the project's own benches; no row
#                 judges them)
#   make kitmap-fixtures  tests/fixtures/kitmap/*, signoff's model lines for every kit, process and
#                 mismatch state, which tests/test_kitmap.py holds the kit map to
#   make clean    removes build/; keeps .venv (rm -rf .venv removes it) and the committed generated files

SHELL := /bin/bash
# empty: tools/pick_python.sh chooses; set, it is taken if it is Python 3.11 or 3.12 and refused otherwise
PYTHON_BOOT ?=
PICK_PYTHON := tools/pick_python.sh
VENV := .venv
PY := $(VENV)/bin/python
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KITS := sky130 sg13g2
NETLISTS := $(foreach k,$(KITS),cells/$(k)/tlquad.spice cells/$(k)/loglpf.spice)

.PHONY: venv demo test design size-time caps synth netlist layout signoff lef png check-pending extract check-extract plots check-size step clean
# a recipe that fails leaves no half-written target behind
.DELETE_ON_ERROR:

venv: $(VENV)/.installed

# checked on every run (FORCE; a few interpreter starts): kept while the stamp is there and the venv's python
# runs on the chosen interpreter, reinstalled in place when pyproject.toml is newer, else made anew. The
# stamp, which names the interpreter, is written last: a failed install leaves none, and the next run
# starts again from an empty .venv.
$(VENV)/.installed: pyproject.toml FORCE
	@boot=$$(PYTHON_BOOT='$(PYTHON_BOOT)' $(PICK_PYTHON)) || exit 1; \
	if [ -f $@ ] && $(PICK_PYTHON) --check $(VENV) "$$boot"; then \
	  [ $@ -nt pyproject.toml ] && exit 0; \
	  echo "$(VENV): pyproject.toml changed; pip install -e . again"; \
	else \
	  echo "$(VENV): made on $$boot, then pip install -e . (about a minute)"; \
	  rm -rf $(VENV) && "$$boot" -m venv $(VENV) || exit 1; \
	fi; \
	rm -f $@; \
	$(PY) -m pip install -q --upgrade pip && $(PY) -m pip install -q -e . && echo "$$boot" > $@

FORCE:

design: designs/tlquad.toml

# every kit's section in one command, written whole or not at all: a refused loop file leaves the committed
# design as it was (no rm -f: the command replaces every section it holds); the file names its commands
designs/tlquad.toml: loops/tlquad.toml src/conloop/size.py src/conloop/loop.py kits/sky130/nfet_01v8.toml kits/sg13g2/sg13_lv_nmos.toml | venv
	$(PY) -m conloop.cli size loops/tlquad.toml $(foreach k,$(KITS),--kit $(k)) -o $@

caps: venv
	$(PY) -m conloop.caps --kit sky130
	$(PY) -m conloop.caps --kit sg13g2

synth: designs/loglpf.toml

# both kits in one command: each kit's section of the design, its prediction and its loop files, written
# together only when every kit was synthesised (a refused filter file leaves every committed file as it was)
designs/loglpf.toml: filters/loglpf.toml src/conloop/synth.py src/conloop/size.py src/conloop/loop.py \
    $(foreach k,$(KITS),kits/$(k)/caps.toml signoff/loglpf_$(k).limits.toml) \
    kits/sky130/nfet_01v8.toml kits/sky130/pfet_01v8.toml kits/sg13g2/sg13_lv_nmos.toml kits/sg13g2/sg13_lv_pmos.toml | venv
	$(PY) -m conloop.cli synth filters/loglpf.toml $(foreach k,$(KITS),--kit $(k))

size-time: venv
	time $(PY) -m conloop.cli size loops/tlquad.toml --kit sky130 --no-write

netlist: $(NETLISTS)

cells/%/tlquad.spice: designs/tlquad.toml src/conloop/generate.py src/conloop/primitives.py src/conloop/kits.py | venv
	$(PY) -m conloop.generate designs/tlquad.toml $* $@

# the filter: its netlist, loads and the benches' include are written together, all or nothing
cells/%/loglpf.spice: designs/loglpf.toml filters/loglpf_circuit.toml predict/loglpf_%.toml src/conloop/loglpf.py \
    src/conloop/generate.py src/conloop/primitives.py src/conloop/kits.py | venv
	$(PY) -m conloop.generate designs/loglpf.toml $* $@

demo: venv
	$(PY) -m conloop.cli demo

test: venv
	$(PY) -m pytest -q

build/layout/tlquad_params.tcl: designs/tlquad.toml src/conloop/layout.py | venv
	$(PY) -m conloop.layout $< $@

layout: build/gds/tlquad.gds

build/gds/tlquad.gds build/lef/tlquad.lef &: layout/sky130/tlquad.tcl layout/sky130/ccarray.tcl build/layout/tlquad_params.tcl
	mkdir -p build/gds build/lef build/layout
	cd build/layout && PARAMS=tlquad_params.tcl GDS_OUT=../gds/tlquad.gds LEF_OUT=../lef/tlquad.lef \
	  magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/sky130/tlquad.tcl < /dev/null > magic.log 2>&1 \
	  || { tail -30 magic.log; rm -f ../gds/tlquad.gds ../lef/tlquad.lef; exit 1; }
	test -s build/gds/tlquad.gds && test -s build/lef/tlquad.lef

lef: build/lef/tlquad.lef
	cp $< lef/tlquad.lef

png: doc/img/tlquad.png

doc/img/tlquad.png: build/gds/tlquad.gds layout/render_png.py
	klayout -zz -r layout/render_png.py -rd gds=$< -rd png=$@

signoff: build/gds/tlquad.gds
	signoff run signoff/tlquad_sky130.toml
	signoff run signoff/loglpf_sky130.toml

# the configurations that CI signs off; check-pending reads each one's report
SIGNOFF_CONFIGS := tlquad_sky130 loglpf_sky130

check-pending: venv
	$(PY) -m conloop.pending $(SIGNOFF_CONFIGS)

# the weak-inversion parameters of each kit's two devices, from ngspice on signoff's model set; the files
# name their run (src/conloop/extract.py). WORKERS=2 runs two ngspice at a time (default: all cores).
WORKERS ?=
extract: venv
	$(PY) -m conloop.cli extract --kit sky130 $(if $(WORKERS),--workers $(WORKERS))
	$(PY) -m conloop.cli extract --kit sg13g2 $(if $(WORKERS),--workers $(WORKERS))

check-extract: venv
	$(PY) -m conloop.extract sky130 nfet_01v8

# SKY130 on the extracted netlist through signoff (its spec/values.csv), SG13G2 on the schematic by
# conloop's runner; src/conloop/checksize.py judges both
check-size: venv
	signoff sim signoff/tlquad_sky130.toml loop --samples 300 --corner tt > build/check-size-sky130.txt
	$(PY) -m conloop.checksize designs/tlquad.toml

# matplotlib, the optional `plot` dependency, only for these pictures
plots: venv
	$(PY) -m pip install -q -e '.[plot]'
	$(PY) -m conloop.plots

# the step, power-up and supply-coupling benches of the filter (matplotlib, the optional `plot` dependency,
# draws the picture)
step: venv
	$(PY) -m pip install -q -e '.[plot]'
	$(PY) -m conloop.stepbench

# make kitmap-fixtures: tests/fixtures/kitmap/*.lines and *.spiceinit, the model lines and .spiceinit that
# `signoff sim` writes for each kit, process and mismatch state (runs in build/kitmap/); tests/test_kitmap.py
# holds the kit map to them. Remake after a kit or signoff update, and commit what changed.
.PHONY: kitmap-fixtures
kitmap-fixtures: venv
	$(PY) -m conloop.kitmap

# build/ only: the venv takes a minute to make again, and the generated files under designs/, cells/, predict/
# and kits/ are committed
clean:
	rm -rf build
	@echo "clean: removed build/; kept $(VENV) (rm -rf $(VENV) removes it; make venv makes it again in about a minute)"
