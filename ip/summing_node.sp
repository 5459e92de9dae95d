* Current summing node
.include "ota.sp"

.subckt summing_node out dump node_a cmp az_out az_dump vt ibias_sum avdd vss

* bias master
xbias_diode ibias_sum ibias_sum vss vss sg13_lv_nmos w=4u l=1u
* 20 uA from the port, 5 uA/um density shared by the OTAs
xbias_pc pbias ncg pn_mid vss sg13_lv_nmos w=8u l=0.5u ng=2
* Cascode the master so its drain sits near the diode's own Vgs. Uncascoded, it
* saw 0.51 to 0.84 V over the corners and its current moved by 7 %, which put
* I_off 161 LSB high at slow_cold and 105 LSB low at fast_hot.
xbias_pn pn_mid ibias_sum vss vss sg13_lv_nmos w=4u l=1u
xbias_pd pbias pbias avdd avdd sg13_lv_pmos w=16u l=1u
* 20 uA into the PMOS master, 1.25 uA/um keeps the sources near 0.15 V saturation

* input-side source and sink
xfeed node_a pbias avdd avdd sg13_lv_pmos w=138.2u l=1u ng=9
* I_f = 160 uA at typical. Its drain sits only 0.2 V below avdd, so it runs short of
* its mirror ratio, and the width sets I_off = I_f + I_k - I_s - I_dq near I_ref/6.
xsink cmp ibias_sum vss vss sg13_lv_nmos w=28u l=1u ng=7
* I_s = 139 uA in fingers of the diode's 4 um, so the ratio holds over the corners

* A loop reference
xref_sink ref_a ibias_sum vss vss sg13_lv_nmos w=2u l=1u
* 10 uA. A quarter of it with 80 kohm and 2 pF saved 7.5 uA but moved the 0.67 V
* level by 3 LSB, because ref_a then recovers from the A OTA's kickback in 160 ns.
xref_res avdd ref_a vss rppd w=1u l=72u
* 20 kohm, so node_a sits 0.2 V below avdd and I_f keeps its headroom
xref_cap ref_a avdd cap_cmim w=26u l=26u
* 1 pF, holds ref_a against the OTA input kickback

* cascode gate and A OTA bias
* Feed this branch from the port current through its own PMOS diode. Fed from the
* master that it cascodes, it also rested at zero current, and the operating points
* at slow_cold failed even with a weak pull-up on ncg.
xbias_cn pcg ibias_sum vss vss sg13_lv_nmos w=1u l=2.5u
* about 2 uA. A 0.4 um wide copy moved by a factor of 1.8 over the corners.
xbias_cp pcg pcg avdd avdd sg13_lv_pmos w=1.6u l=1u
xbias_a ncg pcg avdd avdd sg13_lv_pmos w=1.5u l=1u
* about 2 uA, which holds pn_mid 70 to 80 mV below the diode, so the master carries
* 0.97 times the diode current at every corner
xbias_at ncg ncg nbias_a vss sg13_lv_nmos w=0.8u l=0.5u
* a tenth of xbias_pc at its density, so ncg sets pn_mid near nbias_a
xbias_ad nbias_a nbias_a vss vss sg13_lv_nmos w=2u l=1u
* 2 uA into 2 um, 1 uA/um, so the A OTA draws about 21 uA

* OUT and DUMP regulated cascodes
xreg_out out out cmp vt az_out hold_out hold_out vt_out ibias_sum pbias avdd vss regulated_cascode
xreg_dump dump dump dump_load vt az_dump hold_dump hold_dump vt_dump ibias_sum pbias avdd vss regulated_cascode held_side=64u
xload_dump dump_load dump_load vss vss sg13_lv_nmos w=28u l=1u ng=4
* dummy load, a diode near the comparator level over 20 to 140 uA

* A regulated cascode
xreg_a node_a node_a cmp ref_a nbias_a avdd vss input_cascode

.ends summing_node

* Input-side regulated cascode, the A loop
* sense and src are one net in use, and the loop bench opens them apart.
.subckt input_cascode sense src drain ref nbias avdd vss
xota ref sense ref ref gate nbias avdd vss ota tail_scale=0.9
* Tail at 0.9 of the whole, 11.5 uA. The whole 12.8 uA gave only 0.5 uA of output
* at slow_cold and the gate slewed for 1.8 us after each track phase, and 8 uA left
* node_a moving I_f by up to 2 LSB within a conversion at fast_hot. Note that 11.5 uA
* exceeds the 10.4 uA of each folding source, so a fully steered pair still starves
* its cascode branch; convert holds at every corner with it.
xcasc drain gate src src sg13_lv_pmos w=200u l=0.5u ng=20
* carries I_f - I_in, 20 to 140 uA; node_a carries no ladder, so 0.5 um serves here
xcomp avdd gate avdd avdd sg13_lv_pmos w=117u l=5u ng=8
* MOS capacitor on the gate, about 6.4 pF, scaled with the OTA's gm for the same crossing
.ends input_cascode

* Regulated cascode, auto-zeroed through the auxiliary input with the loop closed
* (Hammerschmied, CMOS A/D Converters Using MOSFET-Only R-2R Ladders, section 5.2.2).
* sense and src are one net in use, and so are hold and aux. The loop bench opens them apart.
.subckt regulated_cascode sense src drain vt az hold aux vt_held nbias pbias avdd vss held_side=59u

* keep-alive source
xkeep src pbias avdd avdd sg13_lv_pmos w=16u l=1u
* I_k = 20 uA, so the cascode never starves at code 0

* amplifier and cascode
xota vt in_sense vt_held aux gate nbias avdd vss ota
xcasc drain gate src src sg13_lv_pmos w=300u l=0.15u ng=30
* Short and wide for g_m at 150 uA, which sets the terminal pole with the whole ladder on
* the terminal; the gate stays at 0.22 V or more at slow_cold.

* compensation
xzero gate comp vss rppd w=1u l=7u
* 2 kohm, a zero near the crossing buys back the phase of the ladder pole at code 1023,
* small enough that the loop gain stays below one above the zero at code 0
xcomp_fixed avdd comp avdd avdd sg13_lv_pmos w=40u l=5u ng=4
* about 2 pF, the least that keeps the auxiliary loop at 55 degrees with the whole ladder
* on the terminal (DUMP at code 0, OUT at code 1023)
xcomp_held comp_held avdd cap_cmim w={held_side} l={held_side}
* 5.2 pF on OUT and 6.2 pF on DUMP, whose loop at code 0 needs more; a MIM capacitor,
* because a MOS capacitor's gate current walks the held level off while it is open
xcomp_sw comp az_dn comp_held vss sg13_lv_nmos w=4u l=0.13u
* Disconnect the held part in auto-zero, so the auxiliary loop crosses about three times
* higher. It keeps the conversion level and returns with the main input.
xcomp_bleed comp avdd comp_held vss sg13_lv_nmos w=0.15u l=40u
* Several Mohm defines comp_held at DC, which the open switch alone would not, and moves
* it by well under a millivolt in one phase.

* auto-zero drivers
xaz_n1 az_n az vss vss sg13_lv_nmos w=0.5u l=0.13u
xaz_p1 az_n az avdd avdd sg13_lv_pmos w=1u l=0.13u
xaz_n2 az_l az_n vss vss sg13_lv_nmos w=0.5u l=0.13u
xaz_p2 az_l az_n avdd avdd sg13_lv_pmos w=1u l=0.13u
* The main input moves back to sense two slow inverters after the hold switch opens,
* so the store never samples the main loop's step.
xaz_n3 az_d az_n vss vss sg13_lv_nmos w=0.5u l=1u
xaz_p3 az_d az_n avdd avdd sg13_lv_pmos w=1u l=1u
xaz_n4 az_dn az_d vss vss sg13_lv_nmos w=0.5u l=1u
xaz_p4 az_dn az_d avdd avdd sg13_lv_pmos w=1u l=1u

* auto-zero switches and store
xsw_hold hold az_n sense avdd sg13_lv_pmos w=8u l=0.13u ng=2
* 8 um, so the store behind it adds no pole near the auxiliary crossing
xdummy_hold hold az_l hold avdd sg13_lv_pmos w=4u l=0.13u
* half-size dummy against the hold switch charge
xhold hold vss cap_cmim w=44u l=44u
* 3 pF, four times the terminal at its auto-zero code, which keeps the terminal pole in
* auto-zero far above the auxiliary crossing; kT/C is 5 uV at the terminal at 85 C

* vt store
* Sample vt beside the terminal, so the auxiliary pair compares two stores. vt recovers
* from the OTA kicks of each code step with 130 ns, so a store against live vt would keep
* up to 0.8 mV of the previous code at slow_cold.
xsw_vt vt_held az_n vt avdd sg13_lv_pmos w=8u l=0.13u ng=2
* the hold switch's twin, so their charge cancels between the stores
xdummy_vt vt_held az_l vt_held avdd sg13_lv_pmos w=4u l=0.13u
xvt_store vt_held vss cap_cmim w=44u l=44u
* 3 pF, the hold store's twin
xvt_bleed vt_held avdd vt vss sg13_lv_nmos w=0.15u l=40u
* 5.8, 17 and 9.2 Mohm at typical, slow_cold and fast_hot (1 mV across it) define vt_held
* at DC, so the first conversions after the supply ramp start from a known store; with the
* 3 pF store it pulls vt_held 4 to 12 % of the way to vt in one conversion. At fast_hot it
* moved each store pair's difference by 350 to 540 uV in the conversion after the pair's
* phase, and OUT and DUMP are zeroed in turn, so one pair is always a conversion older.

* main input switches
xsw_in in_sense az_d sense avdd sg13_lv_pmos w=1u l=0.13u
xsw_in_vt in_sense az_dn vt avdd sg13_lv_pmos w=1u l=0.13u

.ends regulated_cascode
