# loglpf: the filter's description (to be built)

The second-order log-domain Butterworth low-pass of architecture section 4. It is synthesised
(doc/synthesis.md: its loops, sizes, node totals and predicted bias, `make synth`); its schematic,
layout and benches are not built yet, and its rows stand on `signoff/pending` as `loglpf_sky130:*` and
`loglpf_sg13g2:*`. This page holds the rules its build must keep, as they are decided.

## Ports and sign

Ports: `vdd`, `vss`, `ibias` (the one bias current, sunk into the block), `iin` (signal current, zero
mean, into a low-impedance node), `iout` (output current, zero mean, out of a node the bench holds at
mid-supply).

Sign (doc/design_review.rst, case 1): a positive current into `iin` gives a positive current out of
`iout`; the dc gain is H(0) = +1, not -1. An output state taken straight from an NMOS drain against a
PMOS replica of Iq inverts (it delivers Iq - I_out), so the output path must restore the sign.
The benches hold this:
- the ac bench prints the real part of the 20 Hz gain and fails the run when it is not positive;
- the va bench compares the sign of the Verilog-A model's 20 Hz gain with the transistors' and fails
  the run when they differ, as well as the magnitude difference `track_db`.
