rimtrip held-node capacitance over the ramp's span

* supplies and references
vsupply vdd 0 {vdd}
vdriver vdd_driver 0 {vdd}
vrefn refn_source 0 {refn}
vrefp refp_source 0 {refp}
xrefn refn_source tap0 0 rppd w=10u l=0.5u b=0
xrefp refp_source refp 0 rppd w=10u l=0.5u b=0

* The pump's nodes have no path to ground but leakage, which at ss and -40 C leaves ngspice without
* an operating point; 1 pS on every node gives it one, as in the converter's runs.
.option rshunt=1e12

* controls of a plain ramp in its track phase: sampler on the ramp, sink running, comparators in
* reset with eq low, as where the track phase ends. trk, trk_b, phc and eq are driven static by kit
* buffers.
vlow low 0 0
vhigh high 0 {vdd}
xbphc phc low vdd_driver 0 sg13g2_buf_4
xbeq eq low vdd_driver 0 sg13g2_buf_4
xbtrk trk high vdd_driver 0 sg13g2_buf_4
xbtrk_b trk_b low vdd_driver 0 sg13g2_buf_4
xbsel sel high vdd_driver 0 sg13g2_buf_1
xbon on high vdd_driver 0 sg13g2_buf_1
xbreset reset low vdd_driver 0 sg13g2_buf_1
xbstep step low vdd_driver 0 sg13g2_buf_1
xbfast fast high vdd_driver 0 sg13g2_buf_1
vin vin 0 0.76

xsampler vdd 0 vin ramp held sel trk trk_b rimtrip_sampler
xramp vdd 0 refp ramp on reset step fast low low low low rimtrip_ramp

* seven slices and the top segment, as in rimtrip_adc
xslice1 vdd 0 phc eq held tap0 tap4 d1 d2 d3 d4 rimtrip_slice
xslice2 vdd 0 phc eq held tap4 tap8 d5 d6 d7 d8 rimtrip_slice
xslice3 vdd 0 phc eq held tap8 tap12 d9 d10 d11 d12 rimtrip_slice
xslice4 vdd 0 phc eq held tap12 tap16 d13 d14 d15 d16 rimtrip_slice
xslice5 vdd 0 phc eq held tap16 tap20 d17 d18 d19 d20 rimtrip_slice
xslice6 vdd 0 phc eq held tap20 tap24 d21 d22 d23 d24 rimtrip_slice
xslice7 vdd 0 phc eq held tap24 tap28 d25 d26 d27 d28 rimtrip_slice
xunit29 tap28 tap29 0 rppd w=6u l=0.9u b=0
xunit30 tap29 tap30 0 rppd w=6u l=0.9u b=0
xunit31 tap30 tap31 0 rppd w=6u l=0.9u b=0
xunit32 tap31 refp 0 rppd w=6u l=0.9u b=0
xbias_res vdd bias 0 rppd w=0.5u l=30u b=5
xbias_diode bias bias 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcomp29 vdd 0 phc eq held tap29 d29 bias rimtrip_comparator
xcomp30 vdd 0 phc eq held tap30 d30 bias rimtrip_comparator
xcomp31 vdd 0 phc eq held tap31 d31 bias rimtrip_comparator

* held wire along the array, as in rimtrip_adc
xheld_wire held 0 cparasitic c=90f

* held and the ramp node side by side at the same level
* The AC current of each source gives its side's capacitance; the sampler sits between them,
* so its own capacitance is split between the two and counted once.
vheld held 0 dc 0.52 ac 1
vramp ramp 0 dc 0.52 ac 1

.control
let levels = 13
let level = vector(levels) * 0.04 + 0.52
let held_c = vector(levels)
let ramp_c = vector(levels)
let omega = 2 * pi * 1e6
let index = 0
while index < levels
  let value = level[index]
  alter vheld dc = $&value
  alter vramp dc = $&value
  ac lin 1 1meg 1meg
  let held_c[index] = imag(i(vheld)) / omega
  let ramp_c[index] = imag(i(vramp)) / omega
  destroy all
  let index = index + 1
end

* source currents flow into the + terminal, so the capacitance reads negative
let held_c = -held_c
let ramp_c = -ramp_c
let total = mean(held_c + ramp_c)
let swing_percent = (vecmax(held_c) - vecmin(held_c)) / total * 100
let total_swing_percent = (vecmax(held_c + ramp_c) - vecmin(held_c + ramp_c)) / total * 100
let held_low_ff = held_c[0] * 1e15
let held_high_ff = held_c[levels - 1] * 1e15
let held_max_ff = vecmax(held_c) * 1e15
let total_pf = total * 1e12
* a failed analysis leaves zeros or the wrong sign, so no swing is printed then
if vecmin(held_c) > 0 & vecmin(ramp_c) > 0
  echo "swing_percent = $&swing_percent"
else
  echo "held or ramp capacitance not positive at every level"
end
echo "total_swing_percent = $&total_swing_percent"
echo "held_low_ff = $&held_low_ff"
echo "held_high_ff = $&held_high_ff"
echo "held_max_ff = $&held_max_ff"
echo "total_pf = $&total_pf"
.endc
.end
