* felhr balun, common-gate and common-source pair

.subckt balun in out_p out_n vdd vss ib path_en

* bias mirror
xmbias ib ib vss vss sg13_lv_nmos w=7.42u l=0.13u ng=1
* gm/ID 14 at L 0.13 u, ID/W 6.74 uA/um, 50 uA unit finger
xcbias ib vss cap_cmim w=36.5u l=36.5u

* power-down
* path_en low clamps the mirror gate, which turns off every branch. The clamp
* takes the bias generator's 50 uA while bias_en alone is high.
xmclamp ib path_off vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xminv path_off path_en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmpinv path_off path_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* common-gate bias replica
xmpref pbias ib vss vss sg13_lv_nmos w=7.42u l=0.13u ng=1
xmpdiode pbias pbias vdd vdd sg13_lv_pmos w=3.42u l=0.2u ng=1
* gm/ID 7 at L 0.2 u, ID/W 14.6 uA/um, 50 uA
xmpcopy gate_cg pbias vdd vdd sg13_lv_pmos w=3.42u l=0.2u ng=1
xmreplica gate_cg gate_cg replica vss sg13_lv_nmos w=7.42u l=0.13u ng=1
xrreplica replica vss vss rhigh w=1u l=3.3u
* 5 kohm puts the common-gate source 0.25 V above vss at tt. rhigh rather
* than rppd, because its resistance rises at cold and lifts xmsink's VDS at
* ss_cold to 0.18 V, where the rppd replica let it fall to 0.14 V and the CG
* side lost 1.1 dB against the CS side.
xcgate gate_cg vss cap_cmim w=36.5u l=36.5u

* common-gate side
xccg in source_cg cap_cmim w=129u l=129u
xmsink source_cg ib vss vss sg13_lv_nmos w=282u l=0.13u ng=38
* 38 fingers for 1.45 mA, because its VDS is only 0.24 V
xmcg drain_cg gate_cg source_cg vss sg13_lv_nmos w=215.2u l=0.13u ng=29
* gm/ID 14 at L 0.13 u, ID/W 6.74 uA/um, 1.45 mA
xrcg vdd drain_cg vss rppd w=4u l=4.4u
* 300 ohm against 390 ohm in xrcs, set for amplitude balance

* common-source side
* The gate taps the common-gate source rather than the input, so both halves
* share the one high-pass of xccg and the phase balance holds down to 0.8 GHz.
xrbias_cs ib gate_cs vss rhigh w=1u l=14u
xccs source_cg gate_cs cap_cmim w=51.6u l=51.6u
xmcs drain_cs gate_cs vss vss sg13_lv_nmos w=200.3u l=0.13u ng=27
* gm/ID 14 at L 0.13 u, ID/W 6.74 uA/um, 1.5 mA
xrcs vdd drain_cs vss rppd w=4u l=5.8u

* output coupling
xcout_p drain_cg out_p cap_cmim w=57.7u l=57.7u
xcout_n drain_cs out_n cap_cmim w=57.7u l=57.7u

.ends balun
