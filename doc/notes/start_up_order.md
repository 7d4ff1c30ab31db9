# Start-up order of the summer and the bootstrap

**Seen.** Three faults in turn, all in the startup bench (schematic):

1. At ss_1v62_m40, -40 C and a 100 us ramp, the summer's n-cell stayed in a low state until
   the supply reached about 1.26 V and then jumped; VREF overshot its final value by 15.9 %.
2. With that mended, the cell came up from its 3 % trickle alone, which took about 23 us at
   -40 C; the 1 us ramp at ss_1v62_m40 then settled in 29.4 us against the 30 us limit.
3. With a start-up switch added to the cell, the cell came up in 5 to 7 us, and VREF overshot
   by 50 % at tt, -40 C, 1 us ramp, and by 56 % at ff_1v98_125, -40 C.

**Cause.** 1: MBc's gate came from vcn, which needs the cell's own current, so the cascode held
the cell off until the supply alone turned it on. 3: two parts. The summer's PMOS cascode bias
vcp took its current from the cell, so it came up with the tails and lagged them; while it
lagged, the mirror's diode loop was open and the tails pulled the mirror gate low. Then, with
vcp moved, the bootstrap's OTA still slewed the pass gate's 10 pF with its 1 uA tail: VBE3
arrived about 12 us into start-up at -40 C, and the summer, already on, amplified VBE2 - VBE3
(about 0.28 V at that time) into VREF.

**Fix.** In the summer (xschem/summer.py): MAc in the cell's diode branch sets MBc's gate, so the
cascode never waits for the cell; a start-up switch (MSW, MSK, MSC, MSN) pulls one NB unit from
pc until the cell's own copy outruns it; vcp's bias (MBN, MBNc) runs from NB at the cell's
current, so it is up as soon as NB is. In the bootstrap (xschem/bootstrap.py): a 1/16 copy of the
pass current against an eighth of an NB unit holds ss low until I3 is about half its value, and
MSB adds four NB units to the pull on the pass gate while it is. At the operating point ss sits
near VDD and MSB's gate is above its source.

With these, and MSW as an lvt device (pc sits about 0.6 V below VDD, where a regular-threshold
switch hardly conducted at ss and -40 C), startup at ss_1v62_m40, -40 C, 1 us ramp reads 7.99 us
with 3.65 % overshoot, and at most 8.38 us and 3.65 % at every corner of the crossings of that
circuit (make crossings, schematic, before the supply dips were added).

**Seen on the way.** The first slew aid was one lvt NMOS from the pass gate to x, gated by
VREF. Its own drain current flowed into x and R5, so x rose without I3 and the aid let go with
VBE3 still low: 16 % overshoot at tt, 125 C, 1 us ramp with W 1 and 11.5 % with W 4 (startup at
tt, schematic). The aid now senses a copy of the pass current, which it does not feed.

**Margin left.** Over 30 mismatch samples at ss_1v62_m40, -40 C (doc/startup_mismatch.md) the
overshoot reaches 9.74 % in sample 20, against the 10 % of the start-up rows. In that sample the
core's VO sits near the rail for about 0.7 us when the kick lets go, and VREF follows it through
R4 while the summer is still off; the summer is not the cause there. The kick's stop
(doc/notes/core_ota_kick_limit.md) is the part to tighten.
