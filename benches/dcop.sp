* dcop: VREF at mid-scale codes, its live test, its move from 1.62 V to this supply, and the
* headroom of the core OTA's tail and of the summer's mirror
.include ../netlist/pepvgoref.spice
.param r2code=64 r4code=128 r5code=16 atb_code=0
.csparam vdd={vdd}
Vdd vdd 0 DC {vdd}
.options klu
.include dut.spice

.control
set dut = xdut.xloops
set vo = xdut.vo
.include op_live.spice
set vref_here = $&v(vref)
set live_here = $&live

* The tail's drain less its vdsat is how far the input common-mode floor lies below VBE2.
let tail_margin = (v(xdut.xloops.xota.tail) - @m.xdut.xloops.xota.xmtail.msky130_fd_pr__nfet_01v8[vdsat])*1e3
echo "tail_margin_mv = $&tail_margin"

* headroom of the PMOS that hang from VDD; the kit reports PMOS vgs, vds and vdsat as positive magnitudes
set summer = xdut.xloops.xsummer
set boot = xdut.xloops.xboot
let mirror_vsg = @m.{$summer}.xm3.msky130_fd_pr__pfet_01v8_lvt[vgs]*1e3
let mx_vsd = @m.{$summer}.xmx.msky130_fd_pr__pfet_01v8_lvt[vds]*1e3
let mxc_vsd = @m.{$summer}.xmxc.msky130_fd_pr__pfet_01v8_lvt[vds]*1e3
let m5_margin = (@m.{$summer}.xm5.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.{$summer}.xm5.msky130_fd_pr__pfet_01v8_lvt[vdsat])*1e3
let pass_margin = (@m.{$boot}.xmp.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.{$boot}.xmp.msky130_fd_pr__pfet_01v8_lvt[vdsat])*1e3
let mirror3_margin = (@m.{$boot}.xmp3.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.{$boot}.xmp3.msky130_fd_pr__pfet_01v8_lvt[vdsat])*1e3
let cascode_margin = (@m.{$boot}.xmpc.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.{$boot}.xmpc.msky130_fd_pr__pfet_01v8_lvt[vdsat])*1e3
if $live_here
  echo "summer_mirror_vsg_mv = $&mirror_vsg"
  echo "summer_mx_vsd_mv = $&mx_vsd"
  echo "summer_mxc_vsd_mv = $&mxc_vsd"
  echo "summer_m5_margin_mv = $&m5_margin"
  echo "boot_pass_margin_mv = $&pass_margin"
  echo "boot_mirror_margin_mv = $&mirror3_margin"
  echo "boot_cascode_margin_mv = $&cascode_margin"
else
  echo "summer_mirror_vsg_mv = failed"
  echo "summer_mx_vsd_mv = failed"
  echo "summer_mxc_vsd_mv = failed"
  echo "summer_m5_margin_mv = failed"
  echo "boot_pass_margin_mv = failed"
  echo "boot_mirror_margin_mv = failed"
  echo "boot_cascode_margin_mv = failed"
end

* the same point at 1.62 V, the lowest specified supply
alter vdd dc=1.62
.include op_live.spice
let line_mv = abs($vref_here - v(vref))*1e3
if $live_here
  echo "vref_v = $vref_here"
  if live
    echo "vref_line_mv = $&line_mv"
  else
    echo "vref_line_mv = failed"
  end
else
  echo "vref_v = failed"
  echo "vref_line_mv = failed"
end
.endc
