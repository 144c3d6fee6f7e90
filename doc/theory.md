# The tanh-stage figures (the thesis, sections 3.3.1 and 3.3.2)

`conloop theory` (`src/conloop/theory.py`) works the thesis's figures of the tanh output stage,
I_out = I_dc tanh(V_cap / 2 U_T) (eqn 3.57), and of the log-domain stage in sympy, and holds each against a
second computation: the harmonics by a numpy FFT of the sampled stage, the capacitor amplitudes by bisection.
The method and why the series' truncation suffices are in the module's docstring. From `conloop theory`,
2026-12-20:

| figure | project | thesis | tolerance | second computation |
|---|---|---|---|---|
| THD at 0.7 U_T | -40.08 dB | -40 dB | 0.5 dB: met | FFT -40.0818 dB (within 0.1 dB) |
| fundamental at 0.7 U_T | 0.3397 I_dc | 0.34 I_dc | 0.005: met | FFT 0.339701 (within 1e-4) |
| capacitor amplitude at m = 0.1, 2 U_T atanh(m) | 0.2007 U_T | 0.20 U_T | 0.005: met | bisection on tanh, within 1e-9 |
| capacitor amplitude at m = 0.9 | 2.9444 U_T | 2.94 U_T | 0.005: met (0.0006 to spare) | bisection on tanh, within 1e-9 |
| log stage's peak-to-peak swing, U_T ln((1+m)/(1-m)), m = 0.1 / 0.9 | 0.2007 / 2.9444 U_T | 0.20 / 2.94 U_T | 0.005: met | bisection on exp; equal to the tanh amplitude in sympy |
| dynamic-range gain, 20 log10(I_dc / I_fund) at -40 dB THD | 9.34 dB (9.38 at 0.7 U_T) | 9.5 dB | not judged | |

The 9.5 dB of the thesis is what a fundamental of 0.335 I_dc would give (20 log10(1/0.335)); with its own
0.34 I_dc it is 9.37 dB. The project prints its figure beside the thesis's and does not judge it, as the
architecture, section 6, asks. Tests: `tests/test_theory.py` (each figure against its tolerance and just
past it, the series against the FFT, a factor of 2 in the argument and a swapped harmonic planted on
either side, which must break the agreement, and bad inputs refused).
