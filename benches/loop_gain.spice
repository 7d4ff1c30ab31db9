* Loop gain by double injection: Vprobe (1 V AC) in series from node drive, Iprobe into drive
.control
.include op_live.spice
set live_here = $&live

* Middlebrook's double injection: a voltage run, then a current run
alter vprobe ac=1
ac dec 20 1 100meg
let tv = -v(drive)/(v(drive) + 1)
alter vprobe ac=0
alter iprobe ac=1
ac dec 20 1 100meg
let ti = (1 + i(vprobe))/(-i(vprobe))
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let loop_mag = mag(loop)
let loop_phase = cph(loop)*180/pi
meas ac loop_dc_db find vdb(loop) at=1
meas ac f_unity when loop_mag=1 fall=1
meas ac phase_unity find loop_phase at=f_unity
let pm = 180 + phase_unity
let sign = real(loop[0])/abs(real(loop[0]))
echo "loop_sign = $&sign"
echo "f_unity_hz = $&f_unity"
if $live_here
  if sign > 0
    echo "pm_deg = $&pm"
  else
    echo "pm_deg = failed"
  end
else
  echo "pm_deg = failed"
end
.endc
