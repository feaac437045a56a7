rimtrip decision time at tap 1

.param period={1/fclk}
.param nominal={refn+(refp-refn)/32}
.param shift=0
.param calibrate=1
.param overdrive=10m
.param large=200m
.param edge=100p
.param centre={nominal+shift}
.param up={centre+(1-calibrate)*overdrive}
.param down={centre-(1-calibrate)*overdrive}
.param far_up={centre+(1-calibrate)*large}
.param far_down={centre-(1-calibrate)*large}
.csparam half={vdd/2}
.csparam period={1/fclk}
.csparam nominal={refn+(refp-refn)/32}

* input through about 50 Ohm of board and pin
* Two samples 10 mV below the balance point, then four above, four below and twelve that alternate, then four at
* 200 mV either side. Each edge ends as clk falls, so held tracks the new sample for a whole phase.
vinput input_source 0 pwl(0 {down}
+ {3*period-edge} {down} {3*period} {up} {7*period-edge} {up} {7*period} {down}
+ {11*period-edge} {down} {11*period} {up} {12*period-edge} {up} {12*period} {down}
+ {13*period-edge} {down} {13*period} {up} {14*period-edge} {up} {14*period} {down}
+ {15*period-edge} {down} {15*period} {up} {16*period-edge} {up} {16*period} {down}
+ {17*period-edge} {down} {17*period} {up} {18*period-edge} {up} {18*period} {down}
+ {19*period-edge} {down} {19*period} {up} {20*period-edge} {up} {20*period} {down}
+ {21*period-edge} {down} {21*period} {up} {22*period-edge} {up} {22*period} {down}
+ {23*period-edge} {down} {23*period} {far_up} {24*period-edge} {far_up} {24*period} {far_down}
+ {25*period-edge} {far_down} {25*period} {far_up} {26*period-edge} {far_up} {26*period} {far_down})

.include $ROOT/benches/clock_load.spice
.include $ROOT/benches/front_end.spice

.control
save clock_pin phc eq held q1 xdut.tap1 vsupply#branch

* balance point of comparator 1
* Bisection on a steady input over 32 mV around the simulated tap 1, three cycles a trial, reading
* the third decision as phc falls. held at phc's rise lies below the tracked input by
* the pedestal, and the preamplifier has mostly followed the input before the switch opens, so the
* balance point lies near the tap plus the pedestal, and the samples are placed about it.
op
let tap_level = v(xdut.tap1)
set tap_level = "$&tap_level"
setplot const
let tap_level = $tap_level
let low = tap_level - nominal - 0.016
let high = tap_level - nominal + 0.016
let held_low = 0
let held_high = 0
let seen_low = 0
let seen_high = 0
let step = 0
let stop = 3 * period + 2.5n
while step lt 6
  let middle = (low + high) / 2
  alterparam shift = $&middle
  reset
  tran 20p $&stop
  meas tran sampled when v(phc)=$&half rise=3
  meas tran released when v(phc)=$&half fall=3
  meas tran held_trial find v(held) at=$&sampled
  meas tran q_trial find v(q1) at=$&released
  if q_trial gt half
    let high = middle
    let held_high = held_trial
    let seen_high = 1
  else
    let low = middle
    let held_low = held_trial
    let seen_low = 1
  end
  let step = step + 1
end
let balance = (held_low + held_high) / 2
let balance_mv = (balance - tap_level) * 1000
let found = seen_low * seen_high
let shift = (low + high) / 2
set shift = "$&shift"
set balance = "$&balance"
set balance_mv = "$&balance_mv"
set found = "$&found"
if $found eq 0
  echo "balance point outside the search"
  quit 1
end

alterparam shift = $shift
alterparam calibrate = 0
reset
let stop = 28 * period + 0.2n
tran 20p $&stop
let balance = $balance

* sample k is decided while phc is high for the k + 2nd time, and the logic captures it as clk falls
* Samples 2 to 21 are at 10 mV and counted, 22 to 25 at 200 mV. A decision that has not reached a
* rail when phc falls counts as wrong, and one whose edge is not seen before then is not timed.
compose above values 0 0 1 1 1 1 0 0 0 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0
let samples = length(above)
let wrong = 0
let counted = 0
let decision_ns = 0
let decision_min_ns = 1000
let capture_margin_ns = 1000
let low_margin_mv = 1000
let high_margin_mv = 1000
let kick_mv = 0
let timed = 0
let k = 2
while k lt samples
  let n = k + 2
  let sampled = -1
  let released = -1
  meas tran sampled when v(phc)=$&half rise=$&n
  meas tran released when v(phc)=$&half fall=$&n
  meas tran captured when v(clock_pin)=$&half fall=$&n
  let q_read = half
  meas tran q_read find v(q1) at=$&released
  meas tran held_edge find v(held) at=$&sampled
  let overdrive_mv = (held_edge - balance) * 1000
  let right = above[k] * (q_read gt 1.6 * half) + (1 - above[k]) * (q_read lt 0.4 * half)
  let large_sample = (k gt 21)
  if large_sample eq 0
    let counted = counted + 1
    let wrong = wrong + 1 - right
    if above[k] gt 0
      let high_margin_mv = min(high_margin_mv, overdrive_mv)
    else
      let low_margin_mv = min(low_margin_mv, -overdrive_mv)
    end
  end

  * a change of sign makes q1 move, and the decision is timed from phc's rise
  if above[k] ne above[k - 1]
    let flipped = -1
    meas tran flipped when v(q1)=$&half cross=1 td=$&sampled
    if flipped gt sampled
      if flipped lt released
        let delay_ns = (flipped - sampled) * 1e9
        if large_sample eq 0
          let timed = timed + 1
          let decision_ns = max(decision_ns, delay_ns)
          let capture_margin_ns = min(capture_margin_ns, (captured - flipped) * 1e9)
          meas tran held_top max v(held) from=$&sampled to=$&flipped
          meas tran held_bottom min v(held) from=$&sampled to=$&flipped
          let kick_mv = max(kick_mv, max(held_top - held_edge, held_edge - held_bottom) * 1000)
        else
          let decision_min_ns = min(decision_min_ns, delay_ns)
        end
      end
    end
  end
  let k = k + 1
end

* clocks as the slice sees them, in the last counted cycle
meas tran clock_rise when v(clock_pin)=$&half rise=23
meas tran phc_rise when v(phc)=$&half rise=23
meas tran phc_fall when v(phc)=$&half fall=23
let eq_rise = -1
let eq_fall = -1
meas tran eq_rise when v(eq)=$&half rise=1 td=$&phc_rise
if eq_rise gt 0
  meas tran eq_fall when v(eq)=$&half fall=1 td=$&eq_rise
end
let cycle_end = clock_rise + period
meas tran eq_peak max v(eq) from=$&phc_rise to=$&cycle_end
let phc_delay_ns = (phc_rise - clock_rise) * 1e9
let eq_width_ns = (eq_fall - eq_rise) * 1e9
let eq_after_phc_ns = (eq_rise - phc_fall) * 1e9
let eq_peak_percent = eq_peak / (2 * half) * 100

* supply charge of cycles 13 and 14, four comparators and two decisions of comparator 1
meas tran cycle_start when v(clock_pin)=$&half rise=13
let cycle_stop = cycle_start + 2 * period
meas tran charge integ vsupply#branch from=$&cycle_start to=$&cycle_stop
let comparator_fj = -charge * 2 * half / 8 * 1e15

echo "balance_mv = $balance_mv"
echo "decision_errors = $&wrong"
echo "decision_samples = $&counted"
echo "overdrive_high_mv = $&high_margin_mv"
echo "overdrive_low_mv = $&low_margin_mv"
if timed gt 0
  echo "decision_ns = $&decision_ns"
  echo "capture_margin_ns = $&capture_margin_ns"
  echo "held_kick_mv = $&kick_mv"
end
if decision_min_ns lt 1000
  echo "decision_min_ns = $&decision_min_ns"
end
echo "phc_delay_ns = $&phc_delay_ns"
if eq_fall gt eq_rise
  echo "eq_width_ns = $&eq_width_ns"
  echo "eq_after_phc_ns = $&eq_after_phc_ns"
end
echo "eq_peak_percent = $&eq_peak_percent"
echo "comparator_fj = $&comparator_fj"
.endc
.end
