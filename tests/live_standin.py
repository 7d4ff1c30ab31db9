"""A stand-in for the reference's blocks with known answers for the live test: VO, VBE2, the core
OTA's inputs, VREF and the ends of R5 as sources, and the I3 mirror and the summer's tails as
square-law devices under the kit's names, in the same hierarchy as netlist/pepvgoref.spice."""

import math
import pathlib

BENCHES = pathlib.Path(__file__).resolve().parents[1] / "benches"
UNIT_OHMS = 7e3
R5_UNITS = 25
K_OVER_Q = 8.617333262e-5
KP = 100e-6
THRESHOLD = 0.5

DECK = """* live test on a stand-in
.param vdd=1.8 r2code={r2} r4code={r4} r5code={r5} atb_code=2
.temp {celsius}
.include {benches}/pins.spice
Vdd vdd 0 DC 1.8

* the bench's unit: a plain body, so its value holds at every temperature
Vunit unit 0 DC 1
Xunit unit 0 0 unit_standin
.subckt unit_standin r0 r1 b
rbody r0 r1 {unit_ohms}
.ends

.model pstandin pmos level=1 vto=-{threshold} kp={kp}
.model nstandin nmos level=1 vto={threshold} kp={kp}
.subckt sky130_fd_pr__pfet_01v8_lvt d g s b
msky130_fd_pr__pfet_01v8_lvt d g s b pstandin w=1u l=1u
.ends
.subckt sky130_fd_pr__nfet_01v8_lvt d g s b
msky130_fd_pr__nfet_01v8_lvt d g s b nstandin w=1u l=1u
.ends

.subckt standin vref
Vvo vo 0 DC 1.12
Vvref vref 0 DC {vref}
Xloops vo vref loops_standin
.ends

.subckt loops_standin vo vref
Vvbe2 vbe2 0 DC {vbe2}
Vinp inp 0 DC 0.7
Vinn inn 0 DC {inn}
{boot}{summer}.ends

.subckt boot_standin
Vx x 0 DC {x}
Vf25 f25 0 DC {f25}
Vsupply supply 0 DC 1.8
Vgate gate 0 DC {i3_gate}
Vq3 q3 0 DC 0.7
Xmp3c q3 gate supply supply sky130_fd_pr__pfet_01v8_lvt
.ends

.subckt summer_standin
Vgate nc 0 DC {tail_gate}
Vsource s1 0 DC 0.3
Xmt1 s1 nc 0 0 sky130_fd_pr__nfet_01v8_lvt
Xmt2 s1 nc 0 0 sky130_fd_pr__nfet_01v8_lvt
.ends

Xdut vref standin
{control}.end
"""

CONTROL = """.control
set dut = xdut.xloops
set vo = xdut.vo
.include {benches}/op_live.spice
.endc
"""


def overdrive(current):
    """Gate overdrive of one stand-in device (W = L) for a drain current in amperes."""
    return math.sqrt(2.0 * max(current, 0.0) / KP)


def tail_nominal(celsius=27.0, unit_ohms=UNIT_OHMS):
    """The live test's nominal tail current for the stand-in's unit, in amperes."""
    return 1.22 * K_OVER_Q * (celsius + 273.15) / unit_ohms


def write(path, branch=4e-6, vref=1.12, inputs=0.0, r2=37, r4=21, r5=6, i3=4e-6, r5_ohms=280e3,
          x=None, tail=None, celsius=27.0, unit_ohms=UNIT_OHMS, boot=True, summer=True, control=True):
    """The stand-in deck at path. i3 and tail are drain currents in amperes; tail is the two tails'
    sum and defaults to its nominal. x is the top of R5 and defaults to VREF."""
    top = vref if x is None else x
    total = tail_nominal(unit_ohms=unit_ohms) if tail is None else tail
    path.write_text(DECK.format(
        benches=BENCHES, r2=r2, r4=r4, r5=r5, celsius=celsius, unit_ohms=unit_ohms, threshold=THRESHOLD,
        kp=KP, vref=vref, vbe2=1.12 - branch * 14.5 * unit_ohms, inn=0.7 - inputs,
        x=top, f25=top * (1.0 - R5_UNITS * unit_ohms / r5_ohms),
        i3_gate=1.8 - THRESHOLD - overdrive(i3), tail_gate=THRESHOLD + overdrive(total / 2.0),
        boot="Xboot boot_standin\n" if boot else "", summer="Xsummer summer_standin\n" if summer else "",
        control=CONTROL.format(benches=BENCHES) if control else ""))
    return path
