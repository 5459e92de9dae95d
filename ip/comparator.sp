* Current comparator

.subckt comparator cmp strobe q done ibias avdd vss

* Convert cmp current to voltage
* The threshold is twice ibias because xdiode is two fingers of the xref unit,
* so no mirror ratio sets it.
xdiode cmp cmp vss vss sg13_lv_nmos w=8u l=2u ng=2 $ I_dq 20 uA, cmp 0.35 V fast_hot, 0.39 V typical, 0.44 V slow_cold, L=2u for matching
xref ibias ibias vss vss sg13_lv_nmos w=4u l=2u ng=1 $ one 4u/2u unit at ibias 10 uA, same density as xdiode

* Bias the lower clamp
* vcl_n sits one weak-inversion Vgs above a copy of cmp, so xclamp carries
* little at balance and sources current once cmp falls by about 0.15 V.
xclamp_load vcl_n vss avdd avdd sg13_lv_pmos w=0.5u l=20u $ 0.8 uA typical, need not be exact because both clamps share vcl_n
xclamp_bias vcl_n vcl_n clamp_rep vss sg13_lv_nmos w=80u l=1u ng=16 $ same as xclamp, deep weak inversion, sets the clamp gate-source offset
xclamp_rep clamp_rep clamp_rep vss vss sg13_lv_nmos w=0.3u l=2u $ unit density at 0.7 uA, so clamp_rep follows cmp over corners
xclamp_dec vcl_n vss cap_cmim w=30u l=30u $ 1.35 pF holds vcl_n while xclamp conducts 120 uA

* Clamp cmp from below
* xclamp_ref is half of xclamp at the same Vds, so the standing clamp current
* keeps the two-to-one ratio of the diodes and leaves the threshold alone.
xclamp avdd vcl_n cmp vss sg13_lv_nmos w=80u l=1u ng=16 $ 1.4 uA at balance typical, 120 uA at 0.16 V below it, 0.17 V at fast_hot
xclamp_ref avdd vcl_n ibias vss sg13_lv_nmos w=40u l=1u ng=8 $ half of xclamp

* Bias the upper clamp
* vcl_p sits one weak-inversion Vsg below clamp_rep, so xclamp_high carries
* under 1 uA at balance and sinks the overload once cmp rises by about 0.15 V.
* Each PMOS of the clamp has its n-well on its own source. Fingers stay at
* 10 um, because the kit's model gives a single 20 um finger less current
* than a 10 um one.
xclamp_high_sink vcl_p clamp_rep vss vss sg13_lv_nmos w=0.3u l=16u $ an eighth of xclamp_rep, 0.1 uA
xclamp_high_bias clamp_rep vcl_p vcl_p clamp_rep sg13_lv_pmos w=40u l=0.5u ng=4 $ a fifth of xclamp_high, sets the clamp gate-source offset
xclamp_high_dec vcl_p vss cap_cmim w=40u l=40u $ 2.4 pF holds vcl_p against the channel charge of xclamp_high

* Clamp cmp from above
xclamp_high vss vcl_p cmp cmp sg13_lv_pmos w=200u l=0.5u ng=20 $ 0.7 uA at balance typical, 80 uA at 0.15 V above it at slow_cold, xdiode takes the rest of 160 uA
xclamp_high_ref vss vcl_p ibias ibias sg13_lv_pmos w=100u l=0.5u ng=10 $ half of xclamp_high, cancels its standing current as xclamp_ref does
cwell_cmp cmp vss 60f $ n-well of xclamp_high to the substrate, estimated until extraction
cwell_ibias ibias vss 30f $ n-well of xclamp_high_ref, estimated

* Integrate the error
xin_cmp pa cmp vss vss sg13_lv_nmos w=4u l=2u $ 10 uA, half of xdiode, a smaller share would raise its noise referred to cmp
xin_ref pb ibias vss vss sg13_lv_nmos w=4u l=2u $ 10 uA, equal to xref
xint_a pa vss cap_cmim w=36.5u l=36.5u $ 2 pF, 10 uA drops pa 0.45 V in half a period, 0.5 LSB gives 1 mV
xint_b pb vss cap_cmim w=36.5u l=36.5u $ matches xint_a

* Reset the integrator
xrst_a pa pre_rst_n avdd avdd sg13_lv_pmos w=1u l=0.13u $ recharges 1 pF in a few ns
xrst_b pb pre_rst_n avdd avdd sg13_lv_pmos w=1u l=0.13u $ matches xrst_a
xrst_eq pa pre_rst_n pb avdd sg13_lv_pmos w=1u l=0.13u $ equalises pa and pb

* Buffer the strobe
xsb1_n strobe_n strobe vss vss sg13_lv_nmos w=0.5u l=0.13u $ local inverter, small load on the logic
xsb1_p strobe_n strobe avdd avdd sg13_lv_pmos w=1u l=0.13u
xsb2_n sclk strobe_n vss vss sg13_lv_nmos w=2u l=0.13u $ drives the latch tail and precharge gates
xsb2_p sclk strobe_n avdd avdd sg13_lv_pmos w=4u l=0.13u

* Delay the integrator reset
* The reset starts about 3 ns after strobe rises, once the latch has decided,
* and ends as soon as strobe falls, so the next integration is not shortened.
xrd1_n rdel_n sclk vss vss sg13_lv_nmos w=0.3u l=1u $ weak, with xrd1_c about 1.5 ns
xrd1_p rdel_n sclk avdd avdd sg13_lv_pmos w=0.5u l=1u
xrd1_c rdel_n vss cap_cmim w=5u l=5u $ 37 fF
xrd2_n rdel rdel_n vss vss sg13_lv_nmos w=0.3u l=1u $ weak, with xrd2_c about 1.5 ns
xrd2_p rdel rdel_n avdd avdd sg13_lv_pmos w=0.5u l=1u
xrd2_c rdel vss cap_cmim w=5u l=5u $ 37 fF
xrd3_na pre_rst_n sclk rd3_mid vss sg13_lv_nmos w=1u l=0.13u $ NAND of sclk and its delayed copy
xrd3_nb rd3_mid rdel vss vss sg13_lv_nmos w=1u l=0.13u
xrd3_pa pre_rst_n sclk avdd avdd sg13_lv_pmos w=1u l=0.13u
xrd3_pb pre_rst_n rdel avdd avdd sg13_lv_pmos w=1u l=0.13u

* Latch on the strobe edge
xtail tail sclk vss vss sg13_lv_nmos w=4u l=0.13u ng=2 $ fast evaluation, decides in about 1 ns at 1 mV
xin_a xa pa tail vss sg13_lv_nmos w=4u l=0.2u ng=2 $ pa and pb sit near 0.7 V, L above minimum for matching
xin_b xb pb tail vss sg13_lv_nmos w=4u l=0.2u ng=2 $ matches xin_a
xlat_na outa outb xa vss sg13_lv_nmos w=1u l=0.13u $ cross-coupled pair, minimum length for speed
xlat_nb outb outa xb vss sg13_lv_nmos w=1u l=0.13u
xlat_pa outa outb avdd avdd sg13_lv_pmos w=1u l=0.13u
xlat_pb outb outa avdd avdd sg13_lv_pmos w=1u l=0.13u
xpre_oa outa sclk avdd avdd sg13_lv_pmos w=0.5u l=0.13u $ precharge within the low half period
xpre_ob outb sclk avdd avdd sg13_lv_pmos w=0.5u l=0.13u
xpre_xa xa sclk avdd avdd sg13_lv_pmos w=0.5u l=0.13u
xpre_xb xb sclk avdd avdd sg13_lv_pmos w=0.5u l=0.13u

* Detect the decision
* The inverters switch near 0.4 V, so the common dip of outa and outb early
* in regeneration does not reach the SR latch.
xdet_a_n keep outa vss vss sg13_lv_nmos w=0.3u l=0.13u $ weak NMOS lowers the threshold
xdet_a_p keep outa avdd avdd sg13_lv_pmos w=1u l=0.13u
xdet_b_n drop outb vss vss sg13_lv_nmos w=0.3u l=0.13u $ matches xdet_a_n, equal load on outa and outb
xdet_b_p drop outb avdd avdd sg13_lv_pmos w=1u l=0.13u

* Hold the decision
* outa falls when pa is higher, that is when the current into cmp is below
* the threshold and the trial bit is kept.
xsr_q_na q_int drop vss vss sg13_lv_nmos w=0.5u l=0.13u $ NOR SR latch, minimum logic sizes
xsr_q_nb q_int qb_int vss vss sg13_lv_nmos w=0.5u l=0.13u
xsr_q_pa sr_q_mid drop avdd avdd sg13_lv_pmos w=1u l=0.13u
xsr_q_pb q_int qb_int sr_q_mid avdd sg13_lv_pmos w=1u l=0.13u
xsr_qb_na qb_int keep vss vss sg13_lv_nmos w=0.5u l=0.13u
xsr_qb_nb qb_int q_int vss vss sg13_lv_nmos w=0.5u l=0.13u
xsr_qb_pa sr_qb_mid keep avdd avdd sg13_lv_pmos w=1u l=0.13u
xsr_qb_pb qb_int q_int sr_qb_mid avdd sg13_lv_pmos w=1u l=0.13u

* Drive q
xqb1_n q_n q_int vss vss sg13_lv_nmos w=0.5u l=0.13u
xqb1_p q_n q_int avdd avdd sg13_lv_pmos w=1u l=0.13u
xqb2_n q q_n vss vss sg13_lv_nmos w=1u l=0.13u $ drives the wire to the logic
xqb2_p q q_n avdd avdd sg13_lv_pmos w=2u l=0.13u

* Signal done once the SR latch has followed the StrongARM
* set_n needs q_int high and clr_n needs qb_int high, the latch output that
* moves last, so done cannot rise on a half-switched latch.
xdn_a_na set_n keep dn_a_mid vss sg13_lv_nmos w=0.5u l=0.13u $ minimum logic sizes
xdn_a_nb dn_a_mid q_int vss vss sg13_lv_nmos w=0.5u l=0.13u
xdn_a_pa set_n keep avdd avdd sg13_lv_pmos w=0.5u l=0.13u
xdn_a_pb set_n q_int avdd avdd sg13_lv_pmos w=0.5u l=0.13u
xdn_b_na clr_n drop dn_b_mid vss sg13_lv_nmos w=0.5u l=0.13u
xdn_b_nb dn_b_mid qb_int vss vss sg13_lv_nmos w=0.5u l=0.13u
xdn_b_pa clr_n drop avdd avdd sg13_lv_pmos w=0.5u l=0.13u
xdn_b_pb clr_n qb_int avdd avdd sg13_lv_pmos w=0.5u l=0.13u
xdn_c_na decided set_n dn_c_mid vss sg13_lv_nmos w=0.5u l=0.13u
xdn_c_nb dn_c_mid clr_n vss vss sg13_lv_nmos w=0.5u l=0.13u
xdn_c_pa decided set_n avdd avdd sg13_lv_pmos w=0.5u l=0.13u
xdn_c_pb decided clr_n avdd avdd sg13_lv_pmos w=0.5u l=0.13u

* Delay done behind q
xdd1_n done_dly decided vss vss sg13_lv_nmos w=0.3u l=1u $ weak, with xdd1_c q leads done by 0.8 ns typical
xdd1_p done_dly decided avdd avdd sg13_lv_pmos w=0.5u l=1u
xdd1_c done_dly vss cap_cmim w=4u l=4u $ 24 fF
xdd2_n done done_dly vss vss sg13_lv_nmos w=1u l=0.13u $ drives the wire to the logic
xdd2_p done done_dly avdd avdd sg13_lv_pmos w=2u l=0.13u

.ends comparator
