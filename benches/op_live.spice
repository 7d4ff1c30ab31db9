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
* 1.05 to 1.30 V and the core OTA's inputs within 5 mV of each other
set vbe2 = {$dut}.vbe2
.include branch_current.spice
let live_vref_v = v(vref)
let inputs_mv = (v({$dut}.inp) - v({$dut}.inn))*1e3
let live = (core_branch_ua gt 0.8) and (live_vref_v gt 1.05) and (live_vref_v lt 1.3) and (abs(inputs_mv) lt 5)
echo "core_branch_ua = $&core_branch_ua"
echo "live_vref_v = $&live_vref_v"
echo "inputs_mv = $&inputs_mv"
echo "live = $&live"
