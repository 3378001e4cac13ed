* felhr s11: input match from 0.8 to 1.7 GHz with the LO frozen in state 0
* Also printed: the balun's balance with the mixer as its load, the LNA's
* smallest drain-source margin, and that of the cascode reference alone.
.include ../design/felhr.spice
.include include/supplies.spice
.include include/rf_source.spice
.include include/lo_frozen.spice
.include include/baseband_load.spice

.param vdd=1.2 vddlo=1.2 state=0
.param a_rf=0 ac_rf=1 f_rf=1e9

xdut rf_in lo_000 lo_045 lo_090 lo_135 lo_180 lo_225 lo_270 lo_315
+ i_p i_n q_p q_n vdd vddlo 0 vdd vdd vdd felhr

* KLU: with the power-down devices in, the operating point at ss_cold stalled in
* gmin stepping under the default solver (design notes, Operating point of s11)
.options klu

.control
set wr_singlescale
set wr_vecnames

* headroom of the LNA devices, VDS - VDSAT
save all @n.xdut.xcore.xlna.xm1.nsg13_lv_nmos[vds] @n.xdut.xcore.xlna.xm1.nsg13_lv_nmos[vdss] @n.xdut.xcore.xlna.xm2.nsg13_lv_nmos[vds] @n.xdut.xcore.xlna.xm2.nsg13_lv_nmos[vdss] @n.xdut.xcore.xlna.xmbleed.nsg13_lv_pmos[vds] @n.xdut.xcore.xlna.xmbleed.nsg13_lv_pmos[vdss] @n.xdut.xcore.xlna.xmfollow.nsg13_lv_nmos[vds] @n.xdut.xcore.xlna.xmfollow.nsg13_lv_nmos[vdss] @n.xdut.xcore.xlna.xmsink.nsg13_lv_nmos[vds] @n.xdut.xcore.xlna.xmsink.nsg13_lv_nmos[vdss] @n.xdut.xcore.xlna.xmcref.nsg13_lv_pmos[vds] @n.xdut.xcore.xlna.xmcref.nsg13_lv_pmos[vdss]
op
let m_m1 = abs(@n.xdut.xcore.xlna.xm1.nsg13_lv_nmos[vds]) - abs(@n.xdut.xcore.xlna.xm1.nsg13_lv_nmos[vdss])
let m_m2 = abs(@n.xdut.xcore.xlna.xm2.nsg13_lv_nmos[vds]) - abs(@n.xdut.xcore.xlna.xm2.nsg13_lv_nmos[vdss])
let m_mbleed = abs(@n.xdut.xcore.xlna.xmbleed.nsg13_lv_pmos[vds]) - abs(@n.xdut.xcore.xlna.xmbleed.nsg13_lv_pmos[vdss])
let m_mfollow = abs(@n.xdut.xcore.xlna.xmfollow.nsg13_lv_nmos[vds]) - abs(@n.xdut.xcore.xlna.xmfollow.nsg13_lv_nmos[vdss])
let m_msink = abs(@n.xdut.xcore.xlna.xmsink.nsg13_lv_nmos[vds]) - abs(@n.xdut.xcore.xlna.xmsink.nsg13_lv_nmos[vdss])
let lna_margin_v = min(min(min(min(m_m1, m_m2), m_mbleed), m_mfollow), m_msink)
print lna_margin_v

* The cascode reference sets no signal, so it is kept out of lna_margin_v. Below zero
* the cascode gate follows vdd rather than the replica.
let lna_cref_margin_v = abs(@n.xdut.xcore.xlna.xmcref.nsg13_lv_pmos[vds]) - abs(@n.xdut.xcore.xlna.xmcref.nsg13_lv_pmos[vdss])
print lna_cref_margin_v

ac lin 46 0.8e9 1.7e9
let rf_p = v(xdut.xcore.rf_p)
let rf_n = v(xdut.xcore.rf_n)
wrdata s11.dat v(rf_in) rf_p rf_n

.endc
.end
