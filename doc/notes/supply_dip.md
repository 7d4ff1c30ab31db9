# A supply dip in the cold overshot VREF by a quarter

**Seen.** With the start-up bench extended by a dip of the supply to 0 V for 2 us (100 ns
edges) after the reference had settled, VREF peaked at 1.397 V against 1.112 V, 25.6 % above its
final value, at ss_1v62_m40, -40 C (startup bench, 1 us ramp, extracted core, first run of the
dips). The first power-up in the same run overshot by nothing, and the dip to 1.0 V by nothing.

**Cause.** A dip is a start-up from a state that is not discharged. The bootstrap's compensation
capacitor runs from the pass gate to VDD, so during the dip it carries the pass gate down with the
supply and back up with it: on return the pass device is off and I3 is zero while the core brings
VBE2 up. The summer's n-cell comes back from NB within about a microsecond and amplifies
VBE2 - VBE3, with VBE3 still near zero, into VREF. At power-up the slew aid of the bootstrap wins
that race; after a dip the summer's bias nodes start from where the dip left them and come back
first.

**Fix.** The bootstrap's I3-low sense (ss, a 1/16 copy of the pass current against an eighth of
an NB unit) now also drives an inverter of long-L devices whose output, I3_LOW, reaches the
summer's new HOLD input. While it is high, MH (nfet_01v8, W 1, L 1) pulls the n-cell's diode
node to VSS, so the tails carry nothing and VREF follows VO. Because the sense reads I3 itself,
it fires after any event that leaves I3 low, at power-up and after a dip alike. When I3 passes
about half its value the cell restarts through its own start-up switch.

With the hold, the same case overshoots by 4.4 % and settles in 8.7 us after the supply is back
at 1.62 V; the first power-up now overshoots by 1.8 % (VO's own overshoot, which VREF follows
while the summer is held) and settles in 10.2 us instead of 8.1 us (startup bench at
ss_1v62_m40, -40 C, 1 us ramp, extracted core with the hold, before the bootstrap's mirror was
resized). The start-up bench now runs both dips in every case, and its figures are the worst of
the ramp and the two dips.

After the bootstrap's pass device and I3 mirror were resized for their margins, the startup
bench at the three locked corners (both ramps, both temperature ends, extracted core) settles
within 9.90 us and overshoots by at most 4.81 %, both at ss_1v62_m40, -40 C; the dip to 0 V sets
the overshoot there (4.73 % with the 1 us ramp, 4.81 % with the 100 us one).

## Later: the skewed corners and the hot end

**Seen.** make crossings on the resized summer found the dip to 0 V overshooting by 33.3 % at sf,
1.62 V, low passives (both temperatures), 11.4 % at ss, 1.62 V, 125 C and 8.6 % at ff_1v98_125,
-40 C (startup bench, extracted core, doc/crossings.md of that run).

**Cause.** Two paths, seen by probing the hold, the summer's mirror gate and the bootstrap's sense
in a copy of the sf, 125 C deck. The sense MPS copied the pass gate but not the cascode, and after
a dip vcb comes back after the pass gate, so MPS read I3 as present while MP3C still blocked it
and the hold let go with VBE3 at 0.24 V. Where the hold did act, the summer's mirror gate g came
back low from the dip, and with the tails off only the small diode MX pulled it up, so M4 kept
sourcing current into VREF.

**Fix.** The sense is cascoded like MP3 (MPSC on vcb), and while HOLD is high MHP (pfet_01v8,
W 2, L 1, through a long-L inverter) holds g at VDD. At sf, 125 C the dip then overshoots by
4.2 %, at ss, 125 C by 1.1 % and at ff_1v98_125, 125 C by 2.8 % (startup bench, 1 us ramp).

**Still open.** At sf, -40 C the dip to 0 V still overshoots by 33.1 %, and by 9.0 % at
ff_1v98_125, -40 C (same run). The hold works there; VO itself overshoots to 1.565 V. The core
OTA's PMOS load (Mdiode, Mload, W 40, L 10) comes back from the dip near VDD and is recharged only
by the pair's tail current while NB recovers, so for about 1.5 us gate2 has no pull-up, Mout
turns fully on and VREF follows VO through R4. The kick plays no part (its sense stays released).
A fix belongs in the core OTA (a faster return of its load's gate, or the output held while NB
recovers) and is not built; the pending list carries it.
