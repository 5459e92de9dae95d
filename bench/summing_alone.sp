* summing_alone: loop margins of the summing node on its own

* summing_open is the summing node under test with its OTA inputs cut loose and brought
* out (sense_out sense_dump aux_out aux_dump sense_a), and its stores as ports.
.include summing_open.spice
.include ../ip/voltage_to_current.sp
.include ../ip/comparator.sp

* supplies and controls
vavdd avdd 0 {vdd}
vterm term 0 {2*vdd/3}
vstrobe strobe_src 0 {vdd}
rstrobe strobe_src strobe 1k
vaz_on az_on_src 0 {vdd}
raz_on az_on_src az_on 1k
vaz_off az_off_src 0 0
raz_off az_off_src az_off 1k

* Ladder loads. Each terminal takes the R and C of the extracted ladder's admittance at
* the loop's crossing, from one run at typical with out and dump held at 0.8 V and top fed
* with 120 uA (ladder of commit 209fd1a). R returns to the terminal level, and a source
* carries the ladder's DC current.
*
*   code  mode        crossing  out R, C           dump R, C
*   0     conversion  8.8  MHz  31.3meg 0.736p     2.60k  35.8p
*   0     auto-zero   3.34 MHz  183meg  0.736p     16.6k  37.3p
*   1023  conversion  9.17 MHz  1.44k   31.4p      3.11k  2.29p
*   1023  auto-zero   3.12 MHz  2.75k   33.1p      3.17k  2.31p

* OUT in conversion at code 0, opened at its main input
isum_oc0 avdd ibias_oc0 20u
vvt_oc0 vt_src_oc0 0 {2*vdd/3}
rvt_oc0 vt_src_oc0 vt_oc0 67k
cvt_oc0 vt_oc0 0 2p
iout_oc0 avdd out_oc0 0
rout_oc0 out_oc0 term 31.3meg
cout_oc0 out_oc0 0 0.736p
cwire_out_oc0 out_oc0 0 200f
idump_oc0 avdd dump_oc0 120.2u
rdump_oc0 dump_oc0 term 2.60k
cdump_oc0 dump_oc0 0 35.8p
cwire_dump_oc0 dump_oc0 0 200f
cwire_cmp_oc0 cmp_oc0 0 100f
cwire_node_a_oc0 node_a_oc0 0 100f
iin_oc0 node_a_oc0 0 20u
cin_oc0 node_a_oc0 0 1p
icmp_oc0 avdd ibias_cmp_oc0 10u
xcmp_oc0 cmp_oc0 strobe q_oc0 done_oc0 ibias_cmp_oc0 avdd 0 comparator
cq_oc0 q_oc0 0 20f
cdone_oc0 done_oc0 0 20f
xsum_oc0 out_oc0 dump_oc0 node_a_oc0 cmp_oc0 az_off az_off vt_oc0 ibias_oc0 avdd 0
+ sense_out_oc0 sense_dump_oc0 aux_out_oc0 aux_dump_oc0 sense_a_oc0 hold_out_oc0 hold_dump_oc0 summing_open
rbreak_out_oc0 out_oc0 sense_out_oc0 10meg
cbreak_out_oc0 sense_out_oc0 inject_out_oc0 1
vinject_out_oc0 inject_out_oc0 0 dc 0 ac 1
raux_out_oc0 hold_out_oc0 aux_out_oc0 1
rsense_dump_oc0 dump_oc0 sense_dump_oc0 1
raux_dump_oc0 hold_dump_oc0 aux_dump_oc0 1
rsense_a_oc0 node_a_oc0 sense_a_oc0 1

* DUMP in conversion at code 0
isum_dc0 avdd ibias_dc0 20u
vvt_dc0 vt_src_dc0 0 {2*vdd/3}
rvt_dc0 vt_src_dc0 vt_dc0 67k
cvt_dc0 vt_dc0 0 2p
iout_dc0 avdd out_dc0 0
rout_dc0 out_dc0 term 31.3meg
cout_dc0 out_dc0 0 0.736p
cwire_out_dc0 out_dc0 0 200f
idump_dc0 avdd dump_dc0 120.2u
rdump_dc0 dump_dc0 term 2.60k
cdump_dc0 dump_dc0 0 35.8p
cwire_dump_dc0 dump_dc0 0 200f
cwire_cmp_dc0 cmp_dc0 0 100f
cwire_node_a_dc0 node_a_dc0 0 100f
iin_dc0 node_a_dc0 0 20u
cin_dc0 node_a_dc0 0 1p
icmp_dc0 avdd ibias_cmp_dc0 10u
xcmp_dc0 cmp_dc0 strobe q_dc0 done_dc0 ibias_cmp_dc0 avdd 0 comparator
cq_dc0 q_dc0 0 20f
cdone_dc0 done_dc0 0 20f
xsum_dc0 out_dc0 dump_dc0 node_a_dc0 cmp_dc0 az_off az_off vt_dc0 ibias_dc0 avdd 0
+ sense_out_dc0 sense_dump_dc0 aux_out_dc0 aux_dump_dc0 sense_a_dc0 hold_out_dc0 hold_dump_dc0 summing_open
rsense_out_dc0 out_dc0 sense_out_dc0 1
raux_out_dc0 hold_out_dc0 aux_out_dc0 1
rbreak_dump_dc0 dump_dc0 sense_dump_dc0 10meg
cbreak_dump_dc0 sense_dump_dc0 inject_dump_dc0 1
vinject_dump_dc0 inject_dump_dc0 0 dc 0 ac 1
raux_dump_dc0 hold_dump_dc0 aux_dump_dc0 1
rsense_a_dc0 node_a_dc0 sense_a_dc0 1

* OUT in auto-zero at code 0, opened at its auxiliary input
isum_oz0 avdd ibias_oz0 20u
vvt_oz0 vt_src_oz0 0 {2*vdd/3}
rvt_oz0 vt_src_oz0 vt_oz0 67k
cvt_oz0 vt_oz0 0 2p
iout_oz0 avdd out_oz0 0
rout_oz0 out_oz0 term 183meg
cout_oz0 out_oz0 0 0.736p
cwire_out_oz0 out_oz0 0 200f
idump_oz0 avdd dump_oz0 120.2u
rdump_oz0 dump_oz0 term 2.60k
cdump_oz0 dump_oz0 0 35.8p
cwire_dump_oz0 dump_oz0 0 200f
cwire_cmp_oz0 cmp_oz0 0 100f
cwire_node_a_oz0 node_a_oz0 0 100f
iin_oz0 node_a_oz0 0 20u
cin_oz0 node_a_oz0 0 1p
icmp_oz0 avdd ibias_cmp_oz0 10u
xcmp_oz0 cmp_oz0 strobe q_oz0 done_oz0 ibias_cmp_oz0 avdd 0 comparator
cq_oz0 q_oz0 0 20f
cdone_oz0 done_oz0 0 20f
xsum_oz0 out_oz0 dump_oz0 node_a_oz0 cmp_oz0 az_on az_off vt_oz0 ibias_oz0 avdd 0
+ sense_out_oz0 sense_dump_oz0 aux_out_oz0 aux_dump_oz0 sense_a_oz0 hold_out_oz0 hold_dump_oz0 summing_open
rsense_out_oz0 out_oz0 sense_out_oz0 1
rbreak_out_oz0 hold_out_oz0 aux_out_oz0 10meg
cbreak_out_oz0 aux_out_oz0 inject_out_oz0 1
vinject_out_oz0 inject_out_oz0 0 dc 0 ac 1
rsense_dump_oz0 dump_oz0 sense_dump_oz0 1
raux_dump_oz0 hold_dump_oz0 aux_dump_oz0 1
rsense_a_oz0 node_a_oz0 sense_a_oz0 1

* DUMP in auto-zero at code 0
isum_dz0 avdd ibias_dz0 20u
vvt_dz0 vt_src_dz0 0 {2*vdd/3}
rvt_dz0 vt_src_dz0 vt_dz0 67k
cvt_dz0 vt_dz0 0 2p
iout_dz0 avdd out_dz0 0
rout_dz0 out_dz0 term 31.3meg
cout_dz0 out_dz0 0 0.736p
cwire_out_dz0 out_dz0 0 200f
idump_dz0 avdd dump_dz0 120.2u
rdump_dz0 dump_dz0 term 16.6k
cdump_dz0 dump_dz0 0 37.3p
cwire_dump_dz0 dump_dz0 0 200f
cwire_cmp_dz0 cmp_dz0 0 100f
cwire_node_a_dz0 node_a_dz0 0 100f
iin_dz0 node_a_dz0 0 20u
cin_dz0 node_a_dz0 0 1p
icmp_dz0 avdd ibias_cmp_dz0 10u
xcmp_dz0 cmp_dz0 strobe q_dz0 done_dz0 ibias_cmp_dz0 avdd 0 comparator
cq_dz0 q_dz0 0 20f
cdone_dz0 done_dz0 0 20f
xsum_dz0 out_dz0 dump_dz0 node_a_dz0 cmp_dz0 az_off az_on vt_dz0 ibias_dz0 avdd 0
+ sense_out_dz0 sense_dump_dz0 aux_out_dz0 aux_dump_dz0 sense_a_dz0 hold_out_dz0 hold_dump_dz0 summing_open
rsense_out_dz0 out_dz0 sense_out_dz0 1
raux_out_dz0 hold_out_dz0 aux_out_dz0 1
rsense_dump_dz0 dump_dz0 sense_dump_dz0 1
rbreak_dump_dz0 hold_dump_dz0 aux_dump_dz0 10meg
cbreak_dump_dz0 aux_dump_dz0 inject_dump_dz0 1
vinject_dump_dz0 inject_dump_dz0 0 dc 0 ac 1
rsense_a_dz0 node_a_dz0 sense_a_dz0 1

* OUT in conversion at code 1023
isum_oc1 avdd ibias_oc1 20u
vvt_oc1 vt_src_oc1 0 {2*vdd/3}
rvt_oc1 vt_src_oc1 vt_oc1 67k
cvt_oc1 vt_oc1 0 2p
iout_oc1 avdd out_oc1 120.1u
rout_oc1 out_oc1 term 1.44k
cout_oc1 out_oc1 0 31.4p
cwire_out_oc1 out_oc1 0 200f
idump_oc1 avdd dump_oc1 0.11u
rdump_oc1 dump_oc1 term 3.11k
cdump_oc1 dump_oc1 0 2.29p
cwire_dump_oc1 dump_oc1 0 200f
cwire_cmp_oc1 cmp_oc1 0 100f
cwire_node_a_oc1 node_a_oc1 0 100f
iin_oc1 node_a_oc1 0 20u
cin_oc1 node_a_oc1 0 1p
icmp_oc1 avdd ibias_cmp_oc1 10u
xcmp_oc1 cmp_oc1 strobe q_oc1 done_oc1 ibias_cmp_oc1 avdd 0 comparator
cq_oc1 q_oc1 0 20f
cdone_oc1 done_oc1 0 20f
xsum_oc1 out_oc1 dump_oc1 node_a_oc1 cmp_oc1 az_off az_off vt_oc1 ibias_oc1 avdd 0
+ sense_out_oc1 sense_dump_oc1 aux_out_oc1 aux_dump_oc1 sense_a_oc1 hold_out_oc1 hold_dump_oc1 summing_open
rbreak_out_oc1 out_oc1 sense_out_oc1 10meg
cbreak_out_oc1 sense_out_oc1 inject_out_oc1 1
vinject_out_oc1 inject_out_oc1 0 dc 0 ac 1
raux_out_oc1 hold_out_oc1 aux_out_oc1 1
rsense_dump_oc1 dump_oc1 sense_dump_oc1 1
raux_dump_oc1 hold_dump_oc1 aux_dump_oc1 1
rsense_a_oc1 node_a_oc1 sense_a_oc1 1

* DUMP in conversion at code 1023
isum_dc1 avdd ibias_dc1 20u
vvt_dc1 vt_src_dc1 0 {2*vdd/3}
rvt_dc1 vt_src_dc1 vt_dc1 67k
cvt_dc1 vt_dc1 0 2p
iout_dc1 avdd out_dc1 120.1u
rout_dc1 out_dc1 term 1.44k
cout_dc1 out_dc1 0 31.4p
cwire_out_dc1 out_dc1 0 200f
idump_dc1 avdd dump_dc1 0.11u
rdump_dc1 dump_dc1 term 3.11k
cdump_dc1 dump_dc1 0 2.29p
cwire_dump_dc1 dump_dc1 0 200f
cwire_cmp_dc1 cmp_dc1 0 100f
cwire_node_a_dc1 node_a_dc1 0 100f
iin_dc1 node_a_dc1 0 20u
cin_dc1 node_a_dc1 0 1p
icmp_dc1 avdd ibias_cmp_dc1 10u
xcmp_dc1 cmp_dc1 strobe q_dc1 done_dc1 ibias_cmp_dc1 avdd 0 comparator
cq_dc1 q_dc1 0 20f
cdone_dc1 done_dc1 0 20f
xsum_dc1 out_dc1 dump_dc1 node_a_dc1 cmp_dc1 az_off az_off vt_dc1 ibias_dc1 avdd 0
+ sense_out_dc1 sense_dump_dc1 aux_out_dc1 aux_dump_dc1 sense_a_dc1 hold_out_dc1 hold_dump_dc1 summing_open
rsense_out_dc1 out_dc1 sense_out_dc1 1
raux_out_dc1 hold_out_dc1 aux_out_dc1 1
rbreak_dump_dc1 dump_dc1 sense_dump_dc1 10meg
cbreak_dump_dc1 sense_dump_dc1 inject_dump_dc1 1
vinject_dump_dc1 inject_dump_dc1 0 dc 0 ac 1
raux_dump_dc1 hold_dump_dc1 aux_dump_dc1 1
rsense_a_dc1 node_a_dc1 sense_a_dc1 1

* OUT in auto-zero at code 1023
isum_oz1 avdd ibias_oz1 20u
vvt_oz1 vt_src_oz1 0 {2*vdd/3}
rvt_oz1 vt_src_oz1 vt_oz1 67k
cvt_oz1 vt_oz1 0 2p
iout_oz1 avdd out_oz1 120.1u
rout_oz1 out_oz1 term 2.75k
cout_oz1 out_oz1 0 33.1p
cwire_out_oz1 out_oz1 0 200f
idump_oz1 avdd dump_oz1 0.11u
rdump_oz1 dump_oz1 term 3.11k
cdump_oz1 dump_oz1 0 2.29p
cwire_dump_oz1 dump_oz1 0 200f
cwire_cmp_oz1 cmp_oz1 0 100f
cwire_node_a_oz1 node_a_oz1 0 100f
iin_oz1 node_a_oz1 0 20u
cin_oz1 node_a_oz1 0 1p
icmp_oz1 avdd ibias_cmp_oz1 10u
xcmp_oz1 cmp_oz1 strobe q_oz1 done_oz1 ibias_cmp_oz1 avdd 0 comparator
cq_oz1 q_oz1 0 20f
cdone_oz1 done_oz1 0 20f
xsum_oz1 out_oz1 dump_oz1 node_a_oz1 cmp_oz1 az_on az_off vt_oz1 ibias_oz1 avdd 0
+ sense_out_oz1 sense_dump_oz1 aux_out_oz1 aux_dump_oz1 sense_a_oz1 hold_out_oz1 hold_dump_oz1 summing_open
rsense_out_oz1 out_oz1 sense_out_oz1 1
rbreak_out_oz1 hold_out_oz1 aux_out_oz1 10meg
cbreak_out_oz1 aux_out_oz1 inject_out_oz1 1
vinject_out_oz1 inject_out_oz1 0 dc 0 ac 1
rsense_dump_oz1 dump_oz1 sense_dump_oz1 1
raux_dump_oz1 hold_dump_oz1 aux_dump_oz1 1
rsense_a_oz1 node_a_oz1 sense_a_oz1 1

* DUMP in auto-zero at code 1023
isum_dz1 avdd ibias_dz1 20u
vvt_dz1 vt_src_dz1 0 {2*vdd/3}
rvt_dz1 vt_src_dz1 vt_dz1 67k
cvt_dz1 vt_dz1 0 2p
iout_dz1 avdd out_dz1 120.1u
rout_dz1 out_dz1 term 1.44k
cout_dz1 out_dz1 0 31.4p
cwire_out_dz1 out_dz1 0 200f
idump_dz1 avdd dump_dz1 0.11u
rdump_dz1 dump_dz1 term 3.17k
cdump_dz1 dump_dz1 0 2.31p
cwire_dump_dz1 dump_dz1 0 200f
cwire_cmp_dz1 cmp_dz1 0 100f
cwire_node_a_dz1 node_a_dz1 0 100f
iin_dz1 node_a_dz1 0 20u
cin_dz1 node_a_dz1 0 1p
icmp_dz1 avdd ibias_cmp_dz1 10u
xcmp_dz1 cmp_dz1 strobe q_dz1 done_dz1 ibias_cmp_dz1 avdd 0 comparator
cq_dz1 q_dz1 0 20f
cdone_dz1 done_dz1 0 20f
xsum_dz1 out_dz1 dump_dz1 node_a_dz1 cmp_dz1 az_off az_on vt_dz1 ibias_dz1 avdd 0
+ sense_out_dz1 sense_dump_dz1 aux_out_dz1 aux_dump_dz1 sense_a_dz1 hold_out_dz1 hold_dump_dz1 summing_open
rsense_out_dz1 out_dz1 sense_out_dz1 1
raux_out_dz1 hold_out_dz1 aux_out_dz1 1
rsense_dump_dz1 dump_dz1 sense_dump_dz1 1
rbreak_dump_dz1 hold_dump_dz1 aux_dump_dz1 10meg
cbreak_dump_dz1 aux_dump_dz1 inject_dump_dz1 1
vinject_dump_dz1 inject_dump_dz1 0 dc 0 ac 1
rsense_a_dz1 node_a_dz1 sense_a_dz1 1

* A at 0.1 V input, opened at its OTA input
isum_alo avdd ibias_alo 20u
vvt_alo vt_src_alo 0 {2*vdd/3}
rvt_alo vt_src_alo vt_alo 67k
cvt_alo vt_alo 0 2p
iout_alo avdd out_alo 0
rout_alo out_alo term 31.3meg
cout_alo out_alo 0 0.736p
cwire_out_alo out_alo 0 200f
idump_alo avdd dump_alo 120.2u
rdump_alo dump_alo term 2.60k
cdump_alo dump_alo 0 35.8p
cwire_dump_alo dump_alo 0 200f
cwire_cmp_alo cmp_alo 0 100f
cwire_node_a_alo node_a_alo 0 100f
vhalf_alo half_src_alo 0 0.05
rhalf_alo half_src_alo half_alo 1k
ivi_alo avdd ibias_vi_alo 10u
xvi_alo half_alo node_a_alo ibias_vi_alo avdd 0 voltage_to_current
icmp_alo avdd ibias_cmp_alo 10u
xcmp_alo cmp_alo strobe q_alo done_alo ibias_cmp_alo avdd 0 comparator
cq_alo q_alo 0 20f
cdone_alo done_alo 0 20f
xsum_alo out_alo dump_alo node_a_alo cmp_alo az_off az_off vt_alo ibias_alo avdd 0
+ sense_out_alo sense_dump_alo aux_out_alo aux_dump_alo sense_a_alo hold_out_alo hold_dump_alo summing_open
rsense_out_alo out_alo sense_out_alo 1
raux_out_alo hold_out_alo aux_out_alo 1
rsense_dump_alo dump_alo sense_dump_alo 1
raux_dump_alo hold_dump_alo aux_dump_alo 1
rbreak_a_alo node_a_alo sense_a_alo 10meg
cbreak_a_alo sense_a_alo inject_a_alo 1
vinject_a_alo inject_a_alo 0 dc 0 ac 1

* A at 0.7 V input
isum_ahi avdd ibias_ahi 20u
vvt_ahi vt_src_ahi 0 {2*vdd/3}
rvt_ahi vt_src_ahi vt_ahi 67k
cvt_ahi vt_ahi 0 2p
iout_ahi avdd out_ahi 0
rout_ahi out_ahi term 31.3meg
cout_ahi out_ahi 0 0.736p
cwire_out_ahi out_ahi 0 200f
idump_ahi avdd dump_ahi 120.2u
rdump_ahi dump_ahi term 2.60k
cdump_ahi dump_ahi 0 35.8p
cwire_dump_ahi dump_ahi 0 200f
cwire_cmp_ahi cmp_ahi 0 100f
cwire_node_a_ahi node_a_ahi 0 100f
vhalf_ahi half_src_ahi 0 0.35
rhalf_ahi half_src_ahi half_ahi 1k
ivi_ahi avdd ibias_vi_ahi 10u
xvi_ahi half_ahi node_a_ahi ibias_vi_ahi avdd 0 voltage_to_current
icmp_ahi avdd ibias_cmp_ahi 10u
xcmp_ahi cmp_ahi strobe q_ahi done_ahi ibias_cmp_ahi avdd 0 comparator
cq_ahi q_ahi 0 20f
cdone_ahi done_ahi 0 20f
xsum_ahi out_ahi dump_ahi node_a_ahi cmp_ahi az_off az_off vt_ahi ibias_ahi avdd 0
+ sense_out_ahi sense_dump_ahi aux_out_ahi aux_dump_ahi sense_a_ahi hold_out_ahi hold_dump_ahi summing_open
rsense_out_ahi out_ahi sense_out_ahi 1
raux_out_ahi hold_out_ahi aux_out_ahi 1
rsense_dump_ahi dump_ahi sense_dump_ahi 1
raux_dump_ahi hold_dump_ahi aux_dump_ahi 1
rbreak_a_ahi node_a_ahi sense_a_ahi 10meg
cbreak_a_ahi sense_a_ahi inject_a_ahi 1
vinject_a_ahi inject_a_ahi 0 dc 0 ac 1

* In conversion the stores hold the terminal level through 10 Mohm, as after a clean
* auto-zero. Start every operating point near the working levels.
.nodeset v(out_oc0)={2*vdd/3} v(dump_oc0)={2*vdd/3} v(cmp_oc0)=0.4 v(out_dc0)={2*vdd/3} v(dump_dc0)={2*vdd/3} v(cmp_dc0)=0.4
+ v(out_oz0)={2*vdd/3} v(dump_oz0)={2*vdd/3} v(cmp_oz0)=0.4 v(out_dz0)={2*vdd/3} v(dump_dz0)={2*vdd/3} v(cmp_dz0)=0.4
+ v(out_oc1)={2*vdd/3} v(dump_oc1)={2*vdd/3} v(cmp_oc1)=0.4 v(out_dc1)={2*vdd/3} v(dump_dc1)={2*vdd/3} v(cmp_dc1)=0.4
+ v(out_oz1)={2*vdd/3} v(dump_oz1)={2*vdd/3} v(cmp_oz1)=0.4 v(out_dz1)={2*vdd/3} v(dump_dz1)={2*vdd/3} v(cmp_dz1)=0.4
+ v(out_alo)={2*vdd/3} v(dump_alo)={2*vdd/3} v(cmp_alo)=0.4 v(out_ahi)={2*vdd/3} v(dump_ahi)={2*vdd/3} v(cmp_ahi)=0.4

.control
ac dec 20 10k 1g

* OUT in conversion at code 0, opened at its main input
let loop = -v(out_oc0)/v(sense_out_oc0)
let phase = cph(loop)*180/pi
meas ac ugf_oc0 when vdb(loop)=0 fall=1
meas ac ph_oc0 find phase when vdb(loop)=0 fall=1
let pm_oc0_deg = 180 + ph_oc0
print pm_oc0_deg

* DUMP in conversion at code 0
let loop = -v(dump_dc0)/v(sense_dump_dc0)
let phase = cph(loop)*180/pi
meas ac ugf_dc0 when vdb(loop)=0 fall=1
meas ac ph_dc0 find phase when vdb(loop)=0 fall=1
let pm_dc0_deg = 180 + ph_dc0
print pm_dc0_deg

* OUT in auto-zero at code 0, opened at its auxiliary input
let loop = -v(hold_out_oz0)/v(aux_out_oz0)
let phase = cph(loop)*180/pi
meas ac ugf_oz0 when vdb(loop)=0 fall=1
meas ac ph_oz0 find phase when vdb(loop)=0 fall=1
let pm_oz0_deg = 180 + ph_oz0
print pm_oz0_deg

* DUMP in auto-zero at code 0
let loop = -v(hold_dump_dz0)/v(aux_dump_dz0)
let phase = cph(loop)*180/pi
meas ac ugf_dz0 when vdb(loop)=0 fall=1
meas ac ph_dz0 find phase when vdb(loop)=0 fall=1
let pm_dz0_deg = 180 + ph_dz0
print pm_dz0_deg

* OUT in conversion at code 1023
let loop = -v(out_oc1)/v(sense_out_oc1)
let phase = cph(loop)*180/pi
meas ac ugf_oc1 when vdb(loop)=0 fall=1
meas ac ph_oc1 find phase when vdb(loop)=0 fall=1
let pm_oc1_deg = 180 + ph_oc1
print pm_oc1_deg

* DUMP in conversion at code 1023
let loop = -v(dump_dc1)/v(sense_dump_dc1)
let phase = cph(loop)*180/pi
meas ac ugf_dc1 when vdb(loop)=0 fall=1
meas ac ph_dc1 find phase when vdb(loop)=0 fall=1
let pm_dc1_deg = 180 + ph_dc1
print pm_dc1_deg

* OUT in auto-zero at code 1023
let loop = -v(hold_out_oz1)/v(aux_out_oz1)
let phase = cph(loop)*180/pi
meas ac ugf_oz1 when vdb(loop)=0 fall=1
meas ac ph_oz1 find phase when vdb(loop)=0 fall=1
let pm_oz1_deg = 180 + ph_oz1
print pm_oz1_deg

* DUMP in auto-zero at code 1023
let loop = -v(hold_dump_dz1)/v(aux_dump_dz1)
let phase = cph(loop)*180/pi
meas ac ugf_dz1 when vdb(loop)=0 fall=1
meas ac ph_dz1 find phase when vdb(loop)=0 fall=1
let pm_dz1_deg = 180 + ph_dz1
print pm_dz1_deg

* A at 0.1 V input, opened at its OTA input
let loop = -v(node_a_alo)/v(sense_a_alo)
let phase = cph(loop)*180/pi
meas ac ugf_alo when vdb(loop)=0 fall=1
meas ac ph_alo find phase when vdb(loop)=0 fall=1
let pm_alo_deg = 180 + ph_alo
print pm_alo_deg

* A at 0.7 V input
let loop = -v(node_a_ahi)/v(sense_a_ahi)
let phase = cph(loop)*180/pi
meas ac ugf_ahi when vdb(loop)=0 fall=1
meas ac ph_ahi find phase when vdb(loop)=0 fall=1
let pm_ahi_deg = 180 + ph_ahi
print pm_ahi_deg

* least margin over every loop
let margins = vector(10)
let margins[0] = pm_oc0_deg
let margins[1] = pm_dc0_deg
let margins[2] = pm_oz0_deg
let margins[3] = pm_dz0_deg
let margins[4] = pm_oc1_deg
let margins[5] = pm_dc1_deg
let margins[6] = pm_oz1_deg
let margins[7] = pm_dz1_deg
let margins[8] = pm_alo_deg
let margins[9] = pm_ahi_deg
let phase_margin_deg = vecmin(margins)
print phase_margin_deg
.endc
