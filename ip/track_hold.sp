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
* lasts about 50 ns while track rising resets the stage at once. Sharing is
* kept on until the V-I converter has settled, because the converter's input
* pair moves charge onto half while it starts from zero.
xplong1 hold_long track_late avdd avdd sg13_lv_pmos w=0.15u l=4u ng=1 $ weak pull-up sets the sharing time
xnlong1 hold_long track_late vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xclong1 vss hold_long vss vss sg13_lv_nmos w=4u l=4u ng=1 $ gate load for about 60 ns at typical
xplong2 track_long hold_long avdd avdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xnlong2 track_long hold_long vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* bottom switch drive: off from hold_1 until track_4 falls
xpbottom1 bottom_on hold_1 avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1
xpbottom2 bottom_on track_4 avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1
xnbottom1 bottom_on hold_1 bottom_stack vss sg13_lv_nmos w=1u l=0.13u ng=1
xnbottom2 bottom_stack track_4 vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* transmission gate drive: off after track_2 falls
xpgate1 gate_p track_2 avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1
xngate1 gate_p track_2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpgate2 gate_n gate_p avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1
xngate2 gate_n gate_p vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* dummy drive: on one delay stage after the gate opens
* The dummies must switch after the main devices so that they take their
* channel charge from the isolated hold node, not from vin.
xpdummy1 dummy_p hold_3 avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1
xndummy1 dummy_p hold_3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpdummy2 dummy_n dummy_p avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1
xndummy2 dummy_n dummy_p vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* sharing drive: on from hold_5 until track_long falls
xpshare1 share_n hold_5 avdd avdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xpshare2 share_n track_long avdd avdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xnshare1 share_n hold_5 share_stack vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xnshare2 share_stack track_long vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpshare3 share share_n avdd avdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xnshare3 share share_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xpshare4 share_dummy share avdd avdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xnshare4 share_dummy share vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* emptying drive: on while track is high
xpemptydrive empty hold_1 avdd avdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xnemptydrive empty hold_1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* transmission gate with half-size dummies on the hold side
xngate hold gate_n vin vss sg13_lv_nmos w=2u l=0.13u ng=1 $ with xpgate, 2.4 kohm at typical, 32 kohm at slow_cold mid-range
xpgate hold gate_p vin avdd sg13_lv_pmos w=4u l=0.13u ng=2 $ twice the NMOS width for a flat on-resistance
xndummy hold dummy_n hold vss sg13_lv_nmos w=1u l=0.13u ng=1 $ half of xngate
xpdummy hold dummy_p hold avdd sg13_lv_pmos w=2u l=0.13u ng=1 $ half of xpgate

* hold capacitor and bottom-plate switch
xchold hold bottom cap_cmim w=25.7u l=25.7u $ 1 pF
xnbottom bottom bottom_on vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ small, so the floating bottom plate carries little parasitic

* sharing capacitor, its switch with a half-size dummy, and the emptying switch
xnswitch hold share half vss sg13_lv_nmos w=1u l=0.13u ng=1 $ passes at most 0.35 V at the end of sharing
xnsharedummy half share_dummy half vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ half of xnswitch
xcshare half vss cap_cmim w=25.7u l=25.7u $ 1 pF, equal to xchold for half the held voltage
* Two short devices in series leak less at 85 C than one long device, whose
* threshold falls with length in this process. A third device was tried and
* made things worse at typical, because charge injected into the inner nodes
* returns slowly through half.
xnempty1 half empty empty_stack vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ stacked pair, about 100 pA at 0.35 V and fast_hot
xnempty2 empty_stack empty vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ second of the pair
.ends track_hold
