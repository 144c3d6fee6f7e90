Design review: cases from the second reading of the plan
========================================================

Cases from issue 5 that held for the plan, each in brief, with where the project now answers it.
The filter (loglpf) is not built yet; where a case concerns it, the rule stands in the filter's
description, ``doc/loglpf.md``, and the filter's rows stay on ``signoff/pending``
(``loglpf_sky130:*``, ``loglpf_sg13g2:*``) until its benches exist.

1. An inverting filter would pass every row
-------------------------------------------

The specification judges the filter's gain, cutoff, peaking, roll-off, offset and distortion by
magnitude or by symmetric bounds, and the Verilog-A row compares only ``|H|``. A block whose output
state is an NMOS drain taken straight to ``iout`` against a PMOS replica of Iq delivers
``Iq - I_out``, so ``H(0) = -1``, and it would pass all of them; a user closing a loop round it with
the model would get positive feedback in silicon. The case holds for the plan as written: nothing in
the architecture's bench list looks at the sign.

Rule now in ``doc/loglpf.md``: a positive current into ``iin`` gives a positive current out of
``iout`` (``H(0) = +1``). The ac bench fails when the real part of the 20 Hz gain is not positive,
and the va bench fails when the model's and the transistors' 20 Hz gains differ in sign.
Status: not built yet (the filter's benches are later work); listed under ``loglpf_sky130:*`` and
``loglpf_sg13g2:*`` in ``signoff/pending``.
