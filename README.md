# conloop

conloop sizes weak-inversion MOS translinear loops for accuracy on real 130 nm kits (SKY130 and
SG13G2) and netlists them from one Hdl21 generator. Theory: *Static and Dynamic Translinear Circuits*
(the thesis), cited by section. Its first cell is the matched loop quad `tlquad`, drawn in Magic and
signed off after extraction on SKY130 (`doc/tlquad.md`). Its proof, the log-domain Butterworth
low-pass `loglpf`, is a transistor circuit for both kits, judged on the SKY130 schematic at every
corner and over 40 samples, its local loops (servos and rail) by a loop-gain bench at three bias points
(`doc/loglpf.md`); its cutoff and peaking rows are not met yet and stand on `signoff/pending`.

## Getting started

conloop needs **Python 3.11 or 3.12**: Hdl21 7.0.0 does not install on 3.13. `make venv` (which every
target below runs first) makes the project's own virtual environment `.venv` on the first of
`python3.12`, `python3.11` and `python3` on PATH that runs and is 3.11 or 3.12 (`tools/pick_python.sh`);
name another with `PYTHON_BOOT`, e.g. `make demo PYTHON_BOOT=/usr/bin/python3.11`. With none on PATH it
stops with one line saying so. A `.venv` on another interpreter is made again. The first run installs
the pinned hdl21 7.0.0, sky130-hdl21 7.0.0 and ihp-hdl21 7.0.0 with numpy, scipy and sympy from PyPI:
about a minute (54 s for `make venv` on an empty `.venv` with /usr/bin/python3.11, on this project's
machine, 2026-12-21); later runs check it in a fraction
of a second. Every target needs `ngspice` on PATH and the kits under `$PDK_ROOT`.

The command line is `.venv/bin/conloop` (or put it on PATH: `export PATH=$PWD/.venv/bin:$PATH`); run it
from the project's folder, where the committed files it reads are.

    make demo    # the filter: netlist loglpf for SKY130 from the committed files, run its ac bench at tt,
                 # print the datasheet table below (.venv/bin/conloop demo --cell tlquad: the quad)
    make test    # the unit tests
    make extract # kits/<kit>/<device>.toml for the four devices (about a minute on 2 cores)
    make design  # designs/tlquad.toml: conloop size loops/tlquad.toml --kit sky130 --kit sg13g2
    make caps    # kits/<kit>/caps.toml: gate and MIM capacitance a kit (seconds)
    make synth   # the filter: conloop synth filters/loglpf.toml --kit sky130 --kit sg13g2
                 # (loops/loglpf_*, designs/loglpf.toml, predict/loglpf_<kit>.{toml,spice}; doc/synthesis.md)
    make netlist # cells/<kit>/tlquad.spice and cells/<kit>/loglpf.spice with its loads, the benches'
                 # include and its local loops, from the one generator; prints each kit's supply budget
    make signoff # signoff run signoff/tlquad_sky130.toml (after make layout), then signoff/loglpf_sky130.toml
    make step    # the filter's step, power-up and supply-coupling benches at the five corners,
                 # doc/img/loglpf_step.png
    make clean   # removes build/ (runs, layouts); keeps .venv and every committed file
    .venv/bin/conloop theory   # the thesis's tanh-stage figures beside the project's (doc/theory.md)

Every command that writes a committed file (design, synth, netlist, caps, extract) writes all its files
whole or none of them: a refused input leaves them as they were. `--help` of each `conloop` command
lists the kits (sky130, sg13g2), its defaults and its flags; `--no-write` prints a sizing or synthesis
without writing.

## What the demo prints

`make demo` netlists the 1 kHz filter for SKY130 from `designs/loglpf.toml` and
`filters/loglpf_circuit.toml` into `build/demo/loglpf_sky130/`, runs its ac bench (`benches/loglpf_ac.sp`)
once at the typical corner with the predicted bias (`predict/loglpf_sky130.toml`), and prints a
datasheet line a row of the specification that holds at tt: the row's name, the figure in words, the
limit (from `signoff/loglpf_sky130.limits.toml`), the predicted value where the synthesis predicts one
(the three cutoffs), the simulated value, and met or missed. A missed row names its line on
`signoff/pending`, which says why it is not met yet (today the six cutoff rows and the peaking row, on the
schematic). Rows over 40 mismatch samples are named as not judged by one run. Under the table: the run
folder (`build/demo/loglpf_sky130/run`, with ngspice's deck `run.sp` and output `run.out`) and the command
that signs the block off. Every input is checked before ngspice runs; an ngspice failure prints its
first error line and the run folder. The demo exits 0 when its bench ran, a missed row included: one run
at tt judges nothing, `signoff run` does, at every corner.

## Size your own loop

A loop is a TOML file of its translinear equation (doc/sizing.md; the thesis, chapter 2 and section
5.3). `loops/example_geomean.toml` is a worked example, a geometric-mean cell: two input devices against
two output devices, I_x I_y = I_o^2, with its signals' ranges, the corners' temperatures, a 3-sigma
target of the loop error and an IC cap. Size it for both kits, printing only:

    .venv/bin/conloop size loops/example_geomean.toml --kit sky130 --kit sg13g2 --no-write

or writing its design file somewhere of your own (`-o build/example_geomean.toml`; without `-o` it goes to
`designs/<name>.toml`). It prints each kit's unit device (W x L), the unit counts, each device's worst
inversion coefficient and where it falls, the predicted sigma against the target, and what binds the
size. Netlisting a loop of one's own is not built yet: the generator (`conloop netlist`) makes the quad
`tlquad` and the filter `loglpf` from their own design files only, and says so for any other.

## Tools the project needs

- ngspice (45), Magic (8.3) and the SKY130 and SG13G2 kits under `$PDK_ROOT`.
- `signoff`, the sign-off command: `make layout` then `signoff run signoff/tlquad_sky130.toml`, and
  `signoff run signoff/loglpf_sky130.toml` (the filter at schematic level, no layout yet).
  Only a last line `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that what failed is on the
  pending list `signoff/pending`, which lists every row, cell and fault not met or not built yet.

## Layout of the project

| where | what |
|---|---|
| `kits/<kit>/` | weak-inversion parameters of each device (`make extract`, generated, committed; `doc/extraction.md`), and the gate and MIM capacitances (`caps.toml`, `make caps`) |
| `filters/` | the filter's hand-written description, the synthesis's input (doc/synthesis.md) |
| `loops/` | translinear loops as their equations, the sizer's input (doc/sizing.md): the quad's, the own-loop example `example_geomean.toml`, and the filter's (generated by `make synth`) |
| `designs/` | sized designs (unit device and counts a kit, layout hints; `make design`, `make synth`, generated, committed) |
| `predict/` | the synthesis's predictions a kit: the bias the benches read, cutoff, sigma(gain), sigma(offset), faults (`make synth`) |
| `src/conloop/` | kit map, ngspice runner, extraction, generator, layout parameters, review runs, own checks |
| `cells/<kit>/` | generated netlists (`make netlist`), committed: `tlquad.spice`, `loglpf.spice`, the filter's node loads `loglpf_loads.toml`, the benches' include `loglpf_bench.spice` (supply budget, op probes) and its local loops `loglpf_loops.toml` (where the loop-gain bench breaks each) |
| `layout/sky130/` | Magic Tcl generators (`make layout` writes into build/ only) |
| `lef/` | LEF from Magic, committed, held to the build by signoff's `rebuilt` |
| `benches/` | ngspice benches: the quad's loop bench and the filter's ac, op, thd, loop-gain and power-up benches, which signoff runs (the loop-gain and power-up benches through `python -m conloop.loopgain` and `python -m conloop.powerup`, command benches); the filter's step, 1 kHz power-up and supply-coupling benches (`make step`) |
| `tools/` | `pick_python.sh`, the interpreter `make venv` and CI make `.venv` on |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `doc/` | design notes (`tlquad.md`, `loglpf.md`), the review table (`review.md`), the design review's cases (`design_review.rst`), pictures (`img/`) |

CI: `.ci/run` installs what it uses, runs `make test` and `make check-extract` (the committed kit
parameters against a reduced extraction), `make layout`, `signoff run` of the quad and of the filter, then `make check-pending` (every
missed stretch row of the run stands on `signoff/pending` as `conloop:stretch:<config>:<row>`, and no met
one does) and `make check-size` (the sizer's predicted sigma against 300 Monte Carlo samples on both
kits), and prints the pending list.
