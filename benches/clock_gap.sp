inis-dual clock gap: non-overlap of phi1 and phi2 in the running modulator
.include $ROOT/benches/frontend.spice
.param narrow=0 wider=0 dc_input=0.25
.param tstop={release + 6 * period}

.csparam tstop={tstop}
.csparam release={release}
.csparam period={period}
.option method=trap reltol=1e-3
.save v(vdd) v(xcore.phi1) v(xcore.phi2) v(xcore.phi1e) v(xcore.phi2e) v(xcore.strobe)
.tran 20p {tstop} 0 {max_step}

.control
set num_threads=1
run
let half = v(vdd)[0] / 2
let gap_min = 100
let gap_max = 0
let lead_min = 100
let phi1_width = 100
let phi2_width = 100
let phi1e_width = 100
let phi2e_width = 100
let strobe_width = 100
let cycle = 1

* Four cycles after release, both gaps and the high time of each phase. Each cycle starts at the
* clock's rising edge, where phi2 falls first. A failed measure keeps its old value, or 0 in the
* first cycle, so the edges must also come in order.
let phi2_fall = 0
let phi1_rise = 0
let phi1_fall = 0
let phi2_rise = 0
let phi1e_fall = 0
let phi2_fall_next = 0
let phi1e_rise = 0
let phi2e_rise = 0
let phi2e_fall = 0
let strobe_rise = 0
let strobe_fall = 0
dowhile cycle le 4
  let start = release + cycle * period
  let mid = start + period / 2
  meas tran phi2_fall when v(xcore.phi2)=half fall=1 td=$&start
  meas tran phi1_rise when v(xcore.phi1)=half rise=1 td=$&start
  meas tran phi1_fall when v(xcore.phi1)=half fall=1 td=$&start
  meas tran phi2_rise when v(xcore.phi2)=half rise=1 td=$&mid
  if phi2_fall lt start | phi1_rise lt phi2_fall | phi1_fall lt phi1_rise | phi2_rise lt phi1_fall
    echo "error: clock edges out of order in cycle $&cycle"
    quit 1
  end
  let gap12 = (phi2_rise - phi1_fall) * 1e9
  let gap21 = (phi1_rise - phi2_fall) * 1e9
  meas tran phi1e_fall when v(xcore.phi1e)=half fall=1 td=$&phi1_rise
  if phi1e_fall lt phi1_rise
    echo "error: phi1e edge missing in cycle $&cycle"
    quit 1
  end
  let lead = (phi1_fall - phi1e_fall) * 1e9

  meas tran phi2_fall_next when v(xcore.phi2)=half fall=1 td=$&phi2_rise
  meas tran phi1e_rise when v(xcore.phi1e)=half rise=1 td=$&start
  meas tran phi2e_rise when v(xcore.phi2e)=half rise=1 td=$&phi1e_fall
  meas tran phi2e_fall when v(xcore.phi2e)=half fall=1 td=$&phi2e_rise
  meas tran strobe_rise when v(xcore.strobe)=half rise=1 td=$&phi1e_rise
  meas tran strobe_fall when v(xcore.strobe)=half fall=1 td=$&strobe_rise
  if phi2_fall_next le phi2_rise | phi1e_rise lt start | phi1e_fall le phi1e_rise
    echo "error: phase edges out of order in cycle $&cycle"
    quit 1
  end
  if phi2e_rise le phi1e_fall | phi2e_fall le phi2e_rise | strobe_rise le phi1e_rise | strobe_fall le strobe_rise
    echo "error: phase edges out of order in cycle $&cycle"
    quit 1
  end
  let phi1_width = min(phi1_width, (phi1_fall - phi1_rise) * 1e9)
  let phi2_width = min(phi2_width, (phi2_fall_next - phi2_rise) * 1e9)
  let phi1e_width = min(phi1e_width, (phi1e_fall - phi1e_rise) * 1e9)
  let phi2e_width = min(phi2e_width, (phi2e_fall - phi2e_rise) * 1e9)
  let strobe_width = min(strobe_width, (strobe_fall - strobe_rise) * 1e9)

  if gap12 lt gap_min
    let gap_min = gap12
  end
  if gap21 lt gap_min
    let gap_min = gap21
  end
  if gap12 gt gap_max
    let gap_max = gap12
  end
  if gap21 gt gap_max
    let gap_max = gap21
  end
  if lead lt lead_min
    let lead_min = lead
  end
  let cycle = cycle + 1
end
echo "gap_min_ns = $&gap_min"
echo "gap_max_ns = $&gap_max"
echo "early_lead_ns = $&lead_min"
echo "phi1_width_ns = $&phi1_width"
echo "phi2_width_ns = $&phi2_width"
echo "phi1e_width_ns = $&phi1e_width"
echo "phi2e_width_ns = $&phi2e_width"
echo "strobe_width_ns = $&strobe_width"
rusage time
.endc
.end
