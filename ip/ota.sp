* Folded-cascode OTA with auxiliary input

.subckt ota inp inm auxp auxm o nbias avdd vss tail_scale=1

* Bias density is 5 uA per um of an l=1u NMOS at nbias, so every current below
* scales with the reference diode that drives nbias.

* tail sinks
xtail tail nbias vss vss sg13_lv_nmos w={12.8u*tail_scale} l=1u ng=4
* 64 uA, about 1 mS of pair gm in weak inversion
xtail_aux tail_aux nbias vss vss sg13_lv_nmos w=1.6u l=1u
* 8 uA, one eighth of the main tail

* input pairs
xin_p fold_d inp tail vss sg13_lv_nmos w=80u l=1u ng=8
xin_m fold_o inm tail vss sg13_lv_nmos w=80u l=1u ng=8
* weak inversion at 32 uA for gm/I near 25 /V
xaux_p fold_d auxp tail_aux vss sg13_lv_nmos w=10u l=1u
xaux_m fold_o auxm tail_aux vss sg13_lv_nmos w=10u l=1u
* W and current both 1/8 of the main pair, so gain ratio 8

* folding sources
xfold_d fold_d vbp avdd avdd sg13_lv_pmos w=96u l=2u ng=8
xfold_o fold_o vbp avdd avdd sg13_lv_pmos w=96u l=2u ng=8
* 52 uA each, 36 uA for the pairs and 16 uA for the cascode branch, which
* also limits how fast the output can pull the large cascode gate

* PMOS cascodes
xcasp_d nd vbpc fold_d avdd sg13_lv_pmos w=64u l=2u
xcasp_o o vbpc fold_o avdd sg13_lv_pmos w=64u l=2u

* NMOS cascode mirror
xcasn_d nd vbnc md vss sg13_lv_nmos w=64u l=2u
xcasn_o o vbnc mo vss sg13_lv_nmos w=64u l=2u
* long cascodes set the gain, which the low output side limits
xmir_d md nd vss vss sg13_lv_nmos w=16u l=4u
xmir_o mo nd vss vss sg13_lv_nmos w=16u l=4u
* 16 uA, weak inversion so 0.13 V keeps it saturated and the output reaches 0.24 V

* bias for the PMOS sources
xbias_n1 vbp nbias vss vss sg13_lv_nmos w=1u l=1u
xbias_p1 vbp vbp avdd avdd sg13_lv_pmos w=9.2u l=2u
* 5 uA, same density as the folding sources. Half of it saved 15 uA, but at slow_cold
* the halved bias NMOS ran short, the folding sources starved the pair in three of eight
* mismatch samples and DUMP sat 70 mV off in auto-zero.

* bias for the PMOS cascodes
xbias_n2 vbpc nbias vss vss sg13_lv_nmos w=1u l=1u
xbias_p2 vbpc vbpc avdd avdd sg13_lv_pmos w=1u l=3u
* 5 uA, narrow and long so the folding sources keep about 0.2 V

* bias for the NMOS cascodes
xbias_p3 vbnc vbp avdd avdd sg13_lv_pmos w=9.2u l=2u
xbias_n3 vbnc vbnc vss vss sg13_lv_nmos w=3u l=1u
* 5 uA, sized to leave about 0.15 V on the mirror

.ends ota
