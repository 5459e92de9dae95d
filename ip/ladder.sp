* MOSFET-only R-2R ladder

.subckt ladder code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 top out dump avdd vss

* Every unit, switch and termination device is the same PMOS. W/L = 24 leaves about
* 0.13 V across the ladder at 120 uA. L = 2u is the settling choice: the channel charge of
* each switched unit and the capacitance behind out both fall with W L, and at 4 um the
* MSB and bit-8 trials left 6 to 9 LSB at the strobe. The price is matching, since the
* fixed 2 nm of length mismatch is 0.1% of a 2 um unit (Hammerschmied, CMOS A/D Converters
* Using MOSFET-Only R-2R Ladders, sections 2.2 and 2.4). The n-well of every unit is tied
* to top, and the on-switch gate is at vss like every unit gate.
* Shorter or graded units leak less gate current at fast_hot, but keep this capacitance:
* the summing node's loops were compensated with it, and a ladder of 1 um units left
* 1.6 LSB at the MSB trial. Each unit is one four-finger instance, so the schematic
* carries one length draw of the kit's mismatch model for it, while the extracted
* layout has one device, and one draw, for each finger.

* slice 9
xleg9 top vss m9 top sg13_lv_pmos w=48u l=2u ng=4
xsw_out9 m9 gate_out9 out top sg13_lv_pmos w=48u l=2u ng=4
xsw_dump9 m9 gate_dump9 dump top sg13_lv_pmos w=48u l=2u ng=4
xseries9 top vss n8 top sg13_lv_pmos w=48u l=2u ng=4

* slice 8
xleg8 n8 vss m8 top sg13_lv_pmos w=48u l=2u ng=4
xsw_out8 m8 gate_out8 out top sg13_lv_pmos w=48u l=2u ng=4
xsw_dump8 m8 gate_dump8 dump top sg13_lv_pmos w=48u l=2u ng=4
xseries8 n8 vss n7 top sg13_lv_pmos w=48u l=2u ng=4

* slice 7
xleg7 n7 vss m7 top sg13_lv_pmos w=48u l=2u ng=4
xsw_out7 m7 gate_out7 out top sg13_lv_pmos w=48u l=2u ng=4
xsw_dump7 m7 gate_dump7 dump top sg13_lv_pmos w=48u l=2u ng=4
xseries7 n7 vss n6 top sg13_lv_pmos w=48u l=2u ng=4

* slice 6
xleg6 n6 vss m6 top sg13_lv_pmos w=48u l=2u ng=4
xsw_out6 m6 gate_out6 out top sg13_lv_pmos w=48u l=2u ng=4
xsw_dump6 m6 gate_dump6 dump top sg13_lv_pmos w=48u l=2u ng=4
xseries6 n6 vss n5 top sg13_lv_pmos w=48u l=2u ng=4

* slice 5
xleg5 n5 vss m5 top sg13_lv_pmos w=48u l=2u ng=4
xsw_out5 m5 gate_out5 out top sg13_lv_pmos w=48u l=2u ng=4
xsw_dump5 m5 gate_dump5 dump top sg13_lv_pmos w=48u l=2u ng=4
xseries5 n5 vss n4 top sg13_lv_pmos w=48u l=2u ng=4

* slice 4
xleg4 n4 vss m4 top sg13_lv_pmos w=48u l=2u ng=4
xsw_out4 m4 gate_out4 out top sg13_lv_pmos w=48u l=2u ng=4
xsw_dump4 m4 gate_dump4 dump top sg13_lv_pmos w=48u l=2u ng=4
xseries4 n4 vss n3 top sg13_lv_pmos w=48u l=2u ng=4

* slice 3
xleg3 n3 vss m3 top sg13_lv_pmos w=48u l=2u ng=4
xsw_out3 m3 gate_out3 out top sg13_lv_pmos w=48u l=2u ng=4
xsw_dump3 m3 gate_dump3 dump top sg13_lv_pmos w=48u l=2u ng=4
xseries3 n3 vss n2 top sg13_lv_pmos w=48u l=2u ng=4

* slice 2
xleg2 n2 vss m2 top sg13_lv_pmos w=48u l=2u ng=4
xsw_out2 m2 gate_out2 out top sg13_lv_pmos w=48u l=2u ng=4
xsw_dump2 m2 gate_dump2 dump top sg13_lv_pmos w=48u l=2u ng=4
xseries2 n2 vss n1 top sg13_lv_pmos w=48u l=2u ng=4

* slice 1
xleg1 n1 vss m1 top sg13_lv_pmos w=48u l=2u ng=4
xsw_out1 m1 gate_out1 out top sg13_lv_pmos w=48u l=2u ng=4
xsw_dump1 m1 gate_dump1 dump top sg13_lv_pmos w=48u l=2u ng=4
xseries1 n1 vss n0 top sg13_lv_pmos w=48u l=2u ng=4

* slice 0
xleg0 n0 vss m0 top sg13_lv_pmos w=48u l=2u ng=4
xsw_out0 m0 gate_out0 out top sg13_lv_pmos w=48u l=2u ng=4
xsw_dump0 m0 gate_dump0 dump top sg13_lv_pmos w=48u l=2u ng=4

* termination, two units to dump
xterm_a n0 vss nterm top sg13_lv_pmos w=48u l=2u ng=4
xterm_b nterm vss dump top sg13_lv_pmos w=48u l=2u ng=4

* dummies, two at each end, held off
xdummy0 top top top top sg13_lv_pmos w=48u l=2u ng=4
xdummy1 top top top top sg13_lv_pmos w=48u l=2u ng=4
xdummy2 top top top top sg13_lv_pmos w=48u l=2u ng=4
xdummy3 top top top top sg13_lv_pmos w=48u l=2u ng=4

* switch drivers, sized to swing a 0.7 pF switch gate (48 um by 2 um) in about a ns;
* slower drivers (1 um gate length) left 16 LSB at the bit-8 trial in summing_settle
xdrv_n9 gate_out9 code9 vss vss sg13_lv_nmos w=2u l=0.13u
xdrv_p9 gate_out9 code9 avdd avdd sg13_lv_pmos w=4u l=0.13u
xbuf_n9 gate_dump9 gate_out9 vss vss sg13_lv_nmos w=2u l=0.13u
xbuf_p9 gate_dump9 gate_out9 avdd avdd sg13_lv_pmos w=4u l=0.13u
xdrv_n8 gate_out8 code8 vss vss sg13_lv_nmos w=2u l=0.13u
xdrv_p8 gate_out8 code8 avdd avdd sg13_lv_pmos w=4u l=0.13u
xbuf_n8 gate_dump8 gate_out8 vss vss sg13_lv_nmos w=2u l=0.13u
xbuf_p8 gate_dump8 gate_out8 avdd avdd sg13_lv_pmos w=4u l=0.13u
xdrv_n7 gate_out7 code7 vss vss sg13_lv_nmos w=2u l=0.13u
xdrv_p7 gate_out7 code7 avdd avdd sg13_lv_pmos w=4u l=0.13u
xbuf_n7 gate_dump7 gate_out7 vss vss sg13_lv_nmos w=2u l=0.13u
xbuf_p7 gate_dump7 gate_out7 avdd avdd sg13_lv_pmos w=4u l=0.13u
xdrv_n6 gate_out6 code6 vss vss sg13_lv_nmos w=2u l=0.13u
xdrv_p6 gate_out6 code6 avdd avdd sg13_lv_pmos w=4u l=0.13u
xbuf_n6 gate_dump6 gate_out6 vss vss sg13_lv_nmos w=2u l=0.13u
xbuf_p6 gate_dump6 gate_out6 avdd avdd sg13_lv_pmos w=4u l=0.13u
xdrv_n5 gate_out5 code5 vss vss sg13_lv_nmos w=2u l=0.13u
xdrv_p5 gate_out5 code5 avdd avdd sg13_lv_pmos w=4u l=0.13u
xbuf_n5 gate_dump5 gate_out5 vss vss sg13_lv_nmos w=2u l=0.13u
xbuf_p5 gate_dump5 gate_out5 avdd avdd sg13_lv_pmos w=4u l=0.13u
xdrv_n4 gate_out4 code4 vss vss sg13_lv_nmos w=2u l=0.13u
xdrv_p4 gate_out4 code4 avdd avdd sg13_lv_pmos w=4u l=0.13u
xbuf_n4 gate_dump4 gate_out4 vss vss sg13_lv_nmos w=2u l=0.13u
xbuf_p4 gate_dump4 gate_out4 avdd avdd sg13_lv_pmos w=4u l=0.13u
xdrv_n3 gate_out3 code3 vss vss sg13_lv_nmos w=2u l=0.13u
xdrv_p3 gate_out3 code3 avdd avdd sg13_lv_pmos w=4u l=0.13u
xbuf_n3 gate_dump3 gate_out3 vss vss sg13_lv_nmos w=2u l=0.13u
xbuf_p3 gate_dump3 gate_out3 avdd avdd sg13_lv_pmos w=4u l=0.13u
xdrv_n2 gate_out2 code2 vss vss sg13_lv_nmos w=2u l=0.13u
xdrv_p2 gate_out2 code2 avdd avdd sg13_lv_pmos w=4u l=0.13u
xbuf_n2 gate_dump2 gate_out2 vss vss sg13_lv_nmos w=2u l=0.13u
xbuf_p2 gate_dump2 gate_out2 avdd avdd sg13_lv_pmos w=4u l=0.13u
xdrv_n1 gate_out1 code1 vss vss sg13_lv_nmos w=2u l=0.13u
xdrv_p1 gate_out1 code1 avdd avdd sg13_lv_pmos w=4u l=0.13u
xbuf_n1 gate_dump1 gate_out1 vss vss sg13_lv_nmos w=2u l=0.13u
xbuf_p1 gate_dump1 gate_out1 avdd avdd sg13_lv_pmos w=4u l=0.13u
xdrv_n0 gate_out0 code0 vss vss sg13_lv_nmos w=2u l=0.13u
xdrv_p0 gate_out0 code0 avdd avdd sg13_lv_pmos w=4u l=0.13u
xbuf_n0 gate_dump0 gate_out0 vss vss sg13_lv_nmos w=2u l=0.13u
xbuf_p0 gate_dump0 gate_out0 avdd avdd sg13_lv_pmos w=4u l=0.13u

.ends ladder
