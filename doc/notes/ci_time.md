# CI time

**Seen.** Once every row ran on the extracted core, .ci/run took 51 and 47 minutes on 8 cores in
two clean-clone runs (2026-12-25), against an aim of 30: about 25 minutes in the spec step and 20
to 24 in the planted faults.

**Cause.** The spec step is mostly the 33 trims (30 mismatch samples and the three corners), each
about 80 operating points. Every pass of steps 1 and 2 searched r5 and r2 over their whole range
again, although a second pass only confirms the first pass's codes or moves them by one. The
faults were slower still: with the core OTA's inputs swapped, the start-up bench ran its twelve
ramps from a latched circuit, which took up to 7.5 minutes each, and then refused the figure
because the operating point was not live.

**Fix.** Passes after the first search from the last picks, stepping out with a doubling stride
until the target lies between two codes (model/pepvgoref_model/trim.py, search_code with start):
the stand-in part's trim reads 47 times instead of 61 (tests/test_procedure.py), and the trim at
tt on the extracted core took 2 min 9 s instead of 2 min 46 s with the same codes. The start-up
and idd decks now take the operating point first and run no ramp from a point that is not live;
model/startup_post.py then prints the failed figure without reading a record. The swapped-input
fault's start-up, idd and dcop runs at all their corners took 26 s together.

.ci/run on a clean clone of 02fb14e (2026-12-26) took 23 minutes: 21 in the spec step, 36 s in
the faults.
