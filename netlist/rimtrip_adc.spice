* rimtrip_adc
.subckt rimtrip_adc vdd vss refp refn vin clk sel_ramp ramp_on ramp_reset ramp_step ramp_fast
+ trim0 trim1 trim2 trim3 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31

* clocks, sampler and ramp
xclocks vdd vss clk phc trk trk_b eq rimtrip_clocks
xsampler vdd vss vin ramp held sel_ramp trk trk_b rimtrip_sampler
xramp vdd vss refp ramp ramp_on ramp_reset ramp_step ramp_fast trim0 trim1 trim2 trim3 rimtrip_ramp

* slices for taps 1 to 28
xslice1 vdd vss phc eq held refn tap4 d1 d2 d3 d4 rimtrip_slice
xslice2 vdd vss phc eq held tap4 tap8 d5 d6 d7 d8 rimtrip_slice
xslice3 vdd vss phc eq held tap8 tap12 d9 d10 d11 d12 rimtrip_slice
xslice4 vdd vss phc eq held tap12 tap16 d13 d14 d15 d16 rimtrip_slice
xslice5 vdd vss phc eq held tap16 tap20 d17 d18 d19 d20 rimtrip_slice
xslice6 vdd vss phc eq held tap20 tap24 d21 d22 d23 d24 rimtrip_slice
xslice7 vdd vss phc eq held tap24 tap28 d25 d26 d27 d28 rimtrip_slice

* top segment, taps 29 to 31
xunit29 tap28 tap29 vss rppd w=6u l=0.9u b=0
xunit30 tap29 tap30 vss rppd w=6u l=0.9u b=0
xunit31 tap30 tap31 vss rppd w=6u l=0.9u b=0
xunit32 tap31 refp vss rppd w=6u l=0.9u b=0
* preamplifier bias of the top segment, as in a slice
xbias_res vdd bias vss rppd w=0.5u l=30u b=5
xbias_diode bias bias vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcomp29 vdd vss phc eq held tap29 d29 bias rimtrip_comparator
xcomp30 vdd vss phc eq held tap30 d30 bias rimtrip_comparator
xcomp31 vdd vss phc eq held tap31 d31 bias rimtrip_comparator

* wire estimates
* held runs past 31 comparators, about 600 um at 0.15 fF/um
xwheld held vss cparasitic c=90f
xwramp ramp vss cparasitic c=30f
* phc and eq of the top segment, three quarters of a drawn slice's clk and eq wiring
xwphc phc vss cparasitic c=57f
xweq eq vss cparasitic c=15f
xwbias bias vss cparasitic c=3f
.ends rimtrip_adc
