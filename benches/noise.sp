* noise: output spot noise at VREF and its main contributors, 1 kHz
.include ../netlist/pepvgoref.spice
.include trim_pins.spice
.param r2code=64 r4code=32 r5code=16 pin_rise=10n

Vdd vdd 0 DC {vdd} AC 1
Xdut vdd 0 vref r2[6] r2[5] r2[4] r2[3] r2[2] r2[1] r2[0] r4[5] r4[4] r4[3] r4[2] r4[1] r4[0]
+ r5[4] r5[3] r5[2] r5[1] r5[0] pepvgoref
Cload vref 0 5p

.control
op
let core_ua = (v(xdut.vo) - v(xdut.xloops.vbe2))/99.7k*1e6
echo "core_branch_ua = $&core_ua"
set core_branch = $&core_ua
* one point with a summary, so that each device's share is kept
noise v(vref) vdd lin 1 1k 1k 1
print all > contributors.txt
let vn = onoise_spectrum*1e6
if $core_branch > 0.8
  echo "vn_1k_uv = $&vn"
else
  echo "vn_1k_uv = failed"
end
.endc
