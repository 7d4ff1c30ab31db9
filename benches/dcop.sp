* dcop: VREF at mid-scale codes, its live test, and its move from 1.62 V down to this supply
.include ../netlist/pepvgoref.spice
.param r2code=64 r4code=32 r5code=16
.csparam vdd={vdd}
Vdd vdd 0 DC {vdd}
.include dut.spice

.control
set dut = xdut.xloops
set vo = xdut.vo
.include op_live.spice
set vref_here = $&v(vref)
set live_here = $&live

* the same point at 1.62 V, the lowest specified supply
alter vdd dc=1.62
op
let line_mv = abs($vref_here - v(vref))*1e3
echo "vref_line_mv = $&line_mv"
if $live_here
  echo "vref_v = $vref_here"
else
  echo "vref_v = failed"
end
.endc
