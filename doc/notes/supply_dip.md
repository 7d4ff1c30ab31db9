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

**Then still open.** At sf, -40 C the dip to 0 V still overshot by 33.1 %, and by 9.0 % at
ff_1v98_125, -40 C (same run). The hold worked there, but VO itself overshot to 1.565 V.

## The cold dip: the bias restart

**Seen.** startup at sf_1v62_125 with the temperature at -40 C and the 1 us ramp: the dip to 0 V
overshoots by 33.1 %, VO peaks at 1.59 V about 2 us after the supply is back, and NB sits at
0.54 V against 0.675 V for 1.6 us before the bias comes back (a copy of the startup deck that
prints the core OTA's and the bias cell's inner nodes, with the dip 30 us after the ramp).

**Cause.** The bias cell's beta multiplier is off when the supply returns, and only the start-up
chain (five W 0.42, L 20 devices in series) lifts start towards Mkick's threshold, which took
1.5 us. NB meanwhile holds about 0.55 V on its own capacitance, so every NB unit carries a few
percent of its current. The core OTA's load mirror, whose gate carries about 6 pF of gate
capacitance to VDD, comes back at VDD with the supply, so Mload is off and only the weak pair can
move gate2, which it pulls down. Mout then drives VO up against output sinks that carry almost
nothing, until NB and the mirror have recovered, and VREF follows VO while the summer is held.
The cause recorded above for this case (the load mirror recharged only by the tail while NB
recovers) was half of it: the slow NB is what leaves the tail and the sinks weak.

**Attempts.**

| Attempt | Change | Dip to 0 V overshoot |
|---|---|---|
| 1 | Mcatch, a diode-connected lvt PMOS (W 4, L 1) from the mirror to gate2 | 28.0 % |
| 2 | 0.15 pF from VDD to the bias cell's start node (ideal capacitor) | 15.7 % |
| 3 | 0.5 pF from gate2 to VDD (ideal capacitor) | 10.1 % |
| 4 | attempts 2 and 3 together | 2.8 % |
| 5 | attempt 4 as MIM capacitors (W 8.5 and W 16) | 10.3 % |
| 6 | attempt 5 with start's MIM at W 12 (0.3 pF) | 2.1 % |
| 7 | start's MIM at W 12 alone | 2.0 % |

Attempt 1, the ideal capacitors and attempt 7 ran in the probing copy of the deck at
sf_1v62_125, -40 C (dip 30 us after the ramp), attempts 5 and 6 in the startup bench itself. At
this corner's low capacitors the 0.15 pF MIM lifted start to only 0.9 V, which Msense pulled back
before Mkick had restarted the multiplier. The capacitor on gate2 of attempts 3 to 6 made the dip
to 1.0 V at ff_1v98_125, 125 C worse, 6.1 % against 2.8 % without it: in that dip Mout is in
dropout with gate2 near 0.3 V, and on the return the extra capacitance on gate2 kept Mout on for
longer, so VO followed VDD to 1.80 V (startup bench and the probing copy at that corner). It was
dropped once attempt 7 showed the restart alone enough.

**Fix.** Cstart (MIM, W 14, L 14, 0.4 pF, a margin over attempt 7) from VDD to start makes a
returning supply restart the multiplier at once. Its bottom plate sits on VDD. In normal
operation Msense holds start at VSS with two NB units, so the capacitor is in no signal path.

With Cstart at W 14, the startup bench at sf_1v62_125, -40 C, 1 us ramp reads 1.99 % for the dip
to 0 V (settled in 7.78 us) and 2.24 % for the ramp. At the three locked corners, both ramps and
both temperature ends, the worst overshoot is 2.74 %, the dip to 1.0 V at ff_1v98_125, 125 C
(2.83 % before), and the longest settling 7.99 us at ss_1v62_m40, -40 C (signoff sim of startup,
extracted core). make crossings runs the other cases.

## The mirror hold taken out again

**Seen.** Once MHP was in, every operating point took about twice the Newton iterations: 3089
against 1519 without it for the dcop deck at ss_1v62_m40, 1.62 V (ngspice rusage on a copy of
that deck, present circuit). The trim bench runs about 80 operating points per corner, so the
trims, which are most of CI, took twice as long, and CI ran 45 minutes.

**Cause.** The hold inverter and MHP sit on the mirror gate, the summer's highest-gain node, and
the pseudo-transient that finds each operating point passes through the hold on its way up. MHP
was put in when the bias came back slowly after a dip and the mirror gate came back low with it;
with Cstart the multiplier restarts at once, so the case it was for no longer arises.

**Fix.** MHP and its inverter are removed; MH still holds the tails off while I3 is low. startup
without MHP, 1 us ramp (signoff sim of runs/crossings.toml, extracted core):

| Case | Ramp | Dip to 0 V | Dip to 1.0 V | Settling |
|---|---|---|---|---|
| sf_1v62_125, 125 C | 0.00 % | 0.00 % | 0.00 % | 4.36 us |
| sf_1v62_125, -40 C | 2.20 % | 1.93 % | 2.35 % | 8.28 us |
| ss_1v62_125, 125 C | 0.00 % | 0.00 % | 2.76 % | 4.38 us |
| ff_1v98_125, 125 C | 0.00 % | 0.00 % | 5.16 % | 4.13 us |
| fs_1v62_125, 125 C | 0.00 % | 0.00 % | 6.75 % | 4.19 us |

The dip to 0 V at sf, 125 C, for which MHP was built, now overshoots by nothing. The dip to
1.0 V when hot overshoots more than with MHP (2.72 % at ff_1v98_125 with it), because the
mirror gate is no longer held while the tails restart, but stays inside the 10 % of the
startup_overshoot row. make crossings on the circuit of e383339 ran the start-up bench at all
14 crossing cases, both ramps and both temperature ends: the worst overshoot is 6.98 % (fs,
1.98 V, 125 C, high passives, the dip to 1.0 V) and the longest settling 8.28 us (sf, 1.62 V,
-40 C, 1 us ramp), doc/crossings.md. The four cases at 1.55 V have no figure there, because the
bench times settling from the supply passing 1.62 V.
