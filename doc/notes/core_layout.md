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

## Decoder leakage at 125 C

At ff, 1.98 V, 125 C the core drew several microamps from its own VDD, and the figure moved with
r2. Almost all of it was subthreshold leakage of the decoder's minimum-length pfet_01v8. Alone in
ngspice at that corner with 1.98 V across it, one at W 0.42, L 0.15 leaks 15 nA and one at W 1 leaks
224 nA, against 11 to 17 pA at L 0.4 and longer. The nfet_01v8 leaks far less at any length. Every decoder device is now L 0.4, PMOS W 0.42 and NMOS
W 0.5, and the lvt switches of the trees are as they were.

We measured the core's own supply current with a copy of the dcop bench's deck at ff_1v98_125
(signoff sim, kuijk_core from its extraction), a 0 V source in series with the core's VDD inside
pepvgoref_loops and an operating point at each code.

| r2 | at L 0.15 (commit 06f365e) | at L 0.4 |
|---|---|---|
| 0 | 5.04 uA | 4.34 nA |
| 64 | 5.26 uA | 4.31 nA |
| 127 | 6.60 uA | 4.17 nA |

The 4 nA left was not split between the trees' n-well and the decoder's junctions. The whole reference's
supply current in the same runs fell from 63.5, 64.7 and 67.0 uA to 58.5, 59.4 and 60.4 uA.

L 0.4 is about the longest that keeps the two rows at 2 um a gate, which the select bus into the trees
fixes. A gate sits between contact columns 0.68 um apart, the least that leaves room for an
inverter's input contact on its own gate with 0.17 um of local interconnect to the output column
beside it. At that pitch a NAND4 and its inverter span 3.5 um of each 4 um slot, and the gate lines
of the two rows no longer fitted side by side in the channel, so they now jog to a 0.5 um pitch
under the VSS rail. The first drawings failed Magic's DRC in five ways:

- li.5: the inverter's input contact had 0.08 um of local interconnect on one side only. A patch
  0.08 um above and below it now covers it.
- li.3: a substrate tap's own local interconnect column stood 0.155 um from a track contact of the
  other row wherever the two met in x. The tap's contact is enclosed by the VSS rail alone now.
- poly.2: the jog at 3.2 um left a 0.18 um notch above the end of each gate. The jog is at 3.25 um.
- poly.2: a NAND3's lines, centred on its own gates, came 0.2 um from the contacts of the NAND4
  beside it (the last tap gate and the first group gate). Every gate's lines now start where a
  NAND4's do.
- met1.4: the input tracks ended 0.025 um past the contact of the last gate's line. They run 0.4 um
  further.

## Ground straps of the bipolar array

The collector rings were joined only in local interconnect and reached VSS through one corner pad,
and every base was tied to its own collector ring. Metal1 straps now cover every ring and run out to
a band around the array, which joins VSS at both lower corners. Each active unit's base has a metal1
ring over its contacts and a metal3 line of its own to one pad between Q2 and Q3, the only place
where bases and collectors meet. The array grew from 38.9 x 32.5 to 41.3 x 34.9 um within the
cell's old bounding box, which stays 106.9 x 174.8 um (18683 um2).

Magic's DRC first flagged each base pad at 0.18 um from the emitter's metal1. That square is 3.05 um
wide, so the wide-metal spacing of 0.28 um applies (met1.3b). The pads are now 0.6 um deep.

The resistive extraction of the array (`make array-resistance`, doc/pnp_array_resistance.md) first
read the base voltage at each device's base terminal. Magic puts that terminal on the n-tap, behind
contacts of 185 ohm each, and puts the collector terminals of a whole row on one p-well node. Those
runs gave Q2 10.2 uV above Q1's average before the straps and 4.1 uV after, most of it the tap
resistance times the base current, which is the device's own. The record now spreads each unit's
currents along its own rings and reads the base on the ring's wiring. The base pick-ups also went
from one via1 and one via2 to four of each. With both changes Q2 sits 6.07 uV above Q1's average
before the straps and 1.20 uV after, and 0.47 and 0.32 uV above Q3.

## Feedforward capacitor plates

The MIM from VO to INN had its metal3 bottom plate, which couples to the substrate, on INN. The
plates are swapped in the layout and the schematic, so INN is on the top plate. In the extraction of
signoff run signoff/kuijk_core.toml, INN's wiring capacitance fell from 61.1 to 55.0 fF and its
part to VSS from 15.7 to 9.5 fF; VO's part to VSS rose from 7.6 to 13.7 fF. The core loop's phase
margin (pm_core, extracted core) is 75.3, 68.0 and 83.3 degrees at tt, ff_1v98_125 and ss_1v62_m40.
