# The drawn core and its own bench

## VBE2 left off the bipolar array

The first assembled core failed LVS: port VBE2 lacked one pnp emitter, and Q2's emitter was a net
of its own. The array's VBE2 pad climbs to metal4 through a short metal3 jog to the left, and the
jog's rectangle was written from the pad's x - 0.3 to the jog's x + 0.3. Running right to left,
that rectangle is the gap between the two vias and covers neither. The jog now spans the smaller
x less 0.3 to the larger x plus 0.3. The e1 jog runs to the right and was never affected.

## core_r2 on a closed ideal loop

The core's bench first closed the loop with an ideal amplifier from INP - INN to VO. With no
floor, the dead zone at VO = 0 was a solution, and a DC sweep over every code ended there (VO
-0.05 V at code 64). With a floor and operating points code by code, most points converged, but
at ff, 27 C, code 47 ran off to tens of volts and failed (singular matrix at a Q1 emitter). A DC
sweep with the bits eased between codes did not converge at its first point either. The bench
now opens the loop at VO and finds, code by code, the VO where INP equals INN by secant steps on
operating points of the open core, which converge at every corner (INP - INN under 10 nV at the
end).

## Steps that differed between schematic and extraction

At ss, 27 C the extracted core gave a last step of 0.74 mV against 0.51 on the schematic, and a
first step of 0.36 against 0.41, with every device the same size in both netlists. The operating
points ran at ngspice's default reltol of 1e-3, which lets VO settle anywhere within about 1 mV.
At reltol 1e-5 both netlists give 0.509 mV. ngspice's control language also carries values in
six digits, which is 10 uV at 1.1 V, so VO is now a 1 V source plus a fine part that the secant
steps move, and the steps are taken from the fine part.

## One rectangle helper for every part

When the four rectangle helpers of layout/kuijk_core.tcl became one, its grid rounding was first
named snap. That name is also Magic's command, which the script calls as `snap internal`, so the
proc replaced it and the script stopped with "can't use non-numeric string as operand". It is
on_grid now. After the change the script writes every Magic cell exactly as before (compared
file by file with timestamps removed), but the planted layout fault no longer applied, because
its patch named the old helper; signoff's faults check reported the patch failing rather than
a pass, and the patch was rewritten against the new line.
