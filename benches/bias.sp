Monwin bias bench: the mirror's outputs and the unit sources they set, DC
* Ideal 20 uA into ibias. Unit test sources: an NMOS unit (W=2u L=1u) at vbn with its drain at 0.2 V
* and at 0.5 V, a cascoded one (vbnc), and a PMOS unit (W=4u L=1u) at vbf with its drain at 0.6 V.
* Tail currents must stay within +-20 % of 5 uA over corners (architecture, bias_mirror budget).
vdd vdd 0 {vdd}
ib vdd ibias 20u
xb ibias vbn vbnc vbf vdd 0 bias_mirror
vd1 d1 0 0.2
xu1 d1 vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
vd2 d2 0 0.5
xu2 d2 vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
vd3 d3 0 0.5
xu3c d3 vbnc s3 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
xu3 s3 vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
vd4 d4 0 0.6
xu4 d4 vbf vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
.control
op
let i_unit_ua = -i(vd1)*1e6
let i_unit_05_ua = -i(vd2)*1e6
let i_unit_casc_ua = -i(vd3)*1e6
let i_unitp_ua = i(vd4)*1e6
let vbn_v = v(vbn)
let vbnc_v = v(vbnc)
let vds_in_v = v(xb.x1)
let vbf_v = v(vbf)
let i_bias_ua = -i(vdd)*1e6 - i_unitp_ua
echo "i_unit_ua = $&i_unit_ua"
echo "i_unit_05_ua = $&i_unit_05_ua"
echo "i_unit_casc_ua = $&i_unit_casc_ua"
echo "i_unitp_ua = $&i_unitp_ua"
echo "vbn_v = $&vbn_v"
echo "vbnc_v = $&vbnc_v"
echo "vds_in_v = $&vds_in_v"
echo "vbf_v = $&vbf_v"
echo "i_bias_ua = $&i_bias_ua"
.endc
.end
