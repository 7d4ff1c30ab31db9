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

## Over the aim again

**Seen.** .ci/run on a clean clone of d250bcb took 45 minutes, on e383339 51 minutes and on
5390f1f, which has the same circuit, 43 minutes, 42 of them in the spec step (2026-12-26). The
e383339 run shared the machine with a few short scratch simulations for part of its time. With eight at once, each of the 33 trims took 7 to
16 minutes (tt 655 s, ss_1v62_m40 944 s, ff_1v98_125 433 s in the e383339 run).

**Cause.** Each trim reads about 60 operating points (64 at tt, 59 of them different), and
op_live.spice finds each one from scratch by gmin stepping (optran 1 1 1 skips the direct Newton
solve). That costs more Newton iterations with every hold and sense that the supply dips brought
in. The dcop deck at ss_1v62_m40, 1.62 V, counted with ngspice's rusage on a copy of the deck:

| Circuit | Newton iterations |
|---|---|
| 02fb14e, CI 23 minutes | 934 |
| 25ee9f6, after the summer's hold MH and the bootstrap's I3-low sense | 1559 |
| d250bcb, with the summer's mirror hold MHP | 3089 |
| e383339, MHP taken out | 1519 |

Each ngspice start also spends 26 to 36 s expanding the netlist, which the trim pays once and
every other run pays per deck.

**Done.** MHP is out (doc/notes/supply_dip.md). The start-up bench waits 40 us instead of 80 us
after the ramp, at a 20 ns step instead of 10 ns, which about halves its runs (3 minutes instead of
6.5 at sf_1v62_125, -40 C). make signoff runs the core's and the skewed corner's configurations
beside the main one.

**Open.** CI stays over its 30 minutes. What would bring it back is a trim that starts each
operating point from the one before (a nodeset of the last solution, so that the direct Newton
solve needs a few iterations) rather than gmin stepping from zero, with the live test still
judging every point. That is not built. Which of the changes between 02fb14e and 25ee9f6 added
the other 600 iterations has not been bisected.
