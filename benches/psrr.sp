* psrr: VREF and VO against the supply, mid-scale codes
.include ../netlist/pepvgoref.spice
.param r2code=64 r4code=128 r5code=16 atb_code=0
Vdd vdd 0 DC {vdd} AC 1
.options klu
.include dut.spice

.control
set dut = xdut.xloops
set vo = xdut.vo
.include op_live.spice
set live_here = $&live
ac dec 10 1 10meg
let vref_gain = mag(v(vref))
let vo_gain = mag(v(xdut.vo))
meas ac vref_dc find vref_gain at=1
meas ac vref_100k find vref_gain at=100k
meas ac vo_dc find vo_gain at=1
let psrr_dc = -20*log10(vref_dc)
let psrr_100k = -20*log10(vref_100k)
let vo_psrr_dc = -20*log10(vo_dc)
let vref_sens = vref_dc*1e3
let vo_sens = vo_dc*1e3
echo "vref_sensitivity_mv_per_v = $&vref_sens"
echo "vo_sensitivity_mv_per_v = $&vo_sens"
echo "vo_psrr_dc_db = $&vo_psrr_dc"
if $live_here
  echo "psrr_dc_db = $&psrr_dc"
  echo "psrr_100k_db = $&psrr_100k"
else
  echo "psrr_dc_db = failed"
  echo "psrr_100k_db = failed"
end
.endc
