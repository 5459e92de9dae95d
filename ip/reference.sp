* Reference current and bias generator

.subckt reference vref top vt ibias_vi ibias_sum ibias_cmp avdd vss

* bias core
xncore1 core_n core_n vss vss sg13_lv_nmos w=2u l=1u ng=1 $ 4 uA a branch, weak inversion
xncore2 core_p core_n core_r vss sg13_lv_nmos w=8u l=1u ng=2 $ four times xncore1, sets the core current with xrcore
xrcore core_r vss vss rppd w=1u l=90u b=0 $ about 23 kohm for 4 uA
xpcore1 core_n core_p avdd avdd sg13_lv_pmos w=4u l=1u ng=1 $ core mirror
xpcore2 core_p core_p avdd avdd sg13_lv_pmos w=4u l=1u ng=1 $ matches xpcore1

* start-up, released once core_n rises
xpstart start vss avdd avdd sg13_lv_pmos w=0.15u l=10u ng=1 $ long channel keeps the pull-up current small
xnstartoff start core_n vss vss sg13_lv_nmos w=1u l=0.5u ng=1 $ pulls start low once the core runs
xnstart core_p start vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 $ draws current from core_p while start is high

* op-amp biases
xpcas ncas core_p avdd avdd sg13_lv_pmos w=4u l=1u ng=1 $ 4 uA for the NMOS cascode bias
xncas ncas ncas vss vss sg13_lv_nmos w=0.5u l=2u ng=1 $ weak diode puts the fold nodes near 0.2 V
xnpcas pcas core_n vss vss sg13_lv_nmos w=2u l=1u ng=1 $ 4 uA for the PMOS cascode bias
xppcas pcas pcas avdd avdd sg13_lv_pmos w=2u l=1.5u ng=1 $ sized for 0.1 V across the mirror units at slow_cold

* op-amp input pair, folded
xptail tail core_p avdd avdd sg13_lv_pmos w=8u l=1u ng=2 $ 8 uA tail
xpin1 fold1 divider tail tail sg13_lv_pmos w=2u l=1u ng=1 $ same pair as the V-I op-amp
xpin2 fold2 sense tail tail sg13_lv_pmos w=2u l=1u ng=1 $ matches xpin1
xnsink1 fold1 core_n vss vss sg13_lv_nmos w=4u l=1u ng=1 $ 8 uA, saturated at 0.15 V
xnsink2 fold2 core_n vss vss sg13_lv_nmos w=4u l=1u ng=1 $ matches xnsink1
xncas1 mirror ncas fold1 vss sg13_lv_nmos w=2u l=0.5u ng=1 $ folded cascode
xncas2 first ncas fold2 vss sg13_lv_nmos w=2u l=0.5u ng=1 $ matches xncas1
xpload1 mirror mirror avdd avdd sg13_lv_pmos w=4u l=1u ng=1 $ mirror load
xpload2 first mirror avdd avdd sg13_lv_pmos w=4u l=1u ng=1 $ matches xpload1

* op-amp second stage
xpsecond gate first avdd avdd sg13_lv_pmos w=16u l=1u ng=4 $ 16 uA, four times the load density
xnsecond gate core_n vss vss sg13_lv_nmos w=8u l=1u ng=2 $ 16 uA sink
xrzero first zero vss rppd w=1u l=20u b=0 $ about 5 kohm nulling resistor
xcmiller zero gate cap_cmim w=36u l=36u $ about 2 pF, the mirror gates load the output

* divider for vref/2, 100 kohm on vref
xrdivupper vref divider vss rppd w=0.5u l=97u b=0 $ 50 kohm
xrdivlower divider vss vss rppd w=0.5u l=97u b=0 $ 50 kohm, matches xrdivupper

* reference branch, 3 units of 10 uA
* R_ref is built from the unit of R_in, four in series a half, so the branch
* carries 30 uA and the mirror multiplies it by four into top.
xpref1 refc gate avdd avdd sg13_lv_pmos w=8u l=0.5u ng=2 $ 10 uA unit, 0.1 V or more across it
xpref2 refc gate avdd avdd sg13_lv_pmos w=8u l=0.5u ng=2
xpref3 refc gate avdd avdd sg13_lv_pmos w=8u l=0.5u ng=2
xpcref refd pcas refc avdd sg13_lv_pmos w=48u l=0.5u ng=12 $ 16 um a unit, weak inversion keeps its drop near 0.1 V
xrref1 refd ref1 vss rppd w=2u l=19.1u b=0 $ unit of R_in, 2.5 kohm
xrref2 ref1 ref2 vss rppd w=2u l=19.1u b=0
xrref3 ref2 ref3 vss rppd w=2u l=19.1u b=0
xrref4 ref3 sense vss rppd w=2u l=19.1u b=0
xrref5 sense ref5 vss rppd w=2u l=19.1u b=0 $ unit of R_in, 2.5 kohm
xrref6 ref5 ref6 vss rppd w=2u l=19.1u b=0
xrref7 ref6 ref7 vss rppd w=2u l=19.1u b=0
xrref8 ref7 vss vss rppd w=2u l=19.1u b=0

* ladder source, 12 units of 10 uA, cascoded for output resistance
xptop1 topc gate avdd avdd sg13_lv_pmos w=8u l=0.5u ng=2 $ 10 uA unit, 0.1 V or more across it
xptop2 topc gate avdd avdd sg13_lv_pmos w=8u l=0.5u ng=2
xptop3 topc gate avdd avdd sg13_lv_pmos w=8u l=0.5u ng=2
xptop4 topc gate avdd avdd sg13_lv_pmos w=8u l=0.5u ng=2
xptop5 topc gate avdd avdd sg13_lv_pmos w=8u l=0.5u ng=2
xptop6 topc gate avdd avdd sg13_lv_pmos w=8u l=0.5u ng=2
xptop7 topc gate avdd avdd sg13_lv_pmos w=8u l=0.5u ng=2
xptop8 topc gate avdd avdd sg13_lv_pmos w=8u l=0.5u ng=2
xptop9 topc gate avdd avdd sg13_lv_pmos w=8u l=0.5u ng=2
xptop10 topc gate avdd avdd sg13_lv_pmos w=8u l=0.5u ng=2
xptop11 topc gate avdd avdd sg13_lv_pmos w=8u l=0.5u ng=2
xptop12 topc gate avdd avdd sg13_lv_pmos w=8u l=0.5u ng=2
xpctop top pcas topc avdd sg13_lv_pmos w=192u l=0.5u ng=48 $ 16 um a unit, as xpcref

* bias outputs, 1, 2 and 1 units
xpvi vic gate avdd avdd sg13_lv_pmos w=8u l=0.5u ng=2 $ 10 uA unit, 0.1 V or more across it
xpcvi ibias_vi pcas vic avdd sg13_lv_pmos w=16u l=0.5u ng=4 $ one unit, as xpcref
xpsum1 sumc gate avdd avdd sg13_lv_pmos w=8u l=0.5u ng=2 $ 10 uA unit, 0.1 V or more across it
xpsum2 sumc gate avdd avdd sg13_lv_pmos w=8u l=0.5u ng=2
xpcsum ibias_sum pcas sumc avdd sg13_lv_pmos w=32u l=0.5u ng=8 $ two units, as xpcref
xpcmp cmpc gate avdd avdd sg13_lv_pmos w=8u l=0.5u ng=2 $ 10 uA unit, 0.1 V or more across it
xpccmp ibias_cmp pcas cmpc avdd sg13_lv_pmos w=16u l=0.5u ng=4 $ one unit, as xpcref

* terminal voltage, two thirds of avdd, decoupled
xrvtupper avdd vt vss rppd w=0.5u l=194u b=0 $ 100 kohm, 4 uA through the divider
xrvtlower1 vt vtmid vss rppd w=0.5u l=194u b=0 $ two units below for two thirds of avdd
xrvtlower2 vtmid vss vss rppd w=0.5u l=194u b=0
xcvt vt vss cap_cmim w=36u l=36u $ about 2 pF, 130 ns with the divider

* wire loads of the outputs until layout
* Each output runs to another block, so a plain estimate stands in for its wire.
cwire_top top vss 100f
cwire_vt vt vss 50f
cwire_ibias_vi ibias_vi vss 50f
cwire_ibias_sum ibias_sum vss 50f
cwire_ibias_cmp ibias_cmp vss 50f
.ends reference
