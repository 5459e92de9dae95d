* Voltage-to-current converter

.subckt voltage_to_current half node_a ibias avdd vss

* bias
xnbias ibias ibias vss vss sg13_lv_nmos w=4u l=1u ng=1 $ 10 uA from the reference, about 0.1 V overdrive
xnpbias pbias ibias vss vss sg13_lv_nmos w=2u l=1u ng=1 $ 5 uA for the PMOS bias
xppbias pbias pbias avdd avdd sg13_lv_pmos w=4u l=1u ng=1 $ PMOS bias diode at the density of the tail
xpcas ncas pbias avdd avdd sg13_lv_pmos w=4u l=1u ng=1 $ 5 uA for the cascode bias
xncas ncas ncas vss vss sg13_lv_nmos w=0.5u l=2u ng=1 $ weak diode puts the fold nodes near 0.2 V

* input pair, folded
* The pair's wells are tied to its tail so that the gate charge seen by the
* floating sharing capacitor does not change with the held voltage.
xptail tail pbias avdd avdd sg13_lv_pmos w=8u l=1u ng=2 $ 10 uA tail
xpin1 fold1 half tail tail sg13_lv_pmos w=2u l=1u ng=1 $ small gate area against kickback into half
xpin2 fold2 mid tail tail sg13_lv_pmos w=2u l=1u ng=1 $ matches xpin1
xnsink1 fold1 ibias vss vss sg13_lv_nmos w=4u l=1u ng=1 $ 10 uA, saturated at 0.15 V
xnsink2 fold2 ibias vss vss sg13_lv_nmos w=4u l=1u ng=1 $ matches xnsink1
xncas1 mirror ncas fold1 vss sg13_lv_nmos w=2u l=0.5u ng=1 $ 5 uA folded cascode
xncas2 first ncas fold2 vss sg13_lv_nmos w=2u l=0.5u ng=1 $ matches xncas1
xpload1 mirror mirror avdd avdd sg13_lv_pmos w=4u l=1u ng=1 $ 5 uA mirror load
xpload2 first mirror avdd avdd sg13_lv_pmos w=4u l=1u ng=1 $ matches xpload1

* second stage
xpsecond gate first avdd avdd sg13_lv_pmos w=16u l=1u ng=4 $ 20 uA, four times the load density for no systematic offset
xnsecond gate ibias vss vss sg13_lv_nmos w=8u l=1u ng=2 $ 20 uA sink, output reaches 0.25 V
xrzero first zero vss rppd w=1u l=20u b=0 $ about 5 kohm nulling resistor, near 1/gm of the second stage
xcmiller zero gate cap_cmim w=18u l=18u $ about 0.5 pF, 63 degrees or more over the corners

* output device and input resistor
xmvi rtop gate node_a node_a sg13_lv_pmos w=36u l=0.3u ng=6 $ 140 uA with 0.18 V drain-source voltage at slow_cold
xrupper rtop mid vss rppd w=2u l=19.1u b=0 $ 2.5 kohm half of R_in
xrlower mid vss vss rppd w=2u l=19.1u b=0 $ 2.5 kohm half of R_in, same layout as R_ref units
.ends voltage_to_current
