* code_step: VREF's glitch and settling when one trim code steps up by one while running
.include ../netlist/pepvgoref.spice
.param r2code=64 r4code=128 r5code=16 atb_code=0
* stepped code: 2 for r2 63 to 64, 4 for r4 127 to 128, 5 for r5 15 to 16
.param step=4
.param tstep=2u tstop=62u
.csparam vdd={vdd}
.csparam step={step}
.csparam tstep={tstep}
.csparam tstop={tstop}
Vdd vdd 0 DC {vdd}
.options klu

Xdut vdd 0 vref atb r2[6] r2[5] r2[4] r2[3] r2[2] r2[1] r2[0] r4[7] r4[6] r4[5] r4[4] r4[3] r4[2] r4[1] r4[0]
+ r5[4] r5[3] r5[2] r5[1] r5[0] atb_sel[1] atb_sel[0] pepvgoref

* The operating point takes the codes before the step, the PWL sources' values at t = 0. Each
* bit of the stepped code then moves with a 1 ns edge, through 1 kOhm like the static pins.
.param first_r2={r2code - (step == 2)} first_r4={r4code - (step == 4)} first_r5={r5code - (step == 5)}
.func bit(code, place) {floor(code/pow(2, place)) - 2*floor(code/pow(2, place + 1))}

Vr2_6 r2_drive6 0 PWL(0 {vdd*bit(first_r2, 6)} {tstep} {vdd*bit(first_r2, 6)} {tstep + 1n} {vdd*bit(r2code, 6)})
Rr2_6 r2_drive6 r2[6] 1k
Vr2_5 r2_drive5 0 PWL(0 {vdd*bit(first_r2, 5)} {tstep} {vdd*bit(first_r2, 5)} {tstep + 1n} {vdd*bit(r2code, 5)})
Rr2_5 r2_drive5 r2[5] 1k
Vr2_4 r2_drive4 0 PWL(0 {vdd*bit(first_r2, 4)} {tstep} {vdd*bit(first_r2, 4)} {tstep + 1n} {vdd*bit(r2code, 4)})
Rr2_4 r2_drive4 r2[4] 1k
Vr2_3 r2_drive3 0 PWL(0 {vdd*bit(first_r2, 3)} {tstep} {vdd*bit(first_r2, 3)} {tstep + 1n} {vdd*bit(r2code, 3)})
Rr2_3 r2_drive3 r2[3] 1k
Vr2_2 r2_drive2 0 PWL(0 {vdd*bit(first_r2, 2)} {tstep} {vdd*bit(first_r2, 2)} {tstep + 1n} {vdd*bit(r2code, 2)})
Rr2_2 r2_drive2 r2[2] 1k
Vr2_1 r2_drive1 0 PWL(0 {vdd*bit(first_r2, 1)} {tstep} {vdd*bit(first_r2, 1)} {tstep + 1n} {vdd*bit(r2code, 1)})
Rr2_1 r2_drive1 r2[1] 1k
Vr2_0 r2_drive0 0 PWL(0 {vdd*bit(first_r2, 0)} {tstep} {vdd*bit(first_r2, 0)} {tstep + 1n} {vdd*bit(r2code, 0)})
Rr2_0 r2_drive0 r2[0] 1k

Vr4_7 r4_drive7 0 PWL(0 {vdd*bit(first_r4, 7)} {tstep} {vdd*bit(first_r4, 7)} {tstep + 1n} {vdd*bit(r4code, 7)})
Rr4_7 r4_drive7 r4[7] 1k
Vr4_6 r4_drive6 0 PWL(0 {vdd*bit(first_r4, 6)} {tstep} {vdd*bit(first_r4, 6)} {tstep + 1n} {vdd*bit(r4code, 6)})
Rr4_6 r4_drive6 r4[6] 1k
Vr4_5 r4_drive5 0 PWL(0 {vdd*bit(first_r4, 5)} {tstep} {vdd*bit(first_r4, 5)} {tstep + 1n} {vdd*bit(r4code, 5)})
Rr4_5 r4_drive5 r4[5] 1k
Vr4_4 r4_drive4 0 PWL(0 {vdd*bit(first_r4, 4)} {tstep} {vdd*bit(first_r4, 4)} {tstep + 1n} {vdd*bit(r4code, 4)})
Rr4_4 r4_drive4 r4[4] 1k
Vr4_3 r4_drive3 0 PWL(0 {vdd*bit(first_r4, 3)} {tstep} {vdd*bit(first_r4, 3)} {tstep + 1n} {vdd*bit(r4code, 3)})
Rr4_3 r4_drive3 r4[3] 1k
Vr4_2 r4_drive2 0 PWL(0 {vdd*bit(first_r4, 2)} {tstep} {vdd*bit(first_r4, 2)} {tstep + 1n} {vdd*bit(r4code, 2)})
Rr4_2 r4_drive2 r4[2] 1k
Vr4_1 r4_drive1 0 PWL(0 {vdd*bit(first_r4, 1)} {tstep} {vdd*bit(first_r4, 1)} {tstep + 1n} {vdd*bit(r4code, 1)})
Rr4_1 r4_drive1 r4[1] 1k
Vr4_0 r4_drive0 0 PWL(0 {vdd*bit(first_r4, 0)} {tstep} {vdd*bit(first_r4, 0)} {tstep + 1n} {vdd*bit(r4code, 0)})
Rr4_0 r4_drive0 r4[0] 1k

Vr5_4 r5_drive4 0 PWL(0 {vdd*bit(first_r5, 4)} {tstep} {vdd*bit(first_r5, 4)} {tstep + 1n} {vdd*bit(r5code, 4)})
Rr5_4 r5_drive4 r5[4] 1k
Vr5_3 r5_drive3 0 PWL(0 {vdd*bit(first_r5, 3)} {tstep} {vdd*bit(first_r5, 3)} {tstep + 1n} {vdd*bit(r5code, 3)})
Rr5_3 r5_drive3 r5[3] 1k
Vr5_2 r5_drive2 0 PWL(0 {vdd*bit(first_r5, 2)} {tstep} {vdd*bit(first_r5, 2)} {tstep + 1n} {vdd*bit(r5code, 2)})
Rr5_2 r5_drive2 r5[2] 1k
Vr5_1 r5_drive1 0 PWL(0 {vdd*bit(first_r5, 1)} {tstep} {vdd*bit(first_r5, 1)} {tstep + 1n} {vdd*bit(r5code, 1)})
Rr5_1 r5_drive1 r5[1] 1k
Vr5_0 r5_drive0 0 PWL(0 {vdd*bit(first_r5, 0)} {tstep} {vdd*bit(first_r5, 0)} {tstep + 1n} {vdd*bit(r5code, 0)})
Rr5_0 r5_drive0 r5[0] 1k

Eatb_sel_1 atb_sel_drive1 0 vdd 0 {bit(atb_code, 1)}
Ratb_sel_1 atb_sel_drive1 atb_sel[1] 1k
Eatb_sel_0 atb_sel_drive0 0 vdd 0 {bit(atb_code, 0)}
Ratb_sel_0 atb_sel_drive0 atb_sel[0] 1k

* load, meter and unit resistor as in bench.spice
Cload vref 0 5p
Rmeter atb meter 1k
Cmeter meter 0 10p
Rmeter_input meter 0 1G
Vunit unit 0 DC 1
Xunit unit 0 0 sky130_fd_pr__res_high_po W=1 L=20
.nodeset v(vref)=1.11 v(xdut.vo)=1.12

.control
set num_threads=1
set dut = xdut.xloops
set vo = xdut.vo
.include op_live.spice
set live_here = $&live
set vref_op = $&v(vref)
echo "stepped = $&step"

if $live_here
  save v(vref)
  tran 5n $&tstop 0 20n
  let vref_before = $vref_op

* final value over the last 2 us, which the 2 us before must match within 10 uV
  let late_start = tstop - 2e-6
  let early_start = tstop - 4e-6
  meas tran vref_final avg v(vref) from=$&late_start to=$&tstop
  meas tran vref_early avg v(vref) from=$&early_start to=$&late_start
  let drift_mv = abs(vref_final - vref_early)*1e3
  let step_mv = (vref_final - vref_before)*1e3
  echo "vref_step_mv = $&step_mv"
  echo "vref_end_drift_mv = $&drift_mv"

* excursion outside the band between the values before and after the step
  let high = vref_before
  let low = vref_final
  if vref_final > vref_before
    let high = vref_final
    let low = vref_before
  end
  let beyond = vecmax(v(vref) - high)
  let below = vecmax(low - v(vref))
  if below > beyond
    let beyond = below
  end
  if beyond < 0
    let beyond = 0
  end
  let glitch = beyond*1e3

* last time outside 0.1 mV of the final value
  let outside = time*(abs(v(vref) - vref_final) gt 1e-4)
  let settle = (vecmax(outside) - tstep)*1e6
  if settle < 0
    let settle = 0
  end

  if drift_mv < 0.01
    echo "glitch_mv = $&glitch"
    echo "settle_us = $&settle"
  else
    echo "glitch_mv = failed"
    echo "settle_us = failed"
  end
else
  echo "not live at the operating point: no step"
  echo "glitch_mv = failed"
  echo "settle_us = failed"
end
.endc
