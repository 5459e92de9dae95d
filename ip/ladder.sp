* MOSFET-only segmented ladder

.subckt ladder code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 top out dump avdd vss

* Every device is made of one finger, 5.25 um by 3.5 um, with its gate at vss and its n-well
* at top. Bits 9 to 5 are binary arms hung at top, each a leg and two switches of 2^(k-5)
* fingers, so the gate current of every arm is in proportion to its own current and shows
* as gain, not as DNL. Bits 4 to 0 are an R-2R tail of single fingers that carries 1/32 of
* the current.
* The devices of bit 9 are 84 um by 3.5 um, so W/L = 24 as in the plain R-2R ladder and top
* keeps its level. L = 3.5 um is set by the mismatch of the bit-9 carry, where the fixed
* 2 nm of length mismatch dominates; longer units let the switch of bit 9 settle too late.

* bit 9, 16 fingers
xleg9 top vss m9 top sg13_lv_pmos w=84u l=3.5u ng=16
xsw_out9 m9 gate_out9 out top sg13_lv_pmos w=84u l=3.5u ng=16
xsw_dump9 m9 gate_dump9 dump top sg13_lv_pmos w=84u l=3.5u ng=16

* bit 8, 8 fingers
xleg8 top vss m8 top sg13_lv_pmos w=42u l=3.5u ng=8
xsw_out8 m8 gate_out8 out top sg13_lv_pmos w=42u l=3.5u ng=8
xsw_dump8 m8 gate_dump8 dump top sg13_lv_pmos w=42u l=3.5u ng=8

* bit 7, 4 fingers
xleg7 top vss m7 top sg13_lv_pmos w=21u l=3.5u ng=4
xsw_out7 m7 gate_out7 out top sg13_lv_pmos w=21u l=3.5u ng=4
xsw_dump7 m7 gate_dump7 dump top sg13_lv_pmos w=21u l=3.5u ng=4

* bit 6, 2 fingers
xleg6 top vss m6 top sg13_lv_pmos w=10.5u l=3.5u ng=2
xsw_out6 m6 gate_out6 out top sg13_lv_pmos w=10.5u l=3.5u ng=2
xsw_dump6 m6 gate_dump6 dump top sg13_lv_pmos w=10.5u l=3.5u ng=2

* bit 5, one finger
xleg5 top vss m5 top sg13_lv_pmos w=5.25u l=3.5u ng=1
xsw_out5 m5 gate_out5 out top sg13_lv_pmos w=5.25u l=3.5u ng=1
xsw_dump5 m5 gate_dump5 dump top sg13_lv_pmos w=5.25u l=3.5u ng=1

* tail, series finger into slice 4
xseries4 top vss n4 top sg13_lv_pmos w=5.25u l=3.5u ng=1

* slice 4
xleg4 n4 vss m4 top sg13_lv_pmos w=5.25u l=3.5u ng=1
xsw_out4 m4 gate_out4 out top sg13_lv_pmos w=5.25u l=3.5u ng=1
xsw_dump4 m4 gate_dump4 dump top sg13_lv_pmos w=5.25u l=3.5u ng=1
xseries3 n4 vss n3 top sg13_lv_pmos w=5.25u l=3.5u ng=1

* slice 3
xleg3 n3 vss m3 top sg13_lv_pmos w=5.25u l=3.5u ng=1
xsw_out3 m3 gate_out3 out top sg13_lv_pmos w=5.25u l=3.5u ng=1
xsw_dump3 m3 gate_dump3 dump top sg13_lv_pmos w=5.25u l=3.5u ng=1
xseries2 n3 vss n2 top sg13_lv_pmos w=5.25u l=3.5u ng=1

* slice 2
xleg2 n2 vss m2 top sg13_lv_pmos w=5.25u l=3.5u ng=1
xsw_out2 m2 gate_out2 out top sg13_lv_pmos w=5.25u l=3.5u ng=1
xsw_dump2 m2 gate_dump2 dump top sg13_lv_pmos w=5.25u l=3.5u ng=1
xseries1 n2 vss n1 top sg13_lv_pmos w=5.25u l=3.5u ng=1

* slice 1
xleg1 n1 vss m1 top sg13_lv_pmos w=5.25u l=3.5u ng=1
xsw_out1 m1 gate_out1 out top sg13_lv_pmos w=5.25u l=3.5u ng=1
xsw_dump1 m1 gate_dump1 dump top sg13_lv_pmos w=5.25u l=3.5u ng=1
xseries0 n1 vss n0 top sg13_lv_pmos w=5.25u l=3.5u ng=1

* slice 0
xleg0 n0 vss m0 top sg13_lv_pmos w=5.25u l=3.5u ng=1
xsw_out0 m0 gate_out0 out top sg13_lv_pmos w=5.25u l=3.5u ng=1
xsw_dump0 m0 gate_dump0 dump top sg13_lv_pmos w=5.25u l=3.5u ng=1

* termination, two fingers to dump
xterm_a n0 vss nterm top sg13_lv_pmos w=5.25u l=3.5u ng=1
xterm_b nterm vss dump top sg13_lv_pmos w=5.25u l=3.5u ng=1

* dummies, two fingers at each end, held off
xdummy0 top top top top sg13_lv_pmos w=5.25u l=3.5u ng=1
xdummy1 top top top top sg13_lv_pmos w=5.25u l=3.5u ng=1
xdummy2 top top top top sg13_lv_pmos w=5.25u l=3.5u ng=1
xdummy3 top top top top sg13_lv_pmos w=5.25u l=3.5u ng=1

* switch drivers
* The drivers of bits 9 and 8 are four and two times wider, in step with their switch gates,
* so the switch charge lands early in the bit.
xdrv_n9 gate_out9 code9 vss vss sg13_lv_nmos w=8u l=0.13u
xdrv_p9 gate_out9 code9 avdd avdd sg13_lv_pmos w=16u l=0.13u
xbuf_n9 gate_dump9 gate_out9 vss vss sg13_lv_nmos w=8u l=0.13u
xbuf_p9 gate_dump9 gate_out9 avdd avdd sg13_lv_pmos w=16u l=0.13u
xdrv_n8 gate_out8 code8 vss vss sg13_lv_nmos w=4u l=0.13u
xdrv_p8 gate_out8 code8 avdd avdd sg13_lv_pmos w=8u l=0.13u
xbuf_n8 gate_dump8 gate_out8 vss vss sg13_lv_nmos w=4u l=0.13u
xbuf_p8 gate_dump8 gate_out8 avdd avdd sg13_lv_pmos w=8u l=0.13u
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
