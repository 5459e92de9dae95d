Reference loop phase margin
.include ../ip/reference.sp

* Supply the block and drive vref with an AC stimulus
vdd avdd 0 {vdd}
vref source 0 0.6 ac 1
rsource source vref 1k
xref vref top vt ibias_vi ibias_sum ibias_cmp avdd 0 reference

* Stand in for the ladder, about 1.1 kohm to 0.74 V with its capacitance
vladder ladder 0 0.74
xpladder ladder 0 top top sg13_lv_pmos w=4u l=0.13u ng=1
cladder top 0 20p

* Load the bias outputs with NMOS diodes
xnvi ibias_vi ibias_vi 0 0 sg13_lv_nmos w=4u l=1u ng=1
xnsum ibias_sum ibias_sum 0 0 sg13_lv_nmos w=8u l=1u ng=2
xncmp ibias_cmp ibias_cmp 0 0 sg13_lv_nmos w=4u l=1u ng=1

.control
* Report the operating point
op
let top_v = v(top)
let vt_v = v(vt)
let ref_ua = i(vladder) * 1e6
echo "top_v = $&top_v"
echo "vt_v = $&vt_v"
let ref_supply_ua = -i(vdd) * 1e6
echo "ref_ua = $&ref_ua"
echo "ref_supply_ua = $&ref_supply_ua"

* Measure the output resistance of the ladder source
dc vladder 0.73 0.75 0.01
let top_rout_kohm = abs((v(top)[2] - v(top)[0]) / (i(vladder)[2] - i(vladder)[0])) / 1e3
echo "top_rout_kohm = $&top_rout_kohm"

* Derive the loop gain from the closed-loop response
* The sense tap of R_ref is fed straight back to the inverting input, so the
* loop gain is H/(1-H) with H = v(sense)/v(divider).
ac dec 40 1k 1g
let closed = v(xref.sense) / v(xref.divider)
let loop = closed / (1 - closed)
let phase = 180 + cph(loop) * 180 / pi
meas ac crossing_hz when vdb(loop)=0 fall=1
meas ac phase_margin_deg find phase at=crossing_hz
.endc
.end
