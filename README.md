# conloop

conloop sizes weak-inversion MOS translinear loops for accuracy on real 130 nm kits (SKY130 and
SG13G2) and netlists them from one Hdl21 generator. Theory: *Static and Dynamic Translinear Circuits*
(the thesis), cited by section. Its first cell is the matched loop quad `tlquad`, drawn in Magic and
signed off after extraction on SKY130 (`doc/tlquad.md`).

## Commands

    make demo    # netlist tlquad for both kits, run its loop bench at the typical corner, print err_pct
    make test    # the unit tests
    make extract # kits/<kit>/<device>.toml for the four devices (about a minute on 2 cores)
    make design  # designs/tlquad.toml: conloop size loops/tlquad.toml --kit sky130, then --kit sg13g2
    .venv/bin/conloop theory   # the thesis's tanh-stage figures beside the project's (doc/theory.md)

Each makes the project's own virtual environment (`.venv`, pinned hdl21 7.0.0, sky130-hdl21 7.0.0,
ihp-hdl21 7.0.0) on first use. They need `ngspice` on PATH and the kits under `$PDK_ROOT`.

## Tools the project needs

- ngspice (45), Magic (8.3) and the SKY130 and SG13G2 kits under `$PDK_ROOT`.
- `signoff`, the sign-off command: `make layout` then `signoff run signoff/tlquad_sky130.toml`.
  Only a last line `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that what failed is on the
  pending list `signoff/pending`, which lists every row, cell and fault not met or not built yet.

## Layout of the project

| where | what |
|---|---|
| `kits/<kit>/` | weak-inversion parameters of each device (`make extract`, generated, committed; `doc/extraction.md`) |
| `loops/` | translinear loops as their equations, the sizer's input (doc/sizing.md) |
| `designs/` | sized designs (unit device and counts a kit, layout hints; `make design`, generated, committed) |
| `src/conloop/` | kit map, ngspice runner, extraction, generator, layout parameters, review runs, own checks |
| `cells/<kit>/` | generated netlists (`make netlist`), committed |
| `layout/sky130/` | Magic Tcl generators (`make layout` writes into build/ only) |
| `lef/` | LEF from Magic, committed, held to the build by signoff's `rebuilt` |
| `benches/` | ngspice benches that signoff runs |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `doc/` | design notes (`tlquad.md`, `loglpf.md`), the review table (`review.md`), the design review's cases (`design_review.rst`), pictures (`img/`) |

CI: `.ci/run` installs what it uses, runs `make test` and `make check-extract` (the committed kit
parameters against a reduced extraction), `make layout`, `signoff run`, then `make check-pending` (every
missed stretch row of the run stands on `signoff/pending` as `conloop:stretch:<config>:<row>`, and no met
one does) and `make check-size` (the sizer's predicted sigma against 300 Monte Carlo samples on both
kits), and prints the pending list.
