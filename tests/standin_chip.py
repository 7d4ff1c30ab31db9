"""A stand-in for the reference at its pins, from the Kuijk equations with VGO extraction.

VREF = VBE2 + rho VT ln 8 + G (VNL + summer offset) + core error, with VBE2 on a PTAT current and
VNL = VT [ln(T/T0) + ln(I2/I2*) + u (r5* - r5)]. At the ideal codes and with no errors VREF is VGO
at every temperature, so the ideal codes are a known answer.
"""

import math

K_OVER_Q = 8.617333262e-5
T0 = 300.15


class StandInChip:
    def __init__(self, vgo=1.14, vbe0=0.70, eta=4.2, core_error=0.0, summer_offset=0.0,
                 ideal=None, r2_gain=0.0102, r2_current=0.0013, r5_gain=0.012, r4_gain=0.004):
        self.vgo, self.vbe0, self.eta = vgo, vbe0, eta
        self.core_error, self.summer_offset = core_error, summer_offset
        self.ideal = ideal or {"r2": 64, "r4": 128, "r5": 16}
        self.r2_gain, self.r2_current, self.r5_gain, self.r4_gain = r2_gain, r2_current, r5_gain, r4_gain
        self.rho_ideal = (vgo - vbe0) / (K_OVER_Q * T0 * math.log(8))
        self.codes = {"r2": 64, "r4": 128, "r5": 16}
        self.kelvin = T0
        self.readings = 0

    def set_temperature(self, celsius):
        self.kelvin = celsius + 273.15

    def set_code(self, name, code):
        if name not in self.codes:
            raise KeyError(name)
        self.codes[name] = code

    # the circuit
    def _nodes(self):
        t, vt = self.kelvin, K_OVER_Q * self.kelvin
        current = 1.0 + self.r2_current * (self.codes["r2"] - self.ideal["r2"])
        vbe2 = (self.vgo - (self.vgo - self.vbe0) * t / T0 - (self.eta - 1.0) * vt * math.log(t / T0)
                + vt * math.log(current))
        vnl = vt * (math.log(t / T0) + math.log(current) + self.r5_gain * (self.ideal["r5"] - self.codes["r5"]))
        rho = self.rho_ideal + self.r2_gain * (self.codes["r2"] - self.ideal["r2"])
        gain = (self.eta - 1.0) * (1.0 + self.r4_gain * (self.codes["r4"] - self.ideal["r4"]))
        vo = vbe2 + rho * vt * math.log(8) + self.core_error
        return {"vbe2": vbe2, "vbe3": vbe2 - vnl, "vo": vo, "vref": vo + gain * (vnl + self.summer_offset)}

    # the pins
    def vref(self):
        self.readings += 1
        return self._nodes()["vref"]

    def atb(self, select):
        self.readings += 1
        return self._nodes()[{1: "vbe2", 2: "vbe3", 3: "vo"}[select]]
