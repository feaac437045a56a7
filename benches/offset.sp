rimtrip comparator offset at tap 1, in operation

.param period={1/fclk}
.param nominal={refn+(refp-refn)/32}
.param shift=0
.csparam half={vdd/2}
.csparam period={1/fclk}
.csparam nominal={refn+(refp-refn)/32}

* The offset is read as the converter meets it: clocked at 200 MS/s through rimtrip_clocks, so eq
* shorts the first stage in every cycle before the decision, with phc and eq loaded as the whole
* converter loads them, and held sampled by rimtrip_sampler.

* steady input through about 50 Ohm of board and pin
* A pwl source, as in the decision testbench: as a dc source the operating point failed at ss, -40 C.
vinput input_source 0 pwl(0 {nominal+shift} 1 {nominal+shift})

.include $ROOT/benches/clock_load.spice
.include $ROOT/benches/front_end.spice

.control
save phc held q1 xdut.tap1

* the tap as the ladder sets it, from the initial solution of a short transient: with one sample's
* mismatch a plain op failed at ss, -40 C, where the transient's start under the front end's .ic converged
tran 20p 100p
meas tran tap_level find v(xdut.tap1) at=0
set tap_level = "$&tap_level"
setplot const
let tap_level = $tap_level

* Bisection on a steady input over 51.2 mV around the tap, three cycles a trial: the third decision
* follows two eq pulses, as every decision in the converter does, and is read as phc falls. The trip
* is held at phc's rise, midway between the last trials decided low and high, minus the tap; seven
* steps leave 0.4 mV between them.
let low = tap_level - nominal - 0.0256
let high = tap_level - nominal + 0.0256
let held_low = 0
let held_high = 0
let seen_low = 0
let seen_high = 0
let step = 0
let stop = 3 * period + 2.5n
while step lt 7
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

* a trip outside the search leaves one side unseen
if seen_low * seen_high = 0
  echo "error: comparator 1 did not trip within 25.6 mV of tap 1"
  quit 1
end
let offset_mv = ((held_low + held_high) / 2 - tap_level) * 1000
echo "offset_mv = $&offset_mv"
.endc
.end
