* core_r2: kuijk_core alone, VO at r2 codes across every group boundary, 27 C
.csparam supply={vdd}
Vdd vdd 0 DC {vdd}
Xcore vo inp inn vbe2 vbe3 r2_6 r2_5 r2_4 r2_3 r2_2 r2_1 r2_0 vdd 0 kuijk_core

* The loop is opened at VO. For each code VO is found where INP = INN, as an ideal amplifier
* would hold it, by secant steps on operating points. A closed ideal loop has the dead zone and
* runaway points as solutions too.
* VO is 1 V plus a fine part, so that the values that the control loop carries in six digits
* resolve 0.1 uV.
Vvo vo vo_fine DC 1
Vfine vo_fine 0 DC 0.11

* Q3 on its nominal current
I3 vdd vbe3 DC 4u

* one unit of the core's resistors, 1 V across it
Vunit unit 0 DC 1
Xunit unit 0 0 sky130_fd_pr__res_high_po W=1 L=20

* r2 pins, set by the loop below
Vr2_6 r2_6 0 DC 0
Vr2_5 r2_5 0 DC 0
Vr2_4 r2_4 0 DC 0
Vr2_3 r2_3 0 DC 0
Vr2_2 r2_2 0 DC 0
Vr2_1 r2_1 0 DC 0
Vr2_0 r2_0 0 DC 0

* steps of 0.5 mV in 1.1 V need more than the default 1e-3 of relative tolerance
.options klu reltol=1e-5

.control
set num_threads=1
* nets for branch_current.spice
set vo = vo
set vbe2 = vbe2

* Code pairs across every group boundary, where the group gates hand over, and at both ends
* and mid-scale. Within a group the taps are equal string units, and the step grows smoothly
* from code 0 to code 127, so the ends and the boundaries bound it.
set pairs = ( 0 15 31 47 63 64 79 95 111 126 )
set live_count = 0
set codes_off = 0
set step_max = -1e9
set step_min = 1e9
foreach lower $pairs
  foreach side 0 1
    let code_vector = $lower + $side
    set code = $&code_vector
    let rest = $code
    let place = 0
    while place < 7
      let level = (rest - 2*floor(rest/2))*supply
      alter vr2_{$&place} dc = $&level
      let rest = floor(rest/2)
      let place = place + 1
    end

    * secant on INP - INN against VO, from 1.10 and 1.12 V
    alter vfine dc = 0.10
    op
    set vo_a = 0.10
    let error = v(inp) - v(inn)
    set error_a = $&error
    alter vfine dc = 0.12
    op
    set vo_b = 0.12
    let error = v(inp) - v(inn)
    set error_b = $&error
    foreach iteration 1 2 3
      let moving = abs($error_b - $error_a) gt 1e-12
      if moving
        let vo_next = $vo_b - $error_b*($vo_b - $vo_a)/($error_b - $error_a)
        set vo_a = $vo_b
        set error_a = $error_b
        set vo_b = $&vo_next
        alter vfine dc = $vo_b
        op
        let error = v(inp) - v(inn)
        set error_b = $&error
      end
    end

    .include branch_current.spice
    let inputs_uv = (v(inp) - v(inn))*1e6
    let live = (core_branch_ua gt 0.8) and (v(vo) gt 1.0) and (v(vo) lt 1.3) and (abs(inputs_uv) lt 1)
    let half = v(vdd)/2
    let code_read = (v(r2_0) gt half) + 2*(v(r2_1) gt half) + 4*(v(r2_2) gt half) + 8*(v(r2_3) gt half) + 16*(v(r2_4) gt half) + 32*(v(r2_5) gt half) + 64*(v(r2_6) gt half)
    let wrong = $codes_off + (code_read ne $code)
    set codes_off = $&wrong
    let count = $live_count + live
    set live_count = $&count
    echo "code $code: vo $&v(vo) V, inputs $&inputs_uv uV, branch $&core_branch_ua uA, live $&live"
    let fine_mv = (v(vo) - 1)*1e3
    if $side eq 0
      set vo_low = $&fine_mv
    else
      let step = fine_mv - $vo_low
      let larger = max(step, $step_max)
      let smaller = min(step, $step_min)
      set step_max = $&larger
      set step_min = $&smaller
    end
    if $code eq 64
      set vo_mid = $&v(vo)
    end
  end
end

echo "live_points = $live_count"
echo "codes_off = $codes_off"
echo "vo_mid_v = $vo_mid"
echo "vo_step_min_mv = $step_min"
let good = ($live_count eq 20) and ($codes_off eq 0) and ($step_min gt 0)
if good
  echo "vo_step_max_mv = $step_max"
else
  echo "vo_step_max_mv = failed"
end
.endc
.end
