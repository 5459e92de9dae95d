comparator_noise: comparator input noise and its largest sources, an estimate from .noise
.include ../ip/reference.sp
.include ../ip/ladder.sp
.include ../ip/summing_node.sp
.include ../ip/voltage_to_current.sp
.include ../ip/comparator.sp

* integration window of the preamp, the low half of the clock
.param window={0.5/6meg}
.param lsb={120u/1024}

* supplies and reference voltage
vavdd avdd 0 {vdd}
vvref vref_source 0 0.6
rvref vref_source vref 100

* code under test, set per case
vsel9 sel9 0 1
vsel8 sel8 0 0
vsel7 sel7 0 0
vsel6 sel6 0 0
vsel5 sel5 0 0
vsel4 sel4 0 0
vsel3 sel3 0 0
vsel2 sel2 0 0
vsel1 sel1 0 0
vsel0 sel0 0 0
bcode9 code9_source 0 v={vdd}*v(sel9)
bcode8 code8_source 0 v={vdd}*v(sel8)
bcode7 code7_source 0 v={vdd}*v(sel7)
bcode6 code6_source 0 v={vdd}*v(sel6)
bcode5 code5_source 0 v={vdd}*v(sel5)
bcode4 code4_source 0 v={vdd}*v(sel4)
bcode3 code3_source 0 v={vdd}*v(sel3)
bcode2 code2_source 0 v={vdd}*v(sel2)
bcode1 code1_source 0 v={vdd}*v(sel1)
bcode0 code0_source 0 v={vdd}*v(sel0)
rcode9 code9_source code9 1k
rcode8 code8_source code8 1k
rcode7 code7_source code7 1k
rcode6 code6_source code6 1k
rcode5 code5_source code5 1k
rcode4 code4_source code4 1k
rcode3 code3_source code3 1k
rcode2 code2_source code2 1k
rcode1 code1_source code1 1k
rcode0 code0_source code0 1k

* auto-zero controls, high for the first operating point only
vaz_out az_out_source 0 {vdd}
vaz_dump az_dump_source 0 {vdd}
raz_out az_out_source az_out 1k
raz_dump az_dump_source az_dump 1k

* Hold the auto-zero stores at their auto-zeroed voltages in conversion.
* An open store has no DC path, so .noise could not find its operating point.
vstore_out store_out 0 0.3
vstore_dump store_dump 0 0.3
rstore_out store_out xsum.hold_out 1e15
rstore_dump store_dump xsum.hold_dump 1e15

* held input, halved, at the decision level of the code
vhalf half_source 0 0.2
rhalf half_source half 1k
chalf half 0 1p

* strobe low, the preamp integrating
vstrobe strobe 0 0

* Hold the integrator nodes and read the difference of the preamp currents.
* The current-controlled source is noiseless, so it adds nothing to the estimate.
vpa xcmp.pa 0 0.9
vpb xcmp.pb 0 0.9
hdiff preamp_difference 0 poly(2) vpa vpb 0 1k -1k

* current injected at the comparator input
iinject 0 cmp dc 0 ac 1

xref vref top vt ibias_vi ibias_sum ibias_cmp avdd 0 reference
xladder code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 top out dump avdd 0 ladder
xsum out dump node_a cmp az_out az_dump vt ibias_sum avdd 0 summing_node
xvi half node_a ibias_vi avdd 0 voltage_to_current
xcmp cmp strobe q done ibias_cmp avdd 0 comparator
cq q 0 20f
cdone done 0 20f

.control
* List every noise source of the deck, so the contributors can be ranked
* ngspice cannot list the vectors of a plot, so a source missing here would go
* unranked. The bench fails when the listed sources cover less than 99% of the total.
set sources = ( )
set sources = ( $sources raz_dump raz_out rcode0 rcode1 )
set sources = ( $sources rcode2 rcode3 rcode4 rcode5 )
set sources = ( $sources rcode6 rcode7 rcode8 rcode9 )
set sources = ( $sources rhalf rstore_dump rstore_out rvref )
set sources = ( $sources n.xref.xnbypass.nsg13_lv_nmos n.xref.xncas.nsg13_lv_nmos n.xref.xncas1.nsg13_lv_nmos n.xref.xncas2.nsg13_lv_nmos )
set sources = ( $sources n.xref.xncore1.nsg13_lv_nmos n.xref.xncore2.nsg13_lv_nmos n.xref.xnpcas.nsg13_lv_nmos n.xref.xnpshort.nsg13_lv_nmos )
set sources = ( $sources n.xref.xnrelease.nsg13_lv_nmos n.xref.xnsecond.nsg13_lv_nmos n.xref.xnshort.nsg13_lv_nmos n.xref.xnsink1.nsg13_lv_nmos )
set sources = ( $sources n.xref.xnsink2.nsg13_lv_nmos n.xref.xnstart.nsg13_lv_nmos n.xref.xnstartoff.nsg13_lv_nmos n.xref.xpbypass.nsg13_lv_pmos )
set sources = ( $sources n.xref.xpcas.nsg13_lv_pmos n.xref.xpccmp.nsg13_lv_pmos n.xref.xpcmp.nsg13_lv_pmos n.xref.xpcore1.nsg13_lv_pmos )
set sources = ( $sources n.xref.xpcore2.nsg13_lv_pmos n.xref.xpcref.nsg13_lv_pmos n.xref.xpcsum.nsg13_lv_pmos n.xref.xpctop.nsg13_lv_pmos )
set sources = ( $sources n.xref.xpcvi.nsg13_lv_pmos n.xref.xpin1.nsg13_lv_pmos n.xref.xpin2.nsg13_lv_pmos n.xref.xpload1.nsg13_lv_pmos )
set sources = ( $sources n.xref.xpload2.nsg13_lv_pmos n.xref.xppcas.nsg13_lv_pmos n.xref.xppshort.nsg13_lv_pmos n.xref.xpref1.nsg13_lv_pmos )
set sources = ( $sources n.xref.xpref2.nsg13_lv_pmos n.xref.xpref3.nsg13_lv_pmos n.xref.xprelease.nsg13_lv_pmos n.xref.xpsecond.nsg13_lv_pmos )
set sources = ( $sources n.xref.xpshort.nsg13_lv_pmos n.xref.xpstart.nsg13_lv_pmos n.xref.xpsum1.nsg13_lv_pmos n.xref.xpsum2.nsg13_lv_pmos )
set sources = ( $sources n.xref.xptail.nsg13_lv_pmos n.xref.xptop1.nsg13_lv_pmos n.xref.xptop2.nsg13_lv_pmos n.xref.xptop3.nsg13_lv_pmos )
set sources = ( $sources n.xref.xptop4.nsg13_lv_pmos n.xref.xptop5.nsg13_lv_pmos n.xref.xptop6.nsg13_lv_pmos n.xref.xptop7.nsg13_lv_pmos )
set sources = ( $sources n.xref.xptop8.nsg13_lv_pmos n.xref.xptop9.nsg13_lv_pmos n.xref.xptop10.nsg13_lv_pmos n.xref.xptop11.nsg13_lv_pmos )
set sources = ( $sources n.xref.xptop12.nsg13_lv_pmos n.xref.xpvi.nsg13_lv_pmos n.xref.xrcore.nr1 n.xref.xrdivlower.nr1 )
set sources = ( $sources n.xref.xrdivupper.nr1 n.xref.xrpquiet1.nr1 n.xref.xrpquiet2.nr1 n.xref.xrpquiet3.nr1 )
set sources = ( $sources n.xref.xrpquiet4.nr1 n.xref.xrpquiet5.nr1 n.xref.xrquiet1.nr1 n.xref.xrquiet2.nr1 )
set sources = ( $sources n.xref.xrquiet3.nr1 n.xref.xrquiet4.nr1 n.xref.xrquiet5.nr1 n.xref.xrref1.nr1 )
set sources = ( $sources n.xref.xrref2.nr1 n.xref.xrref3.nr1 n.xref.xrref4.nr1 n.xref.xrref5.nr1 )
set sources = ( $sources n.xref.xrref6.nr1 n.xref.xrref7.nr1 n.xref.xrref8.nr1 n.xref.xrvtlower1.nr1 )
set sources = ( $sources n.xref.xrvtlower2.nr1 n.xref.xrvtupper.nr1 n.xref.xrzero.nr1 r.xref.xcmiller.r1 )
set sources = ( $sources r.xref.xcpquiet.r1 r.xref.xcquiet1.r1 r.xref.xcquiet2.r1 r.xref.xcquiet3.r1 )
set sources = ( $sources r.xref.xcquiet4.r1 r.xref.xcrelease.r1 r.xref.xcvt.r1 )
set sources = ( $sources n.xvi.xmvi.nsg13_lv_pmos n.xvi.xnbias.nsg13_lv_nmos n.xvi.xncas.nsg13_lv_nmos n.xvi.xncas1.nsg13_lv_nmos )
set sources = ( $sources n.xvi.xncas2.nsg13_lv_nmos n.xvi.xnpbias.nsg13_lv_nmos n.xvi.xnsbias.nsg13_lv_nmos n.xvi.xnsecond.nsg13_lv_nmos )
set sources = ( $sources n.xvi.xnsink1.nsg13_lv_nmos n.xvi.xnsink2.nsg13_lv_nmos n.xvi.xpcas.nsg13_lv_pmos n.xvi.xpin1.nsg13_lv_pmos )
set sources = ( $sources n.xvi.xpin2.nsg13_lv_pmos n.xvi.xpload1.nsg13_lv_pmos n.xvi.xpload2.nsg13_lv_pmos n.xvi.xppbias.nsg13_lv_pmos )
set sources = ( $sources n.xvi.xpsbias.nsg13_lv_pmos n.xvi.xpsecond.nsg13_lv_pmos n.xvi.xptail.nsg13_lv_pmos n.xvi.xrlower.nr1 )
set sources = ( $sources n.xvi.xrupper.nr1 n.xvi.xrzero.nr1 r.xvi.xcmiller.r1 )
set sources = ( $sources n.xsum.xbias_a.nsg13_lv_pmos n.xsum.xbias_ad.nsg13_lv_nmos n.xsum.xbias_diode.nsg13_lv_nmos n.xsum.xbias_pd.nsg13_lv_pmos )
set sources = ( $sources n.xsum.xbias_pn.nsg13_lv_nmos n.xsum.xfeed.nsg13_lv_pmos n.xsum.xload_dump.nsg13_lv_nmos n.xsum.xref_res.nr1 )
set sources = ( $sources n.xsum.xref_sink.nsg13_lv_nmos n.xsum.xreg_a.xcasc.nsg13_lv_pmos n.xsum.xreg_a.xcomp.nsg13_lv_pmos n.xsum.xreg_a.xota.xaux_m.nsg13_lv_nmos )
set sources = ( $sources n.xsum.xreg_a.xota.xaux_p.nsg13_lv_nmos n.xsum.xreg_a.xota.xbias_n1.nsg13_lv_nmos n.xsum.xreg_a.xota.xbias_n2.nsg13_lv_nmos n.xsum.xreg_a.xota.xbias_n3.nsg13_lv_nmos )
set sources = ( $sources n.xsum.xreg_a.xota.xbias_p1.nsg13_lv_pmos n.xsum.xreg_a.xota.xbias_p2.nsg13_lv_pmos n.xsum.xreg_a.xota.xbias_p3.nsg13_lv_pmos n.xsum.xreg_a.xota.xcasn_d.nsg13_lv_nmos )
set sources = ( $sources n.xsum.xreg_a.xota.xcasn_o.nsg13_lv_nmos n.xsum.xreg_a.xota.xcasp_d.nsg13_lv_pmos n.xsum.xreg_a.xota.xcasp_o.nsg13_lv_pmos n.xsum.xreg_a.xota.xfold_d.nsg13_lv_pmos )
set sources = ( $sources n.xsum.xreg_a.xota.xfold_o.nsg13_lv_pmos n.xsum.xreg_a.xota.xin_m.nsg13_lv_nmos n.xsum.xreg_a.xota.xin_p.nsg13_lv_nmos n.xsum.xreg_a.xota.xmir_d.nsg13_lv_nmos )
set sources = ( $sources n.xsum.xreg_a.xota.xmir_o.nsg13_lv_nmos n.xsum.xreg_a.xota.xtail.nsg13_lv_nmos n.xsum.xreg_a.xota.xtail_aux.nsg13_lv_nmos n.xsum.xreg_dump.xaz_n1.nsg13_lv_nmos )
set sources = ( $sources n.xsum.xreg_dump.xaz_n2.nsg13_lv_nmos n.xsum.xreg_dump.xaz_n3.nsg13_lv_nmos n.xsum.xreg_dump.xaz_n4.nsg13_lv_nmos n.xsum.xreg_dump.xaz_p1.nsg13_lv_pmos )
set sources = ( $sources n.xsum.xreg_dump.xaz_p2.nsg13_lv_pmos n.xsum.xreg_dump.xaz_p3.nsg13_lv_pmos n.xsum.xreg_dump.xaz_p4.nsg13_lv_pmos n.xsum.xreg_dump.xcasc.nsg13_lv_pmos )
set sources = ( $sources n.xsum.xreg_dump.xcomp_bleed.nsg13_lv_nmos n.xsum.xreg_dump.xcomp_fixed.nsg13_lv_pmos n.xsum.xreg_dump.xcomp_sw.nsg13_lv_nmos n.xsum.xreg_dump.xdummy_hold.nsg13_lv_pmos )
set sources = ( $sources n.xsum.xreg_dump.xkeep.nsg13_lv_pmos n.xsum.xreg_dump.xota.xaux_m.nsg13_lv_nmos n.xsum.xreg_dump.xota.xaux_p.nsg13_lv_nmos n.xsum.xreg_dump.xota.xbias_n1.nsg13_lv_nmos )
set sources = ( $sources n.xsum.xreg_dump.xota.xbias_n2.nsg13_lv_nmos n.xsum.xreg_dump.xota.xbias_n3.nsg13_lv_nmos n.xsum.xreg_dump.xota.xbias_p1.nsg13_lv_pmos n.xsum.xreg_dump.xota.xbias_p2.nsg13_lv_pmos )
set sources = ( $sources n.xsum.xreg_dump.xota.xbias_p3.nsg13_lv_pmos n.xsum.xreg_dump.xota.xcasn_d.nsg13_lv_nmos n.xsum.xreg_dump.xota.xcasn_o.nsg13_lv_nmos n.xsum.xreg_dump.xota.xcasp_d.nsg13_lv_pmos )
set sources = ( $sources n.xsum.xreg_dump.xota.xcasp_o.nsg13_lv_pmos n.xsum.xreg_dump.xota.xfold_d.nsg13_lv_pmos n.xsum.xreg_dump.xota.xfold_o.nsg13_lv_pmos n.xsum.xreg_dump.xota.xin_m.nsg13_lv_nmos )
set sources = ( $sources n.xsum.xreg_dump.xota.xin_p.nsg13_lv_nmos n.xsum.xreg_dump.xota.xmir_d.nsg13_lv_nmos n.xsum.xreg_dump.xota.xmir_o.nsg13_lv_nmos n.xsum.xreg_dump.xota.xtail.nsg13_lv_nmos )
set sources = ( $sources n.xsum.xreg_dump.xota.xtail_aux.nsg13_lv_nmos n.xsum.xreg_dump.xsw_hold.nsg13_lv_pmos n.xsum.xreg_dump.xsw_in.nsg13_lv_pmos n.xsum.xreg_dump.xsw_in_vt.nsg13_lv_pmos )
set sources = ( $sources n.xsum.xreg_dump.xzero.nr1 n.xsum.xreg_out.xaz_n1.nsg13_lv_nmos n.xsum.xreg_out.xaz_n2.nsg13_lv_nmos n.xsum.xreg_out.xaz_n3.nsg13_lv_nmos )
set sources = ( $sources n.xsum.xreg_out.xaz_n4.nsg13_lv_nmos n.xsum.xreg_out.xaz_p1.nsg13_lv_pmos n.xsum.xreg_out.xaz_p2.nsg13_lv_pmos n.xsum.xreg_out.xaz_p3.nsg13_lv_pmos )
set sources = ( $sources n.xsum.xreg_out.xaz_p4.nsg13_lv_pmos n.xsum.xreg_out.xcasc.nsg13_lv_pmos n.xsum.xreg_out.xcomp_bleed.nsg13_lv_nmos n.xsum.xreg_out.xcomp_fixed.nsg13_lv_pmos )
set sources = ( $sources n.xsum.xreg_out.xcomp_sw.nsg13_lv_nmos n.xsum.xreg_out.xdummy_hold.nsg13_lv_pmos n.xsum.xreg_out.xkeep.nsg13_lv_pmos n.xsum.xreg_out.xota.xaux_m.nsg13_lv_nmos )
set sources = ( $sources n.xsum.xreg_out.xota.xaux_p.nsg13_lv_nmos n.xsum.xreg_out.xota.xbias_n1.nsg13_lv_nmos n.xsum.xreg_out.xota.xbias_n2.nsg13_lv_nmos n.xsum.xreg_out.xota.xbias_n3.nsg13_lv_nmos )
set sources = ( $sources n.xsum.xreg_out.xota.xbias_p1.nsg13_lv_pmos n.xsum.xreg_out.xota.xbias_p2.nsg13_lv_pmos n.xsum.xreg_out.xota.xbias_p3.nsg13_lv_pmos n.xsum.xreg_out.xota.xcasn_d.nsg13_lv_nmos )
set sources = ( $sources n.xsum.xreg_out.xota.xcasn_o.nsg13_lv_nmos n.xsum.xreg_out.xota.xcasp_d.nsg13_lv_pmos n.xsum.xreg_out.xota.xcasp_o.nsg13_lv_pmos n.xsum.xreg_out.xota.xfold_d.nsg13_lv_pmos )
set sources = ( $sources n.xsum.xreg_out.xota.xfold_o.nsg13_lv_pmos n.xsum.xreg_out.xota.xin_m.nsg13_lv_nmos n.xsum.xreg_out.xota.xin_p.nsg13_lv_nmos n.xsum.xreg_out.xota.xmir_d.nsg13_lv_nmos )
set sources = ( $sources n.xsum.xreg_out.xota.xmir_o.nsg13_lv_nmos n.xsum.xreg_out.xota.xtail.nsg13_lv_nmos n.xsum.xreg_out.xota.xtail_aux.nsg13_lv_nmos n.xsum.xreg_out.xsw_hold.nsg13_lv_pmos )
set sources = ( $sources n.xsum.xreg_out.xsw_in.nsg13_lv_pmos n.xsum.xreg_out.xsw_in_vt.nsg13_lv_pmos n.xsum.xreg_out.xzero.nr1 n.xsum.xsink.nsg13_lv_nmos )
set sources = ( $sources r.xsum.xref_cap.r1 r.xsum.xreg_dump.xcomp_held.r1 r.xsum.xreg_dump.xhold.r1 r.xsum.xreg_out.xcomp_held.r1 )
set sources = ( $sources r.xsum.xreg_out.xhold.r1 )
set sources = ( $sources n.xladder.xbuf_n0.nsg13_lv_nmos n.xladder.xbuf_n1.nsg13_lv_nmos n.xladder.xbuf_n2.nsg13_lv_nmos n.xladder.xbuf_n3.nsg13_lv_nmos )
set sources = ( $sources n.xladder.xbuf_n4.nsg13_lv_nmos n.xladder.xbuf_n5.nsg13_lv_nmos n.xladder.xbuf_n6.nsg13_lv_nmos n.xladder.xbuf_n7.nsg13_lv_nmos )
set sources = ( $sources n.xladder.xbuf_n8.nsg13_lv_nmos n.xladder.xbuf_n9.nsg13_lv_nmos n.xladder.xbuf_p0.nsg13_lv_pmos n.xladder.xbuf_p1.nsg13_lv_pmos )
set sources = ( $sources n.xladder.xbuf_p2.nsg13_lv_pmos n.xladder.xbuf_p3.nsg13_lv_pmos n.xladder.xbuf_p4.nsg13_lv_pmos n.xladder.xbuf_p5.nsg13_lv_pmos )
set sources = ( $sources n.xladder.xbuf_p6.nsg13_lv_pmos n.xladder.xbuf_p7.nsg13_lv_pmos n.xladder.xbuf_p8.nsg13_lv_pmos n.xladder.xbuf_p9.nsg13_lv_pmos )
set sources = ( $sources n.xladder.xdrv_n0.nsg13_lv_nmos n.xladder.xdrv_n1.nsg13_lv_nmos n.xladder.xdrv_n2.nsg13_lv_nmos n.xladder.xdrv_n3.nsg13_lv_nmos )
set sources = ( $sources n.xladder.xdrv_n4.nsg13_lv_nmos n.xladder.xdrv_n5.nsg13_lv_nmos n.xladder.xdrv_n6.nsg13_lv_nmos n.xladder.xdrv_n7.nsg13_lv_nmos )
set sources = ( $sources n.xladder.xdrv_n8.nsg13_lv_nmos n.xladder.xdrv_n9.nsg13_lv_nmos n.xladder.xdrv_p0.nsg13_lv_pmos n.xladder.xdrv_p1.nsg13_lv_pmos )
set sources = ( $sources n.xladder.xdrv_p2.nsg13_lv_pmos n.xladder.xdrv_p3.nsg13_lv_pmos n.xladder.xdrv_p4.nsg13_lv_pmos n.xladder.xdrv_p5.nsg13_lv_pmos )
set sources = ( $sources n.xladder.xdrv_p6.nsg13_lv_pmos n.xladder.xdrv_p7.nsg13_lv_pmos n.xladder.xdrv_p8.nsg13_lv_pmos n.xladder.xdrv_p9.nsg13_lv_pmos )
set sources = ( $sources n.xladder.xdummy0.nsg13_lv_pmos n.xladder.xdummy1.nsg13_lv_pmos n.xladder.xdummy2.nsg13_lv_pmos n.xladder.xdummy3.nsg13_lv_pmos )
set sources = ( $sources n.xladder.xleg0.nsg13_lv_pmos n.xladder.xleg1.nsg13_lv_pmos n.xladder.xleg2.nsg13_lv_pmos n.xladder.xleg3.nsg13_lv_pmos )
set sources = ( $sources n.xladder.xleg4.nsg13_lv_pmos n.xladder.xleg5.nsg13_lv_pmos n.xladder.xleg6.nsg13_lv_pmos n.xladder.xleg7.nsg13_lv_pmos )
set sources = ( $sources n.xladder.xleg8.nsg13_lv_pmos n.xladder.xleg9.nsg13_lv_pmos n.xladder.xseries1.nsg13_lv_pmos n.xladder.xseries2.nsg13_lv_pmos )
set sources = ( $sources n.xladder.xseries3.nsg13_lv_pmos n.xladder.xseries4.nsg13_lv_pmos n.xladder.xseries5.nsg13_lv_pmos n.xladder.xseries6.nsg13_lv_pmos )
set sources = ( $sources n.xladder.xseries7.nsg13_lv_pmos n.xladder.xseries8.nsg13_lv_pmos n.xladder.xseries9.nsg13_lv_pmos n.xladder.xsw_dump0.nsg13_lv_pmos )
set sources = ( $sources n.xladder.xsw_dump1.nsg13_lv_pmos n.xladder.xsw_dump2.nsg13_lv_pmos n.xladder.xsw_dump3.nsg13_lv_pmos n.xladder.xsw_dump4.nsg13_lv_pmos )
set sources = ( $sources n.xladder.xsw_dump5.nsg13_lv_pmos n.xladder.xsw_dump6.nsg13_lv_pmos n.xladder.xsw_dump7.nsg13_lv_pmos n.xladder.xsw_dump8.nsg13_lv_pmos )
set sources = ( $sources n.xladder.xsw_dump9.nsg13_lv_pmos n.xladder.xsw_out0.nsg13_lv_pmos n.xladder.xsw_out1.nsg13_lv_pmos n.xladder.xsw_out2.nsg13_lv_pmos )
set sources = ( $sources n.xladder.xsw_out3.nsg13_lv_pmos n.xladder.xsw_out4.nsg13_lv_pmos n.xladder.xsw_out5.nsg13_lv_pmos n.xladder.xsw_out6.nsg13_lv_pmos )
set sources = ( $sources n.xladder.xsw_out7.nsg13_lv_pmos n.xladder.xsw_out8.nsg13_lv_pmos n.xladder.xsw_out9.nsg13_lv_pmos n.xladder.xterm_a.nsg13_lv_pmos )
set sources = ( $sources n.xladder.xterm_b.nsg13_lv_pmos )
set sources = ( $sources n.xcmp.xclamp.nsg13_lv_nmos n.xcmp.xclamp_bias.nsg13_lv_nmos n.xcmp.xclamp_high.nsg13_lv_pmos n.xcmp.xclamp_high_bias.nsg13_lv_pmos )
set sources = ( $sources n.xcmp.xclamp_high_ref.nsg13_lv_pmos n.xcmp.xclamp_high_sink.nsg13_lv_nmos n.xcmp.xclamp_load.nsg13_lv_pmos n.xcmp.xclamp_ref.nsg13_lv_nmos )
set sources = ( $sources n.xcmp.xclamp_rep.nsg13_lv_nmos n.xcmp.xdd1_n.nsg13_lv_nmos n.xcmp.xdd1_p.nsg13_lv_pmos n.xcmp.xdd2_n.nsg13_lv_nmos )
set sources = ( $sources n.xcmp.xdd2_p.nsg13_lv_pmos n.xcmp.xdet_a_n.nsg13_lv_nmos n.xcmp.xdet_a_p.nsg13_lv_pmos n.xcmp.xdet_b_n.nsg13_lv_nmos )
set sources = ( $sources n.xcmp.xdet_b_p.nsg13_lv_pmos n.xcmp.xdiode.nsg13_lv_nmos n.xcmp.xdn_a_na.nsg13_lv_nmos n.xcmp.xdn_a_nb.nsg13_lv_nmos )
set sources = ( $sources n.xcmp.xdn_a_pa.nsg13_lv_pmos n.xcmp.xdn_a_pb.nsg13_lv_pmos n.xcmp.xdn_b_na.nsg13_lv_nmos n.xcmp.xdn_b_nb.nsg13_lv_nmos )
set sources = ( $sources n.xcmp.xdn_b_pa.nsg13_lv_pmos n.xcmp.xdn_b_pb.nsg13_lv_pmos n.xcmp.xdn_c_na.nsg13_lv_nmos n.xcmp.xdn_c_nb.nsg13_lv_nmos )
set sources = ( $sources n.xcmp.xdn_c_pa.nsg13_lv_pmos n.xcmp.xdn_c_pb.nsg13_lv_pmos n.xcmp.xin_a.nsg13_lv_nmos n.xcmp.xin_b.nsg13_lv_nmos )
set sources = ( $sources n.xcmp.xin_cmp.nsg13_lv_nmos n.xcmp.xin_ref.nsg13_lv_nmos n.xcmp.xlat_na.nsg13_lv_nmos n.xcmp.xlat_nb.nsg13_lv_nmos )
set sources = ( $sources n.xcmp.xlat_pa.nsg13_lv_pmos n.xcmp.xlat_pb.nsg13_lv_pmos n.xcmp.xpre_oa.nsg13_lv_pmos n.xcmp.xpre_ob.nsg13_lv_pmos )
set sources = ( $sources n.xcmp.xpre_xa.nsg13_lv_pmos n.xcmp.xpre_xb.nsg13_lv_pmos n.xcmp.xqb1_n.nsg13_lv_nmos n.xcmp.xqb1_p.nsg13_lv_pmos )
set sources = ( $sources n.xcmp.xqb2_n.nsg13_lv_nmos n.xcmp.xqb2_p.nsg13_lv_pmos n.xcmp.xrd1_n.nsg13_lv_nmos n.xcmp.xrd1_p.nsg13_lv_pmos )
set sources = ( $sources n.xcmp.xrd2_n.nsg13_lv_nmos n.xcmp.xrd2_p.nsg13_lv_pmos n.xcmp.xrd3_na.nsg13_lv_nmos n.xcmp.xrd3_nb.nsg13_lv_nmos )
set sources = ( $sources n.xcmp.xrd3_pa.nsg13_lv_pmos n.xcmp.xrd3_pb.nsg13_lv_pmos n.xcmp.xref.nsg13_lv_nmos n.xcmp.xrst_a.nsg13_lv_pmos )
set sources = ( $sources n.xcmp.xrst_b.nsg13_lv_pmos n.xcmp.xrst_eq.nsg13_lv_pmos n.xcmp.xsb1_n.nsg13_lv_nmos n.xcmp.xsb1_p.nsg13_lv_pmos )
set sources = ( $sources n.xcmp.xsb2_n.nsg13_lv_nmos n.xcmp.xsb2_p.nsg13_lv_pmos n.xcmp.xsr_q_na.nsg13_lv_nmos n.xcmp.xsr_q_nb.nsg13_lv_nmos )
set sources = ( $sources n.xcmp.xsr_q_pa.nsg13_lv_pmos n.xcmp.xsr_q_pb.nsg13_lv_pmos n.xcmp.xsr_qb_na.nsg13_lv_nmos n.xcmp.xsr_qb_nb.nsg13_lv_nmos )
set sources = ( $sources n.xcmp.xsr_qb_pa.nsg13_lv_pmos n.xcmp.xsr_qb_pb.nsg13_lv_pmos n.xcmp.xtail.nsg13_lv_nmos r.xcmp.xclamp_dec.r1 )
set sources = ( $sources r.xcmp.xclamp_high_dec.r1 r.xcmp.xdd1_c.r1 r.xcmp.xint_a.r1 r.xcmp.xint_b.r1 )
set sources = ( $sources r.xcmp.xrd1_c.r1 r.xcmp.xrd2_c.r1 )
let window = 0.5/6e6
let lsb = 120e-6/1024
set bits1 = ( 1 0 0 0 0 0 0 0 0 0 )
set bits2 = ( 0 1 0 1 0 1 0 1 0 1 )
set halves = ( 0.2 0.15 )
set labels = ( mid 0101 )
set figures = ( noise_mid noise_0101 )
set ranks = ( source1 source2 source3 source4 source5 )
set failed = 0
set case = 1
repeat 2

  * Set the code, mid-scale first, then 0101010101
  set bit = 9
  set position = 1
  repeat 10
    if $case eq 1
      alter vsel$bit dc = $bits1[$position]
    else
      alter vsel$bit dc = $bits2[$position]
    end
    let next = $bit - 1
    set bit = "$&next"
    let next = $position + 1
    set position = "$&next"
  end
  alter vhalf dc = $halves[$case]
  set label = $labels[$case]

  * Auto-zero both terminals to find the stored voltages
  alter vaz_out dc = 1.3
  alter vaz_dump dc = 1.3
  alter rstore_out = 1e15
  alter rstore_dump = 1e15
  op
  let held = v(xsum.hold_out)
  set stored_out = "$&held"
  let held = v(xsum.hold_dump)
  set stored_dump = "$&held"
  let held = v(avdd) - 0.25
  set integrator = "$&held"
  echo stored $stored_out $stored_dump cmp $&v(cmp) out $&v(out) dump $&v(dump)

  * Switch to conversion with the stores held
  alter vstore_out dc = $stored_out
  alter vstore_dump dc = $stored_dump
  alter rstore_out = 1
  alter rstore_dump = 1
  alter vaz_out dc = 0
  alter vaz_dump dc = 0
  alter vpa dc = $integrator
  alter vpb dc = $integrator
  echo "noise run at code $label"
  noise v(preamp_difference) iinject dec 20 10k 1g 1
  let spectrum = $case*2 - 1
  setplot noise$&spectrum

  * Refer the preamp's output noise to cmp by the low-frequency transfer
  * Dividing the input-referred density instead would let the sources behind the
  * cmp pole grow with the upper limit of the integral.
  let f = frequency
  let points = length(f)
  let gain = onoise_spectrum[0] / inoise_spectrum[0]
  let x = pi*f*const.window
  let weight = (sin(x)/x)^2 / gain^2
  let density = onoise_spectrum^2*weight
  let total = mean(0.5*(density[1,points - 1] + density[0,points - 2])*(f[1,points - 1] - f[0,points - 2]))*(points - 1)
  let noise_case = sqrt(total)/const.lsb
  echo "low-frequency transfer from cmp $&gain V/A"

  * Weight each source as the total is
  set count = 0
  foreach source $sources
    let next = $count + 1
    set count = "$&next"
  end
  let shares = vector($count)*0
  let index = 0
  let missing = 0
  foreach source $sources
    let part = -1
    let part = onoise_$source
    if length(part) eq points
      let density = part^2*weight
      let shares[index] = mean(0.5*(density[1,points - 1] + density[0,points - 2])*(f[1,points - 1] - f[0,points - 2]))*(points - 1)
    else
      echo "comparator_noise: no noise vector for $source"
      let missing = missing + 1
    end
    let index = index + 1
  end
  let coverage = mean(shares)*length(shares)/total
  echo "listed sources carry $&coverage of the noise power"

  * Report the five largest sources
  let rank = 1
  while rank le 5
    let largest = vecmax(shares)
    let index = 0
    let found = -1
    while index lt length(shares)
      if shares[index] eq largest
        let found = index
        let index = length(shares)
      end
      let index = index + 1
    end
    let position = found + 1
    set position = "$&position"
    let share_lsb = sqrt(largest)/const.lsb
    let share_percent = 100*largest/total
    set place = "$&rank"
    echo "$figures[$case]_$ranks[$place] is $sources[$position], $&share_percent % of the power"
    echo "$figures[$case]_$ranks[$place]_lsb = $&share_lsb"
    let shares[found] = -1
    let rank = rank + 1
  end

  if missing gt 0 or coverage lt 0.99
    echo "comparator_noise: the listed sources miss part of the noise at code $label"
    set failed = 1
  end
  echo "$figures[$case]_lsb = $&noise_case"
  set result$case = "$&noise_case"
  let next = $case + 1
  set case = "$&next"
end
if $failed eq 0
  let noise_lsb = max($result1, $result2)
  echo "noise_lsb = $&noise_lsb"
end
.endc
.end
