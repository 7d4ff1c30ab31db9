* noise: output spot noise at VREF and its main contributors, 1 kHz
.include ../netlist/pepvgoref.spice
.param r2code=64 r4code=128 r5code=16 atb_code=0
Vdd vdd 0 DC {vdd} AC 1
.include dut.spice

.control
set dut = xdut.xloops
set vo = xdut.vo
.include op_live.spice
set live_here = $&live

* one point with a summary, so that each device's share is kept
noise v(vref) vdd lin 1 1k 1k 1
print all > contributors.txt
let vn = onoise_spectrum*1e6
if $live_here
  echo "vn_1k_uv = $&vn"
else
  echo "vn_1k_uv = failed"
end
.endc
