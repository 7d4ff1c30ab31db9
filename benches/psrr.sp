* psrr: VREF and VO against the supply, mid-scale codes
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
echo "psrr_100k_db = $&psrr_100k"
if $core_branch > 0.8
  echo "psrr_dc_db = $&psrr_dc"
else
  echo "psrr_dc_db = failed"
end
.endc
