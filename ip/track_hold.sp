* Track-and-hold with charge sharing

.subckt track_hold vin track hold half avdd vss

* Delay track by about 3 ns so the auto-zero switch of the summing node, which opens
* on the same clock edge, is open before the hold starts.
xptrack1 track_n track avdd avdd sg13_lv_pmos w=0.3u l=1u ng=1 $ weak stage, about 1.5 ns with its load
xntrack1 track_n track vss vss sg13_lv_nmos w=0.3u l=1u ng=1
xctrack1 vss track_n vss vss sg13_lv_nmos w=2u l=2u ng=1 $ gate load sets the stage delay
xptrack2 track_late track_n avdd avdd sg13_lv_pmos w=0.3u l=1u ng=1 $ second weak stage
xntrack2 track_late track_n vss vss sg13_lv_nmos w=0.3u l=1u ng=1
xctrack2 vss track_late vss vss sg13_lv_nmos w=2u l=2u ng=1

* delay chain from track
xpdelay1 hold_1 track_late avdd avdd sg13_lv_pmos w=0.3u l=0.5u ng=1 $ about 0.4 ns a stage with its load
xndelay1 hold_1 track_late vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1
xcdelay1 vss hold_1 vss vss sg13_lv_nmos w=1u l=1u ng=1 $ gate load sets the stage delay
xpdelay2 track_2 hold_1 avdd avdd sg13_lv_pmos w=0.3u l=0.5u ng=1
xndelay2 track_2 hold_1 vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1
xcdelay2 vss track_2 vss vss sg13_lv_nmos w=1u l=1u ng=1
xpdelay3 hold_3 track_2 avdd avdd sg13_lv_pmos w=0.3u l=0.5u ng=1
xndelay3 hold_3 track_2 vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1
xcdelay3 vss hold_3 vss vss sg13_lv_nmos w=1u l=1u ng=1
xpdelay4 track_4 hold_3 avdd avdd sg13_lv_pmos w=0.3u l=0.5u ng=1
xndelay4 track_4 hold_3 vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1
xcdelay4 vss track_4 vss vss sg13_lv_nmos w=1u l=1u ng=1
xpdelay5 hold_5 track_4 avdd avdd sg13_lv_pmos w=0.3u l=0.5u ng=1
xndelay5 hold_5 track_4 vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1
xcdelay5 vss hold_5 vss vss sg13_lv_nmos w=1u l=1u ng=1

* long delay for the end of sharing
* The weak pull-up stretches only the falling edge of track_long, so sharing
* lasts 80 to 110 ns over the corners while track rising resets the stage at
* once. Sharing is kept on until the V-I converter has settled, because the
* converter's input pair moves charge onto half while it starts from zero.
* At 57 ns the pair's tail was still moving at fast_hot and lifted half by
* 40 uV after sharing. The stage starts from hold_5, so at track start
* hold_5 has fallen before track_long rises and share cannot pulse.
xpshare_start share_start hold_5 avdd avdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ sized as the other small inverters
xnshare_start share_start hold_5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xplong1 hold_long share_start avdd avdd sg13_lv_pmos w=0.15u l=4u ng=1 $ weak pull-up sets the sharing time
xnlong1 hold_long share_start vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xclong1 avdd hold_long avdd avdd sg13_lv_pmos w=4u l=4u ng=1 $ gate load for the sharing time, a PMOS to avdd so that it draws no gate current in hold
xplong2 track_long hold_long avdd avdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xnlong2 track_long hold_long vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* bottom switch drive: off from hold_1 until track_4 falls
xpbottom1 bottom_on hold_1 avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1
xpbottom2 bottom_on track_4 avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1
xnbottom1 bottom_on hold_1 bottom_stack vss sg13_lv_nmos w=1u l=0.13u ng=1
xnbottom2 bottom_stack track_4 vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* switch drive: off after track_2 falls
xpgate1 gate_off track_2 avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1
xngate1 gate_off track_2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* bootstrap the input switch
* In hold the capacitor charges to avdd. In track it sits between vin and
* the switch gate, so the gate overdrive no longer depends on the input.
* No gate oxide sees more than avdd.
xcboost boost_top boost_bottom cap_cmim w=9u l=9u $ 120 fF, about 15 times the boost node's own capacitance
xnboost_low boost_bottom gate_off vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ small, its gate sits at avdd through the hold
xpboost_charge avdd boost boost_top boost_top sg13_lv_pmos w=0.5u l=0.13u ng=1 $ off in track because its gate follows boost_top
xpboost_pass boost boost_pass boost_top boost_top sg13_lv_pmos w=1u l=0.13u ng=1 $ lifts boost in well under 1 ns
xnboost_input boost_bottom boost vin vss sg13_lv_nmos w=1u l=0.13u ng=1 $ as wide as the switch, so boost_bottom follows vin at once
xnpass_start boost_pass track_2 boost_bottom vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ starts the pass device while boost_bottom is low
xnpass_follow boost_pass boost boost_bottom vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ keeps its gate at vin, one avdd below boost_top
xppass_off boost_pass track_2 avdd avdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ drives one small gate
xnboost_off boost_guard gate_off vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ opens the switch within about 1 ns
xnboost_guard boost avdd boost_guard vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ keeps the pull-down within avdd while boost sits above it

* sharing drive: on from hold_5 until track_long falls
xpshare1 share_n hold_5 avdd avdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xpshare2 share_n track_long avdd avdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xnshare1 share_n hold_5 share_stack vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xnshare2 share_stack track_long vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpshare3 share share_n avdd avdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xnshare3 share share_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* emptying drive: on while track is high
xpemptydrive empty hold_1 avdd avdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xnemptydrive empty hold_1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* guard drive: on from the end of sharing until track rises
* The guard takes track_n, the first stage after track, so it is off
* about 3 ns before the emptying switch closes.
xpguard1 guard_n track_n avdd avdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xpguard2 guard_n hold_long avdd avdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xnguard1 guard_n track_n guard_stack vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xnguard2 guard_stack hold_long vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xpguard3 guard guard_n avdd avdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ small gates, the guard carries only leakage
xnguard3 guard guard_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* input switch
xnswitch_in hold boost vin vss sg13_lv_nmos w=1u l=0.13u ng=1 $ 1.3 kohm at 0.7 V and slow_cold, with little junction on hold

* hold capacitor and bottom-plate switch
xchold hold bottom cap_cmim w=25.7u l=25.7u $ 1 pF
xnbottom bottom bottom_on vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ small, so the floating bottom plate carries little parasitic

* sharing capacitor and its switch
* The switch has no dummy. A dummy stays on for the whole conversion, and its
* gate current at fast_hot (about 90 pA for 0.5 um at 0.05 V) lifted half by
* 0.7 LSB. The switch's own charge gives a pedestal that is nearly linear in
* the held voltage.
xnswitch hold share half vss sg13_lv_nmos w=1u l=0.13u ng=1 $ 0.3 um left 0.4 mV of sharing at 0.35 V and slow_cold
xcshare half vss cap_cmim w=25.7u l=25.7u $ 1 pF, equal to xchold for half the held voltage
* Two short devices in series leak less at 85 C than one long device, whose
* threshold falls with length in this process. The pair alone still leaks
* about 100 pA at 0.35 V and fast_hot, so in hold the guard ties its inner
* node to hold, which sits at the same voltage as half after sharing, and
* the device next to half has almost no voltage across it.
xnempty1 half empty empty_stack vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ empties 1 pF well within the track time at slow_cold
xnempty2 empty_stack empty vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xnempty_guard empty_stack guard hold vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ carries only leakage
.ends track_hold
