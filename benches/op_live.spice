* Operating point, the codes it ran at and the live test. The deck sets the variable dut to the
* instance that holds the blocks and vo to the VO net. The transient fallback runs 100 us, past the slowest start-up.
optran 1 1 1 100n 100u 0
op

* codes read back from the pins
let code_r2 = 64*(v(r2_drive6) gt v(vdd)/2) + 32*(v(r2_drive5) gt v(vdd)/2) + 16*(v(r2_drive4) gt v(vdd)/2) + 8*(v(r2_drive3) gt v(vdd)/2) + 4*(v(r2_drive2) gt v(vdd)/2) + 2*(v(r2_drive1) gt v(vdd)/2) + (v(r2_drive0) gt v(vdd)/2)
let code_r4 = 128*(v(r4_drive7) gt v(vdd)/2) + 64*(v(r4_drive6) gt v(vdd)/2) + 32*(v(r4_drive5) gt v(vdd)/2) + 16*(v(r4_drive4) gt v(vdd)/2) + 8*(v(r4_drive3) gt v(vdd)/2) + 4*(v(r4_drive2) gt v(vdd)/2) + 2*(v(r4_drive1) gt v(vdd)/2) + (v(r4_drive0) gt v(vdd)/2)
let code_r5 = 16*(v(r5_drive4) gt v(vdd)/2) + 8*(v(r5_drive3) gt v(vdd)/2) + 4*(v(r5_drive2) gt v(vdd)/2) + 2*(v(r5_drive1) gt v(vdd)/2) + (v(r5_drive0) gt v(vdd)/2)
echo "r2_code = $&code_r2"
echo "r4_code = $&code_r4"
echo "r5_code = $&code_r5"
let code_atb = 2*(v(atb_sel_drive1) gt v(vdd)/2) + (v(atb_sel_drive0) gt v(vdd)/2)
echo "atb_sel_code = $&code_atb"

* live test: the Q2 branch above a fifth of its nominal 4 uA (R2b is 14.5 units), VREF inside
* 1.05 to 1.30 V, the core OTA's inputs within 5 mV of each other, I3 within 30 % of VREF/R5 and
* the summer's tail above half of its nominal. At 27 C VNL is near zero, so a dead summer leaves
* VREF inside its window and only the tail shows it.
set vbe2 = {$dut}.vbe2
.include branch_current.spice
.include i3_current.spice
.include tail_current.spice
let live_vref_v = v(vref)
let inputs_mv = (v({$dut}.inp) - v({$dut}.inn))*1e3
let core_live = (core_branch_ua gt 0.8) and (live_vref_v gt 1.05) and (live_vref_v lt 1.3) and (abs(inputs_mv) lt 5)
let bias_live = (i3_ua gt 0.7*vref_r5_ua) and (i3_ua lt 1.3*vref_r5_ua) and (tail_ua gt 0.5*tail_nominal_ua)
let live = core_live and bias_live
echo "core_branch_ua = $&core_branch_ua"
echo "live_vref_v = $&live_vref_v"
echo "inputs_mv = $&inputs_mv"
echo "i3_ua = $&i3_ua"
echo "vref_r5_ua = $&vref_r5_ua"
echo "tail_ua = $&tail_ua"
echo "tail_nominal_ua = $&tail_nominal_ua"
echo "live = $&live"
