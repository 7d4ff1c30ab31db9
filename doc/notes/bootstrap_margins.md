# Pass device and I3 mirror margins

**Seen.** With r5 at full scale (I3 about 10 % above mid-scale) at ss_1v62_m40, -40 C, the pass
device MP and its I3 copy MP3 (W 96, L 8) sat 26 and 28 mV above their vdsat at 1.62 V, and
25 mV at 1.55 V, against the 0.10 V that the headroom table asks of every PMOS hanging from VDD
(dcop at ss_1v62_m40 with r5code 31, extracted core). Their cascodes MPC and MP3C had over 0.3 V
to spare there.

**Cause.** MP's drain voltage is the drop across RBB, the cascode bias resistor, which carries an
NB unit and so is PTAT: 0.14 V cold and 0.23 V at ff, 125 C. Only a longer RBB lifts the cold
margin, but at ff, 125 C, 1.62 V the cascode MPC then loses what MP gains, because the two share
VDD - VREF, about 0.52 V. With W 96, L 8 the sum of the two vdsat at ff, 125 C was 0.29 V, which
left no split that gave both 0.1 V at both temperature ends (33 units of RBB: MP 105 mV cold, MPC
59 mV hot; scratch sweep of RBB, MP and MPC on the dcop deck).

**Fix.** MP, MP3 at W 192, L 4 (the same gate area, a quarter of the overdrive) and MPC, MP3C at
W 128, L 2 lower both vdsat, and RBB is 33 units. ML1 and ML2 follow MP's current density
(W 24, L 4), and the start-up sense MPS stays a 1/16 copy (W 12, L 4). dcop with r5code 31 gives
MP 106 and MP3 108 mV above vdsat at ss_1v62_m40, 1.62 V (104 and 106 at 1.55 V), MPC 105 mV at
ff_1v98_125, 1.62 V, and at least 148 mV for each at tt. pm_boot is at least 60.7 deg (ss) and
noise at tt 1.322 uV/rtHz. The rows boot_pass_margin_cold, boot_mirror_margin_cold and
boot_cascode_margin_hot hold these.

**On the way.** The first netlist with 33 units of RBB came out with MBB's gate on VSS and the
reference latched with VREF at 1.69 V at every corner. The generator places the chain 13 units a
column, so the 27th unit fell on the column of MBB and MNB, and xschem joins labels that land on
the same point. The chain now takes 17 units a column.

## The cascodes at fs when hot

**Seen.** With fs at 125 C added to make crossings, MPC at W 128, L 2 fell short of 0.10 V above
its vdsat there. That run's record was not kept, so its figure is not given here.

**Fix.** MPC and MP3C are at W 192, L 2, and MBB, which sets their gate, at W 48, L 2 to keep
MPC's current density. In the CI run of e383339 (dcop, r5 at full scale) MP has 106.8 mV and MP3
109.0 mV above vdsat at ss_1v62_m40, 1.62 V, and MPC 117.9 mV at ff_1v98_125, 1.62 V. pm_boot is
57.4 degrees at ss_1v62_m40, the least of the three locked corners.
