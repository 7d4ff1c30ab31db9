# atb_mux: VBE2, VBE3 and VO on the test pin

atb_mux puts one of three core nodes on ATB so that r5 can be trimmed from the pins alone. Each
node has exactly one transmission gate (nfet_01v8 W 2 L 1 with pfet_01v8 W 5 L 0.15), selected or
not, so VBE2 and VBE3 carry the same load. The NMOS passes the VBE nodes and the PMOS passes VO.
Two inverters and four NAND gates decode atb_sel, and a weak NMOS (W 0.42, L 4) holds ATB at VSS
when atb_sel is 0. Nothing in the cell draws static current.

| atb_sel | ATB |
|---|---|
| 0 | VSS through the weak NMOS, every gate open |
| 1 | VBE2 |
| 2 | VBE3 |
| 3 | VO |

## Readings

The whole reference was simulated with the mux and the tester's meter on ATB (1 kOhm in series,
10 pF and 1 GOhm to VSS), with atb_sel stepped through 0, 1, 2, 3, 1, 0, 2, 0, 3, 2 at 60 us a step
and each reading also taken from an operating point (scratch deck, schematic, mid-scale codes).
The errors are the reading minus the node as loaded by the meter. The difference error compares
the two readings with VBE2 - VBE3 at atb_sel = 0.

| Corner | Temperature | VBE2, VBE3, VO reading error | Difference error | Slowest settling to 20 uV |
|---|---|---|---|---|
| tt | 27 C | -4.9, -5.0, -4.0 uV | -2.7 uV | 9.2 us |
| ss_1v62_m40 | 27 C | -11.4, -11.4, -5.0 uV | -3.1 uV | 9.6 us |
| ff_1v98_125 | 27 C | -3.3, -3.3, -3.0 uV | -2.3 uV | 9.6 us |
| tt | 80 C | -4.0, -3.9, -3.0 uV | -1.9 uV | 10.2 us |
| ss_1v62_m40 | 80 C | -6.5, -6.3, -4.0 uV | -2.2 uV | 9.7 us |
| ff_1v98_125 | 80 C | -3.0, -2.9, -3.0 uV | -1.6 uV | 9.6 us |

The meter's own current moves VBE2 by 5 to 8 uV and VBE3 by 4 to 5 uV, but it does so alike on
both, so the difference error stays near 2 to 3 uV.

Note that selecting a node from atb_sel = 0 dumps the meter's 10 pF onto a node that carries
4 uA. VBE2 or VBE3 collapses for a few microseconds and VREF swings by up to 1.1 V before it
recovers, well inside the 10 us settling above. VREF is therefore no reference while a selection
changes.

## Off leakage

With atb_sel = 0 at 125 C the mux draws 3.2, 3.1 and 4.9 pA from VBE2, VBE3 and VO at
ff_1v98_125, 3.2, 3.1 and 5.7 pA at ff_rlow_1v62_125, -3.8 to -2.7 pA at tt (1.8 V) and -8.3 to
-7.6 pA at ss (1.62 V). These are net figures. Each device alone leaks about 40 pA at ff, 125 C, and
the cell meets 10 pA a node only because the NMOS leaks out of the node and the PMOS into it.

**Seen.** A gate sized for conduction alone (nfet_01v8 W 2 L 1, pfet_01v8 W 3 L 0.15) drew
17.6 pA from its node at ff, 125 C with ATB at VSS, and a W 1 L 0.5 NMOS with a W 2 PMOS drew
17.0 pA (single gates in ngspice).

**Cause.** With ATB pulled to VSS the open NMOS has VGS = 0 and the node voltage across it, so it
leaks through its channel as well as its junction. The NMOS cannot be made smaller, because it
alone passes VBE2 at ss, 27 C, where 15 kOhm already costs 11 uV of reading through the meter's
current.

**Fix.** The PMOS was widened to W 5. Its junction leaks into the node from the n-well at VDD and
cancels most of the NMOS current, and it also lowers the VO path to 2.7 kOhm.
